KILDA ldo start-up, vin ramp from 0 V in 10 us, with ibias and vref in every order
* Nine runs: vin, ibias and vref arrive together (300 us), then with ibias
* or vref 20 us late, then in each of the six orders 20 us apart (100 us
* each). vin ramps over 10 us from its arrival; ibias and vref step in 1 us.
.param t_vin = 0 t_ib = 0 t_ref = 0
vin vin 0 pwl(0 0 {t_vin + 1n} 0 {t_vin + 10u} {vdd})
vref vref 0 pwl(0 0 {t_ref + 1n} 0 {t_ref + 1u} {vref_dc})
* ibias as a current sink that needs headroom, as a reference's output
* device does: its current once enabled and above about 0.2 V, none at 0 V
vib_en ib_en 0 pwl(0 0 {t_ib + 1n} 0 {t_ib + 1u} 1)
bib ibias 0 i = {ibias_dc} * v(ib_en) * (1 - exp(-max(v(ibias), 0) / 0.05))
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
* and rshunt two runs at ff_cold and 50 mA stopped, each on "timestep too
* small" at node ibias (runs by hand, issue 7). 1 pS carries 3.6 pA at 3.6 V.
* itl1 and itl4 as in benches/linestep.sp.
.options method=gear rshunt=1e12 reltol=1e-4 itl1=500 itl4=50

.control
set num_threads=1
set filetype=binary
* arrival times of vin, ibias and vref in each run, in the const plot
compose tvin values 0 0 0 0 0 20e-6 40e-6 20e-6 40e-6
compose tib values 0 20e-6 0 20e-6 40e-6 0 0 40e-6 20e-6
compose tref values 0 0 20e-6 40e-6 20e-6 40e-6 20e-6 0 0
* loop state in control variables, which every plot sees
set peak_v = 0
foreach k 0 1 2 3 4 5 6 7 8
  let tv = const.tvin[$k]
  let ti = const.tib[$k]
  let tr = const.tref[$k]
  alterparam t_vin = $&tv
  alterparam t_ib = $&ti
  alterparam t_ref = $&tr
  reset
  * the first run is long enough for vout to come back within 2 percent
  * after its overshoot at 1 mA with 4.7 uF, where only the load drains it
  if $k = 0
    tran 50n 300u 0 100n
  else
    tran 50n 100u 0 100n
  end
  write stress$k
  meas tran top max v(vout)
  let over = top - v(target)[0]
  let best = $peak_v
  if over > best
    set peak_v = "$&over"
  end
  let last = v(vout)[length(v(vout)) - 1]
  * the clamp: vout before ibias arrives, in the runs where it comes late
  let early = 0
  if ti > 0
    meas tran early_top max v(vout) from=0 to=$&ti
    let early = early_top
  end
  echo "run $k: vin at $&tv s, ibias at $&ti s, vref at $&tr s: peak $&top V, last $&last V, peak before ibias $&early V"
  if $k = 0
    * from the start of the vin ramp to the last entry into 2 percent of
    * the target; no figure, and so a failed row, if the run ends outside it
    let err = abs(v(vout) - v(target)) - 0.02 * v(target)
    let err_last = err[length(err) - 1]
    if err_last < 0
      meas tran settle when err=0 cross=last
      let startup_us = settle * 1e6
      echo "startup_us = $&startup_us"
    else
      echo "startup: vout is not within 2 percent of its target at the end of the first run"
    end
  end
end
* the peak above the target over the nine runs, 0 when vout never passes it
let startup_overshoot_mv = $peak_v * 1e3
echo "startup_overshoot_mv = $&startup_overshoot_mv"
.endc
.end
