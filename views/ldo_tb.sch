v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vsense is tied to vout at the load} 210 190 0 0 0.2 0.2 {}
N 0 -120 0 -180 {lab=vin}
N -420 -180 0 -180 {lab=vin}
N -420 -180 -420 -130 {lab=vin}
N -300 -40 -140 -40 {lab=vref}
N -300 -40 -300 -30 {lab=vref}
N -180 40 -140 40 {lab=ibias}
N -180 40 -180 70 {lab=ibias}
N 0 120 0 150 {lab=GND}
N 140 -40 260 -40 {lab=vout}
N 260 -40 380 -40 {lab=vout}
N 380 -40 460 -40 {lab=vout}
N 260 20 260 40 {lab=esr}
N 140 40 200 40 {lab=vout}
N 200 40 200 180 {lab=vout}
N 200 180 460 180 {lab=vout}
N 460 -40 460 180 {lab=vout}
C {ldo.sym} 0 0 0 0 {name=x1}
C {devices/vsource.sym} -420 -100 0 0 {name=V_in value=3.3 savecurrent=false}
C {devices/vsource.sym} -300 0 0 0 {name=V_ref value=0.6 savecurrent=false}
C {devices/isource.sym} -180 100 0 0 {name=I_bias value=2u}
C {devices/capa.sym} 260 -10 0 0 {name=C_out
m=1
value=1u
footprint=1206
device="ceramic capacitor"}
C {devices/res.sym} 260 70 0 0 {name=R_esr
value=\{cout_esr\}
footprint=1206
device=resistor
m=1}
C {devices/res.sym} 380 -10 0 0 {name=R_load
value=120
footprint=1206
device=resistor
m=1}
C {devices/gnd.sym} -420 -70 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} -180 130 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 0 150 0 0 {name=l4 lab=GND}
C {devices/gnd.sym} 260 100 0 0 {name=l5 lab=GND}
C {devices/gnd.sym} 380 20 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} -420 -180 0 0 {name=p1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -300 -40 0 0 {name=p2 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -180 40 0 0 {name=p3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 460 -40 0 1 {name=p4 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 260 20 0 1 {name=p5 sig_type=std_logic lab=esr}
C {devices/code_shown.sym} -440 240 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
"}
C {devices/code_shown.sym} -440 380 0 0 {name=CELLS only_toplevel=true
format="tcleval( @value )"
value="
.include [file normalize [xschem get current_dirname]/../cells/ldo_pass.spice]
.include [file normalize [xschem get current_dirname]/../cells/ldo.spice]
.include [file normalize [xschem get current_dirname]/../cells/ldo_params.spice]
"}
C {devices/code_shown.sym} 220 240 0 0 {name=NGSPICE only_toplevel=true
value="
.temp 25
* KLU, because Sparse needs 40 s of gmin stepping on this netlist
.options klu
.control
set num_threads=1
op
let vout_v = v(vout)
echo \\"vout_v = $&vout_v\\"
.endc
"}
