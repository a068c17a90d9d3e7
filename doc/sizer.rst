Sizer
=====

``bin/kilda size`` reads the specification (``signoff/ldo.limits.toml``, through
Python's ``tomllib``), the hand-written choices in ``design/ldo.choices.tcl`` and
the gm/ID tables in ``tests/cases/gmid/``. It writes the sizes and a report into
``build/design/``, and ``make sizes`` copies both into the repository as
``design/ldo.sizes.tcl`` and ``doc/sizer_report.txt``. The figures below were
taken from that report as ``make sizes`` wrote it in issue 33, with the input
pair in whole units of its leaf and the lag-lead zero at 6.5 kHz.

Targets
-------

The specification gives the targets and the choices give none of them:

- vout is the middle of the vout row (1.2 V from 1.164 V to 1.236 V), and
  beta is ``ref(vref)`` over it.
- The loads are every iload of every row. The load step runs from the
  lightest load above zero to the heaviest (1 mA to 50 mA); the compensation
  is set at the light load and the buffer width at the middle load of the
  loop rows (10 mA).
- C_out is the loop row's list (1 uF and 4.7 uF).
- The divider's bottom string carries ``divider(current)`` at vref and the
  top string the ratio vout asks for, in whole rppd units; 12 over 12 for
  1.2 V and 24 over 12 for the 1.8 V specification of ``make retarget``.

The sizes file holds these as ``target(...)`` with the ESR and ESL of C_out,
and ``node(...)`` holds the operating-point estimates at the coldest corner
and light load that become the benches' ``.nodeset``. ``bin/kilda params``
writes both into ``cells/ldo_params.spice``.

Circuit
-------

The loop is the one of the plan: PMOS pass device, PMOS source-follower gate
buffer, PMOS-input folded-cascode amplifier, lag-lead (R_z in series with C_C)
on the amplifier output, and a resistive divider with beta = 0.5 (vref over
the target vout). All MOS
devices are thick oxide.

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - sizes (``design/ldo.sizes.tcl``)
   * - pass device
     - sg13_hv_pmos
     - 280 fingers of 200 um by 0.5 um
   * - bias reference
     - PMOS diode on ibias, 2 units
     - unit PMOS 4.75 um by 2 um, unit NMOS 1.52 um by 2 um, 1 uA each
   * - cascode bias
     - NMOS diode (ncas), PMOS diode (pcas), 1 uA each
     - 0.53 um and 2.44 um by 4 um, about 0.99 V and 1.00 V
   * - amplifier
     - PMOS pair, NMOS sinks, NMOS and PMOS cascodes, PMOS mirror
     - pair 12 units of 10 um by 2 um a side (120 um), tail 8 units, sinks 5 units, fold 1 unit a side
   * - gate buffer
     - PMOS follower with pull-up from the bias and the adaptive copy
     - 331.87 um by 0.5 um, floor 8 units, adaptive 93 units of the copy
   * - follower cascode
     - PMOS under the follower, body on its source; gate two PMOS diodes below vin, one NMOS unit under them, cap_cmim tiles to vin
     - 659.36 um by 0.5 um; diodes 2 um by 4 um; 4 tiles (2.4 pF)
   * - adaptive bias
     - sense PMOS (gate on the pass gate), NMOS diode, PMOS diode
     - sense 70 um by 0.5 um (1:800), 16 units a diode, no copy to the amplifier
   * - adaptive filter
     - rppd units in series from the pa diode to the pull-up gates, cap_cmim tiles to vin
     - 13 units (about 134 kOhm) and 4 tiles (2.4 pF)
   * - compensation
     - R_z of rppd units over an n-well on vin, C_C of cap_cmim tiles, returned to vin
     - 44 units (about 452 kOhm), 90 tiles of 20 um (54.3 pF)
   * - feed-forward
     - Cff of cap_cmim tiles from vin to the pass gate
     - 3 tiles (1.81 pF)
   * - divider
     - rppd units 0.5 um by 20 um, with a dummy at each end
     - 12 units over 12, about 4.9 uA at tt
   * - start-up clamp
     - NMOS switch under the follower's cascode, gate on ncas; PMOS keeper from vin to the pass gate, gates one NMOS diode above vout, fed by three PMOS diodes from vin
     - switch 97.21 um by 0.6 um; keeper 6 in series, every keeper device 0.3 um by 4 um
   * - wind-up diode
     - PMOS diode from the follower's drain to the amplifier output, body on vin
     - 2 um by 1 um

The clamp works by taking the follower's path to vss away. Until the bias
current flows, ncas is at 0 V, the switch is off, and the keeper holds the
pass gate at vin, so a late ibias leaves vout at 0 V. Once the bias flows, the
keeper's current (0.1 uA to 0.3 uA) is part of the follower's pull-up. Every
gate of the keeper sits one NMOS diode above vout, so that no keeper gate sees
all of vin while vout is at 0 V: its |VGS| is 3.11 V at ff_cold, against
3.60 V with the gates on vout (``doc/transient.rst``).

The follower's cascode holds the follower's drain on a node that follows vin,
which gains 7 dB to 15 dB of rejection (``doc/reference_vin.rst``), and takes
vin off the follower when the follower is off at start-up. It also stops the
pass gate near 2.7 V while vout charges, and the amplifier output then winds
down by up to 1.9 V. The wind-up diode holds that to about 1 V, which halves
the start-up overshoot at 4.7 uF, and is reverse biased or below its threshold
in regulation (vout unchanged within 0.1 mV on the loadstep bench, runs by
hand in ``doc/transient.rst``).

Sizing rules
------------

- No device is drawn shorter than the process specification's rating for
  3.3 V, 0.5 um for sg13_hv_pmos and 0.6 um for sg13_hv_nmos. The sizer
  refuses a length choice below the rating of every device type it sizes
  (``rated-*`` in ``tests/sizer.test``).
- The pass device carries 60 mA at |VTH| + 150 mV at ss and 85 C with VIN of
  3.0 V, read from the ss table at |VDS| = 1.8 V. The count is rounded up to
  an even number, because fingers are drawn in mirrored pairs. The tt
  overdrive at 50 mA must lie between 100 mV and 150 mV, and it is 128 mV.
- The input pair is sized at gm/ID = 18 at tt and then rounded to whole
  units of the leaf (10 um by 2 um), a multiple of four a side for the
  common centroid: 124.09 um becomes 12 units, 120 um.
- The mirrors are built from 1 uA units at gm/ID = 10. The cascode diodes are
  sized so that the sinks and the top mirror keep 0.3 V across them.
- The amplifier's mid-band gain beta·gm_EA·R_z is 16 at tt and the light
  load (1 mA), and the lag-lead zero is at 6.5 kHz. At 1 mA with 4.7 uF the
  loop crosses just above the zero, and from 25 C to 85 C the crossover
  falls by about a fifth while the zero stays, so the zero is placed for a
  typical chip at 85 C (``doc/crossings.rst``). A lower zero keeps the pass
  gate high for longer while vin ramps. At ff_cold, 1 mA, 1 uF the pa sink saw
  3.43 V in the start-up bench with 110 tiles, over the 3.3 V rating, and
  3.11 V with 90 tiles (``signoff sim`` of the schematic with its C_C tiles
  edited, run by hand in issue 33). R_z and C_C are rounded to whole units
  and tiles.
- The buffer width comes from gm/ID = 16 at the middle load (10 mA). The
  sizer then runs the
  network with an ideal buffer at every corner, load and C_out, and raises
  the adaptive copy until the buffer pole sits at four times the unity-gain
  frequency at each point. The binding point is ff_cold, 50 mA with 1 uF. At
  three times, the schematic's phase margin there was 46.3 degrees and the
  model's 47.5 degrees (``doc/reference_vin.rst``); four times gives 54.4
  degrees on the schematic.
- The cascode under the follower is sized at gm/ID = 12 at the 50 mA follower
  current. The sizer holds at least 0.3 V across the follower above it at
  every corner and load; the least is 0.55 V at ff_cold, 50 mA.
- The adaptive pull-up follows the sense device, whose gate is the pass
  gate, so it acts on the loop as a conductance from the pass gate to vin,
  through the filter's pole. vin also moves the VDS of the sense device and of
  the pa sink, whose output conductances copy vin into the pull-up current on
  their own; the network model stamps both through the pole. The filter's
  capacitance counts the pull-up's gate and half of the filter string's body.
- The amplifier takes no copy of the adaptive current (``adapt(tail) 0``).
  With 2 units in the tail and 1 in each sink, the sinks followed the sense
  current at once while the tail followed it through the filter; after a
  1 mA to 50 mA step the fold branches, which carry 1 unit each, emptied and
  the loadstep bench oscillated at ss_hot with 1 uF (``doc/transient.rst``).
- The network model holds every capacitance of the schematic on the node its
  far side sits on (``doc/reference_vin.rst``): the pass gate's body
  capacitance on vin with its Cgs, the follower's Cgs and Cgb between the
  amplifier output and the pass gate, its Cgd and the p-cascode's Cgd to
  vin, the n-cascode's Cgd to vss, the R_z body (a quarter at each end and
  half in the middle) to the node under it, and the input gate on the divider
  tap. ``amp(wiring)`` holds routing on the amplifier output to vss, and is 0
  until extraction.

