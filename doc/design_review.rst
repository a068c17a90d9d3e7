Design review
=============

The review of the plan found 14 faults by working cases of the specification by hand, and no limit of the specification was eased to close them. A second round, before the layout work, found five more (15 to 19), and a simulation of the schematic found five capacitances missing from the sizer's network model (below the table). We keep them below with the case that fails, the grade the review gives it, the fix in the plan and the test or run that must show it. At present the pass device, the sizer, the LDO schematic and its six benches (loop, psrr, dc, loadstep, linestep, startup) exist. The leaf ``layout/leaf/pass_finger.mag`` is tiled by ``layout/pass_array.tcl`` into ``ldo_pass``, 280 fingers of ``sg13_hv_pmos`` with W=200u and L=0.5u, and ``signoff run signoff/ldo.toml`` checks it for drc, lvs and pex. The sizer (``doc/sizer.rst``) predicts every loop figure from the network model, and its figures below come from ``doc/sizer_report.txt`` as written by ``make sizes``. The bench figures come from ``make sweep`` (every bench at every load and C_out at the three corners, ``signoff sim ... --schematic --samples 0``), from ``make reference-study`` and from the runs named in ``doc/transient.rst``, on the schematic ``cells/ldo.spice`` of issue 11, except where a row names issue 13. Issue 13 rounded the input pair to 12 whole units of its leaf a side (120 um for 124.09 um) and re-sized the rest; its ``make sweep`` (``doc/sweep_schematic.txt``) moved each worst figure of the table by at most 0.6 dB, 0.4 degrees, 0.4 mV of undershoot and 0.2 uA, and every row is still met. The LDO has no layout yet, so no figure here is extracted. Every other check in the table is marked "not run yet", with the stage that brings it in parentheses.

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
     - ``tests/network.test`` compares the network model with an ngspice AC run of the same ideal network at 50 mA and 1 uF, once as the plan drew it (``tests/cases/network_check.sp``) and once with every capacitance of the schematic (``tests/cases/network_full_check.sp``), and they agree within 0.1 dB, 0.5 degrees and 1 %. With the lag-lead to vout the loop gain at 10 kHz is 31.5 dB, and returned to vin it is 47.6 dB. The psrr bench at 50 mA, 1 uF and ss_hot on the schematic (``make sweep``) gives 81.1 dB at 10 kHz, 53.9 dB at 1 MHz and a dip of 7.5 dB, with the unity-gain frequency at 786 kHz. Over all loads and C_out at the three corners the worst rejection at 10 kHz on the schematic is 74.5 dB at ss_hot, 1 mA, 1 uF.
   * - 2
     - The PSRR budget of the plan does not close. With k = 0.97 and g_ds = 30 mS, 9 Ohm and 50 dB give 58.2 dB. While T is large the rejection is A(f)·β / ((1 − k) + g_ds/gm), which is 52 to 56 dB at the values in the plan.
     - blocks ``psrr_10k``
     - A single bound, (1 − k) + g_ds/gm_pass below 0.04 at tt and 0.033 at ss_hot, sets the pass L and the amplifier gain. Gain boosting is brought forward if the folded cascode cannot meet it.
     - ``psrr-review-case`` in ``tests/equations.test`` gives 58.2 dB at k = 0.97 and g_ds = 30 mS, below 60 dB. The psrr bench runs on the schematic (finding 1); ``make compare`` (``doc/compare.rst``) holds the sizer's rejection at 1 MHz against it at every point, and all 18 points agree within 1.6 dB. The k of the sizer is not compared on its own; at 10 kHz the model gives 4 dB to 16 dB less rejection than the schematic (``doc/reference_vin.rst``).
   * - 3
     - Phase margin at 10 mA and 50 mA with 1 uF is 12 to 25 degrees by hand. The buffer pole needs gm_buf of 1.45 mS at 10 mA (73 uA) and 3.8 mS at 50 mA (240 uA), but a 1:500 to 1:1000 copy over the floor supplies only 15 to 30 uA and 55 to 110 uA. The R_z·C_a pole (R_z about 1 to 1.8 MOhm, C_a 0.2 to 0.3 pF) lands at 0.35 to 0.9 MHz.
     - blocks ``phase_margin``
     - The buffer is sized at 10 mA, the load that binds. The adaptive copy is scaled after the sense mirror and also feeds the amplifier tail. The R_z·C_a and buffer poles are part of the PM prediction, and the sizer fails when any pole is below twice the UGF.
     - ``pole-ratio-just-below-two`` in ``tests/equations.test`` and ``judge-buffer-ratio-below-two`` and ``judge-rz-ratio-below-two`` in ``tests/sizer.test`` refuse a ratio of 1.99. The sized design holds the buffer pole at four times the unity-gain frequency, with least ratios of 4.03 (buffer) and 2.67 (R_z·C_a) at ff_cold, 50 mA, 1 uF, and a worst predicted PM of 49.9 degrees at ss_hot, 1 mA, 4.7 uF (sizer report of issue 13). The binding load turned out to be 50 mA, not 10 mA, so the adaptive copy to the buffer is sized at every load. The loop bench on the schematic with 1 uF (``make sweep``) gives, at ss_hot, 92.3 dB, 198 kHz and 92.7 degrees at 10 mA and 87.3 dB, 786 kHz and 71.6 degrees at 50 mA; at ff_cold, 95.9 dB, 343 kHz and 88.7 degrees at 10 mA and 91.3 dB, 1.34 MHz and 54.4 degrees at 50 mA. ``make compare`` holds the sizer's loop gain, unity-gain frequency and PM against these at all 72 points and finds no miss (``doc/compare.rst``). The worst PM over the 18 points on the schematic is 48.5 degrees at ss_hot, 1 mA, 4.7 uF. Before issue 11 the model left out the follower's input capacitance to the pass gate and over-predicted the PM at 50 mA with 1 uF by 22 to 32 degrees (model diagnosis, below).
   * - 4
     - Cff has no good node. At the pass gate behind a 400 Ohm buffer, 3 pF moves k at 1 MHz only from 0.203 to 0.209. At the amplifier output it adds 1 to 3 pF to C_a, and PM at 1 mA with 1 uF falls to 19 to 30 degrees.
     - blocks ``psrr_1m`` or ``phase_margin``
     - The network model places and sizes Cff, and its capacitance is always counted in C_a. The plateau is built at a lower impedance where needed.
     - The sizer's Cff study (``doc/sizer.rst``) gives 0.25 dB of change in the worst PSRR at 1 MHz from 0 to 3 pF at the pass gate, and a worst PM of 40.6 degrees with 1.2 pF at the amplifier output. Cff is kept at the pass gate (1.81 pF). On the schematic of the sizing before issue 11, copies of the run decks with the three Cff tiles deleted gave 36.11 dB at 1 MHz against 36.01 dB with Cff (ss_hot, 50 mA, 1 uF), 41.08 dB against 41.00 dB (ff_cold, 10 mA, 1 uF), and a PM of 51.37 against 51.35 degrees (ss_hot, 1 mA, 4.7 uF) and 51.48 against 50.53 degrees (ff_cold, 50 mA, 1 uF); these were run once by hand from ``signoff run`` folders, are not a make target and were not repeated on the present sizing. Cff at the amplifier output was not run on the schematic.
   * - 5
     - The planted faults may not fail. With Cff removed and the bias floor halved, PSRR at 1 MHz stays at 30.4 to 32 dB, because the loop still gives 8 dB at 1 MHz and the floor is under 5 % of the buffer current at 50 mA. With C_C cut to a quarter, PM stays near 59 degrees at 1 mA with 4.7 uF and is unchanged at 10 mA and 50 mA.
     - breaks sign-off (faults check)
     - The sizer predicts both faults before any layout. A fault that a sound design cannot catch stays listed with its measured margin, and the design is not weakened to catch it.
     - The sizer reports both faults at every corner (``doc/sizer_report.txt`` of issue 13). C_C cut to a quarter gives a worst PM of 26.7 degrees (ss_hot, 1 mA, 4.7 uF), so it is predicted to be caught with 18.3 degrees to spare. Cff removed with the buffer floor halved leaves a worst PSRR at 1 MHz of 49.3 dB (ss_hot, 10 mA, 1 uF), 19.3 dB above the row, so it is predicted not to be caught. On the laid-out LDO (issue 16, runs by hand): C_C cut to a quarter failed spec:phase_margin with 26.80 degrees at ss_hot, 1 mA, 4.7 uF, as the sizer predicted (26.71), and is a ``[[fault]]`` of ``signoff/ldo.toml`` run only with ``--release``, since its two extractions take about 20 minutes of CI's hour. Cff removed with the floor halved left the worst PSRR at 1 MHz at 51.29 dB (ss_hot, 50 mA, 1 uF), 21.29 dB above the row, so it is not caught, as predicted; it is listed with that margin (``fault:cff_floor`` in ``signoff/pending``) and is not an entry, since an uncaught entry fails the faults check.
   * - 6
     - Quiescent current taken as vin current less load current reaches 73 to 223 uA at 50 mA with the adaptive copy. A 1.2/0 resistor load at 0 mA crashes ngspice, and a nominal load current turns a 2 mV offset into 83 uA at 50 mA.
     - blocks ``quiescent``, breaks sign-off
     - The locked row holds 0 mA and 1 mA only, and ground current at 10 mA and 50 mA is the stretch row ``ground_current``. No load element is placed at 0 mA, and both currents are measured rather than taken as nominal.
     - The dc bench (``benches/dc.sp``) places no load at 0 mA and measures the load current with ammeters on the output and sense pins. ``make sweep`` runs it at 0, 1, 10 and 50 mA at every corner: vin current less load current is 28.7, 40.3, 135.9 and 533.9 uA at tt, 28.1, 39.2, 132.6 and 525.6 uA at ss_hot, and 29.4, 41.9, 140.7 and 545.3 uA at ff_cold, with vout between 1.1998 V and 1.2000 V. The quiescent row (0 and 1 mA) is met with 8.1 uA to spare at ff_cold, 1 mA. At 50 mA the ground current is 1.1 % of the load, mostly the adaptive copy to the buffer; ``ground_current`` has no limit.
   * - 7
     - After the fixes for finding 3 the quiescent total at 1 mA is about 47 uA, only 3 uA under the row.
     - degrades
     - The sizer prints the quiescent current branch by branch and stops with an error above 50 uA.
     - ``judge-quiescent-past-limit`` and ``judge-quiescent-at-no-load`` in ``tests/sizer.test`` fail 50.1 uA at 1 mA and at 0 mA. The sized design predicts 38.8 uA at tt and 39.3 uA at ff_cold at 1 mA, with the adaptive copy and the cascode bias counted. The dc bench on the schematic gives 40.3 uA and 41.9 uA there (``make sweep``), 1.5 and 2.5 uA above the prediction and 8.1 uA under the row at worst.
   * - 8
     - If ibias arrives late at start-up, the PMOS follower has no pull-up. The pass gate sits near 1 V and vout rises towards vin (3.0 to 3.6 V) on a 1.2 V VCO supply, and at 3.6 V the pass device sees the full 3.6 V.
     - hazard to the load
     - A clamp holds the pass gate at vin until bias current flows. The startup bench applies vin, ibias and vref in every order, and our own device-stress check holds the hv devices to the kit rating.
     - The startup bench (``benches/startup.sp``, ``doc/transient.rst``) runs nine orders of vin, ibias and vref at each point, ibias 20 us and 40 us late among them. Over the 18 points of ``make sweep`` the greatest vout before a late ibias arrives is 2.0 mV (ss_hot, 1 mA, 1 uF), so the clamp holds vout at 0 V. Every transient bench prints the largest |VDS|, |VGS|, |VGD| and |VGB| of the hv devices, the pass device apart, and ``bin/kilda stress-check`` holds them to the process specification's 3.3 V and every device to its rated length (``tests/stress.test``). At ff_cold the pass device has 3.6 V across drain and source and across gate and drain while vout is held at 0 V; the specification's vin of 3.6 V is over the rating, and the four points are listed in ``signoff/pending``. Since issue 11 the keeper (3.11 V) and the follower (1.96 V) are within the rating, while seven devices of the bias network and the amplifier, and the follower's cascode, reach 3.44 V to 3.58 V when ibias or vref comes late; they are listed too.
   * - 9
     - A pending row for an option not yet built, such as ``ldo:spec:gain_boost``, covers nothing. signoff then adds a failing item and CI fails. The project also cannot attach an out-of-reach record to a locked row.
     - breaks sign-off (CI and release)
     - Parts not yet built go into ``signoff/pending`` as ``brief:`` rows, which signoff does not read, and ``ldo:`` rows name only a check that fails now. ``out_of_reach`` is added to a locked row by the owner of the specification after three recorded attempts.
     - ``signoff run signoff/ldo.toml`` prints no pending item as failing
   * - 10
     - A single planted fault that removes both the guard ring and the Kelvin sense route is caught by the guard-ring message alone. A broken Kelvin check would then pass unseen.
     - degrades the layout check
     - Two fault entries, each with its own ``says`` message.
     - ``guard_ring`` and ``kelvin_route`` are two ``[[fault]]`` entries of ``signoff/ldo.toml``, each a patch of the drawing with its own ``says`` (``ring ldo_input_pair substrate: MISSING`` and ``vsense net: DOES NOT REACH``); both were caught in ``signoff run signoff/ldo.toml --only faults`` by hand in issue 16 (5 of 5 faults, 430 s on two cores) and run in every CI sign-off (faults). ``bin/kilda layout-check`` prints the rings and the sense route on lines of their own, and a broken route fails its own line while every ring passes (``layout-check-sense-open``, ``layout-check-sense-touch`` and ``layout-check-sense-via`` in ``tests/layout_check.test``).
   * - 11
     - Magic writes rppd without EXTBlock (111/0), so DRC and LVS fail on every resistor.
     - breaks sign-off
     - The GDS step adds 111/0 over each rppd body, and resistors are drawn with ``bar 0``.
     - ``layout/gds.py`` adds 111/0 over every rppd body of Magic's GDS and fails unless every body of the flattened top cell lies inside it. ``signoff run`` reads that GDS for ``ldo_rz``, ``ldo_rfilter`` and ``ldo_divider``, and drc and lvs pass on all three (``doc/layout.rst``). ``tests/gds.test`` holds the step to a case whose bodies all come out marked and, through its ``--check`` mode, to a case with one body left unmarked, which fails, as do a missing and a garbled GDS. No run of the kit deck on a string without 111/0 is kept as a test. ``bin/kilda layout-check`` holds the built ``ldo`` to the same rule, and ``layout-check-no-extblock`` in ``tests/layout_check.test`` fails a case whose rppd body has no 111/0.
   * - 12
     - The undershoot rule ΔI/(A_mid·β·gm_pass) uses the gm at 1 mA for a 49 mA step. The gate moves only about 0.23 V, and the droop is set by loop delay and gate slew instead.
     - degrades the prediction
     - The sizer predicts undershoot from loop delay and gate slew, and the loadstep bench decides.
     - ``kilda::equations::undershoot`` takes the loop delay 1/(2π·UGF) plus the gate's slew time, and ``undershoot-hand-case`` checks it at 49 mA, 1 uF, 1 MHz, 77 pF, 0.23 V and 300 uA (10.7 mV). The sizer predicts 244.2 mV at ss_hot with 1 uF (issue 13; 247.0 mV in issue 11) because the delay term uses the 1 mA unity-gain frequency for the whole edge (``doc/sizer.rst``). The loadstep bench gives 33.9 mV there (``make sweep``), a ratio of 7.3; ``make undershoot`` (``tests/compare.test``) prints the two and the miss stands as ``compare:undershoot:ss_hot_1u`` in ``signoff/pending``. The row itself is met on the schematic.
   * - 13
     - CI time. About 500 devices at 1.2 ms per device per simulated microsecond, 42 transients with 4.7 uF tails of about 100 us, 40 Monte Carlo samples on the AC and DC benches and six faults add up to 84 to 139 core-minutes. That is 42 to 70 minutes on two cores, against a limit of 60 minutes.
     - breaks sign-off (CI)
     - The pass device is about 250 fingers of 200 um (280 at the rated L of 0.5 um). Monte Carlo runs on the DC output row only. Line-step and start-up rows run in CI at the four corners of load and C_out, and ``make sweep`` runs the full set. The first extracted run is timed and the budget recomputed.
     - Run time of each signoff group from ``report.json``, in ``README.md``. On two cores a clean-clone ``.ci/run`` took 459 s with the loop, psrr and dc benches (commit 2b2ce89) and 863 s with the transient benches added (commit c00e302, spec group 766 s); the run of issue 11 is in ``README.md``. No extracted LDO exists yet, so the extracted budget is not measured.
   * - 14
     - The pass width sized at ss and 85 C is 46 to 55 mm, so W·L·Cox is 103 to 123 pF, while the plan uses 110 to 125 pF.
     - degrades
     - The pass sizing sweep (``doc/pass/sweep_ss.sp``) at ss, 85 C, VSG = \|VTH\| + 150 mV and L = 0.45u gives a gate capacitance of 0.300 pF per 200 um finger, counting PSP's cgg and both overlap capacitances. That is about 77 pF for 256 fingers in saturation. In the triode region, for example with the gate pulled down at start-up, it rises towards the full W·L·Cox plus overlap. The sizer takes the pole budgets from the modelled value at each operating point.
     - The sizer reads Cgs, Cgd and the body capacitance (Cgg less Cgs and Cgd) of the pass device from the ss, tt and ff tables at each load, and the buffer pole in ``doc/sizer_report.txt`` uses their sum with the sense device's Cgg. At L = 0.5 um and 280 fingers the body capacitance is about 20 pF at tt, 50 mA; ``cap-pass-body`` in ``tests/ldo_netlist.test`` holds it within 20 % of the schematic's operating point.
   * - 15
     - The input pair is 13 fingers a side (124.09 um), so ABBA over BAAB, which needs a multiple of four equal units, can't be tiled; 12 or 16 units of the same finger miss W by 7.7 % or 23 %, against LVS's 1 %.
     - blocks ``lvs``
     - The sizer gives each side a whole number of units, a multiple of four, at the leaf's drawn W; the tiler checks the leaf W as the pass array does.
     - ``amp(input_units)`` is 12 units of the 10 um leaf a side, and ``input-units-*`` in ``tests/sizer.test`` hold the rounding to a multiple of four; the netlist and the tiler refuse any other count (``block-pair-*`` in ``tests/ldo_netlist.test``, ``tests/tiler_input_pair.test``). ``signoff run`` passes lvs on ``ldo_input_pair`` (2 devices, 6 ports; ``doc/layout.rst``). ``make sweep`` on the resized schematic (issue 13, ``doc/sweep_schematic.txt``) gives a worst phase margin of 48.9 degrees (ss_hot, 1 mA, 4.7 uF), a worst rejection of 74.7 dB at 10 kHz and 49.1 dB at 1 MHz, and every row met; ``make compare`` finds no miss at the 72 points.
   * - 16
     - The rated gate lengths (0.5 um PMOS, 0.6 um NMOS) contradict the drawn pass finger at 0.45 um. At the same current W scales with L, so the pass gate capacitance rises about 23 % and the buffer pole falls about 19 %, where PM is 50.5 degrees at ff_cold, 50 mA, 1 uF and the model over-predicts by 32 degrees.
     - blocks sign-off, risks ``phase_margin``
     - Redraw the pass finger at 0.5 um and re-size with the corrected network model before any more layout.
     - The pass finger is redrawn at L = 0.5 um and tiled into 280 fingers; ``signoff run`` passes drc, lvs and pex on ``ldo_pass`` (times in ``README.md``). Every PMOS of the schematic is 0.5 um or longer and every NMOS 0.6 um or longer: the sizer refuses a length choice below the rating (``rated-*`` in ``tests/sizer.test``), ``ldo-rated-lengths`` in ``tests/ldo_netlist.test`` checks the netlist, and ``bin/kilda stress-check`` fails any device of a signoff run drawn shorter (``tests/stress.test``). On the resized schematic the loop bench at ff_cold, 50 mA, 1 uF gives 91.3 dB, 1.34 MHz and 54.4 degrees against a prediction of 53.0 degrees (``make sweep``).
   * - 17
     - Start-up on the R+C-extracted block: 1,100 simulated us a point at 1.2 ms per device-us and about 450 devices is 380 s to 585 s a point against ``minutes = 5``; all transient points are 82 to 127 core-minutes against 120. The rate came from a C-only extraction of the pass array.
     - breaks CI
     - Time one extracted start-up point first; CI takes the short form and ``make sweep`` the full; "rc" on ``ldo`` only.
     - ``ldo`` is given to signoff with its layout and ``parasitics = "rc"`` (issue 15), and every bench runs on the extracted netlist. The timed start-up point (ff_cold, 50 mA, 4.7 uF) did not finish its first order in 16 minutes with the nine-order deck; past about 125 us each time step took about 33 Newton iterations (``doc/extracted.rst``). The deck now runs one order a run, each ending 150 us after the last arrival: signoff runs order 0 at its 12 points (57 s to 86 s each by hand), ``make sweep`` all nine orders. The loadstep points took 18 s to 29 s and linestep 19 s to 39 s in the signoff run on two cores; each bench's ``minutes`` follows those times. KLU (``doc/extracted.rst``) cut a loop point of the extracted block from 111 s to 23 s. The group times of a clean-clone ``.ci/run`` on two cores are in ``README.md``.
   * - 18
     - The expected guard rings come from a table in the tiler that the fault patches, so removing a ring row removes the expectation with it; an n-well sub-block passes with only its inner well-tie ring when the outer ring is removed.
     - breaks the guard-ring fault
     - The expected-ring table lives outside layout/ and names each ring kind; the fault patches the drawing.
     - The table is ``signoff/guard_rings.txt``, outside layout/, and names the ring kinds of every laid-out cell (``rings-every-cell`` in ``tests/rings.test`` holds it to the cells of ``signoff/ldo.toml``; the input pair needs both its rings). Every tiler reads it before drawing and refuses a table that lacks a ring its cell needs (``tests/tiler*.test``). ``bin/kilda layout-check`` judges the drawing against the table, each sub-block on its own cell's shapes (``doc/layout.rst``). ``layout-check-pair-no-outer`` in ``tests/layout_check.test`` fails the input pair with its well-tie ring in place and its outer ring removed, although it still sits inside the amplifier's ring, and ``layout-check-well-only-listed`` fails a table that lists only the pair's well ring. The guard_ring fault patches ``layout/input_pair.tcl``, not the table, and the check then fails the pair's substrate line (faults).
   * - 19
     - The benches' ``.nodeset`` lines name flat inner nets (xdut.tail); under hierarchy or after extraction the names change, ngspice drops the nodeset with a warning, and at −40 C the operating point lands at 1.162 V. signoff voids a run only on an IC, not a nodeset, on a missing node.
     - blocks ``vout`` at −40 C, or gives wrong figures silently
     - Nodesets written by the netlist generator with the names in use; a post step fails a run whose log holds "Nodeset on non-existent node".
     - Every bench has ``bin/kilda nodeset-guard`` as its post step (the transient benches' ``bin/kilda stress`` runs it first), which fails a run whose ``run.log`` holds ngspice's "Nodeset on non-existent node" warning; signoff then keeps no figure of the run. ``tests/nodeset.test`` runs a deck whose nodeset names a missing net (``tests/cases/nodeset/missing.sp``), which must fail, the same deck with the net present, which must pass, and a missing log, which must fail. The nodesets are still written in the decks by hand, because the schematic has no hierarchy yet; the generator takes them over with the sub-blocks.

Third round: the bandgap plan
-----------------------------

A third round read the plan's bandgap section and its specification against
the signed-off LDO and found five more faults. Each is fixed in the plan or the
locked specification; the table names the test or run that holds it. The
bandgap exists as a sized schematic (``doc/bandgap.rst``); its layout, its
psrr, startup and noise benches and the join with the LDO come later, so
those checks are marked "not run yet", with the issue that brings them.

.. list-table::
   :header-rows: 1
   :widths: 3 37 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - 24 uA of the LDO's quiescent current are copies of ibias, which rises by about 11.9 uA per uA of ibias (42.07 uA at 2.0 uA, ff_cold, 1 mA). A VBG/R ibias of 2.00 uA at tt is about 2.24 uA at ff_cold, so an 8 uA bandgap and the LDO would draw about 52.9 uA against 50.
     - blocks ``quiescent`` once joined
     - The bandgap's supply row is 5 uA (stretch 3 uA). The sizer holds the joint sum, the LDO's quiescent current at the bandgap's ibias of each corner plus the bandgap's own current, to 50 uA, with the LDO sizer's own quiescent model.
     - ``joint-over`` and ``joint-under`` in ``tests/bandgap.test`` (50.01 uA fails naming the corner, 49.99 uA passes), ``joint-order`` (the record over the limit found first or last) and ``ldo-quiescent`` (the LDO model's slope). The sized design's worst joint sum is 47.37 uA at ff_cold, 1 mA (``doc/bandgap_sizer_report.txt``). ``make join-study`` (``doc/join.rst``) measured 47.35 uA there on the extracted LDO with the bandgap's schematic (LDO 44.91 uA at ibias 2.258 uA, bandgap 2.44 uA).
   * - 21
     - The gain from vref to vout at 10 kHz is 2.3 (+7.2 dB) at ss_hot, 1 mA, 1 uF, so a 60 dB reference leaves the pair at about 51.5 dB against the LDO's 60 dB row.
     - blocks ``psrr_10k`` once joined
     - The bandgap's psrr_10k row is 72 dB at vref, loaded by the LDO's input gate; vref may be low-passed inside the block.
     - The bandgap's psrr bench (``benches/bandgap_psrr.sp``) runs at every corner in ``make bandgap-signoff`` and gives 28.75 dB to 30.65 dB at 10 kHz, far short of the 72 dB row; ``make join-study`` gives 22.23 dB at 10 kHz for the pair against the LDO's 60 dB row. Both misses are listed in ``signoff/pending``; the causes are traced in ``doc/bandgap.rst`` and the redesign is open (issue 26).
   * - 22
     - A current-mode core whose start-up releases at a fifth of its current can stall, because both diodes are then off and its amplifier sees microvolts.
     - blocks ``startup``
     - A voltage-mode core: the amplifier holds the two diode nodes, so it sees tens of millivolts at a fraction of the current. The start-up senses the amplifier's own current (a detector on its load diode) and has a weak DC pull-up, so the block has no zero-current DC state.
     - The core is voltage-mode (``doc/bandgap.rst``). The startup bench (``benches/bandgap_startup.sp``) starts from the zero-current state at every corner and both ramps, with its 40-sample run, in ``make bandgap-signoff``; on the present schematic no run settles, because the core's loop rings and the start-up releases into the zero-current state. Both are listed in ``signoff/pending`` with the fix tried by hand (issue 26).
   * - 23
     - Magic's npn13G2 generator gives GDS that the kit's DRC deck refuses.
     - blocks ``drc``
     - The HBT array instances the kit's own npn13G2 cell, read after ``gds readonly true``.
     - drc and lvs of the HBT array: not run yet (issue 27).
   * - 24
     - The join as planned breaks every LDO row at once (six-port decks driving vref against the bandgap, nodesets on moved nets, two more corners past CI's hour).
     - breaks CI at the join
     - The lock's extreme corners gain ``hbt`` with the join, the decks' instance and nodeset lines are written from the netlist in use, the monitor pin is left open.
     - The join's clean-clone CI: not run yet (after issue 27).

Model diagnosis
---------------

A simulation of the schematic at tt, 50 mA, 1 uF found five things that the
sizer's network model lacked or returned to the wrong node, and the misses of
``make compare`` (19 of 72) came from them. Each is now in the model with its
value from the gm/ID tables or the passive models, and
``tests/ldo_netlist.test`` checks each against the schematic's operating point
at tt, 50 mA within 20 % (``cap-*``):

- about 66 fF from the amplifier output to vss (the follower's Cgd to its
  grounded drain, the n-cascode's Cgd, a share of the R_z body), which the
  model tied to vin. The follower's drain and the R_z body now sit on nodes
  that follow vin, so only the n-cascode's Cgd (about 1 fF) stays on vss
  (``doc/reference_vin.rst``);
- the follower's Cgs and Cgb between the amplifier output and the pass gate,
  where the model counted (1 − A)·Cgs to vin;
- the pass gate's capacitance to its body on vin (about 20 pF at 280
  fingers), missing from ``cgs_pass``;
- the adaptive pull-up's gate on its filter node, which moves the filter's
  pole from about 500 kHz to about 220 kHz;
- the input pair's gate on the divider tap.

Bringing the model to the schematic also showed two conductances it lacked:
the follower's output conductance to its drain, which the model had lumped
into its transconductance, and vin's copy into the adaptive pull-up through
the output conductance of the sense device and the pa sink. With all of them
``make compare`` finds no miss at the 72 points (``doc/compare.rst``). The
same simulation measured the rejection at 1 MHz with the R_z body and the
follower's drain on vin; the design now takes both, and
``make reference-study`` gives the gain of each on the schematic.

Rules the kit deck holds
------------------------

The plan first asked for our own KLayout measurements of the latch-up rules
and the wide-line spacing rules. The kit's deck, as ``signoff run`` runs it
with its main and extra rules, holds LU.a, LU.b and the wide-line spacing
rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), and its drc passes on every cell of
``signoff/ldo.toml``. No script of ours repeats them, and ``signoff/pending``
no longer lists them. Two of the wide-metal rules were found not to fire on
test layouts:

- M5.f (0.6 um) on a pair of Metal5 plates 0.3 um apart.
- TM2.bR (5 um) on two TopMetal2 lines 10 um wide, 400 um long and 3 um
  apart, both as two shapes and joined at one end. This was run by hand on
  the kit deck's topmetal2 table in issue 37. The rule's miss let the slot
  between the two vss straps of the top cell stand at 3 um until the issue
  reported it.

The capacitor tiler and the top cell keep these spacings by construction
(``doc/layout.rst``), and no rule script was written for either.

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Issue
     - Finding, fix and run
   * - 33
     - Phase margin 44.3 degrees at tt, 85 C, 1 mA, 4.7 uF, where the crossover falls towards the lag-lead zero. The zero moved from 9 kHz to 6.5 kHz; ``make crossings`` gives 50.6 degrees there.
   * - 34
     - The model's usage lacked a vout nodeset, the datasheet bounded neither the vref nor the ibias source nor the load step's hold, and the README claimed every row met. Words added, no run.
   * - 37
     - The slot between the two vss straps on TopMetal2, 10 um and 17 um wide and side by side over 483 um, was 3 um against the 5 um of TM2.bR, and signoff's drc did not report it. The buffer strap is now 15 um wide and the slot 5 um, and the star piece that joins the straps is 20 um wide, since at 10 um the block's resistance extraction took twice as long. A KLayout measurement by hand (not committed) of TopMetal2 spaces under 5 um, over more than 50 um, beside a line wider than 5 um found that slot alone before the change and none after. The signoff run of issue 37 ended SIGNOFF PASS. The loop gain at 50 mA rose by 0.3 dB to 0.4 dB (82.45 dB to 82.78 dB at ss_hot), so the two ss_hot loop-gain rows left ``signoff/pending``. ``make crossings``, ``join-study``, ``sweep`` and ``mc`` were not rerun on this layout.
