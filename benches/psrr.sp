KILDA ldo supply rejection, AC from vin, with Tian runs for the unity-gain frequency
vin vin 0 dc {vdd} ac 1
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

* Tian probe, silent in the rejection run
vprobe sense vout dc 0 ac 0
iprobe 0 sense dc 0 ac 0

* solver settings as in benches/dc.sp
.options klu pivrel=1e-2 rshunt=1e15

.control
set num_threads=1
ac dec 20 1 1e9
alter @vin[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 20 1 1e9
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1e9
setplot ac2
let tian = -1 / (1 - 1 / (2 * (i(vprobe) * ac3.v(sense) - v(sense) * ac3.i(vprobe)) + v(sense) + ac3.i(vprobe)))
let tdb = db(tian)
meas ac ugf when tdb=0 fall=1
setplot ac1
let rejection = -db(v(vout))
meas ac psrr10k_db find rejection at=1e4
meas ac psrr1m_db find rejection at=1e6

* dip: rejection at the window's edges less the least inside it
let low = ac2.ugf / 3
let high = ac2.ugf * 3
meas ac edge_low find rejection at=$&low
meas ac edge_high find rejection at=$&high
meas ac inside min rejection from=$&low to=$&high
let edge = edge_low
if edge_high < edge_low
  let edge = edge_high
end
let dip = edge - inside
if dip < 0
  let dip = 0
end
echo "dip_db = $&dip"

* rejection for the datasheet (bin/kilda datasheet)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rejection
.endc
.end
