Tian probe against an LC-broken loop, ideal two-pole loop with a loaded break
* amplifier: gm from (ref - fb) into node a, then a buffer stage into out
vref ref 0 dc 0
g1 0 a ref fb 1m
ra a 0 1meg
ca a 0 10p
g2 0 out a 0 10m
rout out 0 1k
cout out 0 100p
* feedback divider from the sense node, loading the break
rtop sense fb 10k
rbot fb 0 10k
* Tian probe between out (return) and sense (forward)
vprobe sense out dc 0 ac 1
iprobe 0 sense dc 0 ac 0
* LC-broken copy
g1b 0 ab ref fbb 1m
rab ab 0 1meg
cab ab 0 10p
g2b 0 outb ab 0 10m
routb outb 0 1k
coutb outb 0 100p
rtopb senseb fbb 10k
rbotb fbb 0 10k
lbreak outb senseb 1e9
cbreak senseb drive 1e9
vdrive drive 0 dc 0 ac 0
.control
set num_threads=1
ac dec 20 1 1e9
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
alter @vdrive[acmag] = 1
ac dec 20 1 1e9
setplot ac1
let tian = -1 / (1 - 1 / (2 * (i(vprobe) * ac2.v(sense) - v(sense) * ac2.i(vprobe)) + v(sense) + ac2.i(vprobe)))
let lc = -ac2.v(outb) / ac2.v(senseb)
let tdb = db(tian)
let ldb = db(lc)
let tph = cph(tian) * 180 / pi
let lph = cph(lc) * 180 / pi
meas ac tian_db find tdb at=1e3
meas ac lc_db find ldb at=1e3
meas ac tian_deg find tph at=1e5
meas ac lc_deg find lph at=1e5
meas ac tian_ugf when tdb=0 fall=1
meas ac lc_ugf when ldb=0 fall=1
.endc
.end
