Transient benches
=================

Three decks judge the large-signal rows on the schematic ``cells/ldo.spice``:
``benches/loadstep.sp``, ``benches/linestep.sp`` and ``benches/startup.sp``.
Each feeds vin from ``{vdd}``, models C_out with 10 mOhm ESR and 0.5 nH ESL,
writes the node voltages of every transient to a binary raw file, and has
``bin/kilda stress`` as its post step (device stress, below). The figures in
this note come from ``make sweep`` (``doc/sweep_schematic.txt``) and
``signoff sim`` of issue 11, on the schematic. From issue 15 on the benches
run on the extracted block; ``doc/extracted.rst`` has its figures and the
changes the decks needed.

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
     - one of nine orders a run (``order``): vin, ibias and vref together,
       ibias 20 us late, vref 20 us late, and the six orders 20 us apart.
       vin ramps from 0 V over 10 us, ibias and vref step in 1 us. ibias is
       a 2 uA current mirror of two sg13_hv_nmos, which needs headroom as a
       reference's output device does. The run lasts 150 us past the last
       arrival. signoff runs order 0; ``make sweep`` all nine (issue 15,
       ``doc/extracted.rst``; before it, one run of ngspice took the nine
       orders, the first over 300 us, with a behavioural ibias sink).
     - ``startup_us`` (from the start of the vin ramp to the last entry into
       1.2 V ± 2 %), ``startup_overshoot_mv`` (peak over 1.2 V, 0 when
       vout never passes it)
     - startup_time (stretch, no limit), startup_overshoot (stretch, max 60 mV)

Results on the schematic
------------------------

Worst over tt, ss_hot and ff_cold and every load and C_out of ``make sweep``:

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
     - limit
   * - undershoot
     - 33.9 mV
     - ss_hot, 1 uF
     - 50 mV max
   * - overshoot
     - 21.8 mV
     - ss_hot, 1 uF
     - 50 mV max (stretch)
   * - line_transient
     - 0.19 mV
     - ss_hot, 10 mA, 1 uF
     - none (stretch)
   * - startup_time
     - 139.2 us
     - ss_hot, 1 mA, 4.7 uF
     - none (stretch)
   * - startup_overshoot
     - 39.3 mV
     - ss_hot, 1 mA, 4.7 uF
     - 60 mV max (stretch)

The start-up overshoot and the long start-up time at 1 mA with 4.7 uF have
one cause. During start-up the amplifier's output runs to its low end and the
pass device carries an inrush of about 200 mA (ff_cold, 1 mA, 4.7 uF, a run
by hand); when vout reaches 1.2 V the amplifier and the gate must swing back,
and C_out is charged past 1.2 V meanwhile. At 1 mA only the load and the
divider drain the excess, at about 0.2 mV/us with 4.7 uF, so vout comes back
within 2 % only after 60 us to 140 us. The follower's cascode stops the pass
gate near 2.7 V while vout charges, which limits the inrush, but the amplifier
output then winds on down; before the wind-up diode (below) the overshoot was
63.3 mV at ff_cold, 1 mA, 4.7 uF. Nothing in the specification limits the
inrush, and no soft start is built.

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
     - 1.239 V
     - (ibias with vin)
   * - 1
     - 0, 20, 0 us
     - 1.239 V
     - 0.4 mV
   * - 2
     - 0, 0, 20 us
     - 1.239 V
     - (ibias with vin)
   * - 3
     - 0, 20, 40 us
     - 1.239 V
     - 0.4 mV
   * - 4
     - 0, 40, 20 us
     - 1.238 V
     - 0.4 mV
   * - 5
     - 20, 0, 40 us
     - 1.239 V
     - (ibias before vin)
   * - 6
     - 40, 0, 20 us
     - 1.237 V
     - (ibias before vin)
   * - 7
     - 20, 40, 0 us
     - 1.238 V
     - 0.4 mV
   * - 8
     - 40, 20, 0 us
     - 1.237 V
     - 0.0 mV

Over all 18 points the greatest vout before a late ibias is 2.0 mV
(ss_hot, 1 mA, 1 uF). The clamp holds: until the bias current flows, ncas
is at 0 V, the switch under the follower is off, and the keeper holds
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
  The zero is now at 6.5 kHz (90 tiles), placed for a typical chip at 85 C
  (``doc/sizer.rst``).
- **Keeper gates on vout.** With its gates on vss the keeper's |VGS| was vin,
  3.6 V at ff_cold in steady state, over the kit's rating. On vout it is vin
  less 1.2 V once vout is up.
