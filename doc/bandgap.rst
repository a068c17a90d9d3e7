Bandgap
=======

The bandgap supplies the LDO's 0.6 V reference and its 2 uA bias. It is a
voltage-mode npn13G2 core whose amplifier holds two diode branches at equal
voltage, with an rppd divider that takes vref from a node near 0.81 V. Its
sizes come from ``bin/kilda size --spec signoff/bandgap.limits.toml``
(``kilda/bandgap.tcl``), which writes ``design/bandgap.sizes.tcl`` and
``doc/bandgap_sizer_report.txt``, and ``bin/kilda netlist
design/bandgap.sizes.tcl`` types ``cells/bandgap.spice`` from them.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - vin
     - supply, 3.0 V to 3.6 V
   * - vss
     - ground, emitters and bn of every HBT
   * - vref
     - 0.6 V, the divider tap itself (no filter yet)
   * - ibias
     - sinks vref / Ri from the LDO's ibias pin

Circuit
-------

- The reference branch is an NMOS driver (gate o1) under two stacked PMOS
  diodes from vin (pgate, pcas). Every current source is a cascoded copy of
  that pair.
- Branch A feeds M diode-connected units at node a. Branch B feeds R1 and
  N times M units (b, bq). The OTA (PMOS pair, gates a and b, NMOS mirror
  load, Cc1 at o1) drives the NMOS, so the branch current is VT ln(N) / R1.
- Branch C takes three copies into vbg, which feeds R2 and M3 units (cq)
  and the divider RT over RB. vref is the tap.
- A second OTA forces xi to vref across Ri, through a PMOS from the ibias
  pin, so ibias is vref / Ri and does not come from vin. A mirror of the
  core's own current would be PTAT, about 1.5 times larger at 85 C than at
  -40 C, which the bias_current row (1.6 uA to 2.4 uA) cannot hold on top
  of rppd's 10 % corners, so ibias is copied from vref instead.
- The start-up node x is pulled up by a stack of long PMOS and a cmim from
  vin and pulled down by a detector on the OTA's load diode. x turns on a
  switch that pulls pcas down. The stack keeps a DC pull-up on purpose,
  because without it the block has a zero-current operating point. Its
  gates sit on vbg, so its top device has vin less about 0.8 V across gate
  and body while the core runs (2.8 V at 3.6 V). With the gates on vss, as
  first drawn, the op runs at ff_cold put 3.6 V on that device, over the
  3.3 V rating.

Every npn13G2 is diode-connected (collector on base, so VCE equals VBE) and
carries ``selft=0``. With self-heating on, the model's temperature limiter
was handed NaN during gmin stepping in the prototype's runs, and at these
currents the heating is far below a millikelvin. Whether LVS accepts the
extra parameter has not been checked.

Sizing
------

The sizer solves the loop at each corner and temperature from the HBT
tables (``kilda::hbt``) and the kit's rppd card. The sheet resistance per
cornerRES section and the card's tc1, tc2, tc1rc, width offsets and contact
resistance are read from the kit's files at run time. One unit of
w = 0.5 um, l = 20 um is 10,293.1 Ohm at tt, 25 C in this model and
10,293.13 Ohm in ngspice.

- R1 gives the chosen branch current at tt, 25 C (0.42 uA).
- M3 and R2 give the least worst box TC over the five corners, each R2
  found by a search over whole units.
- The divider takes half of branch C's current, and RT and RB centre vref
  at tt, 25 C in whole units.
- M is the least unit count whose error budget meets the sigma target.
- Ri is the unit count with the widest margin to the bias_current row and
  to the joint quiescent sum.

