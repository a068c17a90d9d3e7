Leaf cells and sub-blocks
=========================

Every device of the LDO now exists in a checked layout. Four leaves are
drawn by hand in Magic, and the tilers build the sub-block cells from the
counts in ``design/ldo.sizes.tcl``, drawing the leaves or, in the analog core,
devices of the sizer's sizes from ``layout/mos.tcl``. Each sub-block is a cell of its own
in ``signoff/ldo.toml`` with a schematic from ``bin/kilda block``, which uses
the same device lines as the flat ``cells/ldo.spice``. The rings, labels,
straps and refusals of the tilers come from ``layout/lib.tcl``, which
``layout/pass_array.tcl`` also uses (its output is unchanged by the move).

Leaves
------

.. list-table::
   :header-rows: 1

   * - leaf
     - device
     - box (um)
     - pitch x / y (um)
     - pins
   * - ``input_unit.mag``
     - sg13_hv_pmos, W 10 um, L 2 um, one finger, in its own n-well
     - 4.44 by 11.52
     - 4.44 / 11.52
     - s, g, d on Metal1
   * - ``cmim_unit.mag``
     - cap_cmim 20 um by 20 um, top plate through Vmim to TopMetal1
     - 21.2 by 21.2
     - 21.8 / 21.8
     - top on TopMetal1, bottom on Metal5
   * - ``rppd_unit.mag``
     - rppd 0.5 um by 20 um, ``bar 0`` contacts
     - 0.5 by 21.0
     - 1.40 / 22.0
     - a, b on Metal1
   * - ``rppd_dummy.mag``
     - the same rppd with both heads on one Metal1 strip
     - 0.5 by 21.0
     - 1.40 / 22.0
     - d on Metal1

The input unit has no well tie, since the tiler's ring supplies it. The MIM's
via to TopMetal1 is the kit's Vmim (129/0); TopVia1 would join Metal5 to
TopMetal1. The kit deck, as signoff runs it, does not flag Metal5 plates
0.3 um apart although the wide-metal rule (M5.f) asks 0.6 um, so the cmim
pitch and the capacitor tiler keep 0.6 um between bottom plates of different
nets themselves.

Sub-blocks
----------

.. list-table::
   :header-rows: 1

   * - cell
     - tiler
     - built from
     - size (um)
     - ports
   * - ``ldo_input_pair``
     - ``layout/input_pair.tcl``
     - 12 units a side (``amp(input_units)``), ABBA over BAAB, a dummy at each row end
     - 75.72 by 35.44
     - fb vref fold_fb fold_ref tail vss
   * - ``ldo_cc``
     - ``layout/cap_array.tcl``
     - 90 tiles (``comp(cc_tiles)``), 10 columns by 9 rows
     - 221.40 by 199.60
     - top bottom vss
   * - ``ldo_cff``, ``ldo_cfilter``, ``ldo_cbypass``
     - ``layout/cap_array.tcl``
     - 3, 4 and 4 tiles in 2 by 2
     - 47.00 by 47.00
     - top bottom vss
   * - ``ldo_rz``
     - ``layout/resistor_string.tcl``
     - 44 units (``comp(rz_units)``) in 2 rows of 22, a dummy at each row end, over an n-well with a tie ring
     - 43.70 by 54.90
     - a b well vss
   * - ``ldo_rfilter``
     - ``layout/resistor_string.tcl``
     - 13 units, a dummy at each end
     - 24.10 by 25.90
     - a b vss
   * - ``ldo_divider``
     - ``layout/resistor_string.tcl``
     - 12 units over 12, a dummy at each end
     - 39.50 by 25.90
     - top tap vss

