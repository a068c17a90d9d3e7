# Reads what 'signoff sim' prints and counts the bench points it measured.
# A study (make sweep, make review) fails unless every point it asked for is
# printed with a number for every figure: signoff sim also exits 1 when a
# row is missed at a point outside the row's own loads, so its exit code
# alone cannot tell a missed row from a failed run.
namespace eval kilda::points {}

proc kilda::points::number {value} {
    if {[string is double -strict $value]} { return 1 }
    set ends [split [string map {.. \x00} $value] \x00]
    return [expr {[llength $ends] == 2 && [string is double -strict [lindex $ends 0]] && [string is double -strict [lindex $ends 1]]}]
}

# Returns a list of {bench corner conditions figures} for the point lines of
# the benches named in BENCHES; errors on a garbled point line.
proc kilda::points::parse {text benches} {
    set points {}
    foreach line [split $text \n] {
        set first [lindex [split $line " "] 0]
        if {$first ni $benches} { continue }
        if {![regexp {^(\S+) (\S+)((?: [A-Za-z_]\w*=\S+)*): (.+)$} $line -> bench corner conditions body]} {
            error "garbled point line: $line"
        }
        set figures {}
        foreach pair [split $body ,] {
            set pair [string trim $pair]
            # a figure printed more than once in a run is shown as a range, LEAST..GREATEST
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $pair -> name value] || ![kilda::points::number $value]} {
                error "no number in '$pair' of point line: $line"
            }
            lappend figures $name $value
        }
        lappend points [list $bench $corner [string trim $conditions] $figures]
    }
    return $points
}

# Checks that the file at PATH holds exactly EXPECTED points of BENCHES.
proc kilda::points::check {path benches expected} {
    if {![string is integer -strict $expected] || $expected < 1} {
        error "expected point count '$expected' is not a positive integer"
    }
    if {![file readable $path]} { error "no output file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set points [parse $text $benches]
    set count [llength $points]
    if {$count != $expected} {
        error "$path: $count points of [join $benches {, }] printed, $expected asked for"
    }
    return $count
}

# The verdict signoff sim prints for each row named in ROWS ("row vout, met
# on the schematic: ..."), as a dictionary of row to met or missed. A row
# with no line, or with a line in another form, is an error.
proc kilda::points::rows {path rows} {
    if {![file readable $path]} { error "no output file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set verdicts {}
    foreach line [split $text \n] {
        if {![regexp {^row ([^,\s]+)[, ]} $line -> row] || $row ni $rows} { continue }
        if {![regexp {^row [^,]+, (met|missed) on the (schematic|layout)[ :;]} $line -> verdict]} {
            error "$path: unread row line: $line"
        }
        if {[dict exists $verdicts $row] && [dict get $verdicts $row] ne $verdict} { set verdict missed }
        dict set verdicts $row $verdict
    }
    foreach row $rows {
        if {![dict exists $verdicts $row]} { error "$path: no verdict for row $row" }
    }
    return $verdicts
}
