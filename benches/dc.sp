KILDA ldo operating point, quiescent and ground current from measured currents
vin vin 0 dc {vdd}
vref vref 0 dc {vref_dc}
ib ibias 0 dc {ibias_dc}
xdut vin 0 out_pin sense_pin vref ibias ldo

* operating-point guesses from the sizer (cells/ldo_params.spice): at -40 C
* gmin and source stepping do not find the point without them
* vout's guess sits on out_pin because at 0 mA vout joins only the two
* ammeters, and KLU can't add the matrix entry that a nodeset needs there
.nodeset v(out_pin)={ns_vout} v(xdut.fb)={ns_fb} v(xdut.gate)={vdd-ns_gate_drop} v(xdut.amp_out)={vdd-ns_amp_out_drop}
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

* KLU for speed, with a pivot tolerance of 1e-2 and 1 fS from every node to
* ground: without the last two the op of some points and mismatch samples
* ends off regulation or fails (doc/extracted.rst)
.options klu pivrel=1e-2 rshunt=1e15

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