- **Input pair.** The bottom row is turned upside down, so that its gates face
  the top row's across a channel that holds the fb and vref tracks on Metal2.
  In each group of four the last two units are flipped sideways, so each side
  has six units facing each way. The layout, routing included, maps onto
  itself under a half turn that swaps the two sides, and the extracted wiring
  capacitance is the same on both (7.36 fF gate to drain, 16.55 fF drain to
  tail). For that reason fb leaves on the left and vref on the right, and
  fold_fb at the bottom and fold_ref at the top. The n-well with its ring of
  well ties is on tail, the pair's body, and a substrate ring on vss is
  around it. The dummies have gate, source and drain on tail.
- **Capacitor arrays.** The columns are ceil(sqrt(n)) and only the top row can
  be short. Neighbouring plates are joined by 5 um straps across the gaps,
  on Metal5 for the bottom plates and on TopMetal1 for the top plates. The
  top plate is the first terminal of every cap_cmim, as signoff's lvs
  expects, and the bottom plate goes to the quieter node (vin in every
  array of this sizing). A substrate ring on vss, 1 um clear of the plates,
  is around the array, and port vss is labelled on its left side.
- **Resistor strings.** The units form a serpentine of Metal1 links, folded
  into the number of rows whose outline is nearest square. The dummies are
  joined to a vss rail under the first row. ``ldo_rz`` draws a dummy at both
  ends of each of its two rows (four) where its schematic holds two; lvs
  drops shorted dummies on both sides, so they match. Over the n-well,
  Magic extracts the rppd body as the well's net, which is port well, as the
  schematic has it. Every string sits in a substrate ring, 1 um clear of the
  array or 1.8 um clear of the n-well of ``ldo_rz``, the same spacing as in
  the pass array. A Metal2 strap from the middle of the vss rail down to the
  ring joins them, crossing the well ring of ``ldo_rz``, so the dummies, the
  ring and the substrate are one net.

The rings a tiler draws follow ``signoff/guard_rings.txt``, read through
``rings_of`` in ``layout/lib.tcl``. Each tiler looks its cell up before it
draws and refuses a table that lists no substrate ring for it, or no well
ring for a cell with an n-well (``ldo_pass``, ``ldo_input_pair``,
``ldo_rz``). A well ring listed for a cell without an n-well is refused too,
because there is no well to put it round.

Magic writes rppd without EXTBlock (111/0). ``layout/gds.py`` (run with
``$PYTHON_EXE``) adds it over every rppd body of Magic's GDS, grown 0.18 um,
once per cell, then reads its output again and fails unless every body of
the flattened top cell lies inside EXTBlock. signoff reads that GDS for the
three strings (``build/gds/``); the other cells keep their ``.mag``.

Analog core
-----------

The devices that are not leaf tiles are drawn by ``mos_device`` in
``layout/mos.tcl``: one sg13_hv_pmos or sg13_hv_nmos of any W, L and finger
count, source and drain columns alternating at 0.38 um plus L, every column
contacted over its width, the gates joined on a Metal1 bar, the drains on
Metal2 and the sources on a Metal1 strap. A PMOS paints its own n-well, so
PMOS boxes side by side share one; neither type draws a tie. One device of
every size of the netlist passed drc and lvs in a scratch cell before the
core tilers used it. Rows of units with a shorted dummy at each end, diodes
and series stacks are procs of the same file.

.. list-table::
   :header-rows: 1

   * - cell
     - tiler
     - floorplan
     - size (um)
   * - ``ldo_bias``
     - ``layout/bias.tcl``
     - PMOS row (dummy, nb_source, two reference units, ncas_source, dummy, pcas_diode) in a vin well; NMOS row (dummy, nb_diode, pcas_sink, dummy, ncas_diode) below it, upside down
     - 40.40 by 25.65
   * - ``ldo_adapt``
     - ``layout/adapt.tcl``
     - the sense PMOS in its own well; sense_diode and pa_sink as two rows of 16 units, ABBA over BAAB; pa_diode's 16 units in a second vin well
     - 92.40 by 48.90
   * - ``ldo_amp``
     - ``layout/amp.tcl``
     - the input pair cell in the middle; the tail row, the interdigitated mirror and the p-cascode pair in a vin well above; the interdigitated sinks and the n-cascode pair below
     - 85.22 by 79.43
   * - ``ldo_buffer``
     - ``layout/buffer.tcl``
     - NMOS band (clamp switch, cascode sink, keeper diode); the follower cascode in its well on follower_drain; the follower in its well on gate and cascode_bias2 in its well on cascode_bias_1; a vin well with the pull-up (8 units), the keeper and keeper-bias stacks and the adaptive pull-up (93 units in three rows)
     - 95.06 by 105.37

