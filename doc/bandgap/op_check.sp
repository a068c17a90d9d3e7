bandgap operating point at one corner and temperature
.lib cornerMOShv.lib mos_{MOS}
.lib cornerHBT.lib hbt_{HBT}
.lib cornerRES.lib res_{RES}
.lib cornerCAP.lib cap_{CAP}
.include bandgap.spice
.param vdd={VDD}
.temp {TEMP}
vin vin 0 dc {vdd}
vib ibias 0 dc {vdd-1}
xbg vin 0 vref ibias bandgap
.options rshunt=1e15
.nodeset v(xbg.vbg)=0.8 v(xbg.pgate)={vdd-1.1} v(xbg.pcas)={vdd-2.0} v(vref)=0.6 v(xbg.a)=0.6 v(xbg.b)=0.6 v(xbg.bq)=0.55 v(xbg.cq)=0.6 v(xbg.o1)=0.7 v(xbg.o2)=1.0 v(xbg.xi)=0.6 v(xbg.x)=0
.control
set num_threads=1
op
let iq = -i(vin) * 1e6
let ib = -i(vib) * 1e6
echo "point vref_v $&v(vref) ibias_ua $&ib iq_ua $&iq vbg_v $&v(xbg.vbg) a_v $&v(xbg.a) b_v $&v(xbg.b)"
.endc
.end
