KILDA ldo loop gain, Tian probe between vout and vsense
vin vin 0 dc {vdd}
vref vref 0 dc 0.6
ib ibias 0 dc 2u
xdut vin 0 vout sense vref ibias ldo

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

* output capacitor with ESR and ESL, resistive load
cout vout cout_esr {cout}
resr cout_esr cout_esl 10m
lesl cout_esl 0 0.5n
rload vout 0 {1.2/iload}

* Tian probe, voltage run first, then current run
vprobe sense vout dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.control
set num_threads=1
ac dec 10 1 1e9
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 1 1e9
setplot ac1
let tian = -1 / (1 - 1 / (2 * (i(vprobe) * ac2.v(sense) - v(sense) * ac2.i(vprobe)) + v(sense) + ac2.i(vprobe)))
let tdb = db(tian)
let tph = cph(tian) * 180 / pi
meas ac gain_db find tdb at=1
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_ugf find tph at=ugf_hz
let pm = 180 + phase_ugf
echo "pm_deg = $&pm"
.endc
.end