The sizer stops with an error naming the block when a buffer or R_z·C_a pole
is below twice the unity-gain frequency at 1, 10 or 50 mA, when the quiescent
current at 0 or 1 mA is above the quiescent row's max, and when the
predicted loop gain, phase margin or PSRR at 10 kHz or 1 MHz misses its row.
The quiescent current is judged first, as soon as the sizes are known, and
every rule before the report's studies run. The predicted undershoot is
printed as an upper bound, not enforced, because the loadstep bench decides
that row.

Quiescent current
-----------------

The quiescent current is the vin current less the load, summed over the
branches of ``kilda::sizer::supply``. Each copy of the bias network is read
at its own drain voltage: its ID/W at the VGS of the diode it copies, over
the diode's own, from the gm/ID tables. Past the tables' 0.3 V to 2.4 V the
two nearest VDS points are carried on in log, as the tables blend them,
because the bias sources and the pa sink sit at up to 3 V and the fold nodes
and the ns diode just under 0.3 V. The sense device is read against the pass
device at the pass current (load and divider), and the keeper bias leg is
left out, since its current returns through vout into the load.

Until issue 24 the sizer took each mirror ratio as exact and read 39.50 uA
at ff_cold, 1 mA against 42.07 uA on the dc bench. Most of the gap was the
pa sink, which copies the ns diode at 0.6 V from about 2.9 V and carries a
fifth more (1.65 uA against 1.34 uA in the bench), and with it the adaptive
pull-up (9.66 uA against 7.3 uA). The sinks of the amplifier, at 0.25 V, carry
5 % less. These device currents were printed by ngspice from the dc bench's
deck of ``signoff sim`` at ff_cold, 1 mA, in issue 24. The loop network still reads the branch model with exact ratios,
so no size changed with the new quiescent model. ``make quiescent`` and
``tests/quiescent.test`` hold the prediction at ff_cold, 1 mA to the dc bench
within 2 %.

