KILDA ldo load step, light to heavy load and back with 1 us edges
vin vin 0 dc {vdd}
vref vref 0 dc {vref_dc}
ib ibias 0 dc {ibias_dc}
xdut vin 0 vout vout vref ibias ldo

* starting point for the operating point: at -40 C (ff_cold, tt at -40 C)
* ngspice's gmin and source stepping do not find the operating point of this
* netlist, and at tt, -40 C, 1 mA the op without these guesses fell back to
* a transient op and ended at vout 1.162 V (one run by hand).
* With them the op reaches the point of a dc temp continuation from 25 C
* (nodeset-equals-continuation in tests/ldo_netlist.test, on dc.sp). The
* values are the sizer's estimates, in cells/ldo_params.spice.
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

* itl1 and itl4 as in benches/linestep.sp. reltol 1e-4 as in
* benches/startup.sp: with the default, the first time step at ss_hot with
* 4.7 uF failed ("Timestep too small; initial timepoint", node vin#branch)
* once the wind-up diode was added (run by hand, issue 11). abstol 1e-10:
* once the .nodeset took the sizer's estimates, three of the six points
* stopped under 1 ns on the same message, from an operating point within
* 0.3 mV of the old one, and a tighter reltol failed sooner. 100 pA on the
* vin branch passes every point, with the undershoot unchanged within
* 0.01 mV where the old deck ran (runs by hand, issue 12).
.options itl1=500 itl4=50 reltol=1e-4 abstol=1e-10

* KLU in place of ngspice's sparse solver, at its own pivot tolerance: with
* the 1e-2 that the op and ac benches take, two start-up points of the
* extracted block ran past 5 minutes that had taken about 30 s without it
* (runs by hand, issue 15; doc/extracted.rst).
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
.endc
.end
