namespace eval kilda::network {
    variable pi 3.14159265358979
    # every value a network needs, in SI units
    variable names {
        gm_pass gds_pass cgs_pass cgd_pass
        g_buf g_bias
        gm_ea r_ea c_a
        r_z c_c lag_return
        c_ff ff_node
        r_top r_bottom
        c_out r_esr l_esl r_load
    }
    # optional, with the value they take when left out
    variable defaults {
        g_a_vss 0.0 c_a_vss 0.0
        g_adapt 0.0 g_adapt_ds 0.0 tau_adapt 0.0
        c_buf_in 0.0 g_buf_ds 0.0 buffer_drain vss
        c_rz_body 0.0 rz_body_return vss
        c_fb 0.0
    }
    variable optional [dict keys $defaults]
}

# COMPLEX ARITHMETIC
proc kilda::network::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc kilda::network::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc kilda::network::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc kilda::network::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "network: division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc kilda::network::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc kilda::network::cphase {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / $kilda::network::pi} }

# PARAMETERS
proc kilda::network::check {params} {
    variable names
    variable optional
    if {[llength $params] % 2} { error "network: parameters must be name-value pairs" }
    foreach name [concat $names $optional] {
        if {![dict exists $params $name]} {
            if {$name in $optional} { continue }
            error "network: parameter $name is missing"
        }
        set value [dict get $params $name]
        switch -- $name {
            lag_return {
                if {$value ni {vout vin}} { error "network: lag_return must be vout or vin, not '$value'" }
            }
            rz_body_return - buffer_drain {
                if {$value ni {vss vin}} { error "network: $name must be vss or vin, not '$value'" }
            }
            ff_node {
                if {$value ni {gate amplifier}} { error "network: ff_node must be gate or amplifier, not '$value'" }
            }
            default {
                if {![string is double -strict $value]} { error "network: $name must be a number, not '$value'" }
                if {$value < 0} { error "network: $name must not be negative, not $value" }
            }
        }
    }
    foreach name {r_ea r_top r_bottom r_load c_out gm_pass g_buf} {
        if {[dict get $params $name] <= 0} { error "network: $name must be above zero" }
    }
}

