Design review
=============

The review of the plan found 14 faults by working cases of the specification by hand, and no limit of the specification was eased to close them. We keep them below with the case that fails, the grade the review gives it, the fix in the plan and the test or run that must show it. At present the pass device, the sizer, the LDO schematic and its six benches (loop, psrr, dc, loadstep, linestep, startup) exist. The leaf ``layout/leaf/pass_finger.mag`` is tiled by ``layout/pass_array.tcl`` into ``ldo_pass``, 256 fingers of ``sg13_hv_pmos`` with W=200u and L=0.45u, and ``signoff run signoff/ldo.toml`` checks it for drc, lvs and pex. The sizer (``doc/sizer.rst``) predicts every loop figure from the network model, and its figures below come from ``doc/sizer_report.txt`` as written by ``make sizes``. The bench figures come from ``make review`` (the review's runs, ``signoff sim ... --schematic --samples 0``), from ``signoff run signoff/ldo.toml`` and from the runs named in ``doc/transient.rst``, all on the schematic ``cells/ldo.spice`` of the commit that adds the transient benches; the LDO has no layout yet, so no figure here is extracted. Every other check in the table is marked "not run yet", with the stage that brings it in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 3 37 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - PSRR at 10 kHz, 50 mA and 1 uF. The output pole is at 72 kHz, so vout is not an AC ground at 10 kHz and the lag-lead returned to vout acts as a Miller capacitor. Loop gain at 10 kHz is then the plateau β·A_mid, about 32 dB instead of the assumed 50 dB, and the hand model gives about 34 dB of rejection at every load.
     - blocks ``psrr_10k``
     - T(f) and PSRR(f) come from one network, with no single-pole shortcut below the output pole. The lag-lead is evaluated returned to vout and to vin. Returned to vin it gave 49 dB of loop gain at 10 kHz and 51 to 62 dB of rejection for a 60 to 80 dB amplifier.
     - ``tests/network.test`` compares the network model with an ngspice AC run of the same ideal network (``tests/cases/network_check.sp``) at 50 mA and 1 uF, and they agree within 0.1 dB, 0.5 degrees and 1 %. With the lag-lead to vout the loop gain at 10 kHz is 31.5 dB, and returned to vin it is 47.6 dB. The psrr bench at 50 mA, 1 uF and ss_hot on the schematic (``make review``) gives 64.9 dB at 10 kHz, 36.0 dB at 1 MHz and a dip of 11.9 dB, with the unity-gain frequency at 899 kHz. Over all loads and C_out at the three corners the worst rejection at 10 kHz on the schematic is 63.3 dB at ss_hot, 1 mA, 1 uF (``signoff run``).
   * - 2
     - The PSRR budget of the plan does not close. With k = 0.97 and g_ds = 30 mS, 9 Ohm and 50 dB give 58.2 dB. While T is large the rejection is A(f)·β / ((1 − k) + g_ds/gm), which is 52 to 56 dB at the values in the plan.
     - blocks ``psrr_10k``
     - A single bound, (1 − k) + g_ds/gm_pass below 0.04 at tt and 0.033 at ss_hot, sets the pass L and the amplifier gain. Gain boosting is brought forward if the folded cascode cannot meet it.
     - ``psrr-review-case`` in ``tests/equations.test`` gives 58.2 dB at k = 0.97 and g_ds = 30 mS, below 60 dB. The psrr bench runs on the schematic (finding 1); ``make compare`` (``doc/compare.rst``) holds the sizer's rejection at 1 MHz against it at every point, and the schematic falls 10 dB to 18 dB short of the prediction at 10 mA and 50 mA, listed in ``signoff/pending``. The k of the sizer is not compared on its own.
   * - 3
     - Phase margin at 10 mA and 50 mA with 1 uF is 12 to 25 degrees by hand. The buffer pole needs gm_buf of 1.45 mS at 10 mA (73 uA) and 3.8 mS at 50 mA (240 uA), but a 1:500 to 1:1000 copy over the floor supplies only 15 to 30 uA and 55 to 110 uA. The R_z·C_a pole (R_z about 1 to 1.8 MOhm, C_a 0.2 to 0.3 pF) lands at 0.35 to 0.9 MHz.
     - blocks ``phase_margin``
     - The buffer is sized at 10 mA, the load that binds. The adaptive copy is scaled after the sense mirror and also feeds the amplifier tail. The R_z·C_a and buffer poles are part of the PM prediction, and the sizer fails when any pole is below twice the UGF.
     - ``pole-ratio-just-below-two`` in ``tests/equations.test`` and ``judge-buffer-ratio-below-two`` and ``judge-rz-ratio-below-two`` in ``tests/sizer.test`` refuse a ratio of 1.99. The sized design has least ratios of 3.02 (buffer) and 4.03 (R_z·C_a) at ff_cold, 50 mA, 1 uF, and a worst predicted PM of 52.6 degrees at ss_hot, 1 mA, 4.7 uF. The binding load turned out to be 50 mA, not 10 mA, so the adaptive copy to the buffer is sized at every load. The loop bench on the schematic with 1 uF (``make review``) gives, at ss_hot, 92.9 dB, 207 kHz and 91.4 degrees at 10 mA and 87.7 dB, 904 kHz and 67.1 degrees at 50 mA; at ff_cold, 96.1 dB, 350 kHz and 88.2 degrees at 10 mA and 91.5 dB, 1.45 MHz and 50.5 degrees at 50 mA. The sizer predicted 90.6 dB, 201 kHz and 94.0 degrees and 86.0 dB, 852 kHz and 88.8 degrees at ss_hot, and 96.6 dB, 339 kHz and 92.5 degrees and 91.6 dB, 1.30 MHz and 82.9 degrees at ff_cold: gain and crossing agree within 2.5 dB and 11 %, the PM at 10 mA within 5 degrees, but at 50 mA the bench has 22 and 32 degrees less. On the schematic the amplifier output peaks near 2 MHz where the follower, with the pass gate behind it, loads it (a copy of the run deck printing amp_out/fb, ff_cold, 50 mA, 1 uF, run on the sizes with the filter at 50 kHz), which the network model does not hold. The worst PM over the 18 points on the schematic is 50.5 degrees at ff_cold, 50 mA, 1 uF (``signoff run``). How the design got there (no adaptive copy into the amplifier, filter at 500 kHz, lag-lead zero at 9 kHz) is in ``doc/transient.rst``; the comparison at every point is ``make compare`` (``doc/compare.rst``).
   * - 4
     - Cff has no good node. At the pass gate behind a 400 Ohm buffer, 3 pF moves k at 1 MHz only from 0.203 to 0.209. At the amplifier output it adds 1 to 3 pF to C_a, and PM at 1 mA with 1 uF falls to 19 to 30 degrees.
     - blocks ``psrr_1m`` or ``phase_margin``
     - The network model places and sizes Cff, and its capacitance is always counted in C_a. The plateau is built at a lower impedance where needed.
     - The sizer's Cff study (``doc/sizer.rst``) gives less than 0.1 dB of change in the worst PSRR at 1 MHz from 0 to 3 pF at the pass gate, and a worst PM of 39 degrees with 1.2 pF at the amplifier output. Cff is kept at the pass gate (1.81 pF). On the schematic, copies of the run decks with the three Cff tiles deleted give 36.11 dB at 1 MHz against 36.01 dB with Cff (ss_hot, 50 mA, 1 uF), 41.08 dB against 41.00 dB (ff_cold, 10 mA, 1 uF), and a PM of 51.37 against 51.35 degrees (ss_hot, 1 mA, 4.7 uF) and 51.48 against 50.53 degrees (ff_cold, 50 mA, 1 uF); these were run once by hand from ``signoff run`` folders and are not a make target. Cff at the amplifier output was not run on the schematic.
   * - 5
     - The planted faults may not fail. With Cff removed and the bias floor halved, PSRR at 1 MHz stays at 30.4 to 32 dB, because the loop still gives 8 dB at 1 MHz and the floor is under 5 % of the buffer current at 50 mA. With C_C cut to a quarter, PM stays near 59 degrees at 1 mA with 4.7 uF and is unchanged at 10 mA and 50 mA.
     - breaks sign-off (faults check)
     - The sizer predicts both faults before any layout. A fault that a sound design cannot catch stays listed with its measured margin, and the design is not weakened to catch it.
     - The sizer reports both faults at every corner. C_C cut to a quarter gives a worst PM of 29.2 degrees (ss_hot, 1 mA, 4.7 uF), so it is predicted to be caught with 15.8 degrees to spare. Cff removed with the buffer floor halved leaves a worst PSRR at 1 MHz of 52.5 dB (ss_hot, 10 mA, 1 uF), 22.5 dB above the row, so it is predicted not to be caught. ``signoff run --only faults`` on the first layout is not run yet (faults).
   * - 6
     - Quiescent current taken as vin current less load current reaches 73 to 223 uA at 50 mA with the adaptive copy. A 1.2/0 resistor load at 0 mA crashes ngspice, and a nominal load current turns a 2 mV offset into 83 uA at 50 mA.
     - blocks ``quiescent``, breaks sign-off
     - The locked row holds 0 mA and 1 mA only, and ground current at 10 mA and 50 mA is the stretch row ``ground_current``. No load element is placed at 0 mA, and both currents are measured rather than taken as nominal.
     - The dc bench (``benches/dc.sp``) places no load at 0 mA and measures the load current with ammeters on the output and sense pins. ``make review`` runs it at 0, 1, 10 and 50 mA at every corner: vin current less load current is 27.7, 34.3, 88.0 and 311.4 uA at tt, 27.1, 33.5, 85.9 and 306.6 uA at ss_hot, and 28.5, 35.6, 91.0 and 317.9 uA at ff_cold, with vout between 1.1999 V and 1.2000 V. The quiescent row (0 and 1 mA) is met with 14.4 uA to spare at ff_cold, 1 mA. At 50 mA the ground current is 0.6 % of the load, mostly the adaptive copy to the buffer; ``ground_current`` has no limit.
   * - 7
     - After the fixes for finding 3 the quiescent total at 1 mA is about 47 uA, only 3 uA under the row.
     - degrades
     - The sizer prints the quiescent current branch by branch and stops with an error above 50 uA.
     - ``judge-quiescent-past-limit`` and ``judge-quiescent-at-no-load`` in ``tests/sizer.test`` fail 50.1 uA at 1 mA and at 0 mA. The sized design predicts 33.6 uA at tt and 34.4 uA at ff_cold at 1 mA, with the adaptive copy counted. The dc bench on the schematic gives 34.3 uA and 35.6 uA there (``make review``), 0.7 and 1.2 uA above the prediction and 14.4 uA under the row at worst.
   * - 8
     - If ibias arrives late at start-up, the PMOS follower has no pull-up. The pass gate sits near 1 V and vout rises towards vin (3.0 to 3.6 V) on a 1.2 V VCO supply, and at 3.6 V the pass device sees the full 3.6 V.
     - hazard to the load
     - A clamp holds the pass gate at vin until bias current flows. The startup bench applies vin, ibias and vref in every order, and our own device-stress check holds the hv devices to the kit rating.
     - The startup bench (``benches/startup.sp``, ``doc/transient.rst``) runs nine orders of vin, ibias and vref at each of 12 points, ibias 20 us and 40 us late among them. The greatest vout before a late ibias arrives is 2.9 mV (ff_cold, 1 mA, 1 uF), so the clamp holds vout at 0 V. Every transient bench prints the largest |VDS| and |VGS| of the hv devices, and ``bin/kilda stress-check`` holds them to the process specification's 3.3 V (``tests/stress.test``). Start-up at ff_cold reaches 3.6 V on the pass device, the follower and the keeper while vout is held at 0 V; the specification's vin of 3.6 V is over the rating, and the four points are listed in ``signoff/pending``. The keeper's gates moved from vss to vout, so that its |VGS| is within the rating once vout is up.
   * - 9
     - A pending row for an option not yet built, such as ``ldo:spec:gain_boost``, covers nothing. signoff then adds a failing item and CI fails. The project also cannot attach an out-of-reach record to a locked row.
     - breaks sign-off (CI and release)
     - Parts not yet built go into ``signoff/pending`` as ``brief:`` rows, which signoff does not read, and ``ldo:`` rows name only a check that fails now. ``out_of_reach`` is added to a locked row by the owner of the specification after three recorded attempts.
     - ``signoff run signoff/ldo.toml`` prints no pending item as failing
   * - 10
     - A single planted fault that removes both the guard ring and the Kelvin sense route is caught by the guard-ring message alone. A broken Kelvin check would then pass unseen.
     - degrades the layout check
     - Two fault entries, each with its own ``says`` message.
     - not run yet: both entries in the faults check (faults)
   * - 11
     - Magic writes rppd without EXTBlock (111/0), so DRC and LVS fail on every resistor.
     - breaks sign-off
     - The GDS step adds 111/0 over each rppd body, and resistors are drawn with ``bar 0``.
     - not run yet, comes with the rppd leaf cell: drc and lvs on the rppd leaf, and a case that fails without 111/0 (layout check)
   * - 12
     - The undershoot rule ΔI/(A_mid·β·gm_pass) uses the gm at 1 mA for a 49 mA step. The gate moves only about 0.23 V, and the droop is set by loop delay and gate slew instead.
     - degrades the prediction
     - The sizer predicts undershoot from loop delay and gate slew, and the loadstep bench decides.
     - ``kilda::equations::undershoot`` takes the loop delay 1/(2π·UGF) plus the gate's slew time, and ``undershoot-hand-case`` checks it at 49 mA, 1 uF, 1 MHz, 77 pF, 0.23 V and 300 uA (10.7 mV). The sizer predicts 212.7 mV at ss_hot with 1 uF because the delay term uses the 1 mA unity-gain frequency for the whole edge (``doc/sizer.rst``). The loadstep bench gives 31.3 mV there (``signoff run``), a ratio of 6.8; ``make undershoot`` (``tests/compare.test``) prints the two and the miss stands as ``compare:undershoot:ss_hot_1u`` in ``signoff/pending``. The row itself is met on the schematic.
   * - 13
     - CI time. About 500 devices at 1.2 ms per device per simulated microsecond, 42 transients with 4.7 uF tails of about 100 us, 40 Monte Carlo samples on the AC and DC benches and six faults add up to 84 to 139 core-minutes. That is 42 to 70 minutes on two cores, against a limit of 60 minutes.
     - breaks sign-off (CI)
     - The pass device is 256 fingers of 200 um. Monte Carlo runs on the DC output row only. Line-step and start-up rows run in CI at the four corners of load and C_out, and ``make sweep`` runs the full set. The first extracted run is timed and the budget recomputed.
     - Run time of each signoff group from ``report.json``, in ``README.md``. On two cores a clean-clone ``.ci/run`` took 459 s with the loop, psrr and dc benches (commit 2b2ce89) and 863 s with the transient benches added (commit c00e302, spec group 766 s), well inside 60 minutes. No extracted LDO exists yet, so the extracted budget is not measured.
   * - 14
     - The pass width sized at ss and 85 C is 46 to 55 mm, so W·L·Cox is 103 to 123 pF, while the plan uses 110 to 125 pF.
     - degrades
     - The pass sizing sweep (``doc/pass/sweep_ss.sp``) at ss, 85 C, VSG = \|VTH\| + 150 mV and L = 0.45u gives a gate capacitance of 0.300 pF per 200 um finger, counting PSP's cgg and both overlap capacitances. That is about 77 pF for 256 fingers in saturation. In the triode region, for example with the gate pulled down at start-up, it rises towards the full W·L·Cox plus overlap. The sizer takes the pole budgets from the modelled value at each operating point.
     - The sizer reads Cgs and Cgd of the pass device from the ss, tt and ff tables at each load, and the buffer pole in ``doc/sizer_report.txt`` uses their sum with the sense device's Cgg.
