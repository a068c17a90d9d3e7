Return of the lag-lead
======================

The lag-lead (R_z in series with C_C on the amplifier output) can return to
vout, which is the Miller form, or to vin. We compared the two with the
network model (``kilda/network.tcl``) on the sized design, with every other
size held. The figures come from ``doc/sizer_report.txt`` as written by
``make sizes`` in issue 11; the design's own table is the vin case and the "Study" table
is the vout case.

Why the return matters
----------------------

Below the output pole vout is not an AC ground. Returned to vout, the branch
carries the vout ripple back to the amplifier output, so the gate sees much
less of the vin ripple: k at 10 kHz falls to 0.35 to 0.93. The rejection is
then held by the loop gain at 10 kHz alone, and that is the plateau near
beta·A_mid.

Returned to vin, the branch ties the amplifier output, and through the
follower the pass gate, to vin above the lag-lead zero. k at 10 kHz is
1.000 to 1.002 in the model of issue 11 (the adaptive pull-up copies a little
of vin onto the gate on its own), so 1 − k is far under the plan's bound of
0.033 at ss_hot before g_ds/gm_pass is added; the report does not print
g_ds/gm_pass.

Figures
-------

.. list-table:: worst over tt, ss_hot and ff_cold, 1, 10 and 50 mA, 1 uF and 4.7 uF
   :header-rows: 1

   * - row
     - returned to vin
     - returned to vout
     - limit
   * - loop_gain
     - 85.5 dB
     - 85.3 dB
     - 70 dB min
   * - phase_margin
     - 49.5 deg
     - 50.4 deg
     - 45 deg min
   * - psrr_10k
     - 68.3 dB
     - 24.5 dB
     - 60 dB min
   * - psrr_1m
     - 49.6 dB
     - 25.2 dB
     - 30 dB min

Returned to vout, the rejection at 10 kHz is 24.5 dB to 28.6 dB at every load,
corner and C_out. That is the failure of the review's first finding, seen
again on the sized design. The PSRR at 1 MHz also misses its row at 10 mA and
50 mA with 1 uF (25.2 dB to 30.0 dB). The worst phase margin is about 1 degree
better, because the Miller branch adds a little local feedback around the
buffer.

Returned to vin, every binding row that the network predicts is met, the
worst PSRR at 10 kHz having 8.3 dB of margin at ss_hot, 1 mA, 1 uF (a lower
bound, ``doc/reference_vin.rst``).

Choice
------

The sizes carry the return to vin (``comp(return) vin``). The rows are
predictions of an ideal small-signal network, and the psrr bench on the
schematic decides them. On the schematic with the return to vin, the worst
figures of ``signoff run signoff/ldo.toml`` are in ``README.md`` and
``signoff/pending``. The return to vout was not run on the schematic.
