package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] sizes_variant.tcl]

set cases tests/cases/sizes
set ring_cases tests/cases/rings
set out build/tests/resistor_string
file delete -force $out
file mkdir $out

# An empty CELL leaves KILDA_CELL unset, and RINGS names a ring table in
# place of the project's.
proc tile {cell sizes name {rings ""}} {
    global env out
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(KILDA_SIZES) $sizes
    set env(KILDA_LAYOUT) $out/$name
    set env(PDK) ihp-sg13g2
    if {$cell eq ""} {
        unset -nocomplain env(KILDA_CELL)
    } else {
        set env(KILDA_CELL) $cell
    }
    if {$rings ne ""} { set env(KILDA_RINGS) $rings }
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc layout/resistor_string.tcl < /dev/null 2>@1
    } output options]
    unset -nocomplain env(KILDA_SIZES) env(KILDA_LAYOUT) env(KILDA_CELL) env(KILDA_RINGS)
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

proc refusal {result} {
    lassign $result code output
    set lines [regexp -all -inline -line {^resistor_string: .*$} $output]
    return [list $code [llength $lines] [lindex $lines 0]]
}

proc uses {path leaf} {
    set channel [open $path r]
    set count [regexp -all -line "^use $leaf " [read $channel]]
    close $channel
    return $count
}

# rectangles of one layer of a .mag
proc rects {path layer} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set count 0
    set inside 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [string match "rect *" $line]} {
            incr count
        }
    }
    return $count
}

proc port_names {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -inline -line {^rlabel \S+ [-\d ]+ (\S+)$} $text] {
        lappend names $name
    }
    return [lsort $names]
}

# REFUSALS
# Cases with a change are written from resistor_string_good.tcl.
foreach {name cell file change message} {
    cell-missing {} resistor_string_good.tcl {} "KILDA_CELL is not set"
    cell-unknown ldo_rx resistor_string_good.tcl {} "no string cell 'ldo_rx', only ldo_rz, ldo_rfilter, ldo_divider"
    sizes-missing ldo_rz nothing_here.tcl {} "does not exist"
    sizes-folder ldo_rz . {} "is not a readable file"
    sizes-garbled ldo_rz resistor_string_garbled.tcl {} "could not be read"
    rz-missing ldo_rz resistor_string_no_rz.tcl {comp rz_units} "has no comp(rz_units)"
    rz-zero ldo_rz resistor_string_rz_zero.tcl {comp rz_units 0} "comp(rz_units) must be at least 1, not 0"
    filter-negative ldo_rfilter resistor_string_filter_negative.tcl {adapt filter_units -3} "adapt(filter_units) must be at least 1, not -3"
    top-fraction ldo_divider resistor_string_top_fraction.tcl {divider top_units 2.5} "divider(top_units) must be a whole number, not '2.5'"
    bottom-word ldo_divider resistor_string_bottom_word.tcl {divider bottom_units many} "divider(bottom_units) must be a whole number, not 'many'"
    one-dummy ldo_divider resistor_string_one_dummy.tcl {divider dummies 1} "divider(dummies) must be at least 2, not 1"
    other-width ldo_rfilter resistor_string_wide.tcl {divider w_um 0.6} "asks for divider(w_um) = 0.6 but rppd_unit is drawn at 0.5"
    other-length ldo_rz resistor_string_short.tcl {divider l_um 10} "asks for divider(l_um) = 10 but rppd_unit is drawn at 20"
} {
    test resistor-string-$name "the tiler refuses $file for [expr {$cell eq "" ? "no cell" : $cell}]" -body {
        set sizes [sizes_case $cases/resistor_string_good.tcl $out/sizes $file $change]
        lassign [refusal [tile $cell $sizes $name]] code count line
        list $code $count [string match "*$message*" $line]
    } -result {1 1 1}
    test resistor-string-$name-writes-nothing "no layout is left after $name" -body {
        glob -nocomplain -directory $out/$name *.mag *.gds
    } -result {}
}

