KILDA ldo start-up, vin ramp from 0 V in 10 us, with ibias and vref in one of nine orders
* ORDER picks the arrival times of vin, ibias and vref: 0, all together;
* 1 and 2, ibias or vref 20 us late; 3 to 8, the six orders 20 us apart.
* vin ramps over 10 us from its arrival; ibias and vref step in 1 us. The run
* lasts WINDOW past the last arrival. signoff runs order 0 on the extracted
* block; make sweep runs all nine with --at order=0,1,2,3,4,5,6,7,8
* (doc/extracted.rst). 150 us holds the slowest start-up after the last
* arrival on the extracted block: 109 us at ss_hot, 1 mA, 4.7 uF in make
* sweep of issue 15 (122 us with the earlier behavioural ibias sink, 135 us
* on the schematic in issue 13).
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
* reference current steps into a diode-connected nmos in 1 us, and an equal
* nmos sinks its copy from ibias, with no current at 0 V. 1 pF stands for the
* mirror's gate line. The earlier behavioural sink (its current times
* 1 - exp(-v/50 mV)) stopped two runs of the extracted block on "timestep
* too small" at node ibias, and without the 1 pF one run of the schematic
* (tt, 10 mA, 1 uF, vin, vref and ibias 20 us apart) stopped at the mirror's
* gate (runs by hand, issue 15).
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

* Gear integration, 1 pS from every node to ground (rshunt) and reltol 1e-4:
* with the default trapezoidal rule the run at ff_cold, 50 mA, 4.7 uF stopped
* at 32 us, with Gear alone three later runs at 1 mA stopped, and with Gear
* and rshunt two runs at ff_cold and 50 mA stopped (runs by hand, issue 7).
* 1 pS carries 3.6 pA at 3.6 V. itl1 and itl4 as in benches/linestep.sp.
* This deck keeps ngspice's sparse solver. On the 12 points of the extracted
* block, KLU with reltol 1e-3 stopped or ran past 5 minutes at 1 to 4 points
* with each of four ibias sources tried; the sparse solver with reltol 1e-4
* stopped at 1 point with the behavioural sink, with or without 1 pF on
* ibias, and ran all 12 with the mirror above, in 57 s to 86 s each (runs by
* hand, issue 15; doc/extracted.rst).
.options method=gear rshunt=1e12 reltol=1e-4 itl1=500 itl4=50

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
