v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@vin @@vss @@vout @@vsense @@vref @@ibias ldo"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -120 0 -80 {}
L 4 0 80 0 120 {}
L 4 100 -40 140 -40 {}
L 4 100 40 140 40 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 40 -100 40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vin dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=vout dir=out}
B 5 137.5 37.5 142.5 42.5 {name=sense dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vref dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=ibias dir=in}
T {vin} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 60 0 0 0.2 0.2 {hcenter=true}
T {vout} 95 -47 0 1 0.2 0.2 {}
T {vsense} 95 33 0 1 0.2 0.2 {}
T {vref} -95 -47 0 0 0.2 0.2 {}
T {ibias} -95 33 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {@#0:net_name} 5 -115 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#1:net_name} 5 95 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#2:net_name} 145 -55 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#3:net_name} 145 25 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#4:net_name} -145 -55 0 1 0.15 0.15 {layer=15 hide=instance}
T {@#5:net_name} -145 25 0 1 0.15 0.15 {layer=15 hide=instance}