foreach {name cell table message} {
    rings-rz-no-well ldo_rz no_well.txt "ring table lists no well ring for ldo_rz, which has an n-well"
    rings-rz-no-substrate ldo_rz no_substrate.txt "ring table lists no substrate ring for ldo_rz"
    rings-divider-no-substrate ldo_divider no_substrate.txt "ring table lists no substrate ring for ldo_divider"
    rings-rfilter-well ldo_rfilter well_everywhere.txt "ring table lists a well ring for ldo_rfilter, which has no n-well"
} {
    test resistor-string-$name "the tiler refuses the ring table $table for $cell" -body {
        lassign [refusal [tile $cell $cases/resistor_string_good.tcl $name $ring_cases/$table]] code count line
        list $code $count [string match "*$message" $line]
    } -result {1 1 1}
    test resistor-string-$name-writes-nothing "no layout is left after the ring table $table" -body {
        glob -nocomplain -directory $out/$name *.mag *.gds
    } -result {}
}

# STRINGS
test resistor-string-rz {R_z folds into two rows with a dummy at each row end} -body {
    lassign [tile ldo_rz $cases/resistor_string_good.tcl good] code output
    set mag $out/good/ldo_rz.mag
    list $code [uses $mag rppd_unit] [uses $mag rppd_dummy] [regexp {ldo_rz, 44 units and 4 dummies in 2 rows} $output] \
        [file exists $out/good/ldo_rz.gds]
} -result {0 44 4 1 1}

test resistor-string-rz-ports {R_z has its ports labelled in the top cell} -body {
    port_names $out/good/ldo_rz.mag
} -result {a b vss well}

test resistor-string-rz-well {R_z sits in an n-well inside a ring of n-well ties} -body {
    set channel [open $out/good/ldo_rz.mag r]
    set text [read $channel]
    close $channel
    list [regexp -line {^<< nwell >>$} $text] [regexp -line {^<< hvntapdiffcont >>$} $text]
} -result {1 1}

test resistor-string-rfilter {the filter resistor stays in one row} -body {
    lassign [tile ldo_rfilter $cases/resistor_string_good.tcl good] code output
    set mag $out/good/ldo_rfilter.mag
    list $code [uses $mag rppd_unit] [uses $mag rppd_dummy] [regexp {ldo_rfilter, 13 units and 2 dummies in 1 row,} $output] \
        [port_names $mag]
} -result {0 13 2 1 {a b vss}}

test resistor-string-divider {the divider has its top and bottom units and its dummies} -body {
    lassign [tile ldo_divider $cases/resistor_string_good.tcl good] code output
    set mag $out/good/ldo_divider.mag
    list $code [uses $mag rppd_unit] [uses $mag rppd_dummy] [regexp {ldo_divider, 24 units and 2 dummies in 1 row,} $output] \
        [port_names $mag]
} -result {0 24 2 1 {tap top vss}}

test resistor-string-no-well {only R_z is drawn in an n-well} -body {
    set wells {}
    foreach cell {ldo_rfilter ldo_divider} {
        set channel [open $out/good/$cell.mag r]
        lappend wells [regexp -line {^<< nwell >>$} [read $channel]]
        close $channel
    }
    set wells
} -result {0 0}

test resistor-string-substrate {every string sits in a closed ring of substrate ties} -body {
    set counts {}
    foreach cell {ldo_rz ldo_rfilter ldo_divider} {
        lappend counts [rects $out/good/$cell.mag hvptapdiffcont]
    }
    set counts
} -result {4 4 4}

test resistor-string-fill {a short last row is filled out with dummies} -body {
    lassign [tile ldo_rz $cases/resistor_string_fill.tcl fill] code output
    set mag $out/fill/ldo_rz.mag
    list $code [uses $mag rppd_unit] [uses $mag rppd_dummy] [regexp {ldo_rz, 45 units and 5 dummies in 2 rows} $output]
} -result {0 45 5 1}

test resistor-string-odd-dummies {an odd count of divider dummies rounds up to one more at an end} -body {
    lassign [tile ldo_divider $cases/resistor_string_fill.tcl fill] code output
    set mag $out/fill/ldo_divider.mag
    list $code [uses $mag rppd_unit] [uses $mag rppd_dummy] [regexp {ldo_divider, 9 units and 4 dummies in 1 row,} $output]
} -result {0 9 4 1}

cleanupTests