Each core cell sits in one closed substrate ring, and each of its n-wells
in its own closed ring of well ties on the well's net; the buffer has five
wells on four nets, kept 3.2 um apart where the nets differ. The follower,
its cascode and the clamp switch carry the gate-drive current on straps
2 um wide. The rings each cell must have are listed in
``signoff/guard_rings.txt``, outside layout/. Every tiler reads that table
before it draws and refuses one that lacks a ring its cell needs, or lists a
well ring for a cell without an n-well. The capacitor arrays and the strings
now have their substrate rings too, on a port vss.

Top cell
--------

``layout/ldo.tcl`` places the built sub-blocks into ``ldo`` and routes them;
the top cell draws no device of its own. The block is 881.00 by 233.00 um
(205,399 um2 as lvs measures it in the signoff run of issue 37).

- The pass array stands at the right edge. vout leaves along the bottom and
  vin enters along the top, both on the array's TopMetal2 spines.
- The gate channel, 20 um wide, lies left of the pass array. It holds the
  gate bus (Metal2 and Metal3 in parallel, 3 um wide) from the buffer's gate
  port down to the array's gate at its lower left corner, a Metal1 bridge
  between the two substrate rings, and the vin climb on TopMetal1 and
  TopMetal2 (4.8 um) from the trunk channel to the array's vin spine.
- The core is in two rows left of the gate channel. The lower row holds
  ``ldo_rfilter``, ``ldo_bias``, ``ldo_amp``, ``ldo_divider`` and
  ``ldo_buffer`` (the last two turned sideways), the upper row ``ldo_rz``,
  the three small capacitor arrays and ``ldo_adapt``. ``ldo_cc``, turned
  sideways, fills the left edge.
- Every net but vout and vsense has a Metal4 trunk in the channel between
  the rows. Each port reaches its trunk on a Metal5 riser from a via stack
  just outside its cell, so the risers cross the core cells, which hold no
  Metal5, but never a capacitor array or the pass array. The script refuses
  to draw when two risers of different nets come closer than 0.5 um.
- The vout and vsense pins sit side by side on the bottom edge, 3.25 um
  apart. vsense runs on a Metal2 track of its own from the divider's top
  terminal straight down to its pin. The vout strap (TopMetal1 and
  TopMetal2, 8 um) starts to its right and runs under the buffer, whose
  keeper diode joins it through a via stack, into the pass array's vout
  spine.
- vss returns to its pin on two TopMetal2 straps that meet only at the pin
  (a star point). The quiet strap, 10 um wide, lies over the vss trunk from
  the left edge to the last vss riser and drops to the trunk through a via
  stack at every vss riser. It carries the rings of the divider, amplifier,
  bias, filter resistors, adaptive bias and capacitor arrays. The trunk
  itself no longer reaches the left edge.
- The buffer strap, 15 um wide, runs below the quiet strap over the lower
  row. It takes the buffer's substrate ring through four Metal1 stubs on
  each long side, each with a 2 um via stack up to a TopMetal2 bar, and one
  more stack on the Metal1 bridge, which also carries the pass array's ring.
  The buffer's follower current returns through its cascode and clamp
  switch, so this keeps about 0.5 mA out of the wiring that the divider's
  bottom, the amplifier and the bias see.
- The slot between the two straps is 5 um. Both are wider than 5 um and
  run side by side for some 470 um, so TM2.bR asks for that spacing. The
  kit deck, as signoff runs it, does not flag a narrower slot (issue 37),
  so the script keeps it itself.
