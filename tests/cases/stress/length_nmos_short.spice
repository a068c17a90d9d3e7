.subckt ldo vin vss vout vsense vref ibias
Xfollower follower_drain amp_out gate gate sg13_hv_pmos w=10u l=0.5u ng=1
Xclamp_switch follower_drain ncas vss vss sg13_hv_nmos w=1u l=0.59u ng=1
.ends ldo
