KILDA ldo loop gain, Tian probe between vout and vsense
vin vin 0 dc {vdd}
vref vref 0 dc {vref_dc}
ib ibias 0 dc {ibias_dc}
xdut vin 0 vout sense vref ibias ldo

* operating-point guesses from the sizer (cells/ldo_params.spice): at -40 C
* gmin and source stepping do not find the point without them
.nodeset v(vout)={ns_vout} v(xdut.fb)={ns_fb} v(xdut.gate)={vdd-ns_gate_drop} v(xdut.amp_out)={vdd-ns_amp_out_drop}
+ v(xdut.tail)={ns_tail} v(xdut.fold_fb)={ns_fold} v(xdut.fold_ref)={ns_fold} v(xdut.mirror_in)={vdd-ns_mirror_in_drop}
+ v(xdut.top_fb)={vdd-ns_top_drop} v(xdut.top_ref)={vdd-ns_top_drop} v(xdut.nb)={ns_nb} v(xdut.ncas)={ns_ncas}
+ v(xdut.pcas)={vdd-ns_pcas_drop} v(xdut.ns)={ns_ns} v(xdut.pa)={vdd-ns_pa_drop} v(xdut.pa_slow)={vdd-ns_pa_drop}
+ v(ibias)={vdd-ns_ibias_drop}

* output capacitor with ESR and ESL, resistive load
cout vout cout_esr {cout}
resr cout_esr cout_esl {cout_esr}
lesl cout_esl 0 {cout_esl}
rload vout 0 {vout_target/iload}

* Tian probe, voltage run first, then current run
vprobe sense vout dc 0 ac 1
iprobe 0 sense dc 0 ac 0

* solver settings as in benches/dc.sp
.options klu pivrel=1e-2 rshunt=1e15

.control
set num_threads=1
* the operating point, counted by make mc-op
op
let vo = v(vout)
echo "vout_v = $&vo"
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

* loop gain and phase for the datasheet (bin/kilda datasheet)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tdb tph
.endc
.end