- The star piece that joins the straps at the left edge is 20 um wide. At
  10 um with the 5 um slot, ``signoff extract signoff/ldo.toml ldo`` took
  17 min on one core against 9 min with 20 um (issue 37), and CI on two
  cores ran past its hour.
- vss is labelled on the star point at the block's left edge, vref and ibias
  on the left ends of their trunks, vin on the top of its climb.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
     - layer
     - place
   * - vin
     - supply
     - 3.0 V to 3.6 V, carrying the load current and the quiescent current
     - TopMetal2
     - top edge, in the gate channel
   * - vss
     - ground
     - the star point of the two vss straps
     - TopMetal2
     - left edge
   * - vout
     - output
     - the regulated output, 1 mA to 50 mA into the load and C_out
     - TopMetal2
     - bottom edge
   * - vsense
     - input
     - Kelvin sense, the top of the divider (4.4 uA to 5.4 uA over the
       corners). Tie it to vout at the load.
     - Metal2
     - bottom edge, 3.25 um left of vout
   * - vref
     - input
     - the 0.6 V reference, on the gate of the input pair (no DC current)
     - Metal4
     - left edge
   * - ibias
     - input
     - bias current: an external sink must draw 2 uA from this pin, which
       sits on the reference diode below vin (0.80 V below at ff_cold, 1 mA)
     - Metal4
     - left edge

The script refuses, before it draws, a sizes file it cannot read and a
sub-block that is not built (``tests/tiler_ldo.test``). With the vss straps,
``signoff run build/vss/ldo.toml --only drc,lvs,pex`` passed all three
checks on all 14 cells on six cores, with ``ldo`` extracted with wire
resistance: drc 80 s, lvs 148 s and pex 457 s for the group. The wiring
capacitance of ``ldo`` is 10,629 fF (10,531 fF before the straps).
``build/vss/ldo.toml`` was a scratch copy of the configuration with ``ldo``
on ``build/gds/ldo.gds`` and ``parasitics = "rc"``. From issue 15 on the
committed ``signoff/ldo.toml`` gives ``ldo`` that layout, so CI checks the top
cell with drc, lvs and pex and runs every bench on its extracted netlist
(``doc/extracted.rst``).

After extraction
~~~~~~~~~~~~~~~~

We ran the loop bench on the extracted block at ff_cold, 50 mA and 4.7 uF
with ``signoff sim build/vss/ldo.toml loop --corner ff_cold --samples 0 --at
iload=50m --at cout=4.7u --out build/vss/loop``, and an operating point of
the same deck (``build/vss/op``). The vss pieces are the 58 vss nodes on the
strings' resistors in the extracted netlist, given above the vss pin.

.. list-table::
   :header-rows: 1

   * - layout (run)
     - loop gain
     - ugf
     - PM
     - vout
     - vss pieces
   * - shared trunk (``build/t15/opx``)
     - 40.86 dB
     - 85.6 kHz
     - 96.2 degrees
     - 1.1880 V
     - 8.3 to 11.9 mV
   * - split vss (``build/vss/loop``)
     - 84.68 dB
     - 178 kHz
     - 94.0 degrees
     - 1.1995 V
     - 0.11 to 0.46 mV
   * - schematic
     - 91.2 dB
     - 176 kHz
     - 94.3 degrees
     - 1.1999 V
     -

The loop gain now meets its 70 dB row. The ugf is the schematic's, so the
3 MHz ugf row is missed as it is on the schematic.

With the shared trunk, fb was regulated at 0.5999 V, but the bottom of the
divider sat 12 mV above the vss pin. The buffer's ground current crossed the
whole Metal4 trunk from the pass array's ring to the pin, under every other
tap, and because that current follows the amplifier output, its drop closed
a local path round the loop. The buffer's ring now rises at most 0.96 mV
above the pin (21.5 mV before).

