Sizer
=====

``bin/kilda size`` reads the specification (``signoff/ldo.limits.toml``, through
Python's ``tomllib``), the hand-written choices in ``design/ldo.choices.tcl`` and
the gm/ID tables in ``tests/cases/gmid/``. It writes ``design/ldo.sizes.tcl`` and
the report ``doc/sizer_report.txt``, and ``make sizes`` copies both into the
repository. Every figure below is taken from that report as written by
``make sizes`` on the commit that adds this note.

Circuit
-------

The loop is the one of the plan: PMOS pass device, PMOS source-follower gate
buffer, PMOS-input folded-cascode amplifier, lag-lead (R_z in series with C_C)
on the amplifier output, and a resistive divider with beta = 0.5. All MOS
devices are thick oxide.

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - sizes (``design/ldo.sizes.tcl``)
   * - pass device
     - sg13_hv_pmos
     - 256 fingers of 200 um by 0.45 um
   * - bias reference
     - PMOS diode on ibias, 2 units
     - unit PMOS 4.75 um by 2 um, unit NMOS 1.52 um by 2 um, 1 uA each
   * - cascode bias
     - NMOS diode (ncas), PMOS diode (pcas), 1 uA each
     - 0.53 um and 2.44 um by 4 um, about 0.99 V and 1.00 V
   * - amplifier
     - PMOS pair, NMOS sinks, NMOS and PMOS cascodes, PMOS mirror
     - pair 124.09 um by 2 um, tail 8 units, sinks 5 units, fold 1 unit a side
   * - gate buffer
     - PMOS follower with pull-up from the bias and the adaptive copy
     - 134.78 um by 0.45 um, floor 8 units, adaptive 37 units of the copy
   * - adaptive bias
     - sense PMOS (gate on the pass gate), NMOS diode, PMOS diode
     - sense 64 um by 0.45 um (1:800), 16 units a diode, no copy to the amplifier
   * - adaptive filter
     - rppd units in series from the pa diode to the pull-up gates, cap_cmim tiles to vin
     - 13 units (about 134 kOhm) and 4 tiles (2.4 pF), a pole at 500 kHz
   * - compensation
     - R_z of rppd units, C_C of cap_cmim tiles, returned to vin
     - 43 units (about 442 kOhm), 66 tiles of 20 um (39.8 pF)
   * - feed-forward
     - Cff of cap_cmim tiles from vin to the pass gate
     - 3 tiles (1.81 pF)
   * - divider
     - rppd units 0.5 um by 20 um, with a dummy at each end
     - 12 units a side, about 4.9 uA at tt
   * - start-up clamp
     - NMOS switch in the follower's drain, gate on ncas; PMOS keeper from vin to the pass gate, gates on vout
     - switch 28.27 um by 0.45 um, keeper 6 in series of 0.3 um by 4 um

The clamp works by taking the follower's path to vss away. Until the bias
current flows, ncas is at 0 V, the switch is off, and the keeper holds the
pass gate at vin, so a late ibias leaves vout at 0 V. Once the bias flows, the
keeper's current (0.2 uA to 0.6 uA) is part of the follower's pull-up. The
keeper's gates sit on vout rather than vss, so that its |VGS| is vin less
1.2 V once vout is up; on vss it was 3.6 V at ff_cold, over the kit's
3.3 V rating (``doc/transient.rst``).

Sizing rules
------------

- The pass device carries 60 mA at |VTH| + 150 mV at ss and 85 C with VIN of
  3.0 V, read from the ss table at |VDS| = 1.8 V. The count is rounded up to
  an even number, because fingers are drawn in mirrored pairs. The tt
  overdrive at 50 mA must lie between 100 mV and 150 mV, and it is 128 mV.
- The mirrors are built from 1 uA units at gm/ID = 10. The cascode diodes are
  sized so that the sinks and the top mirror keep 0.3 V across them.
- The amplifier's mid-band gain beta·gm_EA·R_z is 16 at tt and 1 mA, and the
  lag-lead zero is at 9 kHz. R_z and C_C are rounded to whole units and
  tiles. The zero was at 13 kHz until the adaptive filter moved to 500 kHz
  (below); at 13 kHz the schematic's phase margin at 1 mA with 4.7 uF fell
  to 43.9 degrees.
- The buffer width comes from gm/ID = 16 at 10 mA. The sizer then runs the
  network with an ideal buffer at every corner, load and C_out, and raises
  the adaptive copy until the buffer pole sits at three times the unity-gain
  frequency at each point. The binding point is 50 mA with 1 uF.
- The adaptive pull-up follows the sense device, whose gate is the pass
  gate, so it acts on the loop as a conductance from the pass gate to vin.
  A low-pass of rppd units and cap_cmim tiles (``adapt(filter_hz)`` in the
  choices) sits between the pa diode and the pull-up gates, and the network
  model stamps the conductance through that pole, g_adapt / (1 + jωτ). The
  first network model left this path out; it was added while the schematic
  was first simulated. Its corner is a trade found on the schematic (loop
  bench, runs by hand with the filter cut to fewer units, issue 7): at
  50 kHz the phase margin at 50 mA with 1 uF was 28.4 degrees at ff_cold,
  at 500 kHz it is 68.9 degrees, while at 1 mA with 4.7 uF it fell from 47.9
  to 43.9 degrees at ss_hot until the lag-lead zero moved to 9 kHz. The
  network model does not hold the follower's input impedance with the pass
  gate behind it, which peaks the amplifier output near 2 MHz on the
  schematic, so its phase margin at 50 mA is higher than the bench's
  (``doc/compare.rst``).
- The amplifier takes no copy of the adaptive current (``adapt(tail) 0``).
  With 2 units in the tail and 1 in each sink, the sinks followed the sense
  current at once while the tail followed it through the filter; after a
  1 mA to 50 mA step the fold branches, which carry 1 unit each, emptied and
  the loadstep bench oscillated at ss_hot with 1 uF (``doc/transient.rst``).
- C_a is counted from the tables: the follower's Cgd, its Cgs times one minus
  its gain, the two cascode drains, Cff when it sits there, and 50 fF for
  routing and the R_z body. The last figure is an estimate until extraction.

The sizer stops with an error naming the block when a buffer or R_z·C_a pole
is below twice the unity-gain frequency at 1, 10 or 50 mA, when the quiescent
current at 0 or 1 mA is above the specification's 50 uA, and when the
predicted loop gain, phase margin or PSRR at 10 kHz or 1 MHz misses its row.
The predicted undershoot is printed, not enforced, because the loadstep bench
decides that row.

Predicted figures
-----------------

.. list-table:: worst over tt, ss_hot and ff_cold, 1, 10 and 50 mA, 1 uF and 4.7 uF
   :header-rows: 1

   * - row
     - worst
     - where
     - limit
   * - loop_gain
     - 86.0 dB
     - ss_hot, 50 mA, 4.7 uF
     - 70 dB min
   * - phase_margin
     - 52.6 deg
     - ss_hot, 1 mA, 4.7 uF
     - 45 deg min
   * - psrr_10k
     - 61.9 dB
     - ss_hot, 50 mA, 4.7 uF
     - 60 dB min
   * - psrr_1m
     - 53.1 dB
     - ss_hot, 10 mA, 1 uF
     - 30 dB min
   * - quiescent
     - 34.4 uA
     - ff_cold, 1 mA
     - 50 uA max
   * - undershoot
     - 213 mV
     - ss_hot, 1 uF
     - 50 mV max

The least pole ratios are 3.02 for the buffer and 4.03 for R_z·C_a, both at
ff_cold with 50 mA and 1 uF. At 1 mA the quiescent current is 33.6 uA at tt.
The largest branches are the amplifier (10 uA), the buffer floor (8 uA), the
divider (4.4 uA to 5.4 uA), the adaptive copy to the buffer (2.9 uA) and the
sense device (2.5 uA).

The undershoot prediction misses the row by a factor of four, and the
loadstep bench by more (``doc/transient.rst``). It is the
delay form of ``kilda::equations::undershoot``: the whole 49 mA step is drawn
from C_out for 1/(2π·UGF) at the 1 mA unity-gain frequency (37 kHz to 67 kHz
with 1 uF). It ignores that the loop speeds up as the pass current rises during
the 1 us edge, so it is an upper bound. The loadstep bench decides the row and
the comparison of the two is run with that bench.

Feed-forward capacitor
----------------------

The report's Cff study varies the node and the size. At the pass gate, behind
the follower, Cff changes the worst PSRR at 1 MHz by less than 0.1 dB from
none to 3 pF. At the amplifier output, 1.2 pF drops the worst phase margin to
39 degrees. We keep 1.81 pF at the pass gate as the plan asks, where it costs
0.03 degrees. The rejection at 1 MHz comes from the loop and from k near the
output pole, not from Cff.

Planted compensation faults
---------------------------

- C_C cut to a quarter (17 tiles): the worst phase margin falls to 29.2
  degrees at ss_hot, 1 mA, 4.7 uF, 15.8 degrees under the row, so the fault
  is predicted to be caught by ``phase_margin``.
- Cff removed with the buffer floor halved: the worst PSRR at 1 MHz is 52.5
  dB at ss_hot, 10 mA, 1 uF, 22.5 dB above the row, so the fault is predicted
  not to be caught by ``psrr_1m``. The design is not changed to catch it.
