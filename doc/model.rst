Verilog-A model
===============

``views/ldo.va`` is a behavioural model of the block ``ldo`` for system
simulation, with the six ports of the schematic (vin, vss, vout, vsense,
vref, ibias). ``bin/kilda model`` (``kilda/model.tcl``) writes it from the
sizer's network at tt in ``design/ldo.sizes.tcl``, so it changes with the
sizes and holds no figure of its own. ``make views`` builds it into
``build/views/ldo.va``, signoff's rebuilt check holds the committed copy to
that, and ``make model-update`` copies a new one over the committed file.
OpenVAF compiles it for ngspice:

.. code-block:: spice

   .control
   pre_osdi build/views/ldo.osdi
   .endc
   .model ldo_va ldo
   Nldo vin vss vout vsense vref ibias ldo_va
   .nodeset v(vout)=1.2

Without the nodeset, ngspice's operating point can land at vout near 13 V,
a second solution of the model's pass-device law, whose length-modulation
factor changes sign at a large negative VSD. With vin at 3.3 V, an ideal
0.6 V vref, a 2 uA ibias sink, 1 uF on vout and resistor loads of 1 mA,
10 mA and 50 mA, the op of ngspice 45 gave vout 13.06 V to 13.09 V without
the nodeset and 1.2004 V with it (run by hand in issue 34 on the model
compiled from the committed ``views/ldo.va``).

Structure
---------

The model has the nodes of ``kilda::network`` (amplifier output, R_z middle,
lag node, pass gate, divider tap) and one more that holds the adaptive
pull-up's filtered current. Each element of the network is there with its
value, and each device that carries a signal current has a large-signal law
in place of its small-signal value:

- The divider runs from vsense, so the benches' Tian probe between vout and
  vsense breaks the model's loop where it breaks the block's. The input
  pair's capacitance sits on the tap and on vref.
- The amplifier is a transconductor whose current is a tanh that stops at
  what one sink carries (5 uA), with its output resistances to vin and to
  vss. Its output stops softly at the cascodes' sources, node(fold_v) above
  vss and node(top_drop_v) below vin.
- R_z, its body capacitance (a quarter, a half and a quarter) and C_C are
  returned to vin as in the schematic, and Cff runs from vin to the pass gate.
- The pass device and the follower follow the EKV law,
  I = Is ln²(1 + exp((VSG − VTH) / (2 n Ut))), through the sizer's gm at
  every load, so their transconductance follows their current. The pass
  device's reverse term takes its current to zero with no VSD (dropout), and
  its length modulation is the sizer's gds at each load. Its gate capacitance
  to vin is a charge whose capacitance runs through the sizer's value at each
  load's VSG, and the follower's gate capacitance is treated alike.
- The pull-up carries the floor and the keeper, plus the adaptive copy of
  the pass current through the filter's time constant. The copy also moves
  with vin as the sense device and the pa sink do.
- The supply carries the fixed bias branches and the sense current. The
  ibias pin draws its current from vin through a resistor that gives the
  reference diode's drop (``node(ibias_drop_v)``) at 2 uA.

What the sizer gives at each load goes into load tables. The pass device's
gds, the adaptive copy's vin share and the filter's time constant run as a
power law of the pass current between the loads, and the two gate
capacitances run linearly with their VSG. The rest is taken at the middle
load (10 mA). The EKV law is fitted to the gm
at the least and the greatest load, and gives the sizer's gm at 10 mA within
0.2 % for the pass device and 0.8 % for the follower. The threshold it
gives at the three loads spreads by 1.1 mV.