The error budget takes vref's sensitivity to each error from the solved
loop by central differences at tt, 25 C. The errors are the HBT area (10 %
per instance from the agauss line of ``sg13g2_hbt_mod_mismatch.lib``), the
OTA's offset (threshold and current-factor coefficients of
``sg13g2_moshv_mismatch.lib``, for the pair and the load) and the mirror
copies into branches A, B and C. The sigma target is half the vref_mismatch
row, less the widest spread of vref at tt over its temperatures, divided by
k = 3. For 40 samples all inside the row with 90 % probability, each must
be inside with 0.9974, which is 3 sigma two-sided. Resistor mismatch and the
OTA's systematic offset are left out. The gm/ID tables end at L = 4 um, so a
longer device is read at 4 um with ID/W scaled by L / 4 um.

The joint quiescent sum calls the LDO sizer's own supply model
(``kilda::sizer::supply``) with the committed LDO sizes and the bandgap's
ibias at tt, ss_hot and ff_cold. The crossing corners have no LDO corner and
are not judged. At ff_cold, 1 mA the model gives 42.07 uA at 2.0 uA of
ibias and 11.9 uA more per uA (``tests/bandgap.test``).

The design as sized has M = 11 (176 units in branch B), M3 = 8, R1 = 17,
R2 = 32, RT = 32, RB = 93 and Ri = 29 units. Its budget is 3.52 mV (HBT
3.05 mV, OTA 1.42 mV, copies 1.03 mV) against a target of 3.62 mV. The
lowest VBE at 85 C is 0.384 V (branch B at about 2 nA a unit, ff_hot_highres),
well below the model card's valid range of 0.65 V to 0.96 V.

Check against simulation
------------------------

The table below is from the schematic of d239aeb, before the start-up
stack's gates moved from vss to vbg; the move changed the predicted supply
current by less than 0.1 uA and vref not at all to the digits shown. The
sign-off run below is of the schematic as committed.

We ran ``doc/bandgap/op_check.sp`` on ``cells/bandgap.spice`` at every corner
and temperature of the specification, one ngspice run per point with the
default sparse solver, the kit's ``.spiceinit`` beside it and the ibias pin
held at vin - 1 V. The runs were made in ``build/bandgap_check`` on the working
tree of d239aeb, with the sizes and schematic that this note is committed with,
two at a time, and took 8.1 s for the 15 points. Every run converged from the
nodesets. The predictions are those of ``design/bandgap.sizes.tcl``.

.. list-table::
   :header-rows: 1

   * - corner
     - C
     - vref predicted (V)
     - vref simulated (V)
     - difference (%)
     - ibias predicted (uA)
     - ibias simulated (uA)
     - iq predicted (uA)
     - iq simulated (uA)
   * - tt
     - -40
     - 0.5991
     - 0.5991
     - -0.010
     - 2.024
     - 2.027
     - 2.188
     - 2.244
   * - tt
     - 25
     - 0.5999
     - 0.5999
     - -0.012
     - 2.010
     - 2.013
     - 2.784
     - 2.813
   * - tt
     - 85
     - 0.5989
     - 0.5990
     - -0.016
     - 1.985
     - 1.990
     - 3.328
     - 3.338
   * - ss_hot
     - -40
     - 0.6015
     - 0.6015
     - -0.009
     - 1.850
     - 1.849
     - 1.972
     - 2.023
   * - ss_hot
     - 25
     - 0.6030
     - 0.6031
     - -0.012
     - 1.839
     - 1.839
     - 2.514
     - 2.544
   * - ss_hot
     - 85
     - 0.6027
     - 0.6028
     - -0.016
     - 1.818
     - 1.820
     - 3.009
     - 3.025
   * - ff_cold
     - -40
     - 0.5976
     - 0.5976
     - -0.010
     - 2.239
     - 2.246
     - 2.440
     - 2.510
   * - ff_cold
     - 25
     - 0.5979
     - 0.5980
     - -0.014
     - 2.222
     - 2.230
     - 3.101
     - 3.138
   * - ff_cold
     - 85
     - 0.5965
     - 0.5966
     - -0.017
     - 2.194
     - 2.202
     - 3.704
     - 3.717
   * - ss_cold_lowres
     - -40
     - 0.6038
     - 0.6038
     - -0.010
     - 2.263
     - 2.262
     - 2.392
     - 2.445
   * - ss_cold_lowres
     - 25
     - 0.6060
     - 0.6061
     - -0.013
     - 2.252
     - 2.252
     - 3.053
     - 3.085
   * - ss_cold_lowres
     - 85
     - 0.6063
     - 0.6064
     - -0.018
     - 2.230
     - 2.231
     - 3.657
     - 3.674
   * - ff_hot_highres
     - -40
     - 0.5953
     - 0.5953
     - -0.009
     - 1.831
     - 1.832
     - 2.001
     - 2.038
   * - ff_hot_highres
     - 25
     - 0.5949
     - 0.5950
     - -0.013
     - 1.814
     - 1.816
     - 2.543
     - 2.556
   * - ff_hot_highres
     - 85
     - 0.5929
     - 0.5930
     - -0.018
     - 1.789
     - 1.792
     - 3.038
     - 3.034