# NODAL SOLUTION
# Unknown nodes: a (amplifier output), g (pass gate), out, fb (divider tap),
# and with a lag-lead rz (middle of R_z) and lag (between R_z and C_c). R_z
# is two halves, its body capacitance a quarter at each end and half in the
# middle. vin is a driven node. The amplifier's transconductance is
# controlled either by fb (closed loop) or by a separate test voltage (loop
# broken at its input, which draws no current, so the break is exact).
proc kilda::network::solve {params freq vin_ac test_ac closed} {
    variable pi
    variable defaults
    set w [expr {2.0 * $pi * $freq}]
    set params [dict merge $defaults $params]
    dict with params {}

    set nodes {a g out fb}
    if {$c_c > 0} { lappend nodes rz lag }
    set n [llength $nodes]
    set index {}
    foreach node $nodes { dict set index $node [llength [dict keys $index]] }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} { set y($i,$j) {0.0 0.0} }
        set rhs($i) {0.0 0.0}
    }
    set vin [list $vin_ac 0.0]

    # admittance between two nodes; "in" is vin and "0" is ground
    set stamp {{n1 n2 admittance} {
        upvar y y rhs rhs index index vin vin
        foreach {node other} [list $n1 $n2 $n2 $n1] {
            if {![dict exists $index $node]} { continue }
            set i [dict get $index $node]
            set y($i,$i) [kilda::network::cadd $y($i,$i) $admittance]
            if {[dict exists $index $other]} {
                set j [dict get $index $other]
                set y($i,$j) [kilda::network::csub $y($i,$j) $admittance]
            } elseif {$other eq "in"} {
                set rhs($i) [kilda::network::cadd $rhs($i) [kilda::network::cmul $admittance $vin]]
            }
        }
    }}
    # current gm (v(plus) - v(minus)) into node, either input may be vin or ground
    set source {{node gm plus minus} {
        upvar y y rhs rhs index index vin vin
        set i [dict get $index $node]
        foreach {control sign} [list $plus 1.0 $minus -1.0] {
            set value [expr {$sign * $gm}]
            if {[dict exists $index $control]} {
                set j [dict get $index $control]
                set y($i,$j) [kilda::network::csub $y($i,$j) [list $value 0.0]]
            } elseif {$control eq "in"} {
                set rhs($i) [kilda::network::cadd $rhs($i) [kilda::network::cmul [list $value 0.0] $vin]]
            }
        }
    }}
    set jw [list 0.0 $w]
    set cap {{c} { upvar jw jw; kilda::network::cmul $jw [list $c 0.0] }}
    set real {{g} { list $g 0.0 }}

    # amplifier output: r_ea and c_a to vin, the NMOS half and c_a_vss to vss
    apply $stamp a in [apply $real [expr {1.0 / $r_ea}]]
    apply $stamp a in [apply $cap $c_a]
    apply $stamp a 0 [apply $real $g_a_vss]
    apply $stamp a 0 [apply $cap $c_a_vss]

    # lag-lead: R_z with its body, then C_c to vout or to vin
    if {$c_c > 0} {
        set body [expr {$rz_body_return eq "vin" ? "in" : "0"}]
        apply $stamp a rz [apply $real [expr {2.0 / $r_z}]]
        apply $stamp rz lag [apply $real [expr {2.0 / $r_z}]]
        apply $stamp a $body [apply $cap [expr {$c_rz_body / 4.0}]]
        apply $stamp rz $body [apply $cap [expr {$c_rz_body / 2.0}]]
        apply $stamp lag $body [apply $cap [expr {$c_rz_body / 4.0}]]
        apply $stamp lag [expr {$lag_return eq "vout" ? "out" : "in"}] [apply $cap $c_c]
    }

    # feed-forward capacitor from vin
    apply $stamp [expr {$ff_node eq "gate" ? "g" : "a"}] in [apply $cap $c_ff]

    # source follower: g_buf (va - vg) into g, its output conductance from g
    # to its drain, and its gate-source and gate-body capacitance between a
    # and g (the body sits on the source)
    apply $source g $g_buf a g
    apply $stamp g [expr {$buffer_drain eq "vin" ? "in" : "0"}] [apply $real $g_buf_ds]
    apply $stamp a g [apply $cap $c_buf_in]
    apply $stamp g in [apply $real $g_bias]
    # Adaptive pull-up behind its low-pass: the sense device's gm on vin
    # less the gate, g_adapt / (1 + jw tau) from vin, and its output
    # conductance on vin alone, a current g_adapt_ds vin / (1 + jw tau).
    set filter [list 1.0 [expr {$w * $tau_adapt}]]
    if {$g_adapt > 0} {
        apply $stamp g in [cdiv [list $g_adapt 0.0] $filter]
    }
    if {$g_adapt_ds > 0} {
        set i [dict get $index g]
        set rhs($i) [cadd $rhs($i) [cmul [cdiv [list $g_adapt_ds 0.0] $filter] $vin]]
    }

    # pass device: gm_pass (vin - vg) into out
    apply $stamp g in [apply $cap $cgs_pass]
    apply $stamp g out [apply $cap $cgd_pass]
    apply $stamp out in [apply $real $gds_pass]
    apply $source out $gm_pass in g

    # output capacitor with ESR and ESL, load, divider and the input gate on fb
    set branch [cadd [list $r_esr [expr {$w * $l_esl}]] [cdiv {1.0 0.0} [apply $cap $c_out]]]
    apply $stamp out 0 [cdiv {1.0 0.0} $branch]
    apply $stamp out 0 [apply $real [expr {1.0 / $r_load}]]
    apply $stamp out fb [apply $real [expr {1.0 / $r_top}]]
    apply $stamp fb 0 [apply $real [expr {1.0 / $r_bottom}]]
    apply $stamp fb 0 [apply $cap $c_fb]

    # amplifier transconductance, gm_ea times its input, into a
    set i [dict get $index a]
    if {$closed} {
        set f [dict get $index fb]
        set y($i,$f) [csub $y($i,$f) [list $gm_ea 0.0]]
    } else {
        set rhs($i) [cadd $rhs($i) [list [expr {$gm_ea * $test_ac}] 0.0]]
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            if {[cabs $y($r,$k)] > [cabs $y($pivot,$k)]} { set pivot $r }
        }
        if {[cabs $y($pivot,$k)] == 0} { error "network: singular at $freq Hz" }
        if {$pivot != $k} {
            for {set c 0} {$c < $n} {incr c} {
                set t $y($k,$c); set y($k,$c) $y($pivot,$c); set y($pivot,$c) $t
            }
            set t $rhs($k); set rhs($k) $rhs($pivot); set rhs($pivot) $t
        }
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set factor [cdiv $y($r,$k) $y($k,$k)]
            for {set c $k} {$c < $n} {incr c} {
                set y($r,$c) [csub $y($r,$c) [cmul $factor $y($k,$c)]]
            }
            set rhs($r) [csub $rhs($r) [cmul $factor $rhs($k)]]
        }
    }
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum $rhs($k)
        for {set c [expr {$k + 1}]} {$c < $n} {incr c} {
            set sum [csub $sum [cmul $y($k,$c) $v($c)]]
        }
        set v($k) [cdiv $sum $y($k,$k)]
    }
    set result {}
    dict for {node i} $index { dict set result $node $v($i) }
    return $result
}

