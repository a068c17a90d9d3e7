namespace eval kilda::testbench {}

# The one vout_v line that ngspice printed into LOG, judged against MIN and
# MAX. Returns the value, and errors on a missing log, no vout_v line, more
# than one, a line that is not "vout_v = NUMBER", or a value off the range.
proc kilda::testbench::vout {log min max} {
    foreach limit [list $min $max] {
        if {![string is double -strict $limit]} { error "vout limit '$limit' is not a number" }
    }
    if {$min >= $max} { error "vout limits $min and $max leave no range" }
    if {![file isfile $log] || ![file readable $log]} { error "no ngspice output $log" }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set lines [regexp -all -inline -line {^\s*vout_v\M.*$} $text]
    if {![llength $lines]} {
        set reason "$log holds no vout_v line"
        if {[regexp -line {^Error:? .*$} $text error]} { append reason " ($error)" }
        error $reason
    }
    if {[llength $lines] > 1} { error "$log holds [llength $lines] vout_v lines" }

    # Tcl reads nan as a double, hence the self-comparison
    set line [string trim [lindex $lines 0]]
    if {![regexp {^vout_v = (\S+)$} $line -> value] || ![string is double -strict $value] || $value != $value} {
        error "$log: unread line '$line'"
    }
    if {$value < $min || $value > $max} { error "vout $value V is outside the vout row, $min V to $max V" }
    return $value
}