The signed slope of vref from -40 C to 85 C has the predicted sign at every
corner.

.. list-table::
   :header-rows: 1

   * - corner
     - box TC predicted (ppm/C)
     - slope predicted (ppm/C)
     - slope simulated, 3 points (ppm/C)
   * - tt
     - 13.8
     - -2.6
     - -2.0
   * - ss_hot
     - 20.9
     - 16.3
     - 17.0
   * - ff_cold
     - 21.3
     - -14.3
     - -13.7
   * - ss_cold_lowres
     - 34.2
     - 34.1
     - 35.1
   * - ff_hot_highres
     - 35.2
     - -32.6
     - -31.7

The box TC itself was not simulated here. It is the tc bench's figure.

Notes
-----

- The prototype's deck stepped the temperature inside one run with
  ``option temp``. Its op failed at tt, -40 C and the next ``print`` then
  gave the previous point's figures, so the prototype's tt column is shifted
  by one temperature. A run per point with ``.temp`` converged everywhere.
- vref is the divider tap and the port itself, so the node vcore of the
  prototype is gone. A nodeset on ``xbg.vcore`` must become one on the
  bench's vref net.
- The compensation caps are the chosen capacitances rounded up to whole
  cmim tiles. No loop analysis of either OTA is made by the sizer.

Sign-off on the schematic
-------------------------

``signoff/bandgap.toml`` lists the cell with no layout yet, so signoff holds
every row to the schematic and each row stays in ``signoff/pending`` until
the laid-out block meets it. Two benches run at the five corners of the
specification:

