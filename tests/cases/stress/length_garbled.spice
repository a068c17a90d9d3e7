.subckt ldo vin vss vout vsense vref ibias
Xfollower follower_drain amp_out gate gate sg13_hv_pmos w=10u l=0.5x ng=1
.ends ldo
