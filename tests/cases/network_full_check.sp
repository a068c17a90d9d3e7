network model check, 50 mA, 1 uF, lag-lead to vin, every capacitance of the schematic
* copy 1: loop broken at the amplifier input, driven by vx
vx x 0 dc 0 ac 1
vin1 in1 0 dc 0 ac 0
gea1 0 a1 x 0 40u
rea1 a1 in1 100meg
ca1 a1 in1 20f
rvss1 a1 0 100meg
cavss1 a1 0 66f
rz1a a1 rz1 225k
rz1b rz1 lag1 225k
cbody1a a1 0 21.5f
cbody1b rz1 0 43f
cbody1c lag1 0 21.5f
cc1 lag1 in1 40p
gbuf1 0 g1 a1 g1 4m
cbufin1 a1 g1 0.25p
rbias1 g1 in1 {1/30u}
efilter1 f1 0 in1 g1 1
rfilter1 f1 h1 1k
cfilter1 h1 0 0.3n
gadapt1 in1 g1 h1 0 1m
cff1 g1 in1 1.8p
gpass1 in1 out1 in1 g1 0.45
rds1 in1 out1 {1/2.1m}
cgs1 g1 in1 90p
cgd1 g1 out1 10p
resr1 out1 e1 10m
lesl1 e1 cap1 0.5n
cout1 cap1 0 1u
rload1 out1 0 24
rtop1 out1 fb1 125k
rbot1 fb1 0 125k
cfb1 fb1 0 0.3p
* copy 2: loop broken, vin driven, for the gate's share k
vin2 in2 0 dc 0 ac 1
gea2 0 a2 0 0 40u
rea2 a2 in2 100meg
ca2 a2 in2 20f
rvss2 a2 0 100meg
cavss2 a2 0 66f
rz2a a2 rz2 225k
rz2b rz2 lag2 225k
cbody2a a2 0 21.5f
cbody2b rz2 0 43f
cbody2c lag2 0 21.5f
cc2 lag2 in2 40p
gbuf2 0 g2 a2 g2 4m
cbufin2 a2 g2 0.25p
rbias2 g2 in2 {1/30u}
efilter2 f2 0 in2 g2 1
rfilter2 f2 h2 1k
cfilter2 h2 0 0.3n
gadapt2 in2 g2 h2 0 1m
cff2 g2 in2 1.8p
gpass2 in2 out2 in2 g2 0.45
rds2 in2 out2 {1/2.1m}
cgs2 g2 in2 90p
cgd2 g2 out2 10p
resr2 out2 e2 10m
lesl2 e2 cap2 0.5n
cout2 cap2 0 1u
rload2 out2 0 24
rtop2 out2 fb2 125k
rbot2 fb2 0 125k
cfb2 fb2 0 0.3p
* copy 3: loop closed, vin driven, for the rejection
vin3 in3 0 dc 0 ac 1
gea3 0 a3 fb3 0 40u
rea3 a3 in3 100meg
ca3 a3 in3 20f
rvss3 a3 0 100meg
cavss3 a3 0 66f
rz3a a3 rz3 225k
rz3b rz3 lag3 225k
cbody3a a3 0 21.5f
cbody3b rz3 0 43f
cbody3c lag3 0 21.5f
cc3 lag3 in3 40p
gbuf3 0 g3 a3 g3 4m
cbufin3 a3 g3 0.25p
rbias3 g3 in3 {1/30u}
efilter3 f3 0 in3 g3 1
rfilter3 f3 h3 1k
cfilter3 h3 0 0.3n
gadapt3 in3 g3 h3 0 1m
cff3 g3 in3 1.8p
gpass3 in3 out3 in3 g3 0.45
rds3 in3 out3 {1/2.1m}
cgs3 g3 in3 90p
cgd3 g3 out3 10p
resr3 out3 e3 10m
lesl3 e3 cap3 0.5n
cout3 cap3 0 1u
rload3 out3 0 24
rtop3 out3 fb3 125k
rbot3 fb3 0 125k
cfb3 fb3 0 0.3p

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
