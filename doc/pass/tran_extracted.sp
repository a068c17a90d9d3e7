extracted pass array, 30 us transient for the CI time budget
.lib cornerMOShv.lib mos_tt
.include ldo_pass.spice
.temp 25

vin vin 0 3.3
vss vss 0 0
* gate steps |VSG| from 0.57 V to 0.75 V and back with 1 us edges, vout follows through 24 Ohm and 1 uF
vgate gate 0 pwl(0 2.73 5u 2.73 6u 2.55 18u 2.55 19u 2.73 30u 2.73)
xpass vin gate vout vss ldo_pass
cout vout cesr 1u
resr cesr 0 10m
rload vout 0 24

.control
set num_threads=1
tran 10n 30u
meas tran vout_max max v(vout)
meas tran vout_min min v(vout)
meas tran iin_max max i(vin)
.endc
.end
