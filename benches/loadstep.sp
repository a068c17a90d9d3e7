KILDA ldo load step, light to heavy load and back with 1 us edges
vin vin 0 dc {vdd}
vref vref 0 dc {vref_dc}
ib ibias 0 dc {ibias_dc}
xdut vin 0 vout vout vref ibias ldo

* operating-point guesses from the sizer (cells/ldo_params.spice): at -40 C
* gmin and source stepping do not find the point without them
.nodeset v(vout)={ns_vout} v(xdut.fb)={ns_fb} v(xdut.gate)={vdd-ns_gate_drop} v(xdut.amp_out)={vdd-ns_amp_out_drop}
+ v(xdut.tail)={ns_tail} v(xdut.fold_fb)={ns_fold} v(xdut.fold_ref)={ns_fold} v(xdut.mirror_in)={vdd-ns_mirror_in_drop}
+ v(xdut.top_fb)={vdd-ns_top_drop} v(xdut.top_ref)={vdd-ns_top_drop} v(xdut.nb)={ns_nb} v(xdut.ncas)={ns_ncas}
+ v(xdut.pcas)={vdd-ns_pcas_drop} v(xdut.ns)={ns_ns} v(xdut.pa)={vdd-ns_pa_drop} v(xdut.pa_slow)={vdd-ns_pa_drop}
+ v(ibias)={vdd-ns_ibias_drop}

* output capacitor with ESR and ESL
cout vout cout_esr {cout}
resr cout_esr cout_esl {cout_esr}
lesl cout_esl 0 {cout_esl}

* the light load in a resistor, and the step to the heavy load from 5 us to
* 35 us with 1 us edges
rload vout 0 {vout_target/iload_light}
istep vout 0 pwl(0 0 5u 0 6u {iload_step} 35u {iload_step} 36u 0)

* more Newton iterations for the op and a time step, reltol 1e-4 and abstol
* 1e-10: with ngspice's defaults the first time steps at ss_hot, 4.7 uF
* stopped on "timestep too small" (doc/extracted.rst)
.options itl1=500 itl4=50 reltol=1e-4 abstol=1e-10

* KLU at its own pivot tolerance, which keeps the transients short
.options klu

.control
set num_threads=1
tran 20n 60u 0 50n
* node voltages for the device-stress post step (bin/kilda stress)
set filetype=binary
write stress.raw
* undershoot below the level before the rising edge, overshoot above it after the falling edge
meas tran before find v(vout) at=5u
meas tran low min v(vout) from=5u to=35u
meas tran high max v(vout) from=35u to=60u
let undershoot = (before - low) * 1e3
let overshoot = (high - before) * 1e3
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"

* vout for the datasheet (bin/kilda datasheet), every time step
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vout)
.endc
.end
