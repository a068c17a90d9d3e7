package require tcltest
namespace import ::tcltest::*

# A missing PYTHON_EXE fails every test below rather than skipping it.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
set source tests/cases/layout_check
set out build/tests/layout_check
file delete -force $out
file mkdir $out

# The GDS cases are written here by the committed generator, never kept in
# git; the ring tables beside them are copied from the source folder.
set cases $out/cases
file mkdir $cases
exec $python $source/cases.py $cases
foreach table [glob -directory $source *.txt] { file copy $table $cases }

# bin/kilda layout-check with ARGS, as its exit code and its lines, stderr
# merged; ENVIRONMENT replaces PYTHON_EXE when given
proc check {arguments {environment ""}} {
    global python
    set command [list [info nameofexecutable] bin/kilda layout-check {*}$arguments]
    if {$environment ne ""} { set command [list env PYTHON_EXE=$environment {*}$command] }
    set status [catch { exec {*}$command 2>@1 } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode end] : -1}]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code [split [string trim $output] \n]]
}

proc case {name {rings rings.txt}} {
    global cases
    return [check [list $cases/$name.gds $cases/$rings]]
}

# the exit code, whether a line matches PATTERN, and the summary's count of failures
proc verdict {result pattern} {
    lassign $result code lines
    set summary [lindex $lines end]
    set failed 0
    regexp {, (\d+) FAILED$} $summary -> failed
    if {![string match "layout-check: *checks, *" $summary]} { set failed "no summary: $summary" }
    return [list $code [expr {[lsearch -glob $lines $pattern] >= 0}] $failed]
}

# exit 1, one message naming the fault and no verdict line
proc refused {result pattern} {
    lassign $result code lines
    return [list $code [llength $lines] [string match $pattern [lindex $lines 0]]]
}

test layout-check-python {PYTHON_EXE names a Python with the klayout module} -body {
    exec $python -c "import klayout.db"
} -result {}

test layout-check-cases-generated {the generator writes the 21 cases, the same bytes on a second run} -body {
    exec $python $source/cases.py $out/again
    set first [lsort [lmap path [glob -directory $cases *.gds] { file tail $path }]]
    set second [lsort [lmap path [glob -directory $out/again *.gds] { file tail $path }]]
    set differ {}
    foreach name $first {
        if {[catch { exec cmp -s $cases/$name $out/again/$name }]} { lappend differ $name }
    }
    list [expr {$first eq $second}] [llength $first] $differ
} -result {1 21 {}}

