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
* vout's estimate sits on out_pin, since at 0 mA the deck's vout joins only
* the two ammeters, and KLU can't add the matrix entry that a nodeset needs
* there ("The needed element doesn't exist in the matrix", one run on the
* extracted block at tt, issue 15).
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

* KLU in place of ngspice's sparse solver, with a pivot tolerance of 1e-2:
* one loop point of the extracted block took 23 s against 111 s, with the
* same figures to 0.001 dB. With KLU's own tolerance (1e-3) the dc operating
* point at tt, 50 mA on the schematic failed every stepping and ended at
* vout 0.297 V (runs by hand, issue 15; doc/extracted.rst).
.options klu pivrel=1e-2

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
