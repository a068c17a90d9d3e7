KILDA bandgap temperature coefficient over -40 C to 85 C
vin vin 0 dc {vdd}
vibias ibias 0 dc {vdd-1}
xdut vin 0 vref ibias bandgap

* guesses away from the zero-current state
.nodeset v(xdut.vbg)=0.8 v(xdut.a)=0.6 v(xdut.b)=0.6 v(xdut.bq)=0.55 v(xdut.cq)=0.6 v(vref)=0.6
+ v(xdut.pgate)={vdd-1.1} v(xdut.pcas)={vdd-2.0} v(xdut.o1)=0.7 v(xdut.o2)=1.0 v(xdut.xi)=0.6 v(xdut.x)=0

* solver and tolerances as in the op bench; at the default reltol the swept
* vref scattered by 60 uV from point to point
.options rshunt=1e15 reltol=1e-6 noopiter

.control
set num_threads=1

* downwards from 85 C, where the operating point converges (bandgap_op.sp)
let low = -40
let high = 85
dc temp $&high $&low -5

* the sweep for the post step (bin/kilda tc), which recomputes the figure
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata tc_sweep.txt v(vref)

* box method in its datasheet form, with vref at 25 C as the nominal:
* (max - min) / (vref(25 C) * 125 C)
meas dc vref25_v find v(vref) at=25
let tc_ppm = (vecmax(v(vref)) - vecmin(v(vref))) / (vref25_v * (high - low)) * 1e6
echo "tc_ppm = $&tc_ppm"
.endc
.end
