HBT table check point, npn13G2 Nx=1 with collector and base shorted, fed from a current source
.lib cornerHBT.lib hbt_typ
.temp 37
idiode 0 d dc 3.3u
vcollector d c 0
xq c d 0 0 npn13G2 Nx=1
.control
set num_threads=1
let current = @idiode[dc]
let low = 0.99 * current
let high = 1.01 * current
let increment = 0.01 * current
dc idiode $&low $&high $&increment
let points = length(v(d))
let vbe = v(d)[1]
let ic = i(vcollector)[1]
let r = (v(d)[2] - v(d)[0]) / (i(vcollector)[2] - i(vcollector)[0])
echo "check $&points $&vbe $&ic $&r"
.endc
.end
