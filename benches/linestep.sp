KILDA ldo line step, 0.3 V in 1 us inside 3.0 V to 3.6 V and back
* the step goes up from 3.0 V and 3.3 V and down from 3.6 V
.param dv = {vdd + 0.3 > 3.61 ? -0.3 : 0.3}
vin vin 0 pwl(0 {vdd} 5u {vdd} 6u {vdd + dv} 35u {vdd + dv} 36u {vdd})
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

* output capacitor with ESR and ESL, resistive load
cout vout cout_esr {cout}
resr cout_esr cout_esl 10m
lesl cout_esl 0 0.5n
rload vout 0 {1.2/iload}

* Gear integration and 1 pS from every node to ground (rshunt): with the
* default trapezoidal rule the run at ss_hot, 50 mA, 4.7 uF stalled at
* 0.8 ns after the operating point, and with reltol 1e-4 added it stopped on
* "timestep too small" (runs by hand, issue 7). 1 pS carries 3.6 pA at 3.6 V.
* 500 Newton iterations for the operating point (itl1) and 50 a time step
* (itl4): with ngspice's 100 and 10 the point at tt, 1 mA, 4.7 uF needed gmin
* stepping and the transient then stopped at 0.4 ns (run by hand, issue 7).
.options method=gear rshunt=1e12 itl1=500 itl4=50

.control
set num_threads=1
tran 20n 60u 0 50n
* node voltages for the device-stress post step (bin/kilda stress)
set filetype=binary
write stress.raw
* largest excursion of vout from its level before the first step
meas tran before find v(vout) at=5u
meas tran high max v(vout) from=5u to=60u
meas tran low min v(vout) from=5u to=60u
let up = high - before
let down = before - low
let line = up
if down > up
  let line = down
end
let line_mv = line * 1e3
echo "line_mv = $&line_mv"
.endc
.end