.. list-table::
   :header-rows: 1

   * - bench
     - deck
     - prints
   * - op
     - ``benches/bandgap_op.sp``: the ibias pin held at vin - 1 V by a source
       to ground, each temperature reached by a dc sweep down from 85 C
     - ``vref_v``, ``ibias_ua`` (the current the block sinks from the pin),
       ``iq_ua`` (the vin source's current only)
   * - tc
     - ``benches/bandgap_tc.sp``: a dc sweep of temperature from 85 C down to
       -40 C in 5 C steps, written to ``tc_sweep.txt``
     - ``tc_ppm``, the box method with vref at 25 C as the nominal

Both decks use the sparse solver at reltol 1e-6 with nodesets on the core's
nodes away from the zero-current state. A fresh op at -40 C failed in 9 of
40 mismatch samples in the bench's first form, hence the sweep down from
85 C. The op bench's post step (``bin/kilda stress``) reads every MOS device
and every npn13G2, and the tc bench's post step (``bin/kilda tc``)
recomputes the box TC from the sweep and holds the deck's figure to it.

``make bandgap-signoff`` of the commit that brings this section (issue 25,
on the 8-core machine) ended SIGNOFF OPEN with every failing item listed.
The worst figures on the schematic, against the rows:

.. list-table::
   :header-rows: 1

   * - row
     - worst on the schematic
     - limit
   * - vref
     - 0.5930 V (ff_hot_highres, 85 C) to 0.6065 V
     - 0.588 V to 0.612 V
   * - vref_mismatch, 40 samples at tt
     - 0.5921 V to 0.6051 V, sigma 2.99 mV at 25 C
     - 0.588 V to 0.612 V
   * - temperature_coefficient
     - 34.71 ppm/C (ss_cold_lowres); 13.43 ppm/C at tt
     - at most 50 ppm/C
   * - bias_current
     - 1.792 uA to 2.262 uA (ss_cold_lowres, -40 C)
     - 1.6 uA to 2.4 uA
   * - supply_current
     - 3.674 uA (ff_cold, 85 C)
     - at most 5 uA

The 40-sample sigma of 2.99 mV is within the sizer's budget of 3.52 mV.
``bin/kilda compare design/bandgap.sizes.tcl`` then held the predictions to
the benches at tt, ss_hot and ff_cold: vref within 0.02 %, the box TC within
0.4 ppm/C, the supply current within a ratio of 1.016 and ibias within
1.004, so no point missed its tolerance (1 %, 10 ppm/C, 1.25 and 1.1). The
stress check found every device of the op runs within its rating, and every
npn13G2 with VCE equal to its VBE (at most 0.69 V).

The planted fault ``emitter_ratio_one`` (``tests/faults/emitter_ratio_one.patch``)
sets N to one in the sizes and types the schematic again. Its tc bench gave
1394.5 ppm/C to 1462.5 ppm/C over the five corners, so
``temperature_coefficient`` fails on the schematic and signoff's faults
check passes. The startup bench, the layout and the join with the LDO
come in the next issues.

Supply rejection and noise
--------------------------

Two more benches run at the five corners, both with vref loaded by a copy
of the LDO's reference-side input device (sg13_hv_pmos, W = 120 um,
L = 2 um, 12 fingers, as in ``cells/ldo_input_pair.spice``). Its drain sits
on a 0.27 V source (the sizer's guess for the LDO's fold node) and its
source and bulk are fed by an ideal 4 uA source, the device's share of the
LDO's tail. The tail then follows vref, as it does in the LDO while the loop
holds fb on vref, so the gate loads vref with little more than Cgd. We chose
this lighter load on purpose, because a gate tied to a stiff tail would add
Cgs to vref and flatter the 1 MHz figure. The ibias pin is held at
vin - 1 V by a source from vin, so it carries the ripple as the LDO's own
pin does.

.. list-table::
   :header-rows: 1

   * - bench
     - deck
     - prints
   * - psrr
     - ``benches/bandgap_psrr.sp``: ac 1 on vin, post step
       ``bin/kilda nodeset-guard``
     - ``psrr10k_db``, ``psrr1m_db``, the rejection from vin to vref
   * - noise
     - ``benches/bandgap_noise.sp``: ``noise v(vref) vin dec 20 10 100k``,
       the spectrum written to ``noise_spectrum.txt``
     - ``noise_uvrms``, ngspice's own ``onoise_total``

Both make their own operating point (ngspice's ac and noise analyses take
no earlier one), on the sparse solver, because ngspice refuses ``.noise``
under KLU. The post step of the noise bench (``bin/kilda noise``) integrates
the spectrum again with the density squared taken as a power of frequency
between points, as ngspice does. It fails on a missing, garbled, negative or
zero density and on a band other than 10 Hz to 100 kHz, and holds the
deck's figure within 0.1 %. At tt it gave 488.7247 uV against ngspice's
488.611 uV (``tests/bandgap_noise.test`` holds both, and a short spectrum of
50.2129 uV by hand).

``signoff sim signoff/bandgap.toml psrr noise --schematic --samples 0 -j 2``
on this commit's schematic (the same as issue 25's) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - psrr at 10 kHz (dB)
     - psrr at 1 MHz (dB)
     - noise (uV rms)
   * - tt
     - 29.81
     - 12.72
     - 488.6
   * - ss_hot
     - 28.81
     - 11.76
     - 594.0
   * - ff_cold
     - 30.65
     - 13.71
     - 394.0
   * - ss_cold_lowres
     - 30.27
     - 13.69
     - 395.8
   * - ff_hot_highres
     - 28.75
     - 11.62
     - 583.3

