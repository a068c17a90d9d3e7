KILDA bandgap start-up from the zero-current state, vin ramped from 0 V to the supply in RAMP
.param ramp = 1m
.param hold = 300u
.csparam ramp = {ramp}
.csparam stop = {ramp + hold}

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

* Gear integration with trtol 1 in place of 7: the trapezoidal rule
* stopped on "timestep too small" in an npn13G2 at 2.8 us of the fast ramp
* at tt, and Gear with the default trtol at 4.6 us at ff_cold (itl4, gmin
* and reltol did not help). reltol 1e-4, not the op bench's 1e-6: the band
* is 1 percent of vref (6 mV), the final value comes from the same run, and
* the 40 samples must fit the sign-off's time.
.options rshunt=1e15 reltol=1e-4 method=gear trtol=1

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
* Only the nets of the devices are saved, so that the raw file holds 37
* vectors and not the 2,300 of every inner node of the models (60 MB and
* 2 s of the post step a run). ngspice drops a net that does not exist
* without a word, so the list names the stack's nets up to w40 whatever its
* length; a device net left out fails the post step.
save v(vin) v(vref) v(ibias) v(xdut.pgate) v(xdut.pcas) v(xdut.o1) v(xdut.na) v(xdut.a) v(xdut.nb) v(xdut.b)
save v(xdut.nc) v(xdut.vbg) v(xdut.bq) v(xdut.cq) v(xdut.t1) v(xdut.l1) v(xdut.t2) v(xdut.l2) v(xdut.xi) v(xdut.o2) v(xdut.x)
save v(xdut.w1) v(xdut.w2) v(xdut.w3) v(xdut.w4) v(xdut.w5) v(xdut.w6) v(xdut.w7) v(xdut.w8) v(xdut.w9) v(xdut.w10) v(xdut.w11) v(xdut.w12) v(xdut.w13) v(xdut.w14) v(xdut.w15) v(xdut.w16) v(xdut.w17) v(xdut.w18) v(xdut.w19) v(xdut.w20)
save v(xdut.w21) v(xdut.w22) v(xdut.w23) v(xdut.w24) v(xdut.w25) v(xdut.w26) v(xdut.w27) v(xdut.w28) v(xdut.w29) v(xdut.w30) v(xdut.w31) v(xdut.w32) v(xdut.w33) v(xdut.w34) v(xdut.w35) v(xdut.w36) v(xdut.w37) v(xdut.w38) v(xdut.w39) v(xdut.w40)
tran $&step $&stop 0 $&step

* the nets of every device for the stress figures, and vin and vref for the
* settling time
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