- **Keeper gates one diode above vout (issue 11).** With the gates on vout
  the keeper still had vin on its gate while vout was held at 0 V (3.60 V at
  ff_cold). The gates now sit one NMOS diode above vout, fed from vin by three
  PMOS diodes in series, so that the keeper's |VGS| is at most 3.11 V and no
  device of the leg sees more than about 1 V.
- **Cascode under the follower (issue 11).** With the follower's drain on its
  switch, the follower had vin across it whenever the bias flowed, vref had not
  arrived and the loop held the gate at vin (3.60 V at ff_cold, vref 20 us
  late). Two NMOS diodes between the follower and the switch, tried first,
  cost the follower its headroom (0.46 V at ss_hot, 50 mA) and the rejection
  at 10 kHz fell to 60.1 dB. A PMOS cascode whose gate sits two PMOS diodes
  below vin holds the follower's drain a threshold above that gate (about
  1.6 V at ff_cold) while the follower is off, keeps 0.55 V across the
  follower at worst in regulation, and puts the follower's drain on a node
  that follows vin (``doc/reference_vin.rst``). The follower's largest figure
  in start-up is now 1.96 V, but its cascode takes 3.51 V for about 2 us after
  a late ibias arrives (below).
- **Wind-up diode (issue 11).** With the cascode, the start-up overshoot at
  4.7 uF rose to 63.3 mV at ff_cold, 1 mA (over the stretch row's 60 mV),
  because the amplifier output wound down by about 1.9 V while the cascode held
  the gate. A PMOS diode from the follower's drain to the amplifier output,
  its body on vin, limits that to about 1 V; the overshoot there is 33.9 mV,
  and the loadstep bench and the loop bench at ff_cold, 50 mA, 1 uF are
  unchanged within 0.1 mV and 0.2 degrees (runs by hand on copies of the
  schematic). With its body on its source the diode leaked into the amplifier
  output through its forward-biased well at 1 mA and moved vout by 1 mV to
  3 mV, so the body is on vin.

Numerical settings
------------------

The transient decks carry ngspice options, each with the run that needed it
in the deck's comments: ``itl1=500 itl4=50`` in all three (without them the
operating point at tt, 1 mA, 4.7 uF needed gmin stepping and the line-step
run then stopped at 0.4 ns), Gear integration and ``rshunt=1e12`` (1 pS from
every node to ground) in linestep and startup, and ``reltol=1e-4`` in
startup and loadstep. The loadstep deck took ``reltol=1e-4`` in issue 11,
when its first time step at ss_hot with 4.7 uF failed on the sizing with the
wind-up diode. The runs that stopped did so on "timestep too small" at node ibias
or vin, and with these settings all 42 transient points of ``make sweep``
finish.
The loadstep bench keeps the trapezoidal rule, which does not damp ringing.
A run that stalls fails its row after 5 minutes (``minutes = 5`` in
``signoff/ldo.toml``) instead of holding CI.

Device stress
-------------

Every transient bench writes its node voltages to ``stress.raw`` (or
``stress0`` to ``stress8`` for the nine start-up runs), and its post step
``bin/kilda stress`` (``kilda/stress.tcl``) flattens the ``ldo`` subcircuit of
the run's netlist, maps its ports through the deck's ``xdut`` line, and finds
the largest |VDS|, |VGS|, |VGD| and |VGB| of every sg13_hv_pmos and
sg13_hv_nmos over the run. The body is the fourth net of the device line.
The pass device is reported apart from the rest:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figures
     - devices
   * - ``vds_max_v``, ``vgs_max_v``, ``vgd_max_v``, ``vgb_max_v``
     - every hv device except the pass device
   * - ``pass_vds_max_v``, ``pass_vgs_max_v``, ``pass_vgd_max_v``, ``pass_vgb_max_v``
     - the pass device

Each figure is followed by a ``stress:`` line naming the device, the time and
the raw file. The pass device is found by its nets, not by its name: gate on
net ``gate``, drain and source on ``vin`` and ``vout``. In the schematic these
are the fingers of ``Xpass`` (``ldo_pass``), and in an extracted netlist the
same fingers stand flat in ``ldo``, their nets split into pieces named
``NET__N``, of which only the base name is compared. VDB and VSB are not held,
because their limit is the junction breakdown and not the oxide rating.

