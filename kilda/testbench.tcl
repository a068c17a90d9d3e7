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

# The ports of the subcircuit that the format line of the xschem SYMBOL
# instantiates, in the order of its .subckt line in NETLIST. Errors unless
# the format names every pin box of the symbol once, as @@PIN, in that order.
proc kilda::testbench::symbol_ports {symbol netlist} {
    foreach path [list $symbol $netlist] {
        if {![file isfile $path] || ![file readable $path]} { error "no file $path" }
    }
    set channel [open $symbol r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^format="([^"]*)"$} $text -> format]} { error "$symbol has no format line" }
    set words [regexp -all -inline {\S+} $format]
    set name [lindex $words end]
    set pins {}
    foreach word [lrange $words 1 end-1] {
        if {![regexp {^@@(\w+)$} $word -> pin]} { error "$symbol: unread word '$word' in its format line" }
        lappend pins $pin
    }
    set boxes [lmap {line pin} [regexp -all -inline -line {^B 5 [^\{]*\{name=(\w+)\M} $text] { set pin }]
    if {[lsort $boxes] ne [lsort $pins] || [llength [lsort -unique $pins]] != [llength $pins]} {
        error "$symbol: its format line names the pins {$pins}, its pin boxes are {$boxes}"
    }

    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line -nocase "^\\.subckt [string map {. \\.} $name]( .*)?\$" $text]
    if {[llength $lines] != 2} { error "$netlist holds [expr {[llength $lines] / 2}] .subckt lines of $name, not one" }
    set ports [regexp -all -inline {\S+} [lindex $lines 1]]
    if {$pins ne $ports} { error "$symbol instantiates $name with the pins {$pins}, $netlist has the ports {$ports}" }
    return $ports
}
