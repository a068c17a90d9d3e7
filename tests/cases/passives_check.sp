Passive units of the sizer, one rppd unit with its body and one cap_cmim tile at typical corners
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
vr r 0 dc 1
xr r 0 0 rppd w=0.5u l=20u b=0
vc c 0 dc 0 ac 1
xc c 0 cap_cmim w=20u l=20u
* body to the substrate terminal, both ends driven together
vb b 0 dc 0 ac 1
xb b b 0 rppd w=0.5u l=20u b=0
.control
set num_threads=1
op
let rppd = 1 / abs(i(vr))
echo "rppd_ohm $&rppd"
ac lin 1 1e6 1e6
let cmim = abs(imag(i(vc))) / (2 * pi * 1e6)
echo "cmim_f $&cmim"
let body = abs(imag(i(vb))) / (2 * pi * 1e6)
echo "body_f $&body"
.endc
.end
