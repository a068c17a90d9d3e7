KILDA bandgap supply rejection from vin to vref
vin vin 0 dc {vdd} ac 1
vibias vin ibias dc 1
xdut vin 0 vref ibias bandgap

* LDO INPUT GATE
* A copy of the LDO's reference-side input device at its own 4 uA, with the
* drain on the fold node's DC level. Its source and bulk are fed by an ideal
* current source, so they follow vref as the LDO's tail does while the loop
* holds fb on vref; the gate then loads vref with little more than Cgd.
xload fold vref tail tail sg13_hv_pmos w=120u l=2u ng=12
itail 0 tail dc 4u
vfold fold 0 dc 0.27

* guesses away from the zero-current state
.nodeset v(xdut.vbg)=0.8 v(xdut.a)=0.6 v(xdut.b)=0.6 v(xdut.bq)=0.55 v(xdut.cq)=0.6 v(vref)=0.6
+ v(xdut.pgate)={vdd-1.1} v(xdut.pcas)={vdd-2.0} v(xdut.o1)=0.7 v(xdut.o2)=1.0 v(xdut.xi)=0.6 v(xdut.x)=0
+ v(tail)=1.3

* solver and tolerances as in the op bench
.options rshunt=1e15 reltol=1e-6 noopiter

.control
set num_threads=1
ac dec 20 10 10meg

meas ac ripple10k find vm(vref) at=10k
meas ac ripple1m find vm(vref) at=1meg
let psrr10k_db = -20 * log10(ripple10k)
let psrr1m_db = -20 * log10(ripple1m)
echo "psrr10k_db = $&psrr10k_db"
echo "psrr1m_db = $&psrr1m_db"
.endc
.end