``make check`` then runs our own check, ``bin/kilda stress-check``, on the
post logs of the signoff run: every figure is held to the rating, and a point
over it fails unless ``signoff/pending`` lists it, as ``stress:BENCH:POINT``
for the other devices and ``stress:BENCH:POINT:pass`` for the pass device.
A listed key that is within the rating or has no run fails, and so does a run
with no post log or a missing or garbled figure.
The rating is 3.3 V for both: the SG13G2 process specification gives
"VGS ≤ 3.3 V (maximum) at 27 C" for the HV devices (sections 2.4 and 2.5) and
calls the thick oxide one for a 3.3 V supply (section 1), and gives no VDS
maximum below breakdown (the BVDSS rows of the same sections, 5.3 V to
6.3 V in magnitude), so
|VDS| is held to the same 3.3 V. The kit's model cards carry VDS_MAX and
VGS_MAX of 3.0 V as safe-operating-area parameters; ngspice does not check
them here, and we hold to the process specification.

Results: the load and line steps stay under the rating at every corner
(largest |VDS| 3.13 V on the sense device after the load falls at ff_cold,
largest |VGS| 2.10 V on the keeper, largest |VGD| 2.72 V). At tt and ss_hot
start-up stays under the rating too (3.30 V and 3.00 V on the pass device,
3.29 V and 2.99 V on every other device). At ff_cold, with vin at 3.6 V:

- The pass device has 3.60 V across drain and source and across gate and
  drain while vout is held at 0 V with the gate at vin, in every order. The
  specification's vin of 3.6 V is over the process specification's 3.3 V, so
  any order that holds vout at 0 V with vin up, as the clamp must, puts vin
  across the pass device with no current in it. The four signoff points stand
  in ``signoff/pending`` as ``stress:startup:ff_cold_*:pass``.
- The keeper's |VGS| is 3.11 V and the follower's largest figure is 1.96 V
  (both were 3.60 V before issue 11, design changes above).
- The bias network is over the rating in the orders where ibias or vref comes
  late. While no current flows, each current source from vin into a diode to
  vss has nearly all of vin across it, and so do the n-cascodes under an
  amplifier output that C_C holds near vin. The follower's cascode has 3.51 V
  across it for about 2 us after a late ibias arrives, while the 1 uA sink
  still pulls its gate's 2.4 pF down from vin and the switch is already on.
  Per device at ff_cold, 1 mA, 1 uF (a script run by hand over the nine raw
  files of one run): ncas_ref 3.58 V, tail 3.56 V (|VGD| 3.46 V), pa_sink
  3.56 V, pcas_sink 3.53 V, follower_cascode 3.51 V, ncas_fb 3.45 V,
  cascode_sink 3.45 V and nb_source 3.44 V. No start-up arrangement of the
  bias network is designed yet; the four signoff points stand in
  ``signoff/pending`` as ``stress:startup:ff_cold_*``.

The post step prints only the worst device of each figure, so a second device
over the rating does not show in a run's figures. The list above was found by
hand, and the gap stands in ``signoff/pending`` as ``stress:hidden_devices``.

The same sections state the 3.3 V rating "for L_G ≥ 0.5 µm" (HV PMOS) and
"≥ 0.6 µm" (HV NMOS). ``bin/kilda stress-check`` therefore also reads the
``cells.spice`` of every run and fails each hv device drawn shorter, naming it
and its L. A device line with no ``l=`` or one it can't read fails, as does a
run without ``cells.spice``, and no pending row covers these. Since issue 11
every PMOS is 0.5 um or longer and every NMOS 0.6 um or longer, and the check
passes on every run of ``make sweep``.

Undershoot: prediction against the bench
----------------------------------------

The sizer predicts the undershoot at 1 mA from the loop delay at the 1 mA
unity-gain frequency plus the gate's slew (``doc/sizer.rst``): 247.0 mV at
ss_hot with 1 uF. The loadstep bench gives 33.9 mV there, a ratio of 7.3.
``make undershoot`` (``bin/kilda undershoot``, ``kilda/compare.tcl``) prints
the two and fails on a ratio beyond 2 in either sense unless
``compare:undershoot:ss_hot_1u`` is listed in ``signoff/pending``; it is.
The prediction takes the whole step as drawn from C_out for 1/(2π·UGF) at
the 1 mA crossing, while on the schematic the gate starts to move within the
1 us edge and the loop speeds up as the pass current rises; the prediction
is an upper bound, not an estimate. Issue 11 did not change the formula.

Run times
---------

One point of each bench on the schematic of issue 7 (the sizing before the
rated lengths), one ngspice process with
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
