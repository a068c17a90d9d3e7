* ldo without a device on gate, vin and vout
.subckt ldo vin vss vout vsense vref ibias
Xkeeper gate vout vin vin sg13_hv_pmos w=0.3u l=4u ng=1
Xsink gate nb vss vss sg13_hv_nmos w=1.52u l=2u ng=1
.ends ldo