Both rejection rows (72 dB and 40 dB) and both stretch rows (80 dB, 50 uV)
are missed by a wide margin. With both benches in, ``make bandgap-signoff``
took 152 s on two cores (``taskset -c 2,3``, views already built), 145 s of
it in the spec group, and ended SIGNOFF OPEN. The ripple at vref rises at 20 dB a decade from
about 1 Hz (-105 dB at 1 Hz, -50 dB at 1 kHz), which fits a loop gain that
falls from about 1 Hz, at the OTA's output o1 with Cc1. The loop gain itself
was not run.

Noise was checked for the trap of a fully-on device with negative thermal
noise. We wrote every generator's density of the noise analysis (2,152 of
them, the start-up stack's among them) at each of the five
corners and found none negative or nan. That scan was made by hand in
``build/noise_scan`` and is not part of the bench. Most of the noise comes
from the OTA's pair (``Xma``, ``Xmb``) and its load (``Xla``, ``Xlb``),
which run at 50 nA a device.

Where the ripple gets in
~~~~~~~~~~~~~~~~~~~~~~~~

``doc/bandgap/psrr_paths.awk`` rewrites ``cells/bandgap.spice`` with the vin
of each path on a port of its own, and ``doc/bandgap/psrr_paths.sp`` runs
each alone with ac 1, so the complex sum of the paths is the whole ripple.
The PMOS mirror bank includes both tails, because a tail's gate is pgate
and splitting them apart gives two large terms that cancel. With
``-v held=1.084544`` the awk script holds the driver's drain (pcas) at its
DC level through an ideal cascode, which isolates the driver's output
conductance. The run at tt, 25 C (``awk -f doc/bandgap/psrr_paths.awk
cells/bandgap.spice > paths.spice``, then ``ngspice -b psrr_paths.sp`` in
``build/psrr_paths``, 18 s) gave:

.. list-table::
   :header-rows: 1

   * - path
     - vin reaches
     - at 10 kHz (dB)
     - at 1 MHz (dB)
   * - mirrors and tails
     - the copies' output conductance and the driver's (its drain pcas
       follows vin)
     - -60.8
     - -46.9
   * - the same, driver's drain held
     - the copies alone
     - -84.3
     - -45.2
   * - OTA pair bulks
     - a and b through Cgb, into about 62 kOhm and 237 kOhm, so the OTA
       sees a difference
     - -28.4
     - -31.0
   * - bias OTA bulks
     - vref through the gate of ``Xm2r``
     - -66.8
     - -30.6
   * - start-up stack
     - vbg through the gates of the 16 triode devices
     - -46.9
     - -14.3
   * - start-up cap Cx
     - x, then l1 through the detector's Cgd
     - -74.0
     - -52.5
   * - ibias pin
     - vref through ``Xmi`` and the bias OTA
     - -91.5
     - -22.2
   * - all
     -
     - -29.8
     - -12.7

The second column is our reading of each path, not a separate run. At
10 kHz the OTA pair's bulks lead by 18 dB, then the start-up stack. At
1 MHz the stack leads, then the ibias pin and the bias OTA, both of which
reach vref itself.

We tried two changes by hand on copies of the schematic at tt (in
``build/psrr_dbg``). A fresh op of these copies needed rshunt=1e12, because
at 1e15 the first one failed.

- The OTA pair's bulks on their tail t1: -44.7 dB at 10 kHz and -11.8 dB
  at 1 MHz, vref 0.60004 V.
- That and the start-up stack's gates on cq (0.6 V, 41 kOhm, behind R2) in
  place of vbg: -55.8 dB and -18.8 dB. The paths were then the mirrors
  -60.3 dB, the bias OTA -66.8 dB, the stack -72.6 dB and Cx -73.3 dB at
  10 kHz, and the ibias pin -21.4 dB, the bias OTA -29.9 dB and the stack
  -32.0 dB at 1 MHz.
