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
the table of the signoff run of issue 37 on the extracted block.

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

On the schematic of issue 33 (72 points, ``bin/kilda compare`` against
``signoff sim signoff/ldo.toml loop psrr dc loadstep --schematic``, run by
hand):

.. list-table::
   :header-rows: 1

   * - figure
     - largest difference, bench against prediction
     - misses
   * - loop gain
     - +2.4 dB (ss_hot, 1 mA, 1 uF), the schematic mostly higher
     - none
   * - unity-gain frequency
     - ratio 1.12 (ff_cold, 50 mA, 1 uF)
     - none
   * - phase margin
     - −2.0 degrees (ss_hot, 50 mA, 1 uF)
     - none
   * - rejection at 1 MHz
     - +1.4 dB (ss_hot, 50 mA, 4.7 uF)
     - none

The worst phase margin is 52.9 degrees on the bench and 51.3 degrees in the
prediction, both at ff_cold, 50 mA, 1 uF; the worst rejection at 1 MHz is
49.1 dB on the bench and 49.5 dB in the prediction, both at ss_hot, 10 mA,
1 uF.

Before issue 11 the comparison had 19 misses: the phase margin at 50 mA with
1 uF (the bench 22 to 32 degrees lower) and the rejection at 1 MHz at 16
points (the bench 3 dB to 18 dB lower). The network model then left out five
capacitances of the schematic, which a simulation of the schematic at tt,
50 mA, 1 uF found (design review, second round): the follower's input
capacitance between the amplifier output and the pass gate, which the model
counted to vin and which caused the peaking of the amplifier output near
2 MHz; about 66 fF from the amplifier output to vss, which the model tied to
vin; the pass gate's body capacitance; the adaptive pull-up's gate on its
filter; and the input gate on the divider tap. The model now holds each on its
own node, and ``tests/ldo_netlist.test`` checks each against the schematic's
operating point at tt, 50 mA (``cap-*``, within 20 %). Two conductances
were added while the model was brought to the schematic: the follower's output
conductance to its drain, which the model had lumped into the follower's
transconductance, and the copy of vin into the adaptive pull-up through the
output conductance of the sense device and the pa sink.

Planted fault
-------------

``tests/faults/ugf_double.patch`` makes the sizer write twice the unity-gain
frequency it predicts. signoff's faults check plants it in a copy of the
project and runs ``make compare-fixture``, which sizes the design again and
compares it with ``tests/cases/compare/values_10m.csv``, rows copied from one
signoff run (named on its first line). Without the patch that passes, with
the misses of that file, if any, listed in
``tests/cases/compare/pending_fixture.txt``; with it every unity-gain point is
a miss and the command fails with ``FAIL compare:ugf_hz``.

The extracted block and the edge band
-------------------------------------

From issue 15 the signoff run's benches run on the extracted block, which the
network model does not describe: extraction costs 3 dB to 7 dB of loop gain at
10 mA and 50 mA, which at ff_cold, 50 mA was traced to the vss wiring
(``doc/layout.rst``). Each point that now
misses is listed in ``signoff/pending`` with its figures. Two signoff runs of
the same layout, one by hand and one in CI, extracted 8,256 and 8,253 wire
resistors and gave figures up to 0.06 dB, 0.07 degrees and a ratio of
1.0004 apart, and the rejection at 1 MHz at tt, 50 mA, 1 uF fell on either
side of its 3 dB tolerance (51.55 dB and 51.53 dB against 54.55 dB
predicted). ``kilda::compare::judge`` therefore marks a point inside a band
about its tolerance (0.1 dB, 0.2 degrees, 1 % of a ratio) as at the edge; the
report fails such a point unless it is listed and keeps it open when listed,
so neither run decides it by chance. ``compare-*-edges``,
``compare-edge-listed`` and ``compare-edge-listed-inside`` in
``tests/compare.test`` hold each band just inside and just past.

Quiescent current
-----------------

``make quiescent`` runs the dc bench on the committed schematic at ff_cold,
1 mA, where the predicted quiescent current is highest, and ``bin/kilda
quiescent`` holds the sizer's ``predict(ff_cold,0.001,...,iq_ua)`` to the
bench's ``iq_ua`` within 2 %. The sizer that took every mirror ratio as exact
read 6.1 % low there (39.50 uA against 42.07 uA), and the one that reads each
copy at its own drain voltage reads 42.06 uA (``doc/sizer.rst``). A run log
without ``iq_ua`` or with it twice, a value that is not a number, a point the
sizes do not predict and two unequal predictions of one point stop the
comparison with an error (``tests/quiescent.test``). ``make check`` runs it
after ``make compare``, on the schematic, which is the netlist the sizer's
model describes.
