* test netlist for tests/stress.test: the device kinds of bandgap, a diode
* pair in a sub-cell and one npn13G2 that is not diode-connected
.subckt core_cell a bq vss
Xq1 a a vss vss npn13G2 Nx=1 selft=0
Xq2 bq bq vss vss npn13G2
+ Nx=1 selft=0
.ends core_cell
.subckt bandgap vin vss vref ibias
Xcore a bq vss core_cell
Xpb b pgate vin vin sg13_hv_pmos w=4u l=20u
Xr b bq vss rppd w=0.5u l=20u b=0
Xmi xi o2 ibias vin sg13_hv_pmos w=4u l=2u
Xqo x vref xi vss npn13G2 Nx=1 selft=0
.ends bandgap