# THE BUILT BLOCK
# Needs make views first; every line must pass, one ring line for each ring
# kind that signoff/guard_rings.txt lists.
test layout-check-ldo {every check passes on build/gds/ldo.gds} -body {
    lassign [check {build/gds/ldo.gds signoff/guard_rings.txt}] code lines
    set passing {
        {^ring \S+ (well|substrate): closed( in each of \d+ n-wells)?$}
        {^extblock: \d+ rppd bod(y|ies), all inside EXTBlock$}
        {^vsense pin: on the (south|north|west|east) edge, [0-9.]+ um from vout$}
        {^vsense net: reaches the divider's top terminal at \([-0-9.]+, [-0-9.]+\) um$}
        {^vsense net: apart from vout$}
        {^layout-check: build/gds/ldo.gds, \d+ checks, all passed$}
    }
    set odd {}
    foreach line $lines {
        set matched 0
        foreach pattern $passing { if {[regexp $pattern $line]} { set matched 1 } }
        if {!$matched} { lappend odd $line }
    }
    set kinds 0
    set channel [open signoff/guard_rings.txt r]
    foreach line [split [read $channel] \n] {
        set words [regsub {#.*$} $line {}]
        if {[llength $words]} { incr kinds [expr {[llength $words] - 1}] }
    }
    close $channel
    list $code $odd [expr {[llength [lsearch -all -regexp $lines {^ring }]] == $kinds}]
} -result {0 {} 1}

test layout-check-defaults {with no arguments the check reads build/gds/ldo.gds and signoff/guard_rings.txt} -body {
    lassign [check {}] code lines
    list $code [lindex $lines end]
} -match glob -result {0 {layout-check: build/gds/ldo.gds, * checks, all passed}}

# RINGS
test layout-check-good {a block whose rings and sense route are all as drawn by the tilers passes} -body {
    lassign [case good] code lines
    list $code [llength [lsearch -all -glob $lines "ring * closed"]] [lindex $lines end]
} -result {0 6 {layout-check: build/tests/layout_check/cases/good.gds, 10 checks, all passed}}

test layout-check-ring-gap {a 1 um gap in a substrate ring fails and names its place} -body {
    verdict [case ring_gap] "ring ldo_block substrate: GAP near (36.50, 21.00) um; ldo_block is at (26.80, 16.80)-(37.20, 25.20) um"
} -result {1 1 1}

test layout-check-ring-missing {a sub-block without its ring fails} -body {
    verdict [case ring_missing] "ring ldo_block substrate: MISSING around the devices and n-wells at (31.50, 20.00)-(32.50, 22.00) um;*"
} -result {1 1 1}

test layout-check-ring-short {a closed ring with a device outside it fails} -body {
    verdict [case ring_short] "ring ldo_block substrate: NOT CLOSED around the devices and n-wells at (31.50, 20.00)-(42.50, 22.00) um, the ties are in (27.00, 17.00)-(37.00, 25.00) um;*"
} -result {1 1 1}

# Review finding 18: the input pair keeps its well-tie ring and sits inside
# the amplifier's substrate ring, but its own substrate ring is gone.
test layout-check-pair-no-outer {an n-well block with only its outer substrate ring removed fails} -body {
    set result [case pair_no_outer]
    list {*}[verdict $result "ring ldo_input_pair substrate: MISSING*"] [expr {"ring ldo_input_pair well: closed" in [lindex $result 1]}]
} -result {1 1 1 1}

test layout-check-pair-no-inner {an n-well block without its well-tie ring fails, and so does the amplifier around it} -body {
    set result [case pair_no_inner]
    list {*}[verdict $result "ring ldo_input_pair well: MISSING around the well's devices at (58.00, 28.00)-(64.00, 30.00) um*"] \
        [expr {[lsearch -glob [lindex $result 1] "ring ldo_amp well: MISSING*"] >= 0}]
} -result {1 1 2 1}

test layout-check-pair-well-gap {a gap in a well-tie ring fails and names its place} -body {
    verdict [case pair_well_gap] "ring ldo_input_pair well: GAP near (61.50, 32.00) um (n-well (54.80, 24.80)-(67.20, 33.20) um);*"
} -result {1 1 2}

test layout-check-well-only-listed {a table that lists only the well ring of an n-well block fails it} -body {
    verdict [case good rings_pair_well_only.txt] "ring ldo_input_pair substrate: not in the ring table, which every sub-block needs;*"
} -result {1 1 1}

test layout-check-unplaced {a table row naming a cell that is not placed fails} -body {
    verdict [case good rings_unplaced.txt] "ring ldo_nothing substrate: ldo_nothing is not in the GDS"
} -result {1 1 1}

# SENSE PIN
test layout-check-sense-far {vsense 10.2 um from vout fails} -body {
    verdict [case sense_far] "vsense pin: TOO FAR, 10.20 um from vout on the south edge (at most 10.00), at (10.25, 0.25) um"
} -result {1 1 1}

test layout-check-sense-near {vsense 9.8 um from vout passes} -body {
    verdict [case sense_near] "vsense pin: on the south edge, 9.80 um from vout"
} -result {0 1 0}

test layout-check-sense-west {vsense on another edge than vout fails} -body {
    verdict [case sense_west] "vsense pin: on the west edge, at (-4.75, 30.28) um, but vout is on the south edge"
} -result {1 1 1}

test layout-check-sense-inside {a vsense pin 1.2 um inside the cell's side is on no edge} -body {
    verdict [case sense_inside] "vsense pin: NOT ON AN EDGE, 1.20 um inside the south side of ldo, at (10.25, 1.45) um"
} -result {1 1 1}

test layout-check-sense-edge-near {a vsense pin 0.8 um inside the cell's side is on it} -body {
    verdict [case sense_edge_near] "vsense pin: on the south edge, 3.25 um from vout"
} -result {0 1 0}

test layout-check-sense-no-label {no vsense label fails the pin and the route} -body {
    verdict [case sense_no_label] "vsense pin: MISSING, no vsense label on metal in ldo"
} -result {1 1 3}

test layout-check-sense-label-off-metal {a vsense label on no metal is no pin} -body {
    verdict [case sense_label_off_metal] "vsense pin: MISSING, the vsense label at (12.00, 0.25) um is on no Metal2 shape"
} -result {1 1 3}

# SENSE ROUTE
test layout-check-sense-touch {a vout wire touching the vsense track on Metal2 fails} -body {
    verdict [case sense_touch] "vsense net: SHARES A NET WITH vout (pin at (15.75, 0.50) um), the joint net spans (10.00, 0.00)-(23.75, 30.50) um"
} -result {1 1 1}

test layout-check-sense-via {a via stack from the vsense track to vout's TopMetal2 fails} -body {
    verdict [case sense_via] "vsense net: SHARES A NET WITH vout*"
} -result {1 1 1}

test layout-check-sense-open {a vsense track that stops short of the divider fails} -body {
    verdict [case sense_open] "vsense net: DOES NOT REACH the divider's top terminal at (10.25, 30.28) um, it spans (10.00, 0.00)-(10.50, 25.00) um"
} -result {1 1 1}

# Review finding 11: rppd bodies without EXTBlock
test layout-check-no-extblock {an rppd body outside EXTBlock fails} -body {
    verdict [case no_extblock] "extblock: 1 of 1 rppd body not inside EXTBlock, the first at (10.00, 20.00)-(10.50, 30.00) um"
} -result {1 1 1}

# REFUSALS
foreach {name arguments message} {
    missing-gds {nothing_here.gds rings.txt} "layout-check: build/tests/layout_check/cases/nothing_here.gds: cannot be read*"
    garbled-gds {garbled.gds rings.txt} "layout-check: *garbled.gds: not a GDS file"
    cut-short-gds {cut_short.gds rings.txt} "layout-check: *cut_short.gds: not a readable GDS file*"
    no-ldo {no_ldo.gds rings.txt} "layout-check: *no_ldo.gds: no cell ldo"
    missing-table {good.gds nothing_here.txt} "layout-check: ring table *nothing_here.txt can't be read*"
    unknown-kind {good.gds rings_unknown.txt} "layout-check: ring table *rings_unknown.txt line 1: unknown ring 'moat' for ldo_block"
    gds-as-table {good.gds good.gds} "layout-check: ring table *good.gds can't be read*"
} {
    test layout-check-$name "the check refuses $arguments" -body {
        refused [check [lmap argument $arguments { file join $cases $argument }]] $message
    } -result {1 1 1}
}

test layout-check-python-crash {a Python that stops with a traceback fails with it} -body {
    set script $out/crash.sh
    set channel [open $script w]
    puts $channel "#!/bin/sh"
    puts $channel "exec $python -c \"raise RuntimeError('klayout went away')\""
    close $channel
    file attributes $script -permissions 0755
    lassign [check [list $cases/good.gds $cases/rings.txt] $script] code lines
    list $code [expr {[lsearch -glob $lines "*RuntimeError: klayout went away"] >= 0}] [expr {[lsearch -glob $lines "*all passed"] >= 0}]
} -result {1 1 0}

test layout-check-python-silent {a Python that stops with no word is reported} -body {
    set script $out/silent.sh
    set channel [open $script w]
    puts $channel "#!/bin/sh"
    puts $channel "exit 3"
    close $channel
    file attributes $script -permissions 0755
    lassign [check [list $cases/good.gds $cases/rings.txt] $script] code lines
    list $code $lines
} -match glob -result {1 {{kilda layout-check: */tools/layout_check.py stopped with status 3}}}

test layout-check-no-python {a PYTHON_EXE that does not exist fails} -body {
    refused [check [list $cases/good.gds $cases/rings.txt] $out/no_python] "kilda layout-check: couldn't execute*"
} -result {1 1 1}

test layout-check-usage {three arguments are a usage error} -body {
    lindex [check {a b c}] 0
} -result 2

# LISTED MISSES
proc pending_file {name text} {
    global out
    set path $out/$name.pending
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc listed_case {name pending} {
    global cases
    return [check [list --listed $pending $cases/$name.gds $cases/rings.txt]]
}

test layout-check-listed-miss {a failing line whose key is listed passes, marked as listed} -body {
    lassign [listed_case pair_no_outer [pending_file listed "layout:ring:ldo_input_pair:substrate  the outer ring left out"]] code lines
    list $code [lsearch -glob $lines "ring ldo_input_pair substrate: MISSING*(listed as layout:ring:ldo_input_pair:substrate)"] [lindex $lines end]
} -match glob -result {0 [0-9]* {layout-check: *, 0 FAILED, 1 listed}}

test layout-check-listed-other {a row of another key does not list the miss} -body {
    lassign [listed_case pair_no_outer [pending_file other "layout:ring:ldo_input_pair:well  the inner ring"]] code lines
    list $code [lindex $lines end]
} -match glob -result {1 {layout-check: *, 2 FAILED}}

test layout-check-listed-stale {a listed key whose lines all pass fails the run} -body {
    lassign [listed_case good [pending_file stale "layout:vsense:pin  too far"]] code lines
    list $code [expr {"layout:vsense:pin: listed, but no line of that name fails; remove the row" in $lines}]
} -result {1 1}

test layout-check-listed-none {a pending list without layout rows changes nothing} -body {
    lassign [listed_case good [pending_file none "stress:late_orders  not a layout row"]] code lines
    list $code [lindex $lines end]
} -match glob -result {0 {layout-check: *, all passed}}

test layout-check-listed-missing {a missing pending list fails} -body {
    refused [check [list --listed $out/absent.pending $cases/good.gds $cases/rings.txt]] "layout-check: can't read the pending list*"
} -result {1 1 1}

test layout-check-listed-no-file {--listed without a file is a usage error} -body {
    lindex [check {--listed}] 0
} -result 2

cleanupTests
