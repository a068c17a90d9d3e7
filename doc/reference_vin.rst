Amplifier output and follower drain referenced to vin
=====================================================

With the lag-lead returned to vin (``doc/lag_return.rst``), the amplifier
output is tied to vin through R_z and C_C, and the follower copies it onto the
pass gate. Every capacitance or conductance from that path to vss lets part of
the vin ripple fall off before it reaches the gate, and the loop has to make
up the difference. A simulation of the schematic at tt, 50 mA and 1 uF found
the rejection at 1 MHz set by about 66 fF from the amplifier output to vss
(the follower's Cgd to its grounded drain, the n-cascode's Cgd and the body of
R_z) against R_z's conductance to vin (design review, second round).

We now build the design so that those elements sit on nodes that follow vin:

- R_z is drawn over an n-well tied to vin. Its rppd units carry vin on their
  substrate terminal (``comp(rz_body) vin``), and Magic's extraction takes the
  terminal from the well under the body.
- The follower's drain sits on the source of a PMOS cascode whose gate is two
  PMOS diodes below vin, fed by one bias unit. The follower's Cgd and its
  output conductance then see a node that follows vin. The cascode's gate is
  held on vin by four cmim tiles (2.4 pF). Left to the diodes alone (about
  90 kOhm) it followed the cascode's source, and the amplifier output peaked
  near 2 MHz. On the sizing with the buffer pole at three times the
  unity-gain frequency, the loop deck at ff_cold, 50 mA, 1 uF gave a PM of
  11.9 degrees without the tiles, 43.2 degrees with 0.6 pF and 46.3 degrees
  with 2.4 pF (copies of the run deck, run by hand).
- The cascode also takes vin off the follower while the follower is off at
  start-up (``doc/transient.rst``).

The n-cascode's Cgd (about 1 fF) stays on vss.

Network model
-------------

The sizer's report (``doc/sizer_report.txt``) evaluates the sized design and
four changes to its network, worst over the three corners, the three loads
and both C_out:

.. list-table:: network model, ``make sizes``
   :header-rows: 1

   * - change
     - rejection at 10 kHz (dB)
     - rejection at 1 MHz (dB)
     - PM (deg)
   * - as sized
     - 68.25
     - 49.59
     - 49.46
   * - R_z body on vss
     - 65.85
     - 40.63
     - 49.46
   * - follower drain on vss
     - 61.12
     - 49.49
     - 49.46
   * - both on vss
     - 60.16
     - 39.80
     - 49.46
   * - 150 fF more from the amplifier output to vin
     - 68.25
     - 49.97
     - 49.17
   * - 600 fF more from the amplifier output to vin
     - 68.22
     - 48.75
     - 46.64
   * - 20 fF more from the amplifier output to vss
     - 67.67
     - 45.21
     - 49.42
   * - 50 fF more from the amplifier output to vss
     - 66.75
     - 38.91
     - 49.37

A capacitance added on purpose from the amplifier output to vin does not help.
It gains 0.4 dB at 150 fF, loses rejection beyond 300 fF and costs phase
margin, because it adds to C_a and lowers the R_z·C_a pole. It is not built.

A follower with less Cgd was weighed with the same model. The follower's width
comes from gm/ID = 16 at 10 mA. A narrower follower at gm/ID = 12 (a sizing of
``design/ldo.choices.tcl`` with that one change, run by hand before the
cascode existed) missed the rejection row at 10 kHz (59.86 dB at ss_hot,
50 mA, 4.7 uF), because the larger overdrive costs the follower's headroom
over its drain. With the drain on the cascode the follower's Cgd no longer
matters for the rejection, so the width stays at gm/ID = 16.

Each 20 fF of routing from the amplifier output to vss costs about 4 dB at
1 MHz. The layout must therefore keep the amplifier output's route over the
n-well on vin or shielded by vin metal. ``amp(wiring)`` in the choices holds
that allowance and is 0 until the layout exists.

Schematic
---------

``make reference-study`` runs the psrr bench at ss_hot with 1 uF on copies of
``cells/ldo.spice``: as sized, with the R_z body on vss, with the follower's
drain on its switch (the cascode removed), and with both. ss_hot with 1 uF
holds the worst rejection of the sized design at both frequencies.

.. list-table:: psrr bench, ss_hot, 1 uF, ``make reference-study``
   :header-rows: 1

   * - change
     - 10 kHz at 1 mA (dB)
     - 1 MHz at 10 mA (dB)
     - 1 MHz at 50 mA (dB)
   * - as sized
     - 74.47
     - 49.31
     - 53.95
   * - R_z body on vss
     - 69.28
     - 42.78
     - 40.09
   * - follower drain on vss
     - 66.06
     - 42.24
     - 38.67
   * - both on vss
     - 63.69
     - 38.25
     - 33.88

Both changes help on the schematic, and they add up. Together they gain
10.8 dB at 10 kHz and 11 dB to 20 dB at 1 MHz. For the R_z body the model
gives the sign and, within a few dB, the size. For the follower's drain it gives the 10 kHz gain but not the 1 MHz
gain, because in the model the drain moves to vss with the follower's bias
unchanged, while the schematic without the cascode also has the follower's
full VDS and a different Cgd. The row with both on vss is close to the design
before this change, whose worst rejection on the schematic was 63.3 dB at
10 kHz and 36.0 dB at 1 MHz (``signoff run`` of commit c00e302).

Over every corner, load and C_out, ``make sweep`` gives a worst rejection of
74.47 dB at 10 kHz (ss_hot, 1 mA, 1 uF) and 49.31 dB at 1 MHz (ss_hot, 10 mA,
1 uF) for the design as sized (``doc/sweep_schematic.txt``).

The model still gives 4 dB to 16 dB less rejection at 10 kHz than the
schematic (the 18 points of ``doc/sweep_schematic.txt`` against the
predictions in ``design/ldo.sizes.tcl``). At tt, 50 mA, 1 uF and 10 kHz the
gate's ripple agrees within 5 % and the amplifier output's departure from vin
within a factor of 1.4, but the model reaches them with six times the ripple
on vout (an AC run of the psrr deck printing the node voltages, and
``kilda::network::solve`` at the same point). The model lumps the folded
cascode's output into one conductance to vin and one to vss and leaves out the
common-mode paths of the tail, the input pair and the sinks. The sizer's
figure at 10 kHz is therefore a lower bound, and ``make compare`` does not
hold it.
