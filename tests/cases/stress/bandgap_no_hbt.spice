* test netlist for tests/stress.test: bandgap without an npn13G2
.subckt bandgap vin vss vref ibias
Xpb vref pgate vin vin sg13_hv_pmos w=4u l=20u
.ends bandgap
