network model check, 50 mA, 1 uF, lag-lead to vout, ideal elements only
* copy 1: loop broken at the amplifier input, driven by vx
vx x 0 dc 0 ac 1
vin1 in1 0 dc 0 ac 0
gea1 0 a1 x 0 80u
rea1 a1 in1 100meg
ca1 a1 in1 0.3p
rz1 a1 z1 1meg
cc1 z1 out1 60p
gbuf1 0 g1 a1 g1 8.2m
rbias1 g1 in1 100k
gpass1 in1 out1 in1 g1 0.45
rds1 in1 out1 {1/2.1m}
cgs1 g1 in1 70p
cgd1 g1 out1 8p
resr1 out1 e1 10m
lesl1 e1 f1 0.5n
cout1 f1 0 1u
rload1 out1 0 24
rtop1 out1 fb1 120k
rbot1 fb1 0 120k
* copy 2: loop broken, vin driven, for the gate's share k
vin2 in2 0 dc 0 ac 1
gea2 0 a2 0 0 80u
rea2 a2 in2 100meg
ca2 a2 in2 0.3p
rz2 a2 z2 1meg
cc2 z2 out2 60p
gbuf2 0 g2 a2 g2 8.2m
rbias2 g2 in2 100k
gpass2 in2 out2 in2 g2 0.45
rds2 in2 out2 {1/2.1m}
cgs2 g2 in2 70p
cgd2 g2 out2 8p
resr2 out2 e2 10m
lesl2 e2 f2 0.5n
cout2 f2 0 1u
rload2 out2 0 24
rtop2 out2 fb2 120k
rbot2 fb2 0 120k
* copy 3: loop closed, vin driven, for the rejection
vin3 in3 0 dc 0 ac 1
gea3 0 a3 fb3 0 80u
rea3 a3 in3 100meg
ca3 a3 in3 0.3p
rz3 a3 z3 1meg
cc3 z3 out3 60p
gbuf3 0 g3 a3 g3 8.2m
rbias3 g3 in3 100k
gpass3 in3 out3 in3 g3 0.45
rds3 in3 out3 {1/2.1m}
cgs3 g3 in3 70p
cgd3 g3 out3 8p
resr3 out3 e3 10m
lesl3 e3 f3 0.5n
cout3 f3 0 1u
rload3 out3 0 24
rtop3 out3 fb3 120k
rbot3 fb3 0 120k

.control
set num_threads=1
ac dec 100 1 1g
let t = -v(fb1)
let tdb = db(t)
let tdeg = 180 / pi * cph(t)
meas ac gain_db find tdb at=1
meas ac t10k_db find tdb at=10k
meas ac ugf_hz when tdb=0
meas ac phase_deg find tdeg when tdb=0
let pm_deg = 180 + phase_deg
meas ac k1m find vm(g2) at=1meg
let rejection = -db(v(out3))
meas ac psrr10k_db find rejection at=10k
meas ac psrr1m_db find rejection at=1meg
echo "figure gain_db $&gain_db"
echo "figure t10k_db $&t10k_db"
echo "figure ugf_hz $&ugf_hz"
echo "figure pm_deg $&pm_deg"
echo "figure k1m $&k1m"
echo "figure psrr10k_db $&psrr10k_db"
echo "figure psrr1m_db $&psrr1m_db"
.endc
.end
