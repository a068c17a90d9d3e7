The LDO after extraction
========================

From issue 15 on, ``signoff run signoff/ldo.toml`` extracts the top cell
``ldo`` (``build/gds/ldo.gds``, from ``layout/ldo.tcl``) with wire resistance
(``parasitics = "rc"``) and runs every bench on that netlist at the three
corners. This note gives the cost of those runs, the simulator settings they
needed, the short form of the start-up bench that CI runs, and each binding
row's worst figure on the schematic and after extraction.

The netlist
-----------

``signoff extract`` of ``ldo`` took 7 min 14 s on one idle core (issue 15).
That netlist has 806 subcircuit instances (the MOS, rppd and MIM devices as
drawn), about 8,250 wire resistors and 1,570 to 1,670 wire capacitors;
ngspice solves 7,435 equations. signoff ties 89 nets to ground through
1e15 Ohm (``Rfloat``), each a net that carries only capacitance (about
0.5 fF to 1 fF to the string's well and its neighbours) and touches no
device terminal. There is one per rppd unit of the three strings, at the
units' places, so they appear to be the resistor bodies, written as nets of
their own beside the rppd devices.

Extraction variants
-------------------

One GDS does not give one netlist. The GDS is the same in every build (an
XOR over all layers is empty, issue 23), but five ``make
build/extracted/ldo.spice`` runs of issue 23, each in its own copy of the
tree at 7bfd784, gave four netlists:

.. list-table::
   :header-rows: 1

   * - run
     - wire resistors
     - wire capacitors
     - netlist
   * - 1
     - 8,260
     - 1,672
     - V1
   * - 2
     - 8,254
     - 1,566
     - V2
   * - 3
     - 8,253
     - 1,672
     - V3
   * - 4 and 5, address randomisation off
     - 8,254
     - 1,568
     - V4, byte-identical in both

Runs 4 and 5 ran under ``setarch $(uname -m) -R`` in two folders of equal
path length. Issue 23 traced the cause to Magic's resistance pass, which
places about ten resistors differently on mirror-image contacts and numbers
its nodes in the order of their memory addresses, and to signoff, which
then reduces each net's network in name order. The pieces of one net
(cascode_drain) joined through 8.46 Ohm in one variant and 185 Ohm in
another. This is signoff's behaviour, so it stays open in
``signoff/pending`` as ``signoff:extract_variants``. We did not pin the
netlist for the signoff run, because pinning was shown only for two folders
of equal path length, not for two clean clones. Every bench must pass on
every variant instead, and the start-up points below were run on V1 to V4.
The loop figures of two variants differ by up to 0.06 dB
(``doc/compare.rst``).

Simulator settings
------------------

**KLU.** With ngspice's default sparse solver one loop point of the extracted
block (ff_cold, 50 mA, 1 uF) took 111 s: 21 s for the operating point, which
needs dynamic gmin stepping (about 1,430 Newton iterations, most of the time
in factoring), and the rest in the two ac sweeps. With ``.options klu`` the
same deck took 23 s, with the loop gain within 0.001 dB (84.676 dB) and the
phase margin equal (61.32 degrees). The loop, psrr, dc, loadstep and
linestep decks set KLU themselves; the start-up deck keeps the sparse solver
(below).

**Pivot tolerance.** With KLU at its own pivot tolerance, ``make sweep-tt`` on
the schematic gave a dc point at 50 mA with vout 0.297 V: dynamic gmin
stepping, true gmin stepping and source stepping all failed, and ngspice
still printed that point. The op and ac benches (dc, loop, psrr) therefore
set ``pivrel=1e-2``, with which the same point gives 1.1999 V. The loadstep
and linestep decks keep KLU's own tolerance: with 1e-2 in every deck, two
start-up points of the extracted block (ff_cold, 1 uF, 1 mA and 50 mA) did
not finish in 5 minutes (``signoff sim`` by hand), where they had taken
26 s and 32 s without it.

KLU against the sparse solver, on the schematic at tt (the 24 points of
``make sweep-tt`` with KLU and a pivot tolerance of 1e-2 in every bench,
against the sparse solver's points in ``doc/sweep_schematic.txt``; compared
figure by figure with a short script run by hand):

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - largest difference
   * - loop
     - gain_db, pm_deg, ugf_hz
     - 0.004 dB, 0.004 degrees, 6 Hz of 38.9 kHz
   * - psrr
     - psrr10k_db, psrr1m_db, dip_db
     - 0.010 dB, 0.001 dB, 0.002 dB
   * - dc
     - iq_ua, vout_v
     - 0.001 uA, 0 V
   * - loadstep
     - undershoot_mv, overshoot_mv
     - 0.002 mV, 0.001 mV
   * - linestep
     - line_mv
     - 0.001 mV

The loadstep and linestep points of a run with KLU at its own tolerance
(the first ``make sweep-tt`` of issue 15) differ from the sparse solver's
by 0.003 mV at most.

**Operating points over mismatch.** ``make mc-op`` runs the dc bench at
1 mA and 50 mA and the loop bench at 50 mA, 1 uF over 200 samples at tt on
the schematic, with seed 20261226 (not signoff's own draw), and ``bin/kilda
regulation`` counts the samples whose vout is off the vout row or missing.
The loop deck prints its operating point's vout for this count. Before
issue 23 the op benches had KLU without rshunt, and the same draw put 10 of
the 400 dc samples and 7 of the 200 loop samples off:

.. list-table::
   :header-rows: 1

   * - deck
     - dc, 1 mA
     - dc, 50 mA
     - loop, 50 mA, 1 uF
     - time, -j 3 beside other runs
   * - KLU, pivrel 1e-2 (7bfd784)
     - 1 of 200 (sample 120, op failed)
     - 9 of 200, vout 0.4 mV to 1.077 V
     - 7 of 200, vout 0.06 mV to 0.294 V
     - 16 min 36 s
   * - KLU, pivrel 1e-2, rshunt 1e12
     - 0
     - 0
     - 0
     - 15 min 33 s
   * - KLU, pivrel 1e-2, rshunt 1e15 (the decks now)
     - 0
     - 0
     - 0
     - 13 min 11 s

The off dc samples at 50 mA met "singular matrix" at internal nodes of the
PSP models (``#NOI``, ``#SI``) and at ``tail``, and gmin stepping then
failed.
On the ten off dc samples, reruns by hand of the same deck gave: itl1 = 1000
alone, 1 of 10 back; KLU at its own pivot tolerance with itl1 = 1000, 9 of
10; the sparse solver, 10 of 10; KLU with 1 pS from every node to ground
(rshunt 1e12), at either pivot tolerance, 10 of 10; KLU with 10 fS or 1 fS
(rshunt 1e14 or 1e15), 10 of 10, with the sparse solver's vout to the
printed digit. We took 1 fS because it keeps KLU's speed on the extracted
block and moves the op least. 1 pS does not leave the op alone: at ff_cold,
1 mA on the schematic it moved ``keeper_gate`` by 0.34 V and the quiescent
current from 42.073 uA to 42.220 uA, where 1 fS moved them by 0.6 mV and
0.0003 uA (runs by hand, issue 23). On the extracted netlist V1 at
ff_cold, the loop and psrr figures at 50 mA, 1 uF and the dc figures at
1 mA with 1 fS equal those of the deck without it to the printed digit
(84.675 dB, 61.386 degrees, 76.822 dB, 52.32 dB, 41.847 uA), where 1 pS
gave 84.666 dB and 42.06 uA (``signoff sim`` by hand, issue 23). The keeper's bias chain runs on so
little current that picoamperes set its gate, which is listed in
``signoff/pending`` as ``weak:keeper_bias``. With 1 fS, ``make mc-op``
put none of the 600 runs off, and their vout spans 1.1911 V to 1.2118 V.
``tests/mc_op.test`` reruns three of the off samples (dc 36 at 50 mA, dc
120 at 1 mA, loop 102) with the committed decks. Issue 23 listed six other
samples of the same seed (dc 4, loop 8, 36, 42, 44 and 59); in the run
before the change each was already on the regulation point, so the issue's
numbering of the samples may differ from signoff's (sample k of seed S runs
as ``*_sample_T`` with T = S x 10^4 + k modulo 10^9).

**The dc bench's nodeset.** At 0 mA the deck's vout node joins only the two
ammeters, so KLU cannot add the diagonal entry that a nodeset on it needs
("The needed element doesn't exist in the matrix"), and the op aborted. The
estimate now sits on ``out_pin``, the same voltage.

The start-up bench
------------------

Review finding 17 asked for one timed start-up point of the extracted block
before the CI rows were settled. The deck as it stood ran nine orders of vin,
ibias and vref in one run of ngspice, the first over 300 us. At ff_cold,
50 mA, 4.7 uF its first order alone, with KLU and reltol 1e-4, had not
finished after 16 minutes when it was stopped; with reltol 1e-3 it reached
120 us in 34 s, 140 us in 80 s and 160 us in 230 s (runs by hand on one
core). Past about 125 us, when vout has settled, the time step falls from
100 ns to 7 ns and each step takes about 33 Newton iterations, against about
5 before. Apart from the 89 floating body nets, the nodes whose second
differences grow most (from 2e-7 V to 7e-5 V) are the keeper's gate network,
a chain of diode-connected devices in weak inversion. With 1 nS from every
node to ground a 200 us run had not finished after 2.6 minutes, and without
the floating body nets a 160 us run had not finished after 3 minutes
(against 230 s for 160 us with neither); both were stopped then, so neither
change is shown to help. The cause is not found.

So the deck now runs one order a run, picked by the parameter ``order``, and
each run ends 150 us after the last arrival, which holds the slowest
start-up found on the extracted block (122 us at ss_hot, 1 mA, 4.7 uF, with
the earlier ibias sink; 74.7 us after the last arrival, in orders 0, 6 and
8, with the mirror in the full sweep below).
signoff runs order 0 (all three together) at the 12 points of the start-up
rows, which are stretch rows; order 0 alone gives ``startup_us``.
``make sweep`` runs all nine orders at every load and C_out, each as its own
run (``--at order=0,...,8``). ``startup_us`` counts from the start of the
vin ramp in every order.

The 12 points of order 0, each with its own ``signoff sim`` variant of the
deck (runs by hand, three or four points at a time):

.. list-table::
   :header-rows: 1

   * - solver, reltol, ibias source
     - time a point
     - points that stopped or ran past 5 minutes
   * - sparse, 1e-4, behavioural sink (the deck's own)
     - 54 s to 104 s
     - 1: ff_cold, 4.7 uF, 1 mA, "timestep too small" at node ibias
   * - KLU, 1e-3, behavioural sink
     - 15 s to 140 s
     - 1: ff_cold, 1 uF, 50 mA, the same message
   * - KLU, 1e-3, behavioural sink with 1 pF on ibias
     - 26 s to 61 s
     - 2, at node ibias; ff_cold, 4.7 uF, 50 mA was stopped by hand unfinished
   * - KLU, 1e-3, a tanh sink with 1 pF on ibias
     - 26 s to 60 s
     - 2, at node ibias; ff_cold, 4.7 uF, 50 mA was stopped by hand unfinished
   * - KLU, 1e-3, mirror with 1 pF
     - 27 s to 46 s
     - 4 ran past 5 minutes
   * - sparse, 1e-4, behavioural sink with 1 pF on ibias
     - 55 s to 82 s
     - 1: ff_cold, 4.7 uF, 50 mA, at node ibias
   * - sparse, 1e-4, mirror with 1 pF (issue 15)
     - 57 s to 86 s
     - none

The behavioural sink was its current times 1 - exp(-v/50 mV), with a max()
in it. The deck now draws ibias from a current mirror of two sg13_hv_nmos
(1 um by 2 um) fed by a stepped reference current, with 1 pF on the mirror's
gate line. Without that 1 pF, one run on the schematic (tt, 10 mA, 1 uF,
vin, ibias and vref 20 us apart) stopped at the mirror's gate. The mirror's
copy is not exactly ``ibias_dc``, since its output sits near 2.8 V. With
the deck of issue 15 all 54 runs of the schematic at tt (every load, C_out
and order) finished, in 1 min 57 s on six cores.

Stops in the capture window
---------------------------

The deck of issue 15 still stopped now and then on the extracted block. A
clean-clone CI run of 9633aa6 stopped at ff_cold, 4.7 uF, 1 mA, order 0 at
39.19 us, and ``make sweep`` stopped 3 of its 54 runs at ff_cold (orders 4
and 5, 4.7 uF, at 76 us to 78 us). Each stop named node ``ref_diode``. We
ran the six sweep points of orders 4 and 5 at ff_cold with 4.7 uF on the
four netlists V1 to V4 above (``signoff sim ... startup -D extracted=...``,
issue 23). Three of the 24 runs stopped, each on "timestep too small" at
``ref_diode``: V3 at 10 mA in order 4 (78.21 us), V3 at 50 mA in order 5
(78.14 us) and V4 at 50 mA in order 4 (80.21 us). The other netlists
finished the same points, so the stop depends on the variant. Each stop
repeats when its saved deck and netlist are rerun alone (58 s).

``ref_diode`` is the first node of the deck that no source holds, since
``vin`` and ``vref`` come first. With ``set ngdebug`` ngspice reports "node
ref_diode is nan" at every try before the stop, so the whole solution had
turned NaN, and the name only marks the first node checked. Every stop
falls in the window where the loop captures vout. In the V3 run at 10 mA,
``fb`` rises past 0.58 V toward vref, and ``fold_fb``, which had sat at
1.27 V while the input pair steered its tail current to the feedback side,
falls to 0.35 V in 0.5 us. The run stops at the foot of that edge. Which
device model first returns NaN was not found.

Two changes of the deck let all three stopped runs finish, with the figures
of the netlists that had not stopped (83.86 us, 58.24 us and 80.31 us):

.. list-table::
   :header-rows: 1

   * - change
     - time a point, beside other runs
     - stopped runs that finished
   * - trtol 1 in place of 7
     - 105 s to 111 s
     - 3 of 3
   * - time step at most 50 ns in place of 100 ns
     - 135 s to 143 s
     - 3 of 3

The deck takes trtol 1, which holds each step to a seventh of the local
truncation error allowed before and so shortens the steps over fast edges
like that of ``fold_fb``. With it every run below finished:

.. list-table::
   :header-rows: 1

   * - points
     - netlists
     - runs
     - stopped
     - time a point, beside other runs
   * - the 12 CI points of order 0
     - V1, V2, V3, V4
     - 48
     - 0
     - 49 s to 88 s
   * - orders 4 and 5 at ff_cold, 4.7 uF, 1, 10 and 50 mA
     - V1, V2, V3, V4
     - 24
     - 0
     - 60 s to 159 s

The figures of each point agree across the four netlists within 0.008 us
(start-up time) and 0.001 mV (overshoot); the longest start-up of order 0 is 109.17 us (ss_hot, 1 mA, 4.7 uF),
as in issue 15. The CI stop of 9633aa6 itself (order 0) was not repeated.
With the deck of issue 15 that point finished on three netlists of an
earlier extraction round of issue 23, whose files were lost with the
machine, and we did not rerun the old deck at order 0 on V1 to V4.

Why each deck has its settings
------------------------------

The decks give each setting a short reason; the runs behind them are these.
Each was a run by hand unless a make target is named.

- **Operating-point guesses** (every deck). ngspice's gmin and source
  stepping do not find the operating point at -40 C without the sizer's
  estimates (``cells/ldo_params.spice``); at tt, -40 C, 1 mA the op fell back
  to a transient op and ended at vout 1.162 V. With the estimates the op
  reaches the point of a dc temperature continuation from 25 C
  (nodeset-equals-continuation in ``tests/ldo_netlist.test``). In the dc
  deck vout's guess sits on ``out_pin``, since at 0 mA vout joins only the
  two ammeters and KLU refused the nodeset there ("The needed element
  doesn't exist in the matrix", extracted block, tt, issue 15).
- **KLU** (dc, loop, psrr, loadstep, linestep). One loop point of the
  extracted block took 23 s with KLU against 111 s with the sparse solver,
  with the same figures to 0.001 dB (issue 15, above).
- **Pivot tolerance 1e-2** (dc, loop, psrr). With KLU's own 1e-3 the dc
  point at tt, 50 mA on the schematic failed every stepping and ended at
  vout 0.297 V (issue 15). The transient decks keep 1e-3, since with 1e-2
  two start-up points of the extracted block ran past 5 minutes that took
  about 30 s without it.
- **1 fS from every node to ground, rshunt 1e15** (dc, loop, psrr, from
  issue 23). It brought back to regulation the mismatch samples whose op met
  singular matrices at the PSP models' internal nodes (above).
- **1 pS from every node to ground, rshunt 1e12** (linestep and startup,
  from issue 7). With the trapezoidal rule the linestep run at ss_hot, 50 mA,
  4.7 uF stalled at 0.8 ns, and with reltol 1e-4 added it stopped on
  "timestep too small"; Gear and 1 pS let it run. 1 pS moves the keeper's
  bias (above), so these two transients run a keeper slightly off its
  own bias; 1 fS has not been tried in them.
- **Gear integration, itl1 = 500, itl4 = 50** (linestep, startup). With
  ngspice's 100 and 10 iterations the linestep point at tt, 1 mA, 4.7 uF
  needed gmin stepping and then stopped at 0.4 ns (issue 7). In the start-up
  deck the trapezoidal rule stopped the run at ff_cold, 50 mA, 4.7 uF at
  32 us, and Gear alone stopped three later runs at 1 mA (issue 7).
- **reltol 1e-4 and abstol 1e-10** (loadstep). With the default reltol the
  first time step at ss_hot, 4.7 uF failed ("Timestep too small; initial
  timepoint", at vin#branch) once the wind-up diode was added (issue 11).
  Once the nodeset took the sizer's estimates, three of the six points
  stopped under 1 ns on the same message from an operating point within
  0.3 mV of the old one, and a tighter reltol failed sooner; abstol 1e-10
  passes every point with the undershoot unchanged within 0.01 mV (issue 12).
- **The start-up deck's ibias mirror.** The earlier behavioural sink (its
  current times 1 - exp(-v/50 mV)) stopped two runs of the extracted block
  on "timestep too small" at node ibias, and without the 1 pF one run of the
  schematic (tt, 10 mA, 1 uF, the three arrivals 20 us apart) stopped at the
  mirror's gate (issue 15, table above).
- **The start-up window**, 150 us past the last arrival. The slowest
  start-up after the last arrival on the extracted block is 74.7 us at
  ss_hot, 1 mA, 4.7 uF (``make sweep`` of issue 33). With C_C of 65 tiles it
  was 109 us (``make sweep`` of issue 15), 122 us with the behavioural sink
  and 135 us on the schematic in issue 13.
- **trtol 1** (startup, issue 23), below.

Binding rows, schematic and extracted
-------------------------------------

Worst figure of each binding row over the three corners and every load and
C_out of the row. Schematic: ``signoff sim signoff/ldo.toml loop psrr dc
loadstep --schematic`` on the schematic of issue 33, with 40 samples at tt
for vout_mismatch. Extracted: the ``signoff run signoff/ldo.toml`` of issue
37 on six cores, which passed drc, lvs and pex on all 14 cells and the
planted faults and ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic
     - extracted
   * - loop_gain
     - min 70 dB
     - 87.17 dB (ss_hot, 50 mA, 1 uF)
     - 82.78 dB (ss_hot, 50 mA, 4.7 uF)
   * - phase_margin
     - min 45 degrees
     - 52.92 (ff_cold, 50 mA, 1 uF)
     - 55.86 (ss_hot, 1 mA, 4.7 uF)
   * - psrr_10k
     - min 60 dB
     - 74.25 dB (ss_hot, 1 mA, 1 uF)
     - 69.69 dB (ss_hot, 1 mA, 1 uF)
   * - psrr_1m
     - min 30 dB
     - 49.13 dB (ss_hot, 10 mA, 1 uF)
     - 50.23 dB (ss_hot, 50 mA, 1 uF)
   * - undershoot
     - max 50 mV
     - 34.14 mV (ss_hot, 1 uF)
     - 33.54 mV (ss_hot, 1 uF)
   * - quiescent
     - max 50 uA
     - 42.07 uA (ff_cold, 1 mA)
     - 41.85 uA (ff_cold, 1 mA)
   * - vout
     - 1.164 V to 1.236 V
     - 1.1998 V to 1.2000 V
     - 1.1995 V to 1.1997 V
   * - vout_mismatch
     - 1.164 V to 1.236 V
     - 1.1904 V to 1.2048 V
     - 1.1904 V to 1.2090 V

Every binding row is met after extraction at the three corners. The
phase margin misses at the crossing corners listed in ``signoff/pending``
(``doc/crossings.rst``). The worst loop gain is 4.4 dB lower after
extraction; at ff_cold, 50 mA, 4.7 uF the loss was traced to the vss wiring
(``doc/layout.rst``). The rejection at 10 kHz falls by 4.6 dB; at tt it was
70.6 dB to 73.8 dB against 76.4 dB to 87.7 dB on the schematic (``make
sweep`` of issue 15 on both netlists), which points to a supply path the
schematic lacks, not yet traced. The stretch rows are in ``signoff/pending``
with their extracted figures: phase margin 60 (55.86 degrees), ugf 3 MHz
(7.60 kHz at its worst point) and the rejection dip (9.64 dB at ff_cold,
50 mA, 1 uF); psrr_10k_65 (69.69 dB) and overshoot (18.37 mV) are met.

The full sweep on the extracted block
-------------------------------------

``taskset -c 2-7 make -o build/extracted/ldo.spice -o views sweep`` (the
corners one after another, on the netlist that ``make crossings`` had just
extracted from the same GDS) ran every point on the design of issue 33 in
86 min 41 s, beside a CI run on cores 0 and 1. All 162 start-up runs
finished. ``doc/sweep_extracted.txt`` holds the point lines. The sweep was
not rerun after the vss straps of issue 37, which raised the loop gain at
50 mA by 0.3 dB to 0.4 dB. Worst figures over the three corners, every load
and C_out, and all nine start-up orders:

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - where
   * - loop gain
     - 82.45 dB
     - ss_hot, 50 mA, 1 uF
   * - phase margin
     - 55.84 degrees
     - ss_hot, 1 mA, 4.7 uF
   * - rejection at 10 kHz
     - 69.63 dB
     - ss_hot, 1 mA, 1 uF
   * - rejection at 1 MHz
     - 49.98 dB
     - ss_hot, 50 mA, 1 uF
   * - undershoot, overshoot
     - 33.55 mV, 18.37 mV
     - ss_hot, 1 uF
   * - line transient
     - 0.205 mV
     - ss_hot, 50 mA, 1 uF
   * - quiescent current (0 mA and 1 mA)
     - 41.85 uA
     - ff_cold, 1 mA
   * - vout (1 mA to 50 mA)
     - 1.1995 V to 1.1997 V
     -
   * - start-up time (from the vin ramp)
     - 113.4 us
     - ss_hot, 1 mA, 4.7 uF, order 4 (ibias 40 us late)
   * - start-up overshoot
     - 24.11 mV
     - ss_hot, 1 mA, 4.7 uF, order 7

In the start-up runs at ff_cold, 36 of the 54 put a device besides the pass
device over 3.3 V of |VDS| (3.58 V at most, 4.7 uF, 50 mA, order 4) and 24
over 3.3 V of |VGS|; these are the late orders that ``stress:late_orders``
in ``signoff/pending`` lists. No start-up run at tt or ss_hot goes over
the rating.

Monte Carlo
-----------

``make mc JOBS=6`` ran the dc bench at tt over 300 mismatch samples of seed
31847 on the extracted netlist (commit 0507963, 15 min 40 s on six cores,
issue 18). No sample left the vout_mismatch row (1.164 V to 1.236 V):

.. list-table::
   :header-rows: 1

   * - load
     - samples
     - least
     - greatest
     - mean
     - sigma (n - 1)
   * - 1 mA
     - 300
     - 1.18589 V
     - 1.20913 V
     - 1.19985 V
     - 3.94 mV
   * - 50 mA
     - 300
     - 1.18579 V
     - 1.20899 V
     - 1.19973 V
     - 3.94 mV

The nearest limit lies about 9 sigma from the mean. The crossing corners are
in ``doc/crossings.rst``.

Continuous integration
----------------------

A clean-clone ``.ci/run`` on two cores took 2043 s on 63b21a5 and 2235 s on
0051e54 (group times in ``README.md``). On 0051e54 the signoff run's pex took
501 s and its spec group 1632 s, with every bench on the extracted block.
Three clean clones of 9715774, run at once on disjoint pairs of cores, each
with an empty HOME, passed in 2082 s, 2094 s and 2160 s. Their own
extractions gave three more netlists (8,251, 8,254 and 8,254 wire
resistors; 1,566, 1,672 and 1,568 capacitors; no two equal), and the 12
start-up points finished on each, in 46 s to 64 s a point.

