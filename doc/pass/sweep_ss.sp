pass finger sizing sweep, sg13_hv_pmos W=200u, ss 85 C, vin 3.0 V, vout 1.2 V
.lib cornerMOShv.lib mos_ss
.temp 85
.param len=0.45u
vs s 0 3.0
vg g 0 2.2
vd d 0 1.2
xm d g s s sg13_hv_pmos w=200u l={len} ng=1
.control
set num_threads=1
foreach l 0.40u 0.45u 0.50u 0.60u 0.80u 1.00u
  alterparam len=$l
  reset
  let vgate = 2.2
  let k = 0
  while k < 6
    alter vg dc = vgate
    op
    let vgate = 3.0 - (abs(@n.xm.nsg13_hv_pmos[vth]) + 0.150)
    let k = k + 1
  end
  alter vg dc = vgate
  op
  let id = abs(@n.xm.nsg13_hv_pmos[ids])
  let gm = @n.xm.nsg13_hv_pmos[gm]
  let gds = @n.xm.nsg13_hv_pmos[gds]
  let cgg = @n.xm.nsg13_hv_pmos[cgg] + @n.xm.nsg13_hv_pmos[cgsol] + @n.xm.nsg13_hv_pmos[cgdol]
  let vth = abs(@n.xm.nsg13_hv_pmos[vth])
  let vsg = 3.0 - vgate
  let gain = gm / gds
  let gmid = gm / id
  let fingers = 60e-3 / id
  echo "l=$l vth=$&vth vsg=$&vsg id_finger=$&id gm_gds=$&gain gm_id=$&gmid fingers_60ma=$&fingers cgg_finger=$&cgg"
end
.endc
.end
