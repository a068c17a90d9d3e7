Transient benches
=================

Three decks judge the large-signal rows on the schematic ``cells/ldo.spice``:
``benches/loadstep.sp``, ``benches/linestep.sp`` and ``benches/startup.sp``.
Each feeds vin from ``{vdd}``, models C_out with 10 mOhm ESR and 0.5 nH ESL,
writes the node voltages of every transient to a binary raw file, and has
``bin/kilda stress`` as its post step (device stress, below). The figures in
this note come from ``signoff run signoff/ldo.toml`` and ``signoff sim`` on
the commit that adds it, on the schematic; the LDO has no layout yet, so none
is extracted.

Decks
-----

.. list-table::
   :header-rows: 1
   :widths: 12 48 20 20

   * - bench
     - stimulus and window
     - prints
     - rows
   * - loadstep
     - 1 mA in a resistor plus 49 mA from a current source, up at 5 us and
       down at 35 us, 1 us edges; 60 us. Undershoot is the level before the
       rising edge less the least vout up to 35 us; overshoot is the greatest
       vout after 35 us less that level.
     - ``undershoot_mv``, ``overshoot_mv``
     - undershoot (max 50 mV), overshoot (stretch, max 50 mV)
   * - linestep
     - vin steps 0.3 V in 1 us at 5 us and back at 35 us; up from 3.0 V and
       3.3 V, down from 3.6 V, so it stays inside 3.0 V to 3.6 V; 60 us.
     - ``line_mv``, the largest excursion from the level before the step
     - line_transient (stretch, no limit)
   * - startup
     - nine runs: vin, ibias and vref together, ibias 20 us late, vref 20 us
       late, and the six orders 20 us apart. vin ramps from 0 V over 10 us,
       ibias and vref step in 1 us. ibias is a 2 uA sink that needs about
       0.2 V of headroom, as a reference's output device does. The first run
       lasts 300 us, the others 100 us.
     - ``startup_us`` (first run, to the last entry into 1.2 V ± 2 %),
       ``startup_overshoot_mv`` (greatest peak over 1.2 V in the nine runs, 0
       when none passes it)
     - startup_time (stretch, no limit), startup_overshoot (stretch, max 60 mV)

Results on the schematic
------------------------

Worst over tt, ss_hot and ff_cold and the rows' loads and C_out (``signoff
run signoff/ldo.toml``):

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
     - limit
   * - undershoot
     - 31.3 mV
     - ss_hot, 1 uF
     - 50 mV max
   * - overshoot
     - 20.6 mV
     - ss_hot, 1 uF
     - 50 mV max (stretch)
   * - line_transient
     - 0.95 mV
     - ss_hot, 50 mA, 1 uF
     - none (stretch)
   * - startup_time
     - 167.7 us
     - ss_hot, 1 mA, 4.7 uF
     - none (stretch)
   * - startup_overshoot
     - 47.1 mV
     - ss_hot, 1 mA, 4.7 uF
     - 60 mV max (stretch)

The start-up overshoot and the long start-up time at 1 mA with 4.7 uF have
one cause. During start-up the amplifier's output sits at its low rail and
the pass device carries an inrush of some hundreds of mA (300 mA at ff_cold
with 50 mA and 4.7 uF in a run by hand on the sizes before the filter
change below); when vout reaches 1.2 V the amplifier and the gate
must swing back, and C_out is charged past 1.2 V meanwhile. At 1 mA only the
load and the divider drain the excess, at about 0.2 mV/us with 4.7 uF, so
vout comes back within 2 % only after 90 us to 170 us. Nothing in the
specification limits the inrush, and no soft start is built.

Start-up orders and the clamp
-----------------------------

Each run prints its peak, the last value and the greatest vout before ibias
arrives. At ss_hot with 1 mA and 4.7 uF (``signoff sim signoff/ldo.toml
startup --corner ss_hot --schematic --samples 0 --at iload=1m --at
cout=4.7u``):