The remaining 6.5 dB is still vss wiring. With every vss wire resistor of
the extracted netlist set to zero the loop gain is 91.56 dB, and zeroing only
the quiet side does the same, while zeroing the buffer's side changes
nothing. The extraction joins every substrate tap through the substrate,
so a part of the buffer's return still reaches the quiet rings through
resistors between the two sides (about 36 uA of 0.5 mA in the first version
of the straps), and no split in the metal stops that. That first version
(a 12 um buffer strap, 1 um via stacks and stubs on one side of the buffer,
``build/vss/loop_first``) gave 78.48 dB, with the buffer's ring 1.96 mV above
the pin. We take the gain to follow the buffer ring's rise above the pin,
from these two versions only. Of the 0.96 mV, about 0.42 mV is the buffer
strap's own run to the left edge (0.99 ohm in the extracted netlist), so a
vss pin placed between the divider and the buffer is the next step.

The other benches were run on the shared trunk and not repeated with the
straps by hand; the signoff run of issue 15 gives every bench's figures on
the current layout (``doc/extracted.rst``). One point of each on the extracted block with ``signoff sim``
(ff_cold, 50 mA, 4.7 uF), on six cores:

.. list-table::
   :header-rows: 1

   * - bench
     - extracted
     - schematic (``doc/sweep_schematic.txt``)
     - run time
   * - loop
     - 40.86 dB, 85.6 kHz, PM 96.2 degrees
     - 91.2 dB, 176 kHz, PM 94.3 degrees
     - 42 s
   * - psrr
     - 69.71 dB at 10 kHz, 70.74 dB at 1 MHz
     - 78.94 dB at 10 kHz, 68.06 dB at 1 MHz
     - 63 s
   * - linestep
     - 0.101 mV, vout 1.1881 V before the step
     - 1.1999 V before the step
     - 52 s
   * - loadstep
     - undershoot 26.74 mV, overshoot 11.17 mV, vout 1.1988 V before the step
     - 18.82 mV, 12.96 mV, vout 1.1999 V
     - about 60 s
   * - startup
     - did not finish in 5 minutes (four of its nine runs done)
     -
     - over 300 s

Extraction with wire resistance takes about 6 minutes before each
``signoff sim``, and about 8 minutes when ``signoff run`` shares the cores.
The loadstep's schematic figures are the sweep's at ff_cold with 4.7 uF, and
the startup bench needs its short form before any CI run on the extracted
block.

Checks
------

Every tiler refuses, before it draws, a missing or unreadable sizes file, a
count that is missing, zero, negative or not whole, an input pair that is no
multiple of four, a leaf whose drawn size differs from the sizes, and a ring
table that leaves out a ring the cell needs (``tests/tiler.test``,
``tests/tiler_input_pair.test``, ``tests/tiler_cap_array.test``,
``tests/tiler_resistor_string.test``, ``tests/tiler_bias.test``,
``tests/tiler_adapt.test``, ``tests/tiler_amp.test``,
``tests/tiler_buffer.test``). ``tests/rings.test`` holds the ring table to
the cells of ``signoff/ldo.toml`` and refuses a garbled table. ``tests/gds.test`` runs the GDS step on
small cases that ``tests/cases/gds/cases.py`` writes at test time, with every
body marked, one body left out for the check mode, and a missing and a
garbled file.

``signoff run signoff/ldo.toml --only drc,lvs,pex`` passed all three checks
on all 13 laid-out cells on six cores (issue 14, before its commit): drc 47 s,
lvs 148 s and pex 144 s for the group, most of it ``ldo_pass``. The areas and
wiring capacitances below are from that run. ``report.json`` gives one time a
check, not a cell, so the times of each cell alone come from runs with one
cell a configuration on two cores, made as each tiler was finished: the
capacitor arrays and strings before their substrate rings were added, and
ldo_bias and ldo_adapt (marked *) together in one configuration.

