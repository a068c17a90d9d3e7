KILDA ldo load step, 1 mA to 50 mA and back with 1 us edges
vin vin 0 dc {vdd}
vref vref 0 dc 0.6
ib ibias 0 dc 2u
xdut vin 0 vout vout vref ibias ldo

* starting point for the operating point: at -40 C (ff_cold, tt at -40 C)
* ngspice's gmin and source stepping do not find the operating point of this
* netlist, and at tt, -40 C, 1 mA the op without these guesses fell back to
* a transient op and ended at vout 1.162 V (one run by hand).
* With them the op reaches the point of a dc temp continuation from 25 C
* (nodeset-equals-continuation in tests/ldo_netlist.test, on dc.sp)
.nodeset v(vout)=1.2 v(xdut.fb)=0.6 v(xdut.gate)={vdd-0.52} v(xdut.amp_out)={vdd-1.1}
+ v(xdut.tail)=1.27 v(xdut.fold_fb)=0.27 v(xdut.fold_ref)=0.27 v(xdut.mirror_in)={vdd-0.78}
+ v(xdut.top_fb)={vdd-0.23} v(xdut.top_ref)={vdd-0.23} v(xdut.nb)=0.75 v(xdut.ncas)=1.0
+ v(xdut.pcas)={vdd-1.0} v(xdut.ns)=0.58 v(xdut.pa)={vdd-0.64} v(xdut.pa_slow)={vdd-0.64}
+ v(ibias)={vdd-0.8}

* output capacitor with ESR and ESL
cout vout cout_esr {cout}
resr cout_esr cout_esl 10m
lesl cout_esl 0 0.5n

* 1 mA in a resistor, and 49 mA more from 5 us to 35 us with 1 us edges
rload vout 0 1.2k
istep vout 0 pwl(0 0 5u 0 6u 49m 35u 49m 36u 0)

* itl1 and itl4 as in benches/linestep.sp. reltol 1e-4 as in
* benches/startup.sp: with the default, the first time step at ss_hot with
* 4.7 uF failed ("Timestep too small; initial timepoint", node vin#branch)
* once the wind-up diode was added (run by hand, issue 11).
.options itl1=500 itl4=50 reltol=1e-4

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