.. list-table::
   :header-rows: 1

   * - run
     - vin, ibias, vref arrive at
     - peak of vout
     - vout before ibias
   * - 0
     - 0, 0, 0 us
     - 1.247 V
     - (ibias with vin)
   * - 1
     - 0, 20, 0 us
     - 1.246 V
     - 0.5 mV
   * - 2
     - 0, 0, 20 us
     - 1.247 V
     - (ibias with vin)
   * - 3
     - 0, 20, 40 us
     - 1.247 V
     - 0.5 mV
   * - 4
     - 0, 40, 20 us
     - 1.246 V
     - 0.6 mV
   * - 5
     - 20, 0, 40 us
     - 1.247 V
     - (ibias before vin)
   * - 6
     - 40, 0, 20 us
     - 1.247 V
     - (ibias before vin)
   * - 7
     - 20, 40, 0 us
     - 1.246 V
     - 0.5 mV
   * - 8
     - 40, 20, 0 us
     - 1.247 V
     - 0.0 mV

Over all 12 points the greatest vout before a late ibias is 2.9 mV
(ff_cold, 1 mA, 1 uF). The clamp holds: until the bias current flows, ncas
is at 0 V, the switch in the follower's drain is off, and the keeper holds
the pass gate at vin, so vout stays at 0 V rather than rising towards vin
(review finding 8). At the point in the table no order puts vout above the
peak of the run where all three arrive together.

Design changes the benches forced
---------------------------------

- **No adaptive copy into the amplifier.** The first loadstep run at ss_hot
  with 1 uF went wrong after the 1 mA to 50 mA step: vout sagged to 1.08 V,
  jumped to 1.64 V and the run stopped at 17.6 us on "timestep too small".
  With the tail's copy taken ahead of the filter instead (a run by hand) the
  loop settled into an oscillation, the vin current swinging between 5 mA
  and 118 mA every 3 to 4 us and the fold nodes rising to 1.2 V, that is, a
  fold branch emptied. The adaptive copy put 1 unit
  into each sink straight from the sense diode and 2 units into the tail
  through the 50 kHz filter, while each fold branch carries 1 unit; at
  50 mA the sinks' share was 3.9 uA. With the copy removed
  (``adapt(tail) 0``) the step settles without ringing. The small-signal
  benches had not shown this: with the copy the phase margin at 50 mA was
  131 to 144 degrees.
- **Adaptive filter at 500 kHz and the lag-lead zero at 9 kHz.** Without the
  copy, the loop bench gave 28.4 degrees at ff_cold, 50 mA, 1 uF. The
  amplifier output peaks near 2 MHz, where the follower, with the pass gate
  behind it, loads it; the network model does not hold that. With the filter
  ahead of the adaptive pull-ups at 500 kHz instead of 50 kHz the pull-up's
  conductance lowers the follower's gain up to the crossing at 50 mA, and the
  margin there is 50.5 degrees; the lag-lead zero moved from 13 kHz to 9 kHz
  (66 tiles of C_C instead of 46) to keep the margin at 1 mA with 4.7 uF.
- **Keeper gates on vout.** With its gates on vss the keeper's |VGS| was vin,
  3.6 V at ff_cold in steady state, over the kit's rating. On vout it is vin
  less 1.2 V once vout is up.

Numerical settings
------------------

The transient decks carry ngspice options, each with the run that needed it
in the deck's comments: ``itl1=500 itl4=50`` in all three (without them the
operating point at tt, 1 mA, 4.7 uF needed gmin stepping and the line-step
run then stopped at 0.4 ns), Gear integration and ``rshunt=1e12`` (1 pS from
every node to ground) in linestep and startup, and ``reltol=1e-4`` in
startup. The runs that stopped did so on "timestep too small" at node ibias
or vin, and with these settings all 30 transient points of the rows finish.
The loadstep bench keeps the trapezoidal rule, which does not damp ringing.
A run that stalls fails its row after 5 minutes (``minutes = 5`` in
``signoff/ldo.toml``) instead of holding CI.

Device stress
-------------

