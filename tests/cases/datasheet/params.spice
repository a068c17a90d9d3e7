* the benches' parameters for tests/datasheet.test, in the form of cells/ldo_params.spice
.param vout_target=1.2
.param vref_dc=0.6
.param ibias_dc=2e-06
.param cout_esr=0.01
.param cout_esl=5e-10
