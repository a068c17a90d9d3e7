package require tcltest
namespace import ::tcltest::*
source [file join [pwd] kilda network.tcl]

# the review's case: 50 mA, 1 uF, lag-lead returned to vout, beta A_mid = 40
set review {
    gm_pass 0.45 gds_pass 2.1e-3 cgs_pass 70e-12 cgd_pass 8e-12
    g_buf 8.2e-3 g_bias 1e-5
    gm_ea 80e-6 r_ea 100e6 c_a 0.3e-12
    r_z 1e6 c_c 60e-12 lag_return vout
    c_ff 0 ff_node gate
    r_top 120e3 r_bottom 120e3
    c_out 1e-6 r_esr 0.01 l_esl 0.5e-9 r_load 24
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SECOND SIMULATION
# tests/cases/network_check.sp holds the same ideal network, three times over:
# loop broken at the amplifier input, loop broken with vin driven, loop closed.
proc ngspice_figures {{deck network_check.sp}} {
    global env
    set dir build/tests/network
    file mkdir $dir
    file copy -force tests/cases/$deck $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} { error "ngspice failed on $deck: $output" }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^figure (\S+) (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    foreach name {gain_db t10k_db ugf_hz pm_deg k1m psrr10k_db psrr1m_db} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "$deck printed no figure $name"
        }
    }
    return $figures
}

# The sweep is read only up to the first crossing of |T| = 1: the review's
# loop crosses at 1.2 MHz, 244 points in, then come 40 bisection steps, the
# phase at the crossing and three solutions each at 10 kHz and 1 MHz.
test figures-solves {the review's figures take 291 network solutions, not the 408 of a whole sweep} -body {
    rename kilda::network::solve kilda::network::solve_counted
    proc kilda::network::solve {args} {
        incr ::solves
        kilda::network::solve_counted {*}$args
    }
    set ::solves 0
    kilda::network::figures $review
    rename kilda::network::solve {}
    rename kilda::network::solve_counted kilda::network::solve
    set ::solves
} -result 291

set simulated [ngspice_figures]
set model [kilda::network::figures $review]

foreach {figure tolerance kind} {
    gain_db 0.1 dB
    t10k_db 0.1 dB
    pm_deg 0.5 deg
    psrr10k_db 0.1 dB
    psrr1m_db 0.1 dB
} {
    test check-$figure "$figure of the model against ngspice within $tolerance $kind" -body {
        within [dict get $model $figure] [dict get $simulated $figure] $tolerance
    } -result 1
}

test check-ugf_hz {the unity-gain frequency against ngspice within 1 %} -body {
    within [dict get $model ugf_hz] [dict get $simulated ugf_hz] [expr {0.01 * [dict get $simulated ugf_hz]}]
} -result 1

test check-k1m {the gate's share of the ripple at 1 MHz within 0.01} -body {
    within [dict get $model k1m] [dict get $simulated k1m] 0.01
} -result 1

# EVERY CAPACITANCE OF THE SCHEMATIC
# tests/cases/network_full_check.sp adds what the first deck leaves out:
# capacitance from the amplifier output to vss, the follower's input
# capacitance between the amplifier output and the gate, the R_z body, the
# input gate on the divider tap and the filtered adaptive pull-up.
set full {
    gm_pass 0.45 gds_pass 2.1e-3 cgs_pass 90e-12 cgd_pass 10e-12
    g_buf 4e-3 g_bias 30e-6 g_adapt 1e-3 tau_adapt 0.3e-6
    gm_ea 40e-6 r_ea 100e6 g_a_vss 1e-8 c_a 20e-15 c_a_vss 66e-15
    c_buf_in 0.25e-12
    r_z 450e3 c_rz_body 86e-15 rz_body_return vss c_c 40e-12 lag_return vin
    c_ff 1.8e-12 ff_node gate
    r_top 125e3 r_bottom 125e3 c_fb 0.3e-12
    c_out 1e-6 r_esr 0.01 l_esl 0.5e-9 r_load 24
}
set full_simulated [ngspice_figures network_full_check.sp]
set full_model [kilda::network::figures $full]

foreach {figure tolerance} {gain_db 0.1 t10k_db 0.1 pm_deg 0.5 psrr10k_db 0.1 psrr1m_db 0.1} {
    test full-$figure "$figure of the full network against ngspice within $tolerance" -body {
        within [dict get $full_model $figure] [dict get $full_simulated $figure] $tolerance
    } -result 1
}

test full-ugf_hz {the full network's unity-gain frequency against ngspice within 1 %} -body {
    within [dict get $full_model ugf_hz] [dict get $full_simulated ugf_hz] [expr {0.01 * [dict get $full_simulated ugf_hz]}]
} -result 1

test full-k1m {the full network's k at 1 MHz within 0.01} -body {
    within [dict get $full_model k1m] [dict get $full_simulated k1m] 0.01
} -result 1

# Each element, left out, moves a figure by more than the window above, so
# the deck comparison would catch a model that dropped or misplaced it.
foreach {name change figure least} {
    c_a_vss {c_a_vss 0} psrr1m_db 1.0
    c_buf_in {c_buf_in 0} pm_deg 1.0
    c_rz_body {c_rz_body 0} psrr1m_db 0.3
    c_fb {c_fb 0} pm_deg 0.5
    body-to-vin {rz_body_return vin} psrr1m_db 0.3
} {
    test full-needs-$name "$change moves $figure by more than $least" -body {
        set changed [kilda::network::figures [dict replace $full {*}$change]]
        expr {abs([dict get $changed $figure] - [dict get $full_model $figure]) > $least}
    } -result 1
}