.. list-table::
   :header-rows: 1

   * - cell
     - drc (s)
     - lvs (s)
     - pex (s)
     - area (um2)
     - wiring (fF)
   * - ldo_bias
     - 7.4 *
     - 1.0 *
     - 1.0 *
     - 1072.2
     - 28.5
   * - ldo_adapt
     - 7.4 *
     - 1.0 *
     - 1.0 *
     - 4595.0
     - 121.1
   * - ldo_amp
     - 11.5
     - 1.1
     - 1.1
     - 6858.2
     - 231.9
   * - ldo_buffer
     - 11.1
     - 1.6
     - 1.5
     - 10125.0
     - 483.5
   * - ldo_input_pair
     - 7.9
     - 0.8
     - 0.8
     - 2743.8
     - 139.3
   * - ldo_cc
     - 8.0
     - 0.8
     - 0.8
     - 44419 †
     - 591.1 †
   * - ldo_cff
     - 7.4
     - 0.7
     - 0.7
     - 2260.1
     - 25.8
   * - ldo_cfilter
     - 7.6
     - 0.6
     - 0.6
     - 2260.1
     - 32.2
   * - ldo_cbypass
     - 6.8
     - 0.5
     - 0.5
     - 2260.1
     - 32.2
   * - ldo_rz
     - 7.2
     - 0.5
     - 0.5
     - 2452.7
     - 147.7
   * - ldo_rfilter
     - 9.1
     - 0.7
     - 0.7
     - 651.5
     - 42.0
   * - ldo_divider
     - 8.2
     - 0.4
     - 0.4
     - 1058.7
     - 71.4

† The area and wiring of the 90-tile ``ldo_cc`` are from the signoff run of
issue 33, and its times are from an earlier array of 65 tiles.

signoff reports lvs and pex of one cell with the same time, so it seems to
time them as one step.

Layout check
------------

The kit deck judges spacing and latch-up distances but not whether a guard
ring is closed or where the sense pin is. ``bin/kilda layout-check [GDS
[RINGS]]`` does that on the built block. It runs ``tools/layout_check.py``
with ``$PYTHON_EXE``, reads ``build/gds/ldo.gds`` and
``signoff/guard_rings.txt`` by default, and prints one line a check and a
summary. It exits 0 only when every line passes.

We judge each listed sub-block on its own cell's shapes, carried into the
top cell's coordinates for every placement, so that a ring of the parent
never stands in for a missing ring of the child. The input pair inside
``ldo_amp`` is the case that matters (review finding 18). The taps are
derived as the kit's LVS derives them:

- a substrate tie is Activ (1/0) and pSD (14/0) outside NWell (31/0), not
  under GatPoly (5/0);
- a well tie is Activ without pSD inside NWell, not under GatPoly;
- the devices are the gates (GatPoly over Activ, less PolyRes), the rppd
  bodies (PolyRes, 128/0) and the MIM plates (36/0).

.. list-table::
   :header-rows: 1

   * - line
     - passes when
   * - ``ring CELL substrate``
     - one merged polygon of substrate ties has a hole that holds every
       device and every n-well of the cell, and a contact (6/0) lies on it
   * - ``ring CELL well``
     - in each n-well of the cell, one polygon of well ties has a hole that
       holds every device and every p+ area of that well, with a contact on it
   * - ``extblock``
     - every rppd body of the flattened top cell lies inside EXTBlock (111/0)
   * - ``vsense pin``
     - a ``vsense`` label sits on metal in ``ldo``, its pin is within 1 um
       of the same side of the cell's box as the ``vout`` pin, and the two
       pin shapes are at most 10 um apart, edge to edge
   * - ``vsense net``, twice
     - vsense's net reaches the ``top`` label of ``ldo_divider``, and it is
       not vout's net

A table row with no substrate ring, a cell with an n-well whose row has no
well ring, and a row whose cell is not placed each fail their line. When a
ring is open, the tie pieces clear of the devices are closed with a growing
reach (0.5 um to 50 um) until they enclose the devices, and what that adds
is printed as the gap's place. The nets come from KLayout's
``LayoutToNetlist`` over Metal1 to TopMetal2 and Via1 to TopVia2, flat, so
two shapes that touch on one metal are one net. Contacts and GatPoly are
left out, so the divider's string does not join its top to its tap. A
missing, garbled or cut-short GDS, a GDS without ``ldo``, and a missing or
garbled ring table stop the check with one message and exit 1.

