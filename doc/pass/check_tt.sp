pass array overdrive check at tt 25 C, vin 3.3 V, vout 1.2 V, 280 fingers of 200u x 0.5u
.lib cornerMOShv.lib mos_tt
.temp 25
vs s 0 3.3
vg g 0 2.5
vd d 0 1.2
xm d g s s sg13_hv_pmos w=200u l=0.5u ng=1
.control
set num_threads=1
foreach load 50e-3 60e-3
  let target = $load / 280
  let low = 0.3
  let high = 1.5
  let k = 0
  while k < 40
    let vsg = (low + high) / 2
    alter vg dc = 3.3 - vsg
    op
    if abs(@n.xm.nsg13_hv_pmos[ids]) > target
      let high = vsg
    else
      let low = vsg
    end
    let k = k + 1
  end
  let vth = abs(@n.xm.nsg13_hv_pmos[vth])
  let vov = vsg - vth
  let gain = @n.xm.nsg13_hv_pmos[gm] / @n.xm.nsg13_hv_pmos[gds]
  echo "iload=$load vsg=$&vsg vth=$&vth overdrive=$&vov gm_gds=$&gain"
end
.endc
.end