test full-cbuf-not-to-vin {the follower's input capacitance counted to vin in place of the gate gives another PM} -body {
    set to_vin [kilda::network::figures [dict replace $full c_buf_in 0 c_a [expr {20e-15 + 0.25e-12}]]]
    expr {abs([dict get $to_vin pm_deg] - [dict get $full_simulated pm_deg]) > 0.5}
} -result 1

test refuse-body-return {an R_z body returned to vout is refused} -body {
    kilda::network::at [dict replace $full rz_body_return vout] 1e4
} -returnCodes error -result "network: rz_body_return must be vss or vin, not 'vout'"

# REVIEW CASES
test review-plateau {loop gain at 10 kHz with the lag-lead to vout is the plateau, near 32 dB} -body {
    set gain [dict get $model t10k_db]
    list [within $gain 32 2.0] [expr {$gain < 40}]
} -result {1 1}

test review-return-to-vin {the same network returned to vin gains over 10 dB at 10 kHz} -body {
    set vin_model [kilda::network::figures [dict replace $review lag_return vin]]
    expr {[dict get $vin_model t10k_db] - [dict get $model t10k_db] > 10}
} -result 1

test check-tells-returns-apart {the vin return against the vout deck would fail the 0.1 dB window} -body {
    set vin_model [kilda::network::figures [dict replace $review lag_return vin]]
    within [dict get $vin_model t10k_db] [dict get $simulated t10k_db] 0.1
} -result 0

test check-sense {the loop is negative feedback: T is near 0 degrees at 1 Hz, not near 180} -body {
    set point [kilda::network::at $review 1.0]
    list [expr {[lindex [dict get $point t] 0] > 0}] [expr {abs([dict get $point t_deg]) < 45}]
} -result {1 1}


# REFUSED PARAMETERS
foreach {name change message} {
    missing-gm {gm_pass} "network: parameter gm_pass is missing"
    garbled-cap {c_out 1uF} "network: c_out must be a number, not '1uF'"
    negative-esr {r_esr -0.01} "network: r_esr must not be negative, not -0.01"
    wrong-return {lag_return vss} "network: lag_return must be vout or vin, not 'vss'"
    zero-load {r_load 0} "network: r_load must be above zero"
} {
    test refuse-$name "refuses $change" -body {
        if {[llength $change] == 1} {
            set params [dict remove $review $change]
        } else {
            set params [dict replace $review {*}$change]
        }
        kilda::network::at $params 1e4
    } -returnCodes error -result $message
}

test refuse-frequency {a zero frequency is refused} -body {
    kilda::network::at $review 0
} -returnCodes error -result "network: frequency must be above zero, not '0'"

# AMPLIFIER OUTPUT SPLIT BETWEEN VIN AND VSS
test split-output-same-loop {half of r_ea moved to vss leaves T unchanged, since both rails are AC ground for T} -body {
    set split [dict merge $review [dict create r_ea 100e6 g_a_vss 1e-8]]
    set joined [dict merge $review [dict create r_ea 50e6]]
    set differences {}
    foreach freq {10 1e4 1e6} {
        lappend differences [expr {abs([dict get [kilda::network::at $split $freq] t_db] - [dict get [kilda::network::at $joined $freq] t_db]) < 1e-9}]
    }
    set differences
} -result {1 1 1}

test split-output-lowers-k {tying part of the amplifier output to vss lowers k at 10 Hz} -body {
    set split [dict merge $review [dict create r_ea 100e6 g_a_vss 1e-8 c_c 0]]
    set joined [dict merge $review [dict create r_ea 50e6 c_c 0]]
    expr {[dict get [kilda::network::at $split 10] k] < [dict get [kilda::network::at $joined 10] k]}
} -result 1

test split-output-garbled {a g_a_vss that is not a number is an error} -body {
    kilda::network::at [dict merge $review {g_a_vss x}] 1e4
} -returnCodes error -result {network: g_a_vss must be a number, not 'x'}

# ADAPTIVE PULL-UP BEHIND A LOW-PASS
test adapt-low-frequency {well below the corner the filtered pull-up acts as its conductance} -body {
    set filtered [dict merge $review {g_adapt 2e-3 tau_adapt 1e-3}]
    set plain [dict merge $review [dict create g_bias [expr {1e-5 + 2e-3}]]]
    expr {abs([dict get [kilda::network::at $filtered 0.01] t_db] - [dict get [kilda::network::at $plain 0.01] t_db]) < 0.01}
} -result 1

test adapt-high-frequency {well above the corner the filtered pull-up drops out} -body {
    set filtered [dict merge $review {g_adapt 2e-3 tau_adapt 1e-3}]
    expr {abs([dict get [kilda::network::at $filtered 1e6] t_db] - [dict get [kilda::network::at $review 1e6] t_db]) < 0.01}
} -result 1

test adapt-garbled {a tau_adapt that is not a number is an error} -body {
    kilda::network::at [dict merge $review {g_adapt 1e-3 tau_adapt slow}] 1e4
} -returnCodes error -result {network: tau_adapt must be a number, not 'slow'}

cleanupTests
