namespace eval kilda::nodeset {}

# ngspice 45 drops a .nodeset on a net that does not exist with only a
# warning ("Warning : Nodeset on non-existent node - xdut.gate, ignored", on
# stderr, which signoff keeps in run.log) and runs the operating point without
# it, so a renamed net would move the -40 C point off regulation unseen. When
# the dropped value is in braces ({vdd-0.52}), ngspice also stops on a syntax
# error, but a plain value gets the warning alone.
proc kilda::nodeset::guard {dir} {
    set log [file join $dir run.log]
    if {![file readable $log]} { error "no ngspice log $log" }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Circuit:} $text]} { error "$log has no Circuit: line, so it is not the log of an ngspice run" }

    set nodes {}
    foreach line [split $text \n] {
        if {![string match -nocase "*Nodeset on non-existent node*" $line]} { continue }
        if {![regexp -nocase {non-existent node - ([^,\s]+)} $line -> node]} { set node "(unnamed)" }
        if {$node ni $nodes} { lappend nodes $node }
    }
    if {[llength $nodes] > 0} {
        error "ngspice dropped the nodeset on [join $nodes {, }], a net the circuit does not have"
    }
    return "nodeset-guard: every nodeset in $log names a node of the circuit"
}
