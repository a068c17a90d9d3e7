KILDA bandgap output noise at vref, 10 Hz to 100 kHz
vin vin 0 dc {vdd} ac 1
vibias vin ibias dc 1
xdut vin 0 vref ibias bandgap

* LDO INPUT GATE
* as in the psrr bench: the reference-side input device at its own 4 uA
xload fold vref tail tail sg13_hv_pmos w=120u l=2u ng=12
itail 0 tail dc 4u
vfold fold 0 dc 0.27

* guesses away from the zero-current state
.nodeset v(xdut.vbg)=0.8 v(xdut.a)=0.6 v(xdut.b)=0.6 v(xdut.bq)=0.55 v(xdut.cq)=0.6 v(vref)=0.6
+ v(xdut.pgate)={vdd-1.1} v(xdut.pcas)={vdd-2.0} v(xdut.o1)=0.7 v(xdut.o2)=1.0 v(xdut.xi)=0.6 v(xdut.x)=0
+ v(tail)=1.3

* The sparse solver, because ngspice refuses .noise under KLU.
.options rshunt=1e15 reltol=1e-6 noopiter

.control
set num_threads=1
noise v(vref) vin dec 20 10 100k 1

* the spectrum for the post step (bin/kilda noise), which integrates it again
set wr_singlescale
set wr_vecnames
set numdgt=12
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

setplot noise2
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
