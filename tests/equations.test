package require tcltest
namespace import ::tcltest::*
source [file join [pwd] kilda equations.tcl]
namespace import kilda::equations::*

proc agree {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# POLES
# 1 mA into 1 uF with gm_pass = 50 mS puts the output pole near 8 kHz (Designing
# one LDO for high gain, high bandwidth and high PSRR, section 3.1). R_out at
# 1 mA is 1.2 kOhm, which must play no part.
test pole-output-worked-case {50 mS and 1 uF give about 8 kHz} -body {
    agree [kilda::equations::output_pole gm_pass 0.05 c_out 1e-6 r_out 1200] 8000 0.01
} -result 1

test pole-output-just-past {2 % more gm is outside the 1 % window} -body {
    agree [kilda::equations::output_pole gm_pass 0.051 c_out 1e-6 r_out 1200] 8000 0.01
} -result 0

test pole-output-heavy-load {50 mA: 0.45 S and 1 uF put the pole near 72 kHz} -body {
    agree [kilda::equations::output_pole gm_pass 0.45 c_out 1e-6 r_out 24] 71620 0.01
} -result 1

# 10 Ohm with 1 uF gives about 16 kHz (Chapter 4: Error amplifier design
# fundamentals and LDO loop requirements, section 3)
test pole-rc-worked-case {10 Ohm and 1 uF give about 16 kHz} -body {
    agree [kilda::equations::rc_pole r 10 c 1e-6] 16000 0.01
} -result 1

test pole-rc-just-past {10.2 Ohm is outside the 1 % window} -body {
    agree [kilda::equations::rc_pole r 10.2 c 1e-6] 16000 0.01
} -result 0

test pole-ratio-two {a pole at exactly twice the unity-gain frequency passes} -body {
    kilda::equations::pole_ratio pole_hz 2e6 ugf_hz 1e6
} -result 2.0

test pole-ratio-just-below-two {a pole at 1.99 times the unity-gain frequency is an error} -body {
    kilda::equations::pole_ratio pole_hz 1.99e6 ugf_hz 1e6
} -returnCodes error -result "pole_ratio: pole at 1.99e+06 Hz is 1.990 times the unity-gain frequency, below 2.0"

test pole-ratio-own-least {the plan's wider rule of 3 can be asked for} -body {
    kilda::equations::pole_ratio pole_hz 2.5e6 ugf_hz 1e6 least 3
} -returnCodes error -match glob -result "*below 3.0"

# LOOP GAIN
# 60 + 20 - 6 dB give 74 dB and about 0.02 % error (Chapter 4, section 1)
test gain-worked-case {60 + 20 - 6 dB} -body {
    kilda::equations::loop_gain_db a_ea_db 60 pass_db 20 beta_db -6
} -result 74.0

test gain-error-worked-case {74 dB leaves about 0.02 % of static error} -body {
    agree [kilda::equations::static_error loop_gain_db 74] 0.0002 0.01
} -result 1

test gain-error-just-past {73.8 dB is outside the 1 % window} -body {
    agree [kilda::equations::static_error loop_gain_db 73.8] 0.0002 0.01
} -result 0

test gain-product {A_EA gm R_out beta} -body {
    kilda::equations::loop_gain a_ea 1000 gm_pass 0.1 r_out 10 beta 0.5
} -result 500.0

# SLEW
# 5 pF swung 1 V in 1 us needs 5 uA (Chapter 4, section 4)
test slew-worked-case {5 pF, 1 V, 1 us} -body {
    agree [kilda::equations::slew_current c_c 5e-12 swing 1 time 1e-6] 5e-6 0.01
} -result 1

test slew-just-past {5.1 pF is outside the 1 % window} -body {
    agree [kilda::equations::slew_current c_c 5.1e-12 swing 1 time 1e-6] 5e-6 0.01
} -result 0

test slew-rate {5 uA into 5 pF is 1 V/us} -body {
    agree [kilda::equations::slew_rate i_tail 5e-6 c_c 5e-12] 1e6 1e-9
} -result 1

# SUPPLY REJECTION
test feedforward-split {3 pF against 77 pF} -body {
    format %.4f [kilda::equations::feedforward_k c_ff 3e-12 c_gg 77e-12]
} -result 0.0375

# k = 0.97, gds = 30 mS, 9 Ohm and 50 dB give 58.2 dB, short of 60 dB
test psrr-review-case {the plan's own budget does not close} -body {
    set rejection [kilda::equations::psrr_db gm_pass 0.45 k 0.97 gds_pass 0.03 z_out 9 loop_gain_db 50]
    list [format %.1f $rejection] [expr {$rejection < 60}]
} -result {58.2 1}

test psrr-just-past {0.2 dB of difference is outside a 0.1 dB window} -body {
    set rejection [kilda::equations::psrr_db gm_pass 0.45 k 0.97 gds_pass 0.03 z_out 9 loop_gain_db 50.2]
    expr {abs($rejection - 58.2) <= 0.1}
} -result 0

test psrr-share-pass {the pass device at 0.45 um takes 0.0049 of the 0.033 share} -body {
    set share [kilda::equations::psrr_share k 0.972 gds_pass [expr {1.0 / 204.5}] gm_pass 1.0]
    list [format %.4f $share] [expr {$share < 0.033}]
} -result {0.0329 1}

test psrr-share-just-past {k of 0.971 leaves the share above 0.033} -body {
    expr {[kilda::equations::psrr_share k 0.971 gds_pass [expr {1.0 / 204.5}] gm_pass 1.0] < 0.033}
} -result 0

# LOAD STEP
# 49 mA into 1 uF, 1 MHz of loop bandwidth, 77 pF of gate moved 0.23 V by
# 300 uA: 159 ns of delay and 59 ns of slew give 10.7 mV
test undershoot-hand-case {delay and slew set the droop} -body {
    set droop [kilda::equations::undershoot step 0.049 c_out 1e-6 ugf_hz 1e6 c_gate 77e-12 gate_swing 0.23 i_slew 300e-6]
    agree $droop 10.7e-3 0.01
} -result 1

test undershoot-just-past {half the slew current is outside the 1 % window} -body {
    set droop [kilda::equations::undershoot step 0.049 c_out 1e-6 ugf_hz 1e6 c_gate 77e-12 gate_swing 0.23 i_slew 150e-6]
    agree $droop 10.7e-3 0.01
} -result 0

# REFUSED ARGUMENTS
foreach {name call message} {
    output-pole-missing {output_pole gm_pass 0.05} "output_pole needs c_out"
    output-pole-garbled {output_pole gm_pass 5O.0m c_out 1e-6} "output_pole: gm_pass must be a number, not '5O.0m'"
    output-pole-zero-cap {output_pole gm_pass 0.05 c_out 0} "output_pole: c_out must be above zero, not 0.0"
    rc-pole-missing {rc_pole r 10} "rc_pole needs c"
    rc-pole-garbled {rc_pole r ten c 1e-6} "rc_pole: r must be a number, not 'ten'"
    gain-missing {loop_gain_db a_ea_db 60 pass_db 20} "loop_gain_db needs beta_db"
    gain-garbled {loop_gain a_ea 1000 gm_pass 0.1 r_out 10 beta {}} "loop_gain: beta must be a number, not ''"
    gain-odd {loop_gain a_ea} "loop_gain: arguments must be name-value pairs, got 'a_ea'"
    error-missing {static_error} "static_error needs loop_gain_db"
    slew-missing {slew_current c_c 5e-12 swing 1} "slew_current needs time"
    slew-garbled {slew_rate i_tail 5u c_c 5e-12} "slew_rate: i_tail must be a number, not '5u'"
    ratio-missing {pole_ratio pole_hz 2e6} "pole_ratio needs ugf_hz"
    ratio-garbled {pole_ratio pole_hz 2e6 ugf_hz x} "pole_ratio: ugf_hz must be a number, not 'x'"
    feedforward-missing {feedforward_k c_ff 3e-12} "feedforward_k needs c_gg"
    psrr-missing {psrr_db gm_pass 0.45 k 0.97 gds_pass 0.03 z_out 9} "psrr_db needs loop_gain_db"
    psrr-garbled {psrr_db gm_pass 0.45 k high gds_pass 0.03 z_out 9 loop_gain_db 50} "psrr_db: k must be a number, not 'high'"
    share-missing {psrr_share k 0.97 gds_pass 0.03} "psrr_share needs gm_pass"
    undershoot-missing {undershoot step 0.049 c_out 1e-6 ugf_hz 1e6 c_gate 77e-12 gate_swing 0.23} "undershoot needs i_slew"
    undershoot-garbled {undershoot step 49mA c_out 1e-6 ugf_hz 1e6 c_gate 77e-12 gate_swing 0.23 i_slew 3e-4} "undershoot: step must be a number, not '49mA'"
} {
    test refuse-$name "refuses: $call" -body [concat [list kilda::equations::[lindex $call 0]] [lrange $call 1 end]] \
        -returnCodes error -result $message
}

cleanupTests
