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
drawn), 8,260 wire resistors and 1,568 wire capacitors; ngspice solves 7,435
equations. The extraction is not repeatable to the element: the pex of two
signoff runs of the same GDS gave 8,256 and 8,253 wire resistors and 1,672
capacitors each, with the same sums, and figures up to 0.06 dB apart
(``doc/compare.rst``). signoff ties 89 nets to ground through 1e15 Ohm
(``Rfloat``), each a net that carries only capacitance (about 0.5 fF to
1 fF to the string's well and its neighbours) and touches no device
terminal. There is one per rppd unit of the three strings, at the units'
places, so they appear to be the resistor bodies, written as nets of their
own beside the rppd devices.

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
the earlier ibias sink; 109 us after the last arrival, in order 0 and order
6, with the mirror in the full sweep below).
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
   * - sparse, 1e-4, mirror with 1 pF (the deck now)
     - 57 s to 86 s
     - none

The behavioural sink was its current times 1 - exp(-v/50 mV), with a max()
in it. The deck now draws ibias from a current mirror of two sg13_hv_nmos
(1 um by 2 um) fed by a stepped reference current, with 1 pF on the mirror's
gate line. Without that 1 pF, one run on the schematic (tt, 10 mA, 1 uF,
vin, ibias and vref 20 us apart) stopped at the mirror's gate. The mirror's
copy is not exactly ``ibias_dc``, since its output sits near 2.8 V. With
the deck as it now stands all 54 runs of the schematic at tt (every load,
C_out and order) finished, in 1 min 57 s on six cores.

Binding rows, schematic and extracted
-------------------------------------

Worst figure of each binding row over the three corners and every load and
C_out of the row. Schematic: ``make sweep`` of issue 13
(``doc/sweep_schematic.txt``), and for vout_mismatch the signoff run of
issue 13 (40 samples at tt). Extracted: the ``signoff run
signoff/ldo.toml`` of issue 15 on two cores (``taskset -c 0,1``), which
passed drc, lvs and pex on all 14 cells and the three planted faults.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic
     - extracted
   * - loop_gain
     - min 70 dB
     - 87.18 dB (ss_hot, 50 mA, 1 uF)
     - 82.52 dB (ss_hot, 50 mA, 4.7 uF)
   * - phase_margin
     - min 45 degrees
     - 48.94 (ss_hot, 1 mA, 4.7 uF)
     - 49.34 (ss_hot, 1 mA, 4.7 uF)
   * - psrr_10k
     - min 60 dB
     - 74.67 dB (ss_hot, 1 mA, 1 uF)
     - 69.21 dB (ss_hot, 1 mA, 1 uF)
   * - psrr_1m
     - min 30 dB
     - 49.14 dB (ss_hot, 10 mA, 1 uF)
     - 50.58 dB (ss_hot, 50 mA, 1 uF)
   * - undershoot
     - max 50 mV
     - 33.53 mV (ss_hot, 1 uF)
     - 32.84 mV (ss_hot, 1 uF)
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
     - 1.1915 V to 1.2073 V
     - 1.1944 V to 1.2115 V

Every binding row is met after extraction, and its ``ldo:spec:`` row has
left ``signoff/pending``. The worst loop gain is 4.7 dB lower; at ff_cold,
50 mA, 4.7 uF the loss was traced to the vss wiring (``doc/layout.rst``). The rejection at 10 kHz falls by 5.5 dB; at tt it is
70.6 dB to 73.8 dB against 76.4 dB to 87.7 dB on the schematic
(``make sweep`` on both netlists), which points to a supply path the
schematic lacks, not yet traced. The stretch rows are in ``signoff/pending``
with their extracted figures: phase margin 60 (49.34 degrees), ugf 3 MHz
(8.30 kHz at its worst point) and the rejection dip (9.52 dB at ff_cold,
50 mA, 1 uF); psrr_10k_65 (69.21 dB) and overshoot (21.11 mV) are met.

The full sweep on the extracted block
-------------------------------------

``make -o build/extracted/ldo.spice sweep`` on six cores (``taskset -c 2-7``,
the corners one after another, on the netlist of an earlier ``signoff
extract`` of the same GDS) took 74 min 40 s and stopped at ff_cold: 3 of its
54 start-up runs stopped on "timestep too small" at the mirror's gate
``ref_diode`` (4.7 uF at 1 mA, 10 mA and 50 mA, in orders 4 and 5, where
ibias or vref arrives at 40 us, at 76 us to 78 us). Those three
are listed in ``signoff/pending`` (``sweep:startup:ff_cold``). The other 159
start-up runs and every point of the other benches finished;
``doc/sweep_extracted.txt`` holds their point lines, collected by the sweep's
own rule, run by hand after the stop. Worst figures over the three corners,
every load and C_out, and all nine start-up orders:

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - where
   * - loop gain
     - 82.52 dB
     - ss_hot, 50 mA, 1 uF
   * - phase margin
     - 49.34 degrees
     - ss_hot, 1 mA, 4.7 uF
   * - rejection at 10 kHz
     - 69.21 dB
     - ss_hot, 1 mA, 1 uF
   * - rejection at 1 MHz
     - 50.56 dB
     - ss_hot, 50 mA, 1 uF
   * - undershoot, overshoot
     - 32.84 mV, 21.11 mV
     - ss_hot, 1 uF
   * - line transient
     - 0.207 mV
     - ss_hot, 50 mA, 1 uF
   * - quiescent current (0 mA and 1 mA)
     - 41.85 uA
     - ff_cold, 1 mA
   * - vout (1 mA to 50 mA)
     - 1.1995 V to 1.1997 V
     -
   * - start-up time (from the vin ramp)
     - 147.7 us
     - ss_hot, 1 mA, 4.7 uF, order 4 (ibias 40 us late)
   * - start-up overshoot
     - 33.85 mV
     - ss_hot, 1 mA, 4.7 uF, order 7

Continuous integration
----------------------

A clean-clone ``.ci/run`` on two cores took 2043 s on 63b21a5 and 2235 s on
0051e54 (group times in ``README.md``). On 0051e54 the signoff run's pex took
501 s and its spec group 1632 s, with every bench on the extracted block.

