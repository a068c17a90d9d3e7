* flat ldo as signoff writes an extracted one, nets split into NET__N pieces
.subckt ldo vin vss vout vsense vref ibias
X0 vout__3 gate__1 vin__2 vin sg13_hv_pmos w=200u l=0.45u ng=1
X1 vin__4 gate vout vin sg13_hv_pmos w=200u l=0.45u ng=1
X2 gate__2 vout__1 vin__4 vin sg13_hv_pmos w=0.3u l=4u ng=1
X3 follower_drain amp_out gate__1 gate sg13_hv_pmos w=10u l=0.45u ng=1
X4 gate_out gate vin vin sg13_hv_pmos w=1u l=1u ng=1
R0 gate gate__1 2.5
R1 vout vout__1 0.1
.ends ldo
