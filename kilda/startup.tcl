namespace eval kilda::startup {
    variable from_v 3.0        ;# vin at which the settling time starts
    variable band 0.01         ;# of the final vref
    # The end of the run must be quiet: over its last 100 us vref stays
    # within a tenth of the band of its last point, or the last point is not
    # a final value.
    variable window 100e-6     ;# s
    variable quiet 0.1         ;# of the band
    # A core held at the zero-current state ends flat near 0 V and would
    # "settle" at once into a band of 1 % of nothing.
    variable floor 0.3         ;# V
}

proc kilda::startup::read_file {path} {
    return [kilda::tc::read_file $path file]
}

# The run of the startup bench: {time vin vref} triples in time order
proc kilda::startup::wave {path} {
    set points {}
    foreach entry [kilda::tc::table $path file {time v(vin) v(vref)}] {
        lassign $entry row values
        lassign $values time vin vref
        if {[llength $points] > 0 && $time <= [lindex $points end 0]} {
            error "$path: line $row is at [format %g $time] s, not after the line before it"
        }
        lappend points [list $time $vin $vref]
    }
    if {[llength $points] < 2} { error "$path holds [llength $points] points, fewer than two" }
    return $points
}

# the time at which LEVEL is crossed between points A and B, each {time value}
proc kilda::startup::crossing {a b level} {
    lassign $a ta va
    lassign $b tb vb
    if {$va == $vb} { return $tb }
    return [expr {$ta + ($level - $va) / ($vb - $va) * ($tb - $ta)}]
}

# The settling time of a run: from vin first reaching 3.0 V to vref entering
# the band about its last point for good, zero when that came first. Fails
# when vin never reaches 3.0 V, when vref ends under the floor, or when the
# end of the run is not quiet.
proc kilda::startup::settle {points} {
    variable from_v
    variable band
    variable window
    variable quiet
    variable floor

    set start ""
    set previous ""
    foreach point $points {
        lassign $point time vin
        if {$vin >= $from_v - 1e-6} {
            set start [expr {$previous eq "" ? $time : [crossing [lrange $previous 0 1] [lrange $point 0 1] $from_v]}]
            break
        }
        set previous $point
    }
    if {$start eq ""} {
        error [format "vin never reaches %g V (%.4f V at the end of the run)" $from_v [lindex $points end 1]]
    }

    lassign [lindex $points end] end_time - final
    if {$final < $floor} {
        error [format "vref ends at %.4f V, under %g V: the core is not running at the end of the run" $final $floor]
    }
    set width [expr {$band * $final}]

    set from [expr {$end_time - $window}]
    if {$from < $start} {
        error [format "the run ends %.1f us after vin reaches %g V, short of the %g us in which vref must be quiet" \
            [expr {($end_time - $start) * 1e6}] $from_v [expr {$window * 1e6}]]
    }
    set moved 0.0
    foreach point $points {
        lassign $point time - vref
        if {$time >= $from - 1e-12 && abs($vref - $final) > $moved} { set moved [expr {abs($vref - $final)}] }
    }
    if {$moved > $quiet * $width} {
        error [format "vref is not settled at the end of the run: it is %.3f mV off its last point (%.4f V) in the last %g us, over %.3f mV" \
            [expr {$moved * 1e3}] $final [expr {$window * 1e6}] [expr {$quiet * $width * 1e3}]]
    }

    # the last point outside the band, and the entry after it
    set entered [lindex $points 0 0]
    for {set i [expr {[llength $points] - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $points $i] time - vref
        if {abs($vref - $final) > $width} {
            lassign [lindex $points $i+1] next_time - next_vref
            set level [expr {$vref > $final ? $final + $width : $final - $width}]
            set entered [crossing [list $time $vref] [list $next_time $next_vref] $level]
            break
        }
    }
    set settle [expr {$entered > $start ? ($entered - $start) * 1e6 : 0.0}]
    return [dict create settle_us $settle start_us [expr {$start * 1e6}] entered_us [expr {$entered * 1e6}] final_v $final moved_mv [expr {$moved * 1e3}]]
}

# The start-up switch's current at the end of the run, from the deck's
# "show n.xdut.xms.nsg13_hv_nmos : ids" in the ngspice LOG: a number, or ""
# when ngspice found no such device.
proc kilda::startup::switch_current {log} {
    if {![file readable $log]} { error "no ngspice log $log" }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^\s*ids\s+(\S+)\s*$} $text]
    if {[llength $found] == 0} {
        if {[regexp -line {^No matching instances or models} $text]} { return "" }
        error "$log has no ids line of the start-up switch"
    }
    if {[llength $found] > 2} { error "$log has [expr {[llength $found] / 2}] ids lines" }
    set value [lindex $found 1]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} { error "$log: garbled ids '$value'" }
    return $value
}

# whether the subcircuit bandgap of NETLIST holds the start-up switch Ms
proc kilda::startup::has_switch {netlist} {
    set inside 0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "bandgap"} { set inside 1 }
        if {[lindex $words 0] eq ".ends"} { set inside 0 }
        if {$inside && [lindex $words 0] eq "xms"} { return 1 }
    }
    return 0
}

# the switch's current at the end of the run in DIR, or a note when the
# netlist has no switch: the lines to print
proc kilda::startup::switch_lines {dir} {
    set current [switch_current [file join $dir run.log]]
    set netlist [read_file [file join $dir cells.spice]]
    if {$current eq ""} {
        if {[has_switch $netlist]} { error "the netlist holds xms, but ngspice found no device n.xdut.xms.nsg13_hv_nmos" }
        return [list "startup: the netlist has no start-up switch xms, so no switch current"]
    }
    return [list [format "switch_end_na = %.6g" [expr {$current * 1e9}]]]
}

# the settling time from DIR/startup_wave.txt: the lines to print
proc kilda::startup::settle_lines {dir} {
    variable window
    set result [settle [wave [file join $dir startup_wave.txt]]]
    return [list \
        [format "startup: vin reaches 3.0 V at %.2f us, vref ends at %.5f V (%.3f mV at most off it in the last %g us), last enters the 1 %% band at %.2f us" \
            [dict get $result start_us] [dict get $result final_v] [dict get $result moved_mv] [expr {$window * 1e6}] [dict get $result entered_us]] \
        [format "settle_us = %.3f" [dict get $result settle_us]]]
}

# The post step of the startup bench, without the stress figures: the
# switch's current from DIR/run.log, then the settling time. Returns the
# lines to print.
proc kilda::startup::post {dir} {
    return [concat [switch_lines $dir] [settle_lines $dir]]
}
