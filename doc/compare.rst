Predictions against the benches
===============================

The sizer writes its predicted DC loop gain, unity-gain frequency, phase
margin and rejection at 1 MHz for every corner, load and C_out into
``design/ldo.sizes.tcl`` (``predict(CORNER,LOAD,COUT,FIGURE)``). ``bin/kilda
compare`` (``kilda/compare.tcl``) reads them with signoff's
``spec/values.csv`` of the last ``signoff run``, matches the rows
``loop_gain``, ``ugf_3m``, ``phase_margin`` and ``psrr_1m`` by corner, load
and C_out, and prints one line a point with the prediction, the bench figure,
the difference (or the ratio for the frequency) and a verdict. ``make check``
runs it as ``make compare`` after sign-off, and ``doc/compare_table.txt`` holds
the table of the run named on its first line (the run of commit c00e302,
whose figures are the same as this commit's: the design did not change).

Tolerances
----------

.. list-table::
   :header-rows: 1

   * - figure
     - tolerance
     - a factor of 2 is
   * - loop gain
     - ±3.0 dB
     - 6.0 dB
   * - unity-gain frequency
     - ratio 1.5 either way
     - ratio 2
   * - phase margin
     - ±15 degrees
     - 25 degrees at 50 degrees
   * - rejection at 1 MHz
     - ±3.0 dB
     - 6.0 dB

A point beyond its tolerance is a miss. It fails ``make compare`` unless
``signoff/pending`` lists it as ``compare:FIGURE:CORNER_cout_COUT_iload_LOAD``;
a listed point within its tolerance fails too, so the list stays true. A
values file that lacks a corner for one of the four rows, a garbled or empty
file, a NaN and a point the sizes do not predict stop the comparison with an
error (``tests/compare.test``).

Two reducers pick the worst phase margin and the worst rejection of a set of
results, with the corner, load and C_out where it occurs, for the bench
figures and for the predictions. They fail on a missing corner, a NaN or a
garbled result, and of equal values keep the first.

Results
-------

On the schematic at the commit that adds this note (72 points):

.. list-table::
   :header-rows: 1

   * - figure
     - agreement
     - misses
   * - loop gain
     - within 2.5 dB at every point, the schematic mostly higher
     - none
   * - unity-gain frequency
     - within a ratio of 1.11
     - none
   * - phase margin
     - within 4.4 degrees at 1 mA and 10 mA and at 50 mA with 4.7 uF
     - 50 mA with 1 uF at all three corners, the bench 22 to 32 degrees lower
   * - rejection at 1 MHz
     - within 3 dB at ss_hot with 1 mA
     - 16 points, the bench 3 dB to 5 dB lower at 1 mA and 10 dB to 18 dB lower at 10 mA and 50 mA

The worst phase margin is 50.5 degrees on the bench (ff_cold, 50 mA, 1 uF)
and 52.6 degrees in the prediction (ss_hot, 1 mA, 4.7 uF); the worst
rejection at 1 MHz is 36.0 dB on the bench (ss_hot, 50 mA, 1 uF) and 53.1 dB
in the prediction (ss_hot, 10 mA, 1 uF). The phase-margin misses come from
the amplifier output, which peaks near 2 MHz where the follower with the pass
gate behind it loads it (``doc/transient.rst``); the network model takes the
follower as drawing nothing from that node. The rejection misses are not
explained yet. Both stand in ``signoff/pending``.

Planted fault
-------------

``tests/faults/ugf_double.patch`` makes the sizer write twice the unity-gain
frequency it predicts. signoff's faults check plants it in a copy of the
project and runs ``make compare-fixture``, which sizes the design again and
compares it with ``tests/cases/compare/values_10m.csv``, rows copied from one
signoff run. Without the patch that passes, with the two misses of that file
listed in ``tests/cases/compare/pending_fixture.txt``; with it every
unity-gain point is a miss and the command fails with ``FAIL
compare:ugf_hz``.