.. list-table:: main parameters at tt (``views/ldo.va`` from the committed sizes)
   :header-rows: 1
   :widths: 16 16 68

   * - parameter
     - value
     - source in ``design/ldo.sizes.tcl``
   * - r_top, r_bottom
     - 123.3 kOhm each
     - ``network(tt,r_top_ohm)``, ``network(tt,r_bottom_ohm)``
   * - gm_ea
     - 71.4 uS
     - ``network(tt,gm_ea_s)``
   * - i_amp
     - 5 uA
     - ``amp(sink_units)`` times ``bias(unit_a)``
   * - r_up, r_down
     - 32.1 GOhm, 137 MOhm
     - ``network(tt,r_ea_ohm)``, 1 / ``network(tt,g_a_vss_s)``
   * - amp_low, amp_high
     - 0.266 V, 0.259 V
     - ``node(fold_v)``, ``node(top_drop_v)``
   * - r_z, c_c
     - 452 kOhm, 54.3 pF
     - ``network(tt,r_z_ohm)``, ``network(tt,c_c_f)``
   * - c_ff
     - 1.81 pF
     - ``network(tt,c_ff_f)``
   * - is_p, n_p, vth_p
     - 7.18 mA, 1.347, 0.581 V
     - EKV fit to ``network(tt,LOAD,pass_a)``, ``gm_pass_s`` and ``pass_vgs_v``
   * - is_f, n_f, vth_f
     - 37.8 uA, 1.327, 0.583 V
     - EKV fit to ``network(tt,LOAD,buffer_a)``, ``g_buf_s`` and ``follower_vgs_v``
   * - c_gd
     - 9.30 pF
     - ``network(tt,0.01,cgd_pass_f)``
   * - c_gs_1 to c_gs_3
     - 54.2, 72.5, 86.1 pF
     - ``network(tt,LOAD,cgs_pass_f)``
   * - lambda_1 to lambda_3
     - 0.084, 0.061, 0.039 /V
     - ``network(tt,LOAD,gds_pass_s)`` over ``pass_a``
   * - i_floor
     - 8.17 uA
     - ``network(tt,0.01,buffer_a)`` less ``adaptive_a``
   * - k_adapt
     - 1/137.6
     - ``buffer(adaptive_units)`` / ``adapt(units)`` / ``adapt(ratio)``
   * - tau_1 to tau_3
     - 0.59, 0.68, 0.72 us
     - ``network(tt,LOAD,tau_adapt_s)``
   * - i_bias
     - 13.9 uA
     - ``network(tt,bias_a)``, the bias branches, amplifier and cascode bias

``bin/kilda size`` writes the network section, ``# NETWORK AT TT``, from the
same ``kilda::sizer::network_params`` that its predictions use, at every
loop load. It was added for this model; ``make sizes`` rewrote the committed
sizes with it and left the report unchanged.

Check against the benches
-------------------------

``make model`` (``bin/kilda model-check``) compiles ``views/ldo.va`` with
OpenVAF into ``build/views/ldo.osdi`` and runs the project's benches from
``benches/`` on it with ngspice in ``build/views/model/``. Each deck is the
bench with a header that loads the model with ``pre_osdi``, includes
``cells/ldo_params.spice`` and wraps the module in ``.subckt ldo``, with
vin and the temperature of tt from the sizes and the point's load and C_out
last. ngspice 45 stops with a syntax error on a ``.nodeset`` that names a net
inside ``xdut`` and carries ``{...}`` values after it, so the deck keeps only
the bench's own nets there (vout and ibias). It then holds one point of each
figure to signoff's ``spec/values.csv`` of the run that ``make check`` has
just made, on the extracted block at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - bench and point
     - tolerance
     - bench (extracted)
     - model
   * - vout
     - dc, 10 mA
     - ±2 %
     - 1.1996 V
     - 1.2004 V (+0.06 %)
   * - loop gain
     - loop, 1 mA, 1 uF
     - ±3 dB
     - 98.61 dB
     - 98.63 dB
   * - unity-gain frequency
     - loop, 50 mA, 1 uF
     - ratio 1.4
     - 941 kHz
     - 1120 kHz (1.19)
   * - phase margin
     - loop, 1 mA, 4.7 uF
     - ±10 degrees
     - 57.08 degrees
     - 58.32 degrees
   * - rejection at 10 kHz
     - psrr, 50 mA, 4.7 uF
     - ±3 dB
     - 72.88 dB
     - 71.24 dB
   * - rejection at 1 MHz
     - psrr, 50 mA, 4.7 uF
     - ±3 dB
     - 64.40 dB
     - 66.86 dB
   * - undershoot
     - loadstep, 1 uF
     - ratio 1.4
     - 26.77 mV
     - 25.90 mV (1.03)

The bench column is the full ``signoff run signoff/ldo.toml`` of issue 37
on the extracted block, and the model column is ``make model`` with that
run's ``values.csv``. Every tolerance catches a figure off by a factor of 2.
The phase margin is compared too, because a loop of the wrong sign keeps
every magnitude of the AC benches and the operating point (the divider's
tap stays on vref at an unstable point) and turns the phase by 180 degrees.
A miss fails unless ``signoff/pending`` lists it as ``model:FIGURE``, and a
listed figure that is met fails too. A missing or garbled values file, a
point the values lack or hold twice, a model that OpenVAF refuses and a run
that prints no figure each stop the check (``tests/model.test``).

