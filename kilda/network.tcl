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

# admittance of a capacitor as cmul gives it: j w times c
proc kilda::network::capacitor {w c} { list [expr {0.0 * $c - $w * 0.0}] [expr {0.0 * 0.0 + $w * $c}] }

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
    foreach node $nodes { dict set index $node [dict size $index] }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set yr($i,$j) 0.0
            set yi($i,$j) 0.0
        }
        set rr($i) 0.0
        set ri($i) 0.0
    }

    # The matrix is held as real and imaginary arrays and every complex
    # product is written out, in the order of cmul and cdiv, so the figures
    # match those of the list arithmetic to the last bit.
    # admittance g + jb between two nodes; "in" is vin and "0" is ground
    set stamp {{n1 n2 g b} {
        upvar yr yr yi yi rr rr ri ri index index vin_ac vr
        foreach {node other} [list $n1 $n2 $n2 $n1] {
            if {![dict exists $index $node]} { continue }
            set i [dict get $index $node]
            set yr($i,$i) [expr {$yr($i,$i) + $g}]
            set yi($i,$i) [expr {$yi($i,$i) + $b}]
            if {[dict exists $index $other]} {
                set j [dict get $index $other]
                set yr($i,$j) [expr {$yr($i,$j) - $g}]
                set yi($i,$j) [expr {$yi($i,$j) - $b}]
            } elseif {$other eq "in"} {
                set rr($i) [expr {$rr($i) + ($g * $vr - $b * 0.0)}]
                set ri($i) [expr {$ri($i) + ($g * 0.0 + $b * $vr)}]
            }
        }
    }}
    # current gm (v(plus) - v(minus)) into node, either input may be vin or ground
    set source {{node gm plus minus} {
        upvar yr yr yi yi rr rr ri ri index index vin_ac vr
        set i [dict get $index $node]
        foreach {control sign} [list $plus 1.0 $minus -1.0] {
            set value [expr {$sign * $gm}]
            if {[dict exists $index $control]} {
                set j [dict get $index $control]
                set yr($i,$j) [expr {$yr($i,$j) - $value}]
                set yi($i,$j) [expr {$yi($i,$j) - 0.0}]
            } elseif {$control eq "in"} {
                set rr($i) [expr {$rr($i) + ($value * $vr - 0.0 * 0.0)}]
                set ri($i) [expr {$ri($i) + ($value * 0.0 + 0.0 * $vr)}]
            }
        }
    }}

    # amplifier output: r_ea and c_a to vin, the NMOS half and c_a_vss to vss
    apply $stamp a in [expr {1.0 / $r_ea}] 0.0
    apply $stamp a in {*}[capacitor $w $c_a]
    apply $stamp a 0 $g_a_vss 0.0
    apply $stamp a 0 {*}[capacitor $w $c_a_vss]

    # lag-lead: R_z with its body, then C_c to vout or to vin
    if {$c_c > 0} {
        set body [expr {$rz_body_return eq "vin" ? "in" : "0"}]
        apply $stamp a rz [expr {2.0 / $r_z}] 0.0
        apply $stamp rz lag [expr {2.0 / $r_z}] 0.0
        apply $stamp a $body {*}[capacitor $w [expr {$c_rz_body / 4.0}]]
        apply $stamp rz $body {*}[capacitor $w [expr {$c_rz_body / 2.0}]]
        apply $stamp lag $body {*}[capacitor $w [expr {$c_rz_body / 4.0}]]
        apply $stamp lag [expr {$lag_return eq "vout" ? "out" : "in"}] {*}[capacitor $w $c_c]
    }

    # feed-forward capacitor from vin
    apply $stamp [expr {$ff_node eq "gate" ? "g" : "a"}] in {*}[capacitor $w $c_ff]

    # source follower: g_buf (va - vg) into g, its output conductance from g
    # to its drain, and its gate-source and gate-body capacitance between a
    # and g (the body sits on the source)
    apply $source g $g_buf a g
    apply $stamp g [expr {$buffer_drain eq "vin" ? "in" : "0"}] $g_buf_ds 0.0
    apply $stamp a g {*}[capacitor $w $c_buf_in]
    apply $stamp g in $g_bias 0.0
    # Adaptive pull-up behind its low-pass: the sense device's gm on vin
    # less the gate, g_adapt / (1 + jw tau) from vin, and its output
    # conductance on vin alone, a current g_adapt_ds vin / (1 + jw tau).
    set filter [list 1.0 [expr {$w * $tau_adapt}]]
    if {$g_adapt > 0} {
        apply $stamp g in {*}[cdiv [list $g_adapt 0.0] $filter]
    }
    if {$g_adapt_ds > 0} {
        set i [dict get $index g]
        lassign [cadd [list $rr($i) $ri($i)] [cmul [cdiv [list $g_adapt_ds 0.0] $filter] [list $vin_ac 0.0]]] rr($i) ri($i)
    }

    # pass device: gm_pass (vin - vg) into out
    apply $stamp g in {*}[capacitor $w $cgs_pass]
    apply $stamp g out {*}[capacitor $w $cgd_pass]
    apply $stamp out in $gds_pass 0.0
    apply $source out $gm_pass in g

    # output capacitor with ESR and ESL, load, divider and the input gate on fb
    set branch [cadd [list $r_esr [expr {$w * $l_esl}]] [cdiv {1.0 0.0} [cmul [list 0.0 $w] [list $c_out 0.0]]]]
    apply $stamp out 0 {*}[cdiv {1.0 0.0} $branch]
    apply $stamp out 0 [expr {1.0 / $r_load}] 0.0
    apply $stamp out fb [expr {1.0 / $r_top}] 0.0
    apply $stamp fb 0 [expr {1.0 / $r_bottom}] 0.0
    apply $stamp fb 0 {*}[capacitor $w $c_fb]

    # amplifier transconductance, gm_ea times its input, into a
    set i [dict get $index a]
    if {$closed} {
        set f [dict get $index fb]
        set yr($i,$f) [expr {$yr($i,$f) - $gm_ea}]
        set yi($i,$f) [expr {$yi($i,$f) - 0.0}]
    } else {
        set rr($i) [expr {$rr($i) + $gm_ea * $test_ac}]
        set ri($i) [expr {$ri($i) + 0.0}]
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            if {hypot($yr($r,$k), $yi($r,$k)) > hypot($yr($pivot,$k), $yi($pivot,$k))} { set pivot $r }
        }
        if {hypot($yr($pivot,$k), $yi($pivot,$k)) == 0} { error "network: singular at $freq Hz" }
        if {$pivot != $k} {
            for {set c 0} {$c < $n} {incr c} {
                set t $yr($k,$c); set yr($k,$c) $yr($pivot,$c); set yr($pivot,$c) $t
                set t $yi($k,$c); set yi($k,$c) $yi($pivot,$c); set yi($pivot,$c) $t
            }
            set t $rr($k); set rr($k) $rr($pivot); set rr($pivot) $t
            set t $ri($k); set ri($k) $ri($pivot); set ri($pivot) $t
        }
        set br $yr($k,$k)
        set bi $yi($k,$k)
        set d [expr {$br * $br + $bi * $bi}]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set ar $yr($r,$k)
            set ai $yi($r,$k)
            set fr [expr {($ar * $br + $ai * $bi) / $d}]
            set fi [expr {($ai * $br - $ar * $bi) / $d}]
            for {set c $k} {$c < $n} {incr c} {
                set pr [expr {$fr * $yr($k,$c) - $fi * $yi($k,$c)}]
                set pi_ [expr {$fr * $yi($k,$c) + $fi * $yr($k,$c)}]
                set yr($r,$c) [expr {$yr($r,$c) - $pr}]
                set yi($r,$c) [expr {$yi($r,$c) - $pi_}]
            }
            set pr [expr {$fr * $rr($k) - $fi * $ri($k)}]
            set pi_ [expr {$fr * $ri($k) + $fi * $rr($k)}]
            set rr($r) [expr {$rr($r) - $pr}]
            set ri($r) [expr {$ri($r) - $pi_}]
        }
    }
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sr $rr($k)
        set si $ri($k)
        for {set c [expr {$k + 1}]} {$c < $n} {incr c} {
            set pr [expr {$yr($k,$c) * $vr($c) - $yi($k,$c) * $vi($c)}]
            set pi_ [expr {$yr($k,$c) * $vi($c) + $yi($k,$c) * $vr($c)}]
            set sr [expr {$sr - $pr}]
            set si [expr {$si - $pi_}]
        }
        set br $yr($k,$k)
        set bi $yi($k,$k)
        set d [expr {$br * $br + $bi * $bi}]
        if {$d == 0} { error "network: division by zero" }
        set vr($k) [expr {($sr * $br + $si * $bi) / $d}]
        set vi($k) [expr {($si * $br - $sr * $bi) / $d}]
    }
    set result {}
    dict for {node i} $index { dict set result $node [list $vr($i) $vi($i)] }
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
    set phase_offset 0.0
    set last_phase {}
    set last_db {}
    set ugf {}
    # the sweep stops at the first crossing, which is all it is read for
    for {set i 0} {$i <= 360} {incr i} {
        set freq [expr {pow(10.0, $i / 40.0)}]
        set point [loop_at $params $freq]
        set phase [dict get $point t_deg]
        set db [dict get $point t_db]
        if {$last_phase ne ""} {
            while {$phase + $phase_offset - $last_phase > 180.0} { set phase_offset [expr {$phase_offset - 360.0}] }
            while {$phase + $phase_offset - $last_phase < -180.0} { set phase_offset [expr {$phase_offset + 360.0}] }
        }
        if {$i == 0} { set gain_db $db }
        if {$i > 0 && $last_db >= 0 && $db < 0} {
            set low $last_freq
            set high $freq
            for {set step 0} {$step < 40} {incr step} {
                set middle [expr {sqrt($low * $high)}]
                if {[dict get [loop_at $params $middle] t_db] >= 0} { set low $middle } else { set high $middle }
            }
            set ugf [expr {sqrt($low * $high)}]
            set raw [dict get [loop_at $params $ugf] t_deg]
            set unwrapped [expr {$raw + 360.0 * round(($last_phase - $raw) / 360.0)}]
            set pm [expr {180.0 + $unwrapped}]
            break
        }
        set last_phase [expr {$phase + $phase_offset}]
        set last_db $db
        set last_freq $freq
    }
    if {$ugf eq ""} { error "network: |T| never falls through 1 between 1 Hz and 1 GHz" }
    if {$gain_db < 0} { error "network: the loop gain is below 1 at 1 Hz" }
    set low [at $params 1e4]
    set high [at $params 1e6]
    return [dict create gain_db $gain_db ugf_hz $ugf pm_deg $pm \
        psrr10k_db [dict get $low psrr_db] psrr1m_db [dict get $high psrr_db] \
        t10k_db [dict get $low t_db] k10k [dict get $low k] k1m [dict get $high k]]
}
