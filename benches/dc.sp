KILDA ldo operating point, quiescent and ground current from measured currents
vin vin 0 dc {vdd}
vref vref 0 dc {vref_dc}
ib ibias 0 dc {ibias_dc}
xdut vin 0 out_pin sense_pin vref ibias ldo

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

* ammeters on the output pin and on the Kelvin sense pin
vout_meter out_pin vout dc 0
vsense_meter vout sense_pin dc 0

* no load element at 0 mA
.if (iload > 0)
rload vout 0 {vout_target/iload}
.endif

.control
set num_threads=1
op
let load = i(vout_meter) - i(vsense_meter)
let ground = (-i(vin) - load) * 1e6
let vo = v(vout)
echo "iq_ua = $&ground"
echo "ground_ua = $&ground"
echo "vout_v = $&vo"
.endc
.end
