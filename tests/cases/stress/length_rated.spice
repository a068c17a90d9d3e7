* every hv device at its rated length, written in the ways a netlist may
.subckt ldo_pass vin gate vout vss
XM1 vout gate vin vin sg13_hv_pmos w=200u l=0.5u ng=1
XM2 vout gate vin vin sg13_hv_pmos w=200u l=5e-07 ng=1
.ends ldo_pass
.subckt ldo vin vss vout vsense vref ibias
Xpass vin gate vout vss ldo_pass
Xfollower follower_drain amp_out gate gate sg13_hv_pmos w=10u l = 0.50u ng=1
Xclamp_switch follower_drain ncas vss vss sg13_hv_nmos w=1u l=0.6u ng=1
Xsink nb nb vss vss sg13_hv_nmos
+ w=1.52u l=600n ng=1
Rdiv vsense vss 100k
.ends ldo