- Adding the bias OTA's bulks on t2 sent the op to a low state (vref
  0.108 V), so that run says nothing.

Even with the driver cascoded and the bias OTA behind a filter, the stack
and Cx leave about -70 dB at 10 kHz. That is short of 72 dB. A vref filter
cannot close the 10 kHz gap alone. From 29.8 dB it would need a corner near
80 Hz, that is 20 pF (33 cmim tiles) with 100 MOhm of rppd. A filter is the
right fix for 1 MHz once the bias OTA reads the divider tap. For example, a
30 kHz corner (16 tiles and 54 rppd units, 9.6 pF and 556 kOhm) gives about
30 dB at 1 MHz and adds about 21 uV of kT/C noise. We therefore leave
``output(filter)`` at ``none`` and the design unchanged. The causes above
come first: the pair's bulks, the stack's gates, the driver's cascode and the
bias OTA's input, with the op's convergence to be settled for each.


Start-up
--------

The startup bench (``benches/bandgap_startup.sp``) ramps vin from 0 V to
the corner's supply in ``ramp`` (10 us and 1 ms) and holds it for 300 us
more. The operating point at t = 0 has vin and the ibias pin at 0 V, so every
node of the core starts at 0 V, the zero-current state, with no nodeset.

.. list-table::
   :header-rows: 1

   * - element
     - bench
   * - vin
     - PWL from 0 V to {vdd} in ``ramp``
   * - ibias pin
     - max(vin - 1 V, 0 V), the LDO's pin about 1 V under vin
   * - vref load
     - the LDO's input gate, sg13_hv_pmos 120 um by 2 um in 12 fingers, with
       source, drain and body on vss
   * - integration
     - Gear, reltol 1e-4, trtol 1, steps of at most 1 us (ramp / 20 for the
       fast ramp)

The trapezoidal rule stopped on "timestep too small" in an npn13G2 during
the fast ramp at tt, and Gear with the default trtol did the same at
ff_cold, so the deck uses Gear with trtol 1. On a copy of the schematic
that starts (below), the time at which vref enters its band moved by 1.2 us
between the deck's settings and reltol 1e-6 with 0.2 us steps, which took
four times as long.

