KILDA ldo start-up, vin ramp from 0 V in 10 us, with ibias and vref in one of nine orders
* ORDER picks the arrival times of vin, ibias and vref: 0, all together;
* 1 and 2, ibias or vref 20 us late; 3 to 8, the six orders 20 us apart.
* vin ramps over 10 us from its arrival; ibias and vref step in 1 us. The run
* lasts WINDOW past the last arrival, which holds the slowest start-up found
* on the extracted block (doc/extracted.rst).
.param order = 0 window = 150u
.param t_vin = {order == 5 || order == 7 ? 20u : order == 6 || order == 8 ? 40u : 0}
.param t_ib = {order == 1 || order == 3 || order == 8 ? 20u : order == 4 || order == 7 ? 40u : 0}
.param t_ref = {order == 2 || order == 4 || order == 6 ? 20u : order == 3 || order == 5 ? 40u : 0}
.csparam t_vin = {t_vin}
.csparam t_ib = {t_ib}
.csparam t_ref = {t_ref}
.csparam t_stop = {max(max(t_vin, t_ib), t_ref) + window}
vin vin 0 pwl(0 0 {t_vin + 1n} 0 {t_vin + 10u} {vdd})
vref vref 0 pwl(0 0 {t_ref + 1n} 0 {t_ref + 1u} {vref_dc})
* ibias from a current mirror, as a reference's output device is: the
* reference current steps into a diode-connected nmos in 1 us, an equal nmos
* sinks its copy from ibias, and 1 pF stands for the mirror's gate line
iref 0 ref_diode pwl(0 0 {t_ib + 1n} 0 {t_ib + 1u} {ibias_dc})
xref_diode ref_diode ref_diode 0 0 sg13_hv_nmos w=1u l=2u ng=1
xref_out ibias ref_diode 0 0 sg13_hv_nmos w=1u l=2u ng=1
cref ref_diode 0 1p
xdut vin 0 vout vout vref ibias ldo

* output capacitor with ESR and ESL, resistive load
cout vout cout_esr {cout}
resr cout_esr cout_esl {cout_esr}
lesl cout_esl 0 {cout_esl}
rload vout 0 {vout_target/iload}

* the target vout as a node, for the measures in the control block
vtarget target 0 dc {vout_target}

* Gear integration, reltol 1e-4, 1 pS from every node to ground (rshunt),
* more Newton iterations and trtol 1 in place of 7. As the loop captures vout
* at ff_cold with 4.7 uF, fold_fb falls by 0.9 V in 0.5 us; with the default
* trtol the solution turned NaN on that edge (ngspice with ngdebug set)
* and the run stopped on "timestep too small" (doc/extracted.rst). The
* sparse solver is kept, since KLU stopped more often on this deck.
.options method=gear rshunt=1e12 reltol=1e-4 itl1=500 itl4=50 trtol=1

.control
set num_threads=1
set filetype=binary
let tv = const.t_vin
let ti = const.t_ib
let tr = const.t_ref
let stop = const.t_stop
tran 50n $&stop 0 100n
* node voltages for the device-stress post step (bin/kilda stress)
write stress.raw
meas tran top max v(vout)
let over = top - v(target)[0]
let last = v(vout)[length(v(vout)) - 1]
* the clamp: vout before ibias arrives, in the orders where it comes late
let early = 0
if ti > 0
  meas tran early_top max v(vout) from=0 to=$&ti
  let early = early_top
end
echo "vin at $&tv s, ibias at $&ti s, vref at $&tr s: peak $&top V, last $&last V, peak before ibias $&early V"
* from the start of the vin ramp to the last entry into 2 percent of the
* target; no figure, and so a failed row, if the run ends outside it
let err = abs(v(vout) - v(target)) - 0.02 * v(target)
let err_last = err[length(err) - 1]
if err_last < 0
  meas tran settle when err=0 cross=last
  let startup_us = (settle - tv) * 1e6
  echo "startup_us = $&startup_us"
else
  echo "startup: vout is not within 2 percent of its target at the end of the run"
end
* the peak above the target, 0 when vout never passes it
let startup_overshoot_mv = 0
if over > 0
  let startup_overshoot_mv = over * 1e3
end
echo "startup_overshoot_mv = $&startup_overshoot_mv"
.endc
.end
