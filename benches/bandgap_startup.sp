KILDA bandgap start-up from the zero-current state, vin ramped from 0 V to the supply in RAMP
.param ramp = 1m
.param hold = 300u
.csparam ramp = {ramp}
.csparam stop = {ramp + hold}
.csparam vdd = {vdd}

* Every node starts at 0 V: the operating point at t = 0 has vin and ibias
* at 0 V, which is the zero-current state, with no .ic and no nodeset.
vin vin 0 pwl(0 0 {ramp} {vdd})

* the LDO's ibias pin, about 1 V under vin and never below 0 V
bibias ibias 0 v = max(v(vin) - 1, 0)

xdut vin 0 vref ibias bandgap

* the LDO's input gate as the load on vref, 120 um by 2 um in 12 fingers;
* source, drain and body on vss hold the gate in accumulation, so its whole
* oxide capacitance hangs on vref and none of the ramp couples into it
xload 0 vref 0 0 sg13_hv_pmos w=120u l=2u ng=12

* Gear integration, because the trapezoidal rule stopped on "timestep too
* small" in an npn13G2 at 2.8 us of the 10 us ramp at tt. reltol 1e-5, not
* the 1e-6 of the op bench: the band is 1 percent of vref (6 mV), the final
* value comes from the same run, and 1e-6 made the run about twice as long.
.options rshunt=1e15 reltol=1e-5 method=gear

.control
set num_threads=1
let ramp = const.ramp
let stop = const.stop

* A step of at most 1 us (ramp / 20 for the fast ramp): the core's slowest
* ringing seen has a period of about 20 us, the settling time is read to
* the microsecond against a 100 us limit, and the truncation-error control
* shortens the steps at the kick. HOLD, 300 us after the ramp, leaves the
* last 100 us to the post step's check that vref has stopped moving.
let step = 1u
if ramp / 20 < step
  let step = ramp / 20
end
tran $&step $&stop 0 $&step

* node voltages for the stress figures, and vin and vref for the settling time
set filetype=binary
write stress.raw
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata startup_wave.txt v(vin) v(vref)

* the start-up switch at the end of the run, read by the post step; "show"
* and not a vector, so that a netlist without Ms gives a note, not an error
show n.xdut.xms.nsg13_hv_nmos : ids
.endc
.end