Predicted figures
-----------------

.. list-table:: worst over tt, ss_hot and ff_cold, 1, 10 and 50 mA, 1 uF and 4.7 uF
   :header-rows: 1

   * - row
     - worst
     - where
     - limit
   * - loop_gain
     - 85.4 dB
     - ss_hot, 50 mA, 4.7 uF
     - 70 dB min
   * - phase_margin
     - 51.3 deg
     - ff_cold, 50 mA, 1 uF
     - 45 deg min
   * - psrr_10k
     - 67.8 dB
     - ss_hot, 1 mA, 1 uF
     - 60 dB min
   * - psrr_1m
     - 49.5 dB
     - ss_hot, 10 mA, 1 uF
     - 30 dB min
   * - quiescent
     - 42.1 uA
     - ff_cold, 1 mA
     - 50 uA max
   * - undershoot
     - 247 mV
     - ss_hot, 1 uF
     - 50 mV max

The least pole ratios are 4.02 for the buffer and 2.66 for R_z·C_a, both at
ff_cold with 50 mA and 1 uF. The largest branches at 1 mA are the amplifier
(9.7 uA to 9.8 uA), the adaptive copy to the buffer (8.4 uA to 9.4 uA), the
buffer floor (8 uA), the divider (4.4 uA to 5.4 uA) and the sense device with
the pa sink (2.8 uA to 3.0 uA). ``make compare`` holds these predictions against the
benches (``doc/compare.rst``); the rejection at 10 kHz is a lower bound there
(``doc/reference_vin.rst``).