On ``build/gds/ldo.gds`` of this branch all 24 lines pass: 20 ring lines,
89 rppd bodies inside EXTBlock, vsense on the south edge 3.25 um from vout,
and its net reaching the divider's top at (455.17, 17.12) um. The run took
3.1 s on two cores (``time taskset -c 6,7``). ``tests/layout_check.test``
runs it on that GDS and on 21 small cases that
``tests/cases/layout_check/cases.py`` writes (a closed ring, a ring with a
1 um gap, a missing ring, a device outside a closed ring, the input pair
without its outer or its inner ring and with a gap in its well ring, vsense
9.8 um and 10.2 um from vout, 0.8 um and 1.2 um inside the cell's side, on
another edge, unlabelled, labelled off metal, touching vout on Metal2,
joined to it through a via stack and stopping short of the divider, a body
without EXTBlock, and a GDS without ``ldo``), and on a missing, a garbled
and a cut-short GDS. The test writes the cases into
``build/tests/layout_check/cases`` on every run, since a GDS is build output
and is not kept in git, and holds a second run of the generator to the same
bytes.

``make check`` runs the check after sign-off as ``bin/kilda layout-check
--listed signoff/pending``. A failing line then passes only while a row
``layout:KEY`` lists it, where KEY is the line's name with its words joined
by colons (``layout:ring:ldo_input_pair:substrate``). A listed key under
which no line fails fails the run, so a mended miss can't stay listed.
None is listed now.

Two planted faults patch the drawing, never the table, and each must make
the check print its own line (review finding 10):

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - line the check must print
   * - ``guard_ring``
     - ``layout/input_pair.tcl`` draws no substrate ring around the pair
     - ``ring ldo_input_pair substrate: MISSING``
   * - ``kelvin_route``
     - ``layout/ldo.tcl`` leaves out the vsense track, keeps a stub under
       the pin and ties the divider's top terminal to the vout strap
     - ``vsense net: DOES NOT REACH``

Built by hand in copies of the tree (``make build/gds/ldo.gds`` after the
patch), the guard_ring copy failed only its pair's substrate line and the
kelvin_route copy only the ``vsense net`` reach line; the vout-apart line
still passes there, because the stub under the pin is joined to nothing.

The two spec faults of the plan are patches of the sizes and the drawing
(``tests/faults/cc_quarter.patch``, ``tests/faults/cff_floor.patch``). Each
needs a new extraction of the planted copy and one of a clean copy, so
``cc_quarter`` runs only with ``signoff run --release``. Run by hand
(``signoff run --only faults`` on a configuration holding that fault alone,
two cores), it failed spec:phase_margin in 592 s for the planted copy, with
26.80 degrees at ss_hot, 1 mA, 4.7 uF against min 45. The first cff_floor patch changed only the drawing, so LVS no longer
matched the committed schematic and the planted copy's extracted netlist
held none of the inner net names; every psrr run then stopped on the
bench's ``.nodeset``. The patch now changes the schematic alike (Cff's top
plate on a net of its own, the pull-up floor at 4 units). Run by hand in
the same way, the planted copy met spec:psrr_1m: its worst rejection at
1 MHz is 51.29 dB (ss_hot, 50 mA, 1 uF) against min 30, so the fault is
not caught, as the sizer predicts (49.26 dB). It is listed in
``signoff/pending`` with that margin and is not a ``[[fault]]`` entry,
because an uncaught entry fails signoff's faults check.

Open points
-----------

- The ports of the strings sit on Metal1 heads and links inside the array,
  and those of ``ldo_rz`` inside its tie ring, so the top level reaches them
  through Via1 from Metal2.
- An odd ``divider(dummies)`` is drawn as the next even number.