Every transient bench writes its node voltages to ``stress.raw`` (or
``stress0`` to ``stress8`` for the nine start-up runs), and its post step
``bin/kilda stress`` (``kilda/stress.tcl``) flattens the ``ldo`` subcircuit of
the run's netlist, maps its ports through the deck's ``xdut`` line, and finds
the largest |VDS| and |VGS| of every sg13_hv_pmos and sg13_hv_nmos over the
run. It prints ``vds_max_v`` and ``vgs_max_v`` with the device and the time.

``make check`` then runs our own check, ``bin/kilda stress-check``, on the
post logs of the signoff run: every figure is held to the rating, and a point
over it fails unless ``signoff/pending`` lists it as ``stress:BENCH:POINT``.
The rating is 3.3 V for both: the SG13G2 process specification gives
"VGS ≤ 3.3 V (maximum) at 27 C" for the HV devices (sections 2.4 and 2.5) and
calls the thick oxide one for a 3.3 V supply (section 1), and gives no VDS
maximum below breakdown (the BVDSS rows of the same sections, 5.3 V to
6.3 V in magnitude), so
|VDS| is held to the same 3.3 V. The kit's model cards carry VDS_MAX and
VGS_MAX of 3.0 V as safe-operating-area parameters; ngspice does not check
them here, and we hold to the process specification.

Results: the load and line steps stay under the rating at every corner
(largest |VDS| 3.21 V on the follower after the load falls at ff_cold, largest
|VGS| 2.42 V on the keeper). Start-up reaches vin on both: |VDS| of the pass
device and of the follower is vin while vout is held at 0 V or the loop has
the gate at vin, and |VGS| of the keeper is vin while vout is 0 V. That is
3.0 V at ss_hot and 3.3 V at tt, within the rating, and 3.6 V at ff_cold,
over it, at all four ff_cold points. The specification's vin of 3.6 V is over
the process specification's 3.3 V, so any order that holds vout at 0 V with
vin up (as the clamp must) puts vin across the pass device. The four points
stand in ``signoff/pending`` as ``stress:startup:ff_cold_*``; no design change
here removes them.

The same sections state the 3.3 V rating "for L_G ≥ 0.5 µm" (HV PMOS) and
"≥ 0.6 µm" (HV NMOS). The pass device, the follower and the sense device
(PMOS, 0.45 um) and the clamp switch (NMOS, 0.45 um) are shorter. The
specification gives no rating for them; this stands in ``signoff/pending`` as
``stress:gate_length``, and the check above does not look at L.

Undershoot: prediction against the bench
----------------------------------------

The sizer predicts the undershoot at 1 mA from the loop delay at the 1 mA
unity-gain frequency plus the gate's slew (``doc/sizer.rst``): 212.7 mV at
ss_hot with 1 uF. The loadstep bench gives 31.3 mV there, a ratio of 6.8.
``make undershoot`` (``bin/kilda undershoot``, ``kilda/compare.tcl``) prints
the two and fails on a ratio beyond 2 in either sense unless
``compare:undershoot:ss_hot_1u`` is listed in ``signoff/pending``; it is.
The prediction takes the whole step as drawn from C_out for 1/(2π·UGF) at
the 1 mA crossing, while on the schematic the gate starts to move within the
1 us edge and the loop speeds up as the pass current rises; the prediction
is an upper bound, not an estimate.

Run times
---------

One point of each bench on the schematic, one ngspice process with
``set num_threads=1``, timed with ``/usr/bin/time`` around ``signoff sim`` on
an 8-core machine with four points running side by side:

.. list-table::
   :header-rows: 1

   * - bench and point
     - wall time
   * - loadstep, ss_hot, 1 uF
     - 8.0 s
   * - linestep, tt, 1 mA, 4.7 uF
     - 8.9 s
   * - startup, ss_hot, 1 mA, 4.7 uF (nine runs)
     - 83.5 s
   * - startup, ff_cold, 50 mA, 1 uF (nine runs)
     - 89.5 s

The rows hold 6 loadstep, 12 linestep and 12 startup points, about 20
core-minutes of transients in all, most of it start-up.
