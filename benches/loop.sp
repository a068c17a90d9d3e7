KILDA ldo loop gain, Tian probe between vout and vsense
vin vin 0 dc {vdd}
vref vref 0 dc 0.6
ib ibias 0 dc 2u
xdut vin 0 vout sense vref ibias ldo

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
