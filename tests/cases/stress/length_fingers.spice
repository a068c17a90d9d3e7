.subckt ldo_pass vin gate vout vss
XM1 vout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=1
XM2 vout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=1
XM3 vout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=1
XM4 vout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=1
XM5 vout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=1
XM6 vout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=1
XM7 vout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=1
XM8 vout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=1
.ends ldo_pass
