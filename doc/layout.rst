Leaf cells and sub-blocks
=========================

Every device family of the LDO now exists as a checked layout. Four leaves
are drawn by hand in Magic, and three tilers build the sub-block cells from
the counts in ``design/ldo.sizes.tcl``. Each sub-block is a cell of its own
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
     - 65 tiles (``comp(cc_tiles)``), 9 columns by 8 rows
     - 195.60 by 173.80
     - top bottom
   * - ``ldo_cff``, ``ldo_cfilter``, ``ldo_cbypass``
     - ``layout/cap_array.tcl``
     - 3, 4 and 4 tiles in 2 by 2
     - 43.00 by 43.00
     - top bottom
   * - ``ldo_rz``
     - ``layout/resistor_string.tcl``
     - 44 units (``comp(rz_units)``) in 2 rows of 22, a dummy at each row end, over an n-well with a tie ring
     - 38.10 by 49.30
     - a b well vss
   * - ``ldo_rfilter``
     - ``layout/resistor_string.tcl``
     - 13 units, a dummy at each end
     - 20.10 by 21.90
     - a b vss
   * - ``ldo_divider``
     - ``layout/resistor_string.tcl``
     - 12 units over 12, a dummy at each end
     - 35.50 by 21.90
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
  array of this sizing).
- **Resistor strings.** The units form a serpentine of Metal1 links, folded
  into the number of rows whose outline is nearest square. The dummies are
  joined to a vss rail under the first row. ``ldo_rz`` draws a dummy at both
  ends of each of its two rows (four) where its schematic holds two; lvs
  drops shorted dummies on both sides, so they match. Over the n-well,
  Magic extracts the rppd body as the well's net, which is port well, as the
  schematic has it.

Magic writes rppd without EXTBlock (111/0). ``layout/gds.py`` (run with
``$PYTHON_EXE``) adds it over every rppd body of Magic's GDS, grown 0.18 um,
once per cell, then reads its output again and fails unless every body of
the flattened top cell lies inside EXTBlock. signoff reads that GDS for the
three strings (``build/gds/``); the other cells keep their ``.mag``.

Checks
------

Every tiler refuses, before it draws, a missing or unreadable sizes file, a
count that is missing, zero, negative or not whole, an input pair that is no
multiple of four, and a leaf whose drawn size differs from the sizes
(``tests/tiler_input_pair.test``, ``tests/tiler_cap_array.test``,
``tests/tiler_resistor_string.test``). ``tests/gds.test`` runs the GDS step on
small cases that ``tests/cases/gds/cases.py`` writes at test time, with every
body marked, one body left out for the check mode, and a missing and a
garbled file.

``signoff run signoff/ldo.toml --only drc,lvs,pex``
passed all three checks on all nine cells on six cores (issue 13, before its commit):
drc 29 s, lvs 117 s and pex 112 s for the group, most of it ``ldo_pass``.
``report.json`` gives one time a check, not a cell, so the times of each
cell alone come from runs with one cell a configuration, on two cores:

.. list-table::
   :header-rows: 1

   * - cell
     - drc (s)
     - lvs (s)
     - pex (s)
     - area (um2)
     - wiring (fF)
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
     - 33995.3
     - 428.2
   * - ldo_cff
     - 7.4
     - 0.7
     - 0.7
     - 1849.0
     - 24.9
   * - ldo_cfilter
     - 7.6
     - 0.6
     - 0.6
     - 1849.0
     - 31.1
   * - ldo_cbypass
     - 6.8
     - 0.5
     - 0.5
     - 1849.0
     - 31.1
   * - ldo_rz
     - 7.2
     - 0.5
     - 0.5
     - 1878.3
     - 147.4
   * - ldo_rfilter
     - 9.1
     - 0.7
     - 0.7
     - 452.6
     - 46.6
   * - ldo_divider
     - 8.2
     - 0.4
     - 0.4
     - 792.7
     - 77.2

signoff reports lvs and pex of one cell with the same time, so it seems to
time them as one step.

Open points
-----------

- ``ldo_rfilter``, ``ldo_divider`` and the capacitor arrays have no substrate
  ring, so the bodies of the rfilter and divider units extract to an untied
  substrate node. lvs does not compare resistor bodies, so it passes. The
  rings come with the table of guard rings (``brief:guard_rings``).
- The ports of the strings sit on Metal1 heads and links inside the array,
  and those of ``ldo_rz`` inside its tie ring, so the top level reaches them
  through Via1 from Metal2.
- An odd ``divider(dummies)`` is drawn as the next even number.
