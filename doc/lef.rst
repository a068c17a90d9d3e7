LEF abstract
------------

The top cell ``ldo`` is handed over as ``views/ldo.lef``, one ``MACRO ldo``
of ``CLASS BLOCK`` with ``SIZE 881.000 BY 233.000`` and its origin at the
lower left corner of the layout. Every pin is the label that
``layout/ldo.tcl`` draws, one rectangle on the block's edge where the
extraction puts the port node.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - rectangle (um)
     - edge
     - direction
     - use
   * - vin
     - TopMetal2
     - 598.68 232.00 603.48 233.00
     - top
     - INOUT
     - POWER
   * - vss
     - TopMetal2
     - 0.00 114.19 1.00 119.19
     - left
     - INOUT
     - GROUND
   * - vout
     - TopMetal2
     - 480.47 0.00 484.47 1.00
     - bottom
     - OUTPUT
     - POWER
   * - vsense
     - Metal2
     - 476.72 0.00 477.22 0.50
     - bottom
     - INPUT
     - ANALOG
   * - vref
     - Metal4
     - 0.00 132.39 1.00 132.99
     - left
     - INPUT
     - ANALOG
   * - ibias
     - Metal4
     - 0.00 130.79 1.00 131.39
     - left
     - INPUT
     - ANALOG

Every metal from Metal1 to TopMetal2 is obstructed over the whole cell, with
each pin cut out. Magic leaves a gap of 0.21 um around the Metal2 and Metal4
pins and 2 um around the TopMetal2 pins, open to the edge, but none above
and below the vss pin. GatPoly is obstructed over the extent of the poly. Magic adds the antenna areas of the gate inputs: 240 um2 of
gate on vref, 190 um2 of gate and 3.61 um2 of diffusion on ibias.

The abstract offers no other way in. vin, vss and vout are joined only at
their pins, 4.8 um, 5 um and 4 um wide, although the vin spine behind the
pin runs 277 um along the top edge and the vout strap is 8 um high along the
bottom edge. vsense
must be tied to vout at the load by the level above, as the benches do.

How it is made
~~~~~~~~~~~~~~

``make views`` runs ``layout/lef.tcl`` in Magic on ``build/layout/ldo.mag``
after the top cell is drawn, and writes ``build/views/ldo.lef``. The script
sets each port's direction and use in memory, since ``layout/ldo.tcl``
labels the ports without them, and the layout that signoff reads is
unchanged. It then calls ``lef write -hide -pinonly`` with the cell
property ``OBS_BBOX`` set to the cell's box:

- ``-hide`` writes one obstruction a layer with the pins cut out, so no wire
  of the level above is routed through the amplifier, the divider or the
  vss star. On its own it covers only each layer's own extent, which left
  Metal2 and Metal3 open over the left quarter of the block (x below
  212 um), so ``OBS_BBOX`` stretches every layer to the whole cell.
- ``-pinonly`` makes each pin its label. Without it, each pin was the
  whole piece of metal under its label, which put the vref and ibias pins
  on Metal4 trunks running 405 um and 255 um into the block.
- ``-toplayer`` is not given, because with ``-pinonly`` it wrote the same
  file.

Magic begins the file with ``VERSION 5.7``, so the script puts the
generated-by comment on the line before it. It writes the file only when
``kilda::lef::faults`` (``kilda/lef.tcl``) finds every port as a pin with
its direction and use and a rectangle on a metal, no other pin, ``CLASS
BLOCK``, a ``SIZE``, and an obstruction spanning the whole cell on all seven
metals. That check caught two faults while the script was written: the
``port`` command set nothing before the top cell was selected, and an origin
of zero gave ``-0.000``. ``tests/lef.test`` runs the script on the built
layout and on a folder without ``ldo.mag``, and plants each fault in a small
LEF of the same form.

``make lef`` copies the built file to ``views/ldo.lef``, and the
``[[rebuilt]]`` entry of ``signoff/ldo.toml`` holds the two equal. Two
``make views`` runs from an empty ``build/``, on the sources of 7823164,
gave the same bytes, equal to the committed copy. The file carries no date.

Sign-off
~~~~~~~~

In the full ``signoff run signoff/ldo.toml`` of issue 37 the lef check took
7 s:

.. list-table::
   :header-rows: 1

   * - check
     - item
     - result
   * - lef
     - ldo/size
     - pass, 881 by 233 um
   * - lef
     - ldo/pins
     - pass, 6 pins
   * - lef
     - ldo/cover
     - pass, 0 pieces of metal under no PIN or OBS
   * - rebuilt
     - views/ldo.lef
     - pass, equals build/views/ldo.lef

The check also notes that no LEF is named for the 13 sub-blocks, which are
not handed over. To see that it judges, we ran it by hand on three copies of
the abstract put in place of ``views/ldo.lef``. The vin pin moved onto the
vss pin's rectangle failed ``ldo/pins`` ("PIN vin is off its net's TopMetal2
at (0.5, 117.67)"), the abstract without its OBS failed ``ldo/cover`` with
3,299 pieces of metal uncovered, and Magic's output with no options (every
wire its own OBS rectangle, 290 kB) passed.
