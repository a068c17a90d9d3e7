KILDA bandgap operating point: vref, ibias and supply current
vin vin 0 dc {vdd}
vibias ibias 0 dc {vdd-1}
xdut vin 0 vref ibias bandgap

* guesses away from the zero-current state
.nodeset v(xdut.vbg)=0.8 v(xdut.a)=0.6 v(xdut.b)=0.6 v(xdut.bq)=0.55 v(xdut.cq)=0.6 v(vref)=0.6
+ v(xdut.pgate)={vdd-1.1} v(xdut.pcas)={vdd-2.0} v(xdut.o1)=0.7 v(xdut.o2)=1.0 v(xdut.xi)=0.6 v(xdut.x)=0

* The default sparse solver, because KLU ends at non-physical points on this
* core. noopiter goes straight to gmin stepping, because the first Newton
* iterations can leave NaN in the npn13G2 model. The core multiplies the
* error left at a and b by about eight: at reltol 1e-4 vref moved by up to
* 0.4 mV with the temperature steps taken to the same point, at 1e-6 by 1 uV.
.options rshunt=1e15 reltol=1e-6 noopiter

.control
set num_threads=1

* The operating point is reached by a temperature sweep down from 85 C, in
* steps of 25 C or less. A fresh op at -40 C failed in 9 of 40 mismatch
* samples (gmin and source stepping, then the transient fallback) and one at
* 25 C ended at vref = 63 mV, while every sample converged at 85 C.
let start = 85
let target = $temp
let steps = ceil(abs(target - start) / 25)
if steps > 0
  let step = (target - start) / steps
  dc temp $&start $&target $&step
else
  op
end

* node voltages of the whole path for the device-stress post step
set filetype=binary
write stress.raw

if steps > 0
  let vref_v = v(vref)[steps]
  let ibias_ua = -i(vibias)[steps] * 1e6
  let iq_ua = -i(vin)[steps] * 1e6
else
  let vref_v = v(vref)
  let ibias_ua = -i(vibias) * 1e6
  let iq_ua = -i(vin) * 1e6
end
echo "vref_v = $&vref_v"
echo "ibias_ua = $&ibias_ua"
echo "iq_ua = $&iq_ua"
.endc
.end
