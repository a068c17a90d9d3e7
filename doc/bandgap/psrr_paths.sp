bandgap supply rejection split by path, tt, 25 C
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include paths.spice
.param vdd=3.3
.temp 25

* one supply a path, each with its own ac magnitude; the ibias pin rides on vpin
vmirror vin_mirror 0 dc {vdd} ac 0
vota vin_ota 0 dc {vdd} ac 0
vbias vin_bias 0 dc {vdd} ac 0
vstack vin_stack 0 dc {vdd} ac 0
vkick vin_kick 0 dc {vdd} ac 0
vpin vin_pin 0 dc {vdd} ac 0
vibias vin_pin ibias dc 1
xdut vin_mirror vin_ota vin_bias vin_stack vin_kick 0 vref ibias bandgap_paths

* the LDO's input device, as in benches/bandgap_psrr.sp
xload fold vref tail tail sg13_hv_pmos w=120u l=2u ng=12
itail 0 tail dc 4u
vfold fold 0 dc 0.27

.nodeset v(xdut.vbg)=0.8 v(xdut.a)=0.6 v(xdut.b)=0.6 v(xdut.bq)=0.55 v(xdut.cq)=0.6 v(vref)=0.6
+ v(xdut.pgate)={vdd-1.1} v(xdut.pcas)={vdd-2.0} v(xdut.o1)=0.7 v(xdut.o2)=1.0 v(xdut.xi)=0.6 v(xdut.x)=0 v(tail)=1.3
.options rshunt=1e15 reltol=1e-6 noopiter

* Each path is run alone, and the paths' complex sum is the whole ripple.
* alter takes no variable in its device name, so the runs are written out.
.control
set num_threads=1

alter @vmirror[acmag]=1
ac lin 1 10k 10k
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vmirror 10k re $&re im $&im db $&db"
ac lin 1 1e6 1e6
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vmirror 1m re $&re im $&im db $&db"
alter @vmirror[acmag]=0

alter @vota[acmag]=1
ac lin 1 10k 10k
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vota 10k re $&re im $&im db $&db"
ac lin 1 1e6 1e6
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vota 1m re $&re im $&im db $&db"
alter @vota[acmag]=0

alter @vbias[acmag]=1
ac lin 1 10k 10k
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vbias 10k re $&re im $&im db $&db"
ac lin 1 1e6 1e6
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vbias 1m re $&re im $&im db $&db"
alter @vbias[acmag]=0

alter @vstack[acmag]=1
ac lin 1 10k 10k
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vstack 10k re $&re im $&im db $&db"
ac lin 1 1e6 1e6
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vstack 1m re $&re im $&im db $&db"
alter @vstack[acmag]=0

alter @vkick[acmag]=1
ac lin 1 10k 10k
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vkick 10k re $&re im $&im db $&db"
ac lin 1 1e6 1e6
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vkick 1m re $&re im $&im db $&db"
alter @vkick[acmag]=0

alter @vpin[acmag]=1
ac lin 1 10k 10k
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vpin 10k re $&re im $&im db $&db"
ac lin 1 1e6 1e6
let re = real(v(vref))
let im = imag(v(vref))
let db = vdb(vref)
echo "path vpin 1m re $&re im $&im db $&db"
alter @vpin[acmag]=0

alter @vmirror[acmag]=1
alter @vota[acmag]=1
alter @vbias[acmag]=1
alter @vstack[acmag]=1
alter @vkick[acmag]=1
alter @vpin[acmag]=1
ac lin 1 10k 10k
let db = vdb(vref)
echo "path all 10k db $&db"
ac lin 1 1e6 1e6
let db = vdb(vref)
echo "path all 1m db $&db"
.endc
.end
