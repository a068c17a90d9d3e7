namespace eval kilda::equations {
    variable pi 3.14159265358979
}

# ARGUMENTS
# Every formula takes its values as name-value pairs, so an operating point
# dictionary can be handed over whole. A missing or non-numeric value is an
# error naming the formula and the value.
proc kilda::equations::values {formula pairs names} {
    if {[llength $pairs] % 2} {
        error "$formula: arguments must be name-value pairs, got '$pairs'"
    }
    set result {}
    foreach name $names {
        if {![dict exists $pairs $name]} { error "$formula needs $name" }
        set value [dict get $pairs $name]
        if {![string is double -strict $value]} {
            error "$formula: $name must be a number, not '$value'"
        }
        lappend result [expr {double($value)}]
    }
    return $result
}

proc kilda::equations::positive {formula name value} {
    if {$value <= 0} { error "$formula: $name must be above zero, not $value" }
}

proc kilda::equations::db {ratio} { return [expr {20.0 * log10($ratio)}] }
proc kilda::equations::from_db {decibels} { return [expr {pow(10.0, $decibels / 20.0)}] }

# LOOP GAIN
# T = A_EA * gm_pass * R_out * beta (Chapter 4: Error amplifier design
# fundamentals and LDO loop requirements, section 1)
proc kilda::equations::loop_gain {args} {
    lassign [values loop_gain $args {a_ea gm_pass r_out beta}] a_ea gm r_out beta
    return [expr {$a_ea * $gm * $r_out * $beta}]
}

proc kilda::equations::loop_gain_db {args} {
    lassign [values loop_gain_db $args {a_ea_db pass_db beta_db}] a_ea pass beta
    return [expr {$a_ea + $pass + $beta}]
}

# relative static error of the regulated output, 1/(1 + T)
proc kilda::equations::static_error {args} {
    lassign [values static_error $args {loop_gain_db}] gain_db
    return [expr {1.0 / (1.0 + [from_db $gain_db])}]
}

# POLES
# Output pole with the node held at 1/gm_pass, gm/(2 pi C_out) (Designing one
# LDO for high gain, high bandwidth and high PSRR, section 3.1).
proc kilda::equations::output_pole {args} {
    variable pi
    lassign [values output_pole $args {gm_pass c_out}] gm c_out
    positive output_pole c_out $c_out
    set node_resistance [expr {1.0 / $gm}]
    return [expr {1.0 / (2.0 * $pi * $node_resistance * $c_out)}]
}

proc kilda::equations::rc_pole {args} {
    variable pi
    lassign [values rc_pole $args {r c}] r c
    positive rc_pole r $r
    positive rc_pole c $c
    return [expr {1.0 / (2.0 * $pi * $r * $c)}]
}

# A non-dominant pole must stay above ratio times the unity-gain frequency
# (Chapter 4, section 3). Returns the ratio found.
proc kilda::equations::pole_ratio {args} {
    set pairs $args
    if {![dict exists $pairs least]} { dict set pairs least 2.0 }
    lassign [values pole_ratio $pairs {pole_hz ugf_hz least}] pole ugf least
    positive pole_ratio ugf_hz $ugf
    set ratio [expr {$pole / $ugf}]
    if {$ratio < $least} {
        error "pole_ratio: pole at [format %.4g $pole] Hz is [format %.3f $ratio] times the unity-gain frequency, below $least"
    }
    return $ratio
}

# SLEW
# tail current to swing C_C by a voltage in a time (Chapter 4, section 4)
proc kilda::equations::slew_current {args} {
    lassign [values slew_current $args {c_c swing time}] c_c swing time
    positive slew_current time $time
    return [expr {$c_c * $swing / $time}]
}

proc kilda::equations::slew_rate {args} {
    lassign [values slew_rate $args {i_tail c_c}] i_tail c_c
    positive slew_rate c_c $c_c
    return [expr {$i_tail / $c_c}]
}

# SUPPLY REJECTION
# fraction of the vin ripple that Cff alone puts on the pass gate (Designing
# one LDO for high gain, high bandwidth and high PSRR, section 4.2)
proc kilda::equations::feedforward_k {args} {
    lassign [values feedforward_k $args {c_ff c_gg}] c_ff c_gg
    positive feedforward_k c_gg $c_gg
    return [expr {$c_ff / ($c_ff + $c_gg)}]
}

# PSRR = [gm (1 - k) + gds] |Z_out| / |1 + T|, as a positive rejection in dB.
# T is taken as real and positive here, which holds well below the
# unity-gain frequency.
proc kilda::equations::psrr_db {args} {
    lassign [values psrr_db $args {gm_pass k gds_pass z_out loop_gain_db}] gm k gds z_out gain_db
    set transfer [expr {($gm * (1.0 - $k) + $gds) * $z_out / (1.0 + [from_db $gain_db])}]
    positive psrr_db transfer $transfer
    return [expr {-[db $transfer]}]
}

# the share of the rejection bound, (1 - k) + gds/gm, that the plan holds
# below 0.04 at tt and 0.033 at ss_hot
proc kilda::equations::psrr_share {args} {
    lassign [values psrr_share $args {k gds_pass gm_pass}] k gds gm
    positive psrr_share gm_pass $gm
    return [expr {(1.0 - $k) + $gds / $gm}]
}

# LOAD STEP
# Undershoot from the loop's delay and the gate's slew, not from the light-load
# gm: the output capacitor alone carries the step until the gate has moved.
# Delay is 1/(2 pi UGF), slew time is C_gate dV_gate / I_slew.
proc kilda::equations::undershoot {args} {
    variable pi
    lassign [values undershoot $args {step c_out ugf_hz c_gate gate_swing i_slew}] \
        step c_out ugf c_gate swing i_slew
    positive undershoot c_out $c_out
    positive undershoot ugf_hz $ugf
    positive undershoot i_slew $i_slew
    set response [expr {1.0 / (2.0 * $pi * $ugf) + $c_gate * $swing / $i_slew}]
    return [expr {$step * $response / $c_out}]
}
