KILDA ldo line step, 0.3 V in 1 us inside the vin range and back
* the step goes up from every corner's vin but the highest, and down from that
.param dv = {vdd + 0.3 > vin_max + 0.01 ? -0.3 : 0.3}
vin vin 0 pwl(0 {vdd} 5u {vdd} 6u {vdd + dv} 35u {vdd + dv} 36u {vdd})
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

* output capacitor with ESR and ESL, resistive load
cout vout cout_esr {cout}
resr cout_esr cout_esl {cout_esr}
lesl cout_esl 0 {cout_esl}
rload vout 0 {vout_target/iload}

* Gear integration, 1 pS from every node to ground (rshunt) and more Newton
* iterations: with the trapezoidal rule and ngspice's defaults the runs at
* ss_hot and tt stalled or stopped in the first nanosecond (doc/extracted.rst)
.options method=gear rshunt=1e12 itl1=500 itl4=50

* KLU at its own pivot tolerance, as in benches/loadstep.sp
.options klu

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
