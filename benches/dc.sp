KILDA ldo operating point, quiescent and ground current from measured currents
vin vin 0 dc {vdd}
vref vref 0 dc 0.6
ib ibias 0 dc 2u
xdut vin 0 out_pin sense_pin vref ibias ldo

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