# FIGURES AT ONE FREQUENCY
# T is the return ratio at the amplifier input, so it is positive at low
# frequency. k is the gate's share of the vin ripple with the loop broken.
proc kilda::network::at {params freq} {
    check $params
    if {![string is double -strict $freq] || $freq <= 0} { error "network: frequency must be above zero, not '$freq'" }
    set broken [solve $params $freq 0.0 1.0 0]
    set loop [cmul {-1.0 0.0} [dict get $broken fb]]
    set quiet [solve $params $freq 1.0 0.0 0]
    set closed [solve $params $freq 1.0 0.0 1]
    set ripple [cabs [dict get $closed out]]
    return [dict create t $loop t_db [expr {20.0 * log10([cabs $loop])}] t_deg [cphase $loop] \
        k [cabs [dict get $quiet g]] psrr_db [expr {-20.0 * log10($ripple)}]]
}

# return ratio alone, for the sweeps
proc kilda::network::loop_at {params freq} {
    set loop [cmul {-1.0 0.0} [dict get [solve $params $freq 0.0 1.0 0] fb]]
    return [dict create t_db [expr {20.0 * log10([cabs $loop])}] t_deg [cphase $loop]]
}

# WHOLE-LOOP FIGURES
# The sweep runs from 1 Hz to 1 GHz at 40 points a decade. The phase is
# unwrapped along the sweep, the unity-gain frequency is the first crossing of
# |T| = 1, refined by bisection, and PM is 180 degrees plus the phase there.
proc kilda::network::figures {params} {
    check $params
    set points {}
    set phase_offset 0.0
    set last_phase {}
    for {set i 0} {$i <= 360} {incr i} {
        set freq [expr {pow(10.0, $i / 40.0)}]
        set point [loop_at $params $freq]
        set phase [dict get $point t_deg]
        if {$last_phase ne ""} {
            while {$phase + $phase_offset - $last_phase > 180.0} { set phase_offset [expr {$phase_offset - 360.0}] }
            while {$phase + $phase_offset - $last_phase < -180.0} { set phase_offset [expr {$phase_offset + 360.0}] }
        }
        set last_phase [expr {$phase + $phase_offset}]
        lappend points [list $freq [dict get $point t_db] $last_phase]
    }
    set gain_db [lindex $points 0 1]
    set ugf {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f1 g1 p1
        lassign [lindex $points $i] f2 g2 p2
        if {$g1 >= 0 && $g2 < 0} {
            set low $f1
            set high $f2
            for {set step 0} {$step < 40} {incr step} {
                set middle [expr {sqrt($low * $high)}]
                if {[dict get [loop_at $params $middle] t_db] >= 0} { set low $middle } else { set high $middle }
            }
            set ugf [expr {sqrt($low * $high)}]
            set raw [dict get [loop_at $params $ugf] t_deg]
            set unwrapped [expr {$raw + 360.0 * round(($p1 - $raw) / 360.0)}]
            set pm [expr {180.0 + $unwrapped}]
            break
        }
    }
    if {$ugf eq ""} { error "network: |T| never falls through 1 between 1 Hz and 1 GHz" }
    if {$gain_db < 0} { error "network: the loop gain is below 1 at 1 Hz" }
    set low [at $params 1e4]
    set high [at $params 1e6]
    return [dict create gain_db $gain_db ugf_hz $ugf pm_deg $pm \
        psrr10k_db [dict get $low psrr_db] psrr1m_db [dict get $high psrr_db] \
        t10k_db [dict get $low t_db] k10k [dict get $low k] k1m [dict get $high k]]
}
