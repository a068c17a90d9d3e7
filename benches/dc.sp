KILDA ldo operating point, quiescent and ground current from measured currents
vin vin 0 dc {vdd}
vref vref 0 dc 0.6
ib ibias 0 dc 2u
xdut vin 0 out_pin sense_pin vref ibias ldo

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

* ammeters on the output pin and on the Kelvin sense pin
vout_meter out_pin vout dc 0
vsense_meter vout sense_pin dc 0

* no load element at 0 mA
.if (iload > 0)
rload vout 0 {1.2/iload}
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
