# Predictions of the sizer against the benches. For now one figure: the
# undershoot of the 1 mA to 50 mA load step at ss_hot with 1 uF, which the
# sizer predicts from the loop delay and the gate slew (kilda/equations.tcl)
# and the loadstep bench measures.
namespace eval kilda::compare {
    variable factor 2.0
}

# a figure printed as "NAME = NUMBER" in a run log; fails when it is missing,
# printed twice or not a number
proc kilda::compare::printed {path name} {
    if {![file readable $path]} { error "no run log $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^$name = (.*)\$" $line -> value]} { lappend values [string trim $value] }
    }
    if {[llength $values] == 0} { error "$path prints no $name" }
    if {[llength $values] > 1} { error "$path prints $name [llength $values] times" }
    set value [lindex $values 0]
    if {![string is double -strict $value]} { error "$path: $name is '$value', not a number" }
    return $value
}

# predicted against simulated: {ratio R within 0|1}, where the ratio is the
# larger over the smaller, so a miss in either sense counts
proc kilda::compare::ratio {predicted simulated {limit ""}} {
    variable factor
    if {$limit eq ""} { set limit $factor }
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value] || $value <= 0} { error "'$value' is not a positive figure" }
    }
    set ratio [expr {max($predicted, $simulated) / min($predicted, $simulated)}]
    return [dict create ratio $ratio within [expr {$ratio <= $limit}]]
}

# The undershoot comparison. KEY is its row in signoff/pending; a miss beyond
# the factor is open when listed there, and a failure when not; a listed row
# that is met fails too, so that the list stays true.
proc kilda::compare::undershoot {sizes log pending_text} {
    set key compare:undershoot:ss_hot_1u
    set name predict(ss_hot,0.001,1e-06,undershoot_mv)
    if {![dict exists $sizes predict {ss_hot,0.001,1e-06,undershoot_mv}]} { error "the sizes hold no $name" }
    set predicted [dict get $sizes predict {ss_hot,0.001,1e-06,undershoot_mv}]
    set simulated [printed $log undershoot_mv]
    set result [ratio $predicted $simulated]
    set listed [regexp -line "^$key\\s" $pending_text]
    set text [format "undershoot at ss_hot, 1 uF: predicted %.1f mV, loadstep bench %.1f mV, ratio %.2f" \
        $predicted $simulated [dict get $result ratio]]
    if {[dict get $result within] && !$listed} {
        return [list ok "$text, within a factor of 2"]
    } elseif {[dict get $result within]} {
        return [list fail "$text, within a factor of 2 but listed as $key: remove the row"]
    } elseif {$listed} {
        return [list open "$text, beyond a factor of 2 (listed as $key)"]
    }
    return [list fail "$text, beyond a factor of 2 and not listed as $key"]
}
