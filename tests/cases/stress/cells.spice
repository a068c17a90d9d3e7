* test netlist for tests/stress.test: hv devices in ldo and a two-finger
* pass cell, with nets named as in the real ldo
.subckt pair_cell top gate bottom
Xf1 bottom gate top top sg13_hv_pmos w=1u l=0.45u ng=1
Xf2 bottom gate top top sg13_hv_pmos w=1u l=0.45u ng=1
.ends pair_cell
.subckt ldo vin vss vout vsense vref ibias
Xpass vin gate vout pair_cell
Xkeeper gate vout vin vin sg13_hv_pmos w=0.3u l=4u ng=1
Xsink gate nb vss vss sg13_hv_nmos
+ w=1.52u l=2u ng=1
Xcascode nb ncas gate vss sg13_hv_nmos w=1u l=1u ng=1
Rdiv vsense vss 100k
.ends ldo
