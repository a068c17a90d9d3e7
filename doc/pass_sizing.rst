Pass device
===========

The pass device is one sg13_hv_pmos array with its source on vin, its drain on
vout and its body on vin. It must carry 60 mA (50 mA plus 20 %) at a gate
overdrive of 150 mV in ss_hot (ss models, 85 C, vin 3.0 V, vout 1.2 V, so
|VDS| = 1.8 V). The sizer counts the fingers from the gm/ID tables
(``doc/sizer.rst``); this note holds the sweep and the layout behind it.

Sizing sweep
------------

``doc/pass/sweep_ss.sp`` runs one 200 um finger at ss, 85 C. For each L it
moves the gate until |VSG| = |VTH| + 150 mV, using the model's own VTH at that
bias, and prints the finger current, gm/gds, gm/ID, the number of fingers for
60 mA and the gate capacitance of one finger. PSP reports cgg without the
overlap capacitances, so the deck adds cgsol and cgdol to it. It is run from ``build/sweep/`` beside a copy of the
kit's ``.spiceinit`` with ``ngspice -b sweep_ss.sp``.

.. list-table:: ss, 85 C, |VSG| = |VTH| + 150 mV, |VDS| = 1.8 V, W = 200 um
   :header-rows: 1

   * - L (um)
     - |VTH| (V)
     - ID per finger (uA)
     - gm/gds
     - gm/ID (1/V)
     - fingers for 60 mA
     - Cgg per finger (pF)
   * - 0.40
     - 0.620
     - 261.5
     - 155
     - 8.54
     - 229.4
     - 0.270
   * - 0.45
     - 0.629
     - 234.7
     - 205
     - 8.41
     - 255.7
     - 0.300
   * - 0.50
     - 0.637
     - 212.9
     - 260
     - 8.32
     - 281.9
     - 0.329
   * - 0.60
     - 0.646
     - 178.8
     - 385
     - 8.20
     - 335.6
     - 0.387
   * - 0.80
     - 0.656
     - 133.5
     - 671
     - 8.09
     - 449.5
     - 0.503
   * - 1.00
     - 0.661
     - 105.4
     - 975
     - 8.05
     - 569.4
     - 0.619

Choice of L
-----------

The process specification rates the thick-oxide PMOS for 3.3 V only at a
gate length of 0.5 um or more, so 0.5 um is the shortest pass device we may
draw. The first layout used 0.45 um; it was redrawn at 0.5 um before any more
of the LDO was laid out (design review, finding 16).

The plan's PSRR bound asks for (1 − k) + g_ds/gm_pass below about 0.033 at
ss_hot, where k is the fraction of the vin ripple that reaches the pass gate
without loop action. The table gives g_ds/gm at the 60 mA point:

- L = 0.50 um: 0.0038, which leaves 0.029 for (1 − k).
- L = 0.60 um: 0.0026, which leaves 0.030.
- L = 0.80 um: 0.0015.

The bound is dominated by (1 − k), which the gate buffer and the amplifier
set, so a longer device buys little. Going from 0.50 um to 0.60 um buys
0.0012 of the 0.033 budget and costs 19 % more fingers and gate
capacitance, which lowers the buffer pole that binds the phase margin at
50 mA with 1 uF. We therefore take the rated 0.5 um. At that length the sweep
gives 212.9 uA a finger and 282 fingers for 60 mA. The sizer reads the ss
table at the same point and finds 215.0 uA a finger (the tables step VGS by
50 mV), so it draws 280 fingers (56 mm), 1 % fewer.

Hand check and typical corner
-----------------------------

A square-law device would give gm/ID = 2/Vov = 13.3 1/V at 150 mV. The sweep
gives 8.3 1/V at L = 0.5 um. The square law overstates gm/ID at this
overdrive because it ignores mobility degradation and the moderate-inversion
tail, so the two agree within the factor of 2 that this check is meant to
catch. The width, 56 mm, is 2 % above the review's recount of 46 mm to 55 mm,
which was made at 0.45 um.

``doc/pass/check_tt.sp`` finds the overdrive of the 280-finger array at tt,
25 C, vin 3.3 V, vout 1.2 V by bisection on the gate voltage:

.. list-table::
   :header-rows: 1

   * - load
     - |VSG| (V)
     - |VTH| (V)
     - overdrive (mV)
     - gm/gds
   * - 50 mA
     - 0.759
     - 0.630
     - 129
     - 276
   * - 60 mA
     - 0.778
     - 0.630
     - 148
     - 273

Both lie between 100 mV and 150 mV, as the plan asks at tt.

Layout
------

One finger is drawn in ``layout/leaf/pass_finger.mag``: a single 200 um gate
(L = 0.5 um) between a source column on the left and a drain column on the
right, each 0.38 um wide with one contact row and a 0.30 um Metal1 strip. The
gate is contacted at the bottom onto a Metal1 bus. An n-tap strip at the top is
tied to the source Metal1. Each column climbs to TopMetal1 through two via
stacks (Via1 to Via4 and TopVia1), placed at about a quarter and three
quarters of the finger so that no point of the Metal1 strip is more than about
50 um from a stack. The leaf carries four TopMetal1 bands, 8 um tall:

.. list-table::
   :header-rows: 1

   * - band
     - net
     - y (um)
     - stack on
   * - 1
     - vin
     - 42 to 50
     - source column
   * - 2
     - vout
     - 52 to 60
     - drain column
   * - 3
     - vin
     - 140 to 148
     - source column
   * - 4
     - vout
     - 150 to 158
     - drain column

``layout/pass_array.tcl`` reads ``pass(fingers)`` from the sizes file and tiles
the leaf at a pitch of 0.88 um, mirroring every second finger so that
neighbours share a source or drain column. The fingers form groups of 32, and
an n-tap column is placed between groups (a group of 32 spans 28.5 um), so
that every point of P+ diffusion lies within 20 um of an n-well tie (the kit's LU.a rule, which the DRC deck
checks). The script then adds the n-well tie ring, the substrate guard ring,
the gate bus on Metal2 and TopMetal2 stripes 5 um wide on a 7.5 um pitch,
alternately vin and vout, joined by TopVia2 to the bands of their own net and
by an 8 um TopMetal2 spine at the top (vin) and at the bottom (vout).

.. list-table:: Ports of ldo_pass
   :header-rows: 1

   * - port
     - layer
     - use
   * - vin
     - TopMetal2 spine, top
     - source and n-well
   * - gate
     - Metal2, left edge
     - pass gate
   * - vout
     - TopMetal2 spine, bottom
     - drain
   * - vss
     - Metal1 guard ring
     - substrate

The schematic ``cells/ldo_pass.spice`` is written by ``tclsh cells/ldo_pass.tcl``
from the same finger count, one kit device line per finger.