The undershoot prediction misses the row by a factor of five, and the
loadstep bench by more (``doc/transient.rst``). It is the
delay form of ``kilda::equations::undershoot``: the whole 49 mA step is drawn
from C_out for 1/(2π·UGF) at the 1 mA unity-gain frequency (32 kHz to 58 kHz
with 1 uF). It ignores that the loop speeds up as the pass current rises during
the 1 us edge, so it is an upper bound. The loadstep bench decides the row and
the comparison of the two is run with that bench.

Feed-forward capacitor
----------------------

The report's Cff study varies the node and the size. At the pass gate, behind
the follower, Cff changes the worst PSRR at 1 MHz by less than 0.3 dB from
none to 3 pF. At the amplifier output, 1.2 pF drops the worst phase margin to
40.4 degrees. We keep 1.81 pF at the pass gate as the plan asks, where it costs
1.5 degrees of the worst phase margin (ff_cold, 50 mA, 1 uF). The rejection at 1 MHz comes from the loop and from k near the
output pole, not from Cff.

Planted compensation faults
---------------------------

- C_C cut to a quarter (23 tiles): the worst phase margin falls to 31.6
  degrees at ss_hot, 1 mA, 4.7 uF, 13.4 degrees under the row, so the fault
  is predicted to be caught by ``phase_margin``.
- Cff removed with the buffer floor halved: the worst PSRR at 1 MHz is 49.3
  dB at ss_hot, 10 mA, 1 uF, 19.3 dB above the row, so the fault is predicted
  not to be caught by ``psrr_1m``. The design is not changed to catch it.

Run time
--------

In issue 24 we timed each step of the sizer with ``clock milliseconds`` in
one tclsh, on the 8-core machine with one core in use. Nearly all the time
went into ``kilda::network::figures``, 125 ms a call on 9633aa6, and the
sizing alone called it 168 times: the bisection for the buffer's adaptive copy
asks for the least pole ratio over 18 points at each of its 9 steps. Each
call solved the network at 407 frequencies, most of them past the unity-gain
crossing, where nothing reads them.

.. list-table::
   :header-rows: 1

   * - step
     - 9633aa6
     - 3815f0e
   * - ``kilda::sizer::size``
     - 24.4 s
     - 11.9 s
   * - ``kilda::sizer::evaluate`` (18 loop points)
     - 3.3 s
     - 1.6 s
   * - one ``kilda::network::figures``
     - 125 ms
     - 55 ms
   * - ``bin/kilda size``, whole run
     - 91 s
     - 44 s

From 3815f0e the network's matrix is held as real and imaginary arrays and
the sweep stops at the first crossing, and the figures are the same to the
last bit (``make views`` rebuilt the committed sizes and report unchanged).
From 51c4cd0 ``bin/kilda size`` judges every rule before the report's studies
run, and from eabf10d it prints when it did so: after 14 s of 45 s. ``tests/network.test`` counts
the solutions of one ``figures`` call (291 for the review's loop, against 408
for the whole sweep), and ``tests/sizer.test`` holds the sizing of the
committed specification, with every prediction and rule, under 60 s.