The points are where the sizer's network and the extracted block agree,
since the model is that network. The network holds no wiring, and
extraction costs the loop gain 2.6 dB to 6.2 dB at 50 mA and adds 11 dB to the
rejection at 1 MHz at 1 mA and 10 mA (``doc/extracted.rst``), so the model
misses those points as the sizer's predictions do (``signoff/pending``,
``compare:``).

We planted faults in copies of the model under ``build/`` and ran
``bin/kilda model-check`` on each by hand against the same values:

.. list-table::
   :header-rows: 1

   * - fault
     - figures missed
   * - gm_ea doubled
     - loop gain +6.1 dB, unity-gain frequency 2.37, phase margin +14.8 degrees, rejection at 10 kHz +5.1 dB, undershoot 1.74
   * - feedback of the wrong sign (amplifier inputs swapped)
     - phase margin +181 degrees, undershoot 55.7
   * - divider fed from vout in place of vsense
     - the loop bench prints no loop gain, and the check stops
   * - R_top doubled (vout 1.8 V)
     - the loop bench prints no unity-gain frequency at 50 mA, and the check stops
   * - R_z doubled
     - unity-gain frequency 1.88, phase margin +25.0 degrees, undershoot 1.58
   * - C_C halved
     - phase margin −11.8 degrees

C_C halved is caught by the phase margin alone, 1.8 degrees past its
tolerance. Cff doubled moves no compared figure by more than 0.1 dB or 1 %,
and is not caught.

Model against the sizer
-----------------------

We ran the procs of ``kilda/model.tcl`` by hand over every load and C_out
at tt. The model gives the sizer's predictions within 0.15 dB of loop
gain, 0.7 degrees of phase margin and 0.25 dB of rejection, and its
unity-gain frequency is 1 % to 2.5 % higher:

.. list-table:: model (prediction in brackets)
   :header-rows: 1

   * - load, C_out
     - loop gain (dB)
     - unity-gain frequency (kHz)
     - phase margin (deg)
     - rejection at 10 kHz (dB)
     - rejection at 1 MHz (dB)
   * - 1 mA, 1 uF
     - 98.63 (98.50)
     - 42.7 (41.7)
     - 77.8 (77.6)
     - 70.77 (70.71)
     - 61.93 (62.17)
   * - 10 mA, 1 uF
     - 93.48 (93.37)
     - 280 (273)
     - 91.8 (92.1)
     - 72.13 (72.15)
     - 50.32 (50.24)
   * - 50 mA, 1 uF
     - 88.68 (88.65)
     - 1118 (1091)
     - 65.8 (66.5)
     - 71.91 (71.91)
     - 54.69 (54.55)
   * - 1 mA, 4.7 uF
     - 98.63 (98.49)
     - 11.3 (11.1)
     - 51.8 (51.4)
     - 69.51 (69.51)
     - 75.91 (76.14)
   * - 10 mA, 4.7 uF
     - 93.48 (93.37)
     - 48.4 (47.6)
     - 83.0 (82.9)
     - 71.45 (71.46)
     - 65.71 (65.66)
   * - 50 mA, 4.7 uF
     - 88.68 (88.65)
     - 146 (144)
     - 95.8 (95.8)
     - 71.66 (71.67)
     - 66.85 (66.79)

The same runs gave vout 1.20049 V to 1.20036 V from 0 mA to 50 mA, and a
quiescent current of 29.0, 38.8, 126.7 and 517.9 uA at 0, 1, 10 and 50 mA
(28.7, 40.3, 134.6 and 514.0 uA on the extracted block in the signoff run
above). The undershoot is 25.4 mV with 1 uF and 23.4 mV with 4.7 uF
(26.2 mV and 24.3 mV there), where the sizer's bound is 187 mV and 150 mV. The
start-up bench, run by hand with the kit's MOS library added for its ibias
mirror, settled in 16.3 us in order 0 and 31.3 us with vref 20 us late
(24.3 us and 40.4 us on the extracted block, in the sweep of issue 15).

Limits
------

- Its values are those of tt at 25 C with vin at 3.3 V. It has no corners,
  and the simulator's temperature does not enter it.
- Its bias currents are fixed: they do not follow the ibias pin, and the
  start-up clamp, the keeper's hold and the wind-up diode are left out. A
  late ibias does not delay its start-up (16.3 us with ibias 20 us late,
  42.8 us on the extracted block).
- It holds no noise, mismatch or wiring, and the amplifier's offset is
  that of its finite gain alone.
