# Counts the mismatch samples of a signoff sim run whose operating point is
# off regulation: vout outside the vout row, or no vout printed at all.
namespace eval kilda::regulation {}

# signoff names the run of sample INDEX of draw SEED *_sample_TAG, with TAG
# equal to SEED * 10^4 + INDEX modulo 10^9, and to INDEX alone for its own
# draw (run folders of signoff sim, seed 20261226: *_sample_612260004)
proc kilda::regulation::index {tag} {
    return [expr {$tag % 10000}]
}

# {value reason error} of the one QUANTITY a run's log printed: value is ""
# when the log printed none, printed it more than once or without a number,
# and reason says which; error is the log's first "Error:" line, if any
proc kilda::regulation::printed {log quantity} {
    if {![file readable $log]} { return [list "" "no run.log" ""] }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set pattern "^[string map {. \\.} $quantity]\\s*=\\s*(\\S*)\\s*\$"
    set values [lmap {line value} [regexp -all -inline -line $pattern $text] { set value }]
    set error ""
    regexp -line {^Error: .*$} $text error
    if {[llength $values] > 1} { return [list "" "$quantity printed [llength $values] times" $error] }
    set value [lindex $values 0]
    if {[llength $values] == 1 && [string is double -strict $value] && $value == $value} {
        return [list $value "" $error]
    }
    set reason [expr {[llength $values] ? "$quantity printed as '$value', not a number" : "no $quantity"}]
    return [list "" $reason $error]
}

# {value reason} of the one vout_v a run printed, the log's error line added
# to the reason
proc kilda::regulation::vout {log} {
    lassign [printed $log vout_v] value reason error
    if {$error ne "" && ([string match "no vout_v" $reason] || [string match "* not a number" $reason])} { append reason " ($error)" }
    return [list $value $reason]
}

# Listed samples are pending rows mc_op:SEED:BENCH:POINT:INDEX.
proc kilda::regulation::listed {pending_text seed} {
    set listed {}
    foreach line [split $pending_text \n] {
        if {[regexp {^mc_op:([^:\s]+):([^:\s]+):([^:\s]+):(\d+)\s} "$line " -> row_seed bench point index]
                && $row_seed eq $seed} {
            lappend listed $bench:$point:$index
        }
    }
    return $listed
}

# Every *_sample_* run of BENCHES under the spec folder DIR, judged against
# the vout row MIN..MAX. Returns a dict: samples (count), off {lines}, open
# {lines}, stale {lines}, least, greatest. Listed rows of other benches are
# left to the count of their own bench.
proc kilda::regulation::count {dir seed benches min max pending_text} {
    foreach limit [list $min $max] {
        if {![string is double -strict $limit]} { error "vout limit '$limit' is not a number" }
    }
    if {$min >= $max} { error "vout limits $min and $max leave no range" }
    if {![file isdirectory $dir]} { error "no spec folder $dir" }
    set listed [listed $pending_text $seed]
    set result [dict create samples 0 off {} open {} stale {} least "" greatest ""]
    set seen {}
    foreach bench $benches {
        set runs [lsort -dictionary [glob -nocomplain -type d [file join $dir $bench *sample_*]]]
        if {![llength $runs]} { error "no mismatch samples of $bench in $dir" }
        foreach run $runs {
            if {![regexp {^[^_]+(?:_[^_]+)*?_((?:cout|iload)_.+)_sample_(\d+)$} [file tail $run] -> point tag]} {
                error "unread run folder [file tail $run]"
            }
            set key $bench:$point:[index $tag]
            lappend seen $key
            dict incr result samples
            lassign [vout [file join $run run.log]] value reason
            set where "$bench $point sample [index $tag] (run $tag)"
            if {$value ne ""} {
                set least [dict get $result least]
                set greatest [dict get $result greatest]
                if {$least eq "" || $value < $least} { dict set result least $value }
                if {$greatest eq "" || $value > $greatest} { dict set result greatest $value }
                if {$value >= $min && $value <= $max} {
                    if {$key in $listed} { dict lappend result stale "$where: vout $value V, on the regulation point" }
                    continue
                }
                set reason "vout $value V"
            }
            dict lappend result [expr {$key in $listed ? "open" : "off"}] "$where: $reason"
        }
    }
    foreach key $listed {
        if {[lindex [split $key :] 0] in $benches && $key ni $seen} { dict lappend result stale "[string map {: " "} $key]: listed, but not in this run" }
    }
    return $result
}
