gm/ID table check point, one device of each polarity at tt, W=5u L=1u, |VGS|=1.0 V, |VDS|=1.2 V
.lib cornerMOShv.lib mos_tt
.temp 25
vgn gn 0 dc 1.0 ac 1
vdn dn 0 1.2
xn dn gn 0 0 sg13_hv_nmos w=5u l=1u ng=1
vgp gp 0 dc -1.0 ac 1
vdp dp 0 -1.2
xp dp gp 0 0 sg13_hv_pmos w=5u l=1u ng=1
.control
set num_threads=1
op
let id = abs(@n.xn.nsg13_hv_nmos[ids])
let gm = @n.xn.nsg13_hv_nmos[gm]
let gds = @n.xn.nsg13_hv_nmos[gds]
let cgg = @n.xn.nsg13_hv_nmos[cgg] + @n.xn.nsg13_hv_nmos[cgsol] + @n.xn.nsg13_hv_nmos[cgdol]
let cgs = @n.xn.nsg13_hv_nmos[cgs] + @n.xn.nsg13_hv_nmos[cgsol]
let cgd = @n.xn.nsg13_hv_nmos[cgd] + @n.xn.nsg13_hv_nmos[cgdol]
echo "op n $&id $&gm $&gds $&cgg $&cgs $&cgd"
let id = abs(@n.xp.nsg13_hv_pmos[ids])
let gm = @n.xp.nsg13_hv_pmos[gm]
let gds = @n.xp.nsg13_hv_pmos[gds]
let cgg = @n.xp.nsg13_hv_pmos[cgg] + @n.xp.nsg13_hv_pmos[cgsol] + @n.xp.nsg13_hv_pmos[cgdol]
let cgs = @n.xp.nsg13_hv_pmos[cgs] + @n.xp.nsg13_hv_pmos[cgsol]
let cgd = @n.xp.nsg13_hv_pmos[cgd] + @n.xp.nsg13_hv_pmos[cgdol]
echo "op p $&id $&gm $&gds $&cgg $&cgs $&cgd"
ac lin 1 1e6 1e6
let cacn = abs(imag(i(vgn))) / (2 * pi * 1e6)
let cacp = abs(imag(i(vgp))) / (2 * pi * 1e6)
echo "ac n $&cacn"
echo "ac p $&cacp"
.endc
.end