The post step (``bin/kilda startup``) prints the stress figures as the op
bench does, then the start-up switch's current at the end of the run
(``switch_end_na``, the drain current of Ms from ngspice's ``show``), then
``settle_us``. The final value is vref at the last point of the run, and
settle_us counts from vin reaching 3.0 V to vref entering 1 % of that value
for good, or is zero when vref entered first. The post step prints no
settle_us, and the row fails, in these cases:

- vin never reaches 3.0 V,
- vref ends under 0.3 V, since a core held at the zero-current state ends
  flat near 0 V,
- vref moves by more than 0.1 % of its final value in the last 100 us, so
  the last point is not a final value.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

No run of the committed schematic settles. ``make bandgap-signoff`` of
fbf4eea (on two cores of the 8-core machine) gave these ends of run:

.. list-table::
   :header-rows: 1

   * - corner
     - ramp
     - end of the run
     - switch_end_na
   * - tt
     - 10 us
     - vref at 2.8 mV
     - 0.0002
   * - tt
     - 1 ms
     - vref at 27.8 mV
     - 354
   * - ss_hot
     - 10 us
     - vref at 4.4 mV
     - 0.13
   * - ss_hot
     - 1 ms
     - vref swings by 0.47 V
     - 1.4
   * - ff_cold
     - 10 us
     - vref at 2.3 mV
     - 2.0e-6
   * - ff_cold
     - 1 ms
     - vref at 2.2 mV
     - 4.0e-6
   * - ss_cold_lowres
     - 10 us
     - vref at 2.6 mV
     - 5.4e-9
   * - ss_cold_lowres
     - 1 ms
     - vref at 5.2 mV
     - 3.0e-9
   * - ff_hot_highres
     - 10 us
     - vref swings by 1.0 V
     - 0.0018
   * - ff_hot_highres
     - 1 ms
     - vref swings by 0.78 V
     - 0.0017

None of the 40 mismatch samples at tt with the 1 ms ramp settles either:
24 end under 0.3 V and 16 still swing by 0.46 V to 0.92 V. The switch
current at the end depends on where the run stops in the cycle described
below (8e-6 nA to 1,275 nA over the samples), so it says nothing about the
switch being off.

Two faults of the design cause this, both found on the schematic by hand
with ngspice on copies of the deck:

- The core's loop is unstable at tt, 25 C. Started from the operating
  point, a 10 mV step of vin starts a ringing near 50 kHz that grows until
  the core drops to the zero-current state, with Gear and with the
  trapezoidal rule. With Cc1 at 3 tiles in place of 2 the ringing still
  grows, at 4 it about holds and at 8 it dies out in about 60 us. The sizer
  makes no loop analysis of the OTA.
- The start-up releases into the zero-current state. Ms pulls pcas to 0 V,
  every mirror conducts fully and vbg overshoots to 2.6 V, while o1 stays
  near 0 V because only the OTA charges Cc1 and its tail comes from pgate.
  When Mdet pulls x down, Mn is off, pcas and pgate rise to vin, the OTA
  loses its tail current and the core stops. The stack charges x again in
  about 90 us and the cycle repeats.

With Cc1 at 8 tiles (a study copy, not committed) the 1 ms ramp starts at
tt with settle_us 0 and Ms carries 7.7e-6 nA at the end, so the switch is
fully off, but the 10 us ramp still cycles. The rows stay open in
``signoff/pending`` with ``weak:bandgap_loop_stability`` and
``weak:bandgap_startup_release``.

Device stress
~~~~~~~~~~~~~

``bin/kilda stress-check --block bandgap`` holds the startup runs as it
holds the op runs. The rows carry the block's name
(``stress:bandgap:startup:POINT``) because the LDO has a startup bench of
its own. Only ff_cold goes over 3.3 V, while the core sits in the
zero-current state with vin at 3.6 V and vbg, vref and xi at 0 V:

.. list-table::
   :header-rows: 1

   * - devices
     - largest figure at ff_cold
   * - the 16 stack devices
     - |VGB| 3.60 V
   * - pw0 to pw4
     - |VGD| 3.30 V to 3.60 V
   * - pw0 to pw3
     - |VGS| 3.30 V to 3.53 V
   * - m2r and m2x
     - |VGB| 3.60 V and 3.48 V
   * - pw15
     - |VDS| 3.39 V on the fast ramp

The per-device figures were read by hand from raw files of the ff_cold runs
kept aside. Every tt run and sample stays within 3.30 V (3.298 V at most),
and every npn13G2 within its limits (|VCE| 0.75 V at most). A core that
starts would hold these voltages for the ramp only.

Planted fault
~~~~~~~~~~~~~

``tests/faults/startup_removed.patch`` leaves the stack, Mdet, Ms and the
kick cmim out of the netlist generator, and ``make bandgap-cells`` types
the schematic without them. On that schematic vref stays at 0.0000 V at tt
on both ramps and the bench prints no settle_us, so the bench sees the
fault by its measurement. The committed schematic fails the startup row
already, so signoff's faults check can't see the row go from pass to fail.
The fault is listed as ``fault:startup_removed`` and has no ``[[fault]]``
entry until the design starts.

Time
~~~~

The startup bench runs 10 corner points and 40 samples. In the sign-off
run above each took 3.3 s (ss_hot, 10 us) to 9.8 s (ff_cold, 1 ms), two at
a time, and ``minutes = 1`` is the hang guard (ff_cold with the 1 ms ramp
took 10.3 s when run by hand). ``make bandgap-signoff`` took 5 min 28 s on
two cores (``taskset -c 2,3``, views already built), of which signoff's
spec check took 322 s. Before this bench it took about 2 minutes.
