# REFERENCE
set ref(vref) 0.6
set ref(ibias) 2e-6            ;# drawn out of the ibias pin

# PASS DEVICE
set pass(w_um) 200             ;# one finger of layout/leaf/pass_finger.mag
set pass(l_um) 0.5             ;# rated length, doc/pass_sizing.rst
set pass(margin) 1.2           ;# sized for the largest load plus 20 %
set pass(overdrive) 0.15       ;# at ss_hot
set pass(overdrive_tt) {0.10 0.15}
set pass(vth_ss) 0.637         ;# model VTH at 85 C, doc/pass/sweep_ss.sp
set pass(vth_tt) 0.630         ;# model VTH at 25 C, doc/pass/check_tt.sp

# BIAS MIRRORS
# One unit carries 1 uA at the gm/ID below at tt. Every mirror is built of
# whole units so that the ratios survive layout.
set bias(unit) 1e-6
set bias(l_um) 2.0
set bias(gm_id) 10
set bias(cascode_l_um) 4.0     ;# diodes that set ncas and pcas
set bias(headroom) 0.3         ;# VDS left on the sinks and the top mirror

# ERROR AMPLIFIER
set amp(input_l_um) 2.0
set amp(input_unit_w_um) 10    ;# one unit of layout/leaf/input_unit.mag
set amp(input_gm_id) 18
set amp(tail_floor) 8          ;# units
set amp(fold) 1                ;# units per side above the input current
set amp(cascode_l_um) 1.0
set amp(cascode_gm_id) 15
set amp(wiring) 0              ;# routing to vss on the amplifier output; none on the schematic

# GATE BUFFER
set buffer(l_um) 0.5
set buffer(gm_id) 16           ;# at 10 mA and tt
set buffer(floor) 8            ;# units
set buffer(ratio) 4            ;# buffer pole over the unity-gain frequency, doc/reference_vin.rst

# ADAPTIVE BIAS
set adapt(ratio) 800           ;# pass to sense device
set adapt(units) 16            ;# units of the sense diode and of the pa diode
# The amplifier takes no adaptive copy: at 50 mA a copy of 2 units into the
# tail and 1 into each sink swung the fold branches, which carry 1 unit, and
# the loadstep bench oscillated after the 1 mA to 50 mA step (issue 7).
set adapt(tail) 0              ;# tail copy in those units, even
set adapt(filter_hz) 500e3     ;# low-pass ahead of the adaptive pull-ups
set adapt(filter_tiles) 4

# COMPENSATION
set comp(amid_beta) 16         ;# beta gm_EA R_z at tt, 1 mA
# At 1 mA with 4.7 uF the loop crosses just above the zero, whose lead is most
# of the phase margin there. The crossover falls by a fifth from 25 C to 85 C
# and the zero does not, so it is placed for a typical chip at 85 C. A lower
# zero keeps the pass gate high for longer while vin ramps, and at 5.3 kHz it
# put the pa sink over its rating at ff_cold.
set comp(zero_hz) 6.5e3
set comp(return) vin           ;# vin or vout, from doc/lag_return.rst
set comp(rz_body) vin          ;# R_z over an n-well on vin, doc/reference_vin.rst
set comp(cmim_um) 20           ;# side of one square cap_cmim tile

# FEED-FORWARD
set ff(node) gate              ;# gate or amplifier
set ff(c) 2e-12

# DIVIDER
set divider(current) 5e-6
set divider(w_um) 0.5          ;# rppd unit, drawn with bar 0
set divider(l_um) 20
set divider(dummies) 2         ;# one at each end of the string

# START-UP CLAMP
# The keeper's gates sit one NMOS diode above vout, fed from vin through a
# stack of PMOS diodes, so that no gate sees all of vin while vout is at 0 V.
set clamp(keeper_stack) 6      ;# series PMOS from vin to the pass gate
set clamp(keeper_w_um) 0.3
set clamp(keeper_l_um) 4.0
set clamp(keeper_bias_stack) 3
set clamp(switch_l_um) 0.6
# A PMOS cascode under the follower, its gate two PMOS diodes below vin,
# holds the follower's drain on vin for ripple and takes vin off the
# follower while it is off. One bias unit sinks the diodes' current.
set clamp(cascode_l_um) 0.5
set clamp(cascode_gm_id) 12    ;# at the 50 mA follower current, tt
set clamp(cascode_bias_stack) 2
set clamp(cascode_bias_w_um) 2.0
set clamp(cascode_bias_l_um) 4.0
# The cascode's gate is held on vin by cmim tiles: left to the diodes alone
# (about 90 kOhm) it followed the cascode's source, and the follower's drain
# peaked the amplifier output near 2 MHz (PM 12 degrees at ff_cold, 50 mA).
set clamp(cascode_bypass_tiles) 4
# The cascode stops the pass gate near 2.7 V while vout charges, and the
# amplifier output then winds down by about 1.9 V (start-up overshoot 63 mV
# at ff_cold, 1 mA, 4.7 uF). A PMOS diode from the follower's drain to the
# amplifier output, its body on vin, holds the wind-up to about 1 V and is
# off in regulation.
set clamp(windup_w_um) 2.0
set clamp(windup_l_um) 1.0

# OUTPUT CAPACITOR
set cout(esr) 0.01
set cout(esl) 0.5e-9
