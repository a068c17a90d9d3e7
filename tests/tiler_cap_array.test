package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] sizes_variant.tcl]

set cases tests/cases/sizes
set ring_cases tests/cases/rings
set out build/tests/tiler_cap_array
file delete -force $out
file mkdir $out

# RINGS names a ring table in place of the project's
proc tile {cell sizes name {rings ""}} {
    global env out
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {$cell eq ""} {
        unset -nocomplain env(KILDA_CELL)
    } else {
        set env(KILDA_CELL) $cell
    }
    set env(KILDA_SIZES) $sizes
    set env(KILDA_LAYOUT) $out/$name
    set env(PDK) ihp-sg13g2
    if {$rings ne ""} { set env(KILDA_RINGS) $rings }
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc layout/cap_array.tcl < /dev/null 2>@1
    } output options]
    unset -nocomplain env(KILDA_CELL) env(KILDA_SIZES) env(KILDA_LAYOUT) env(KILDA_RINGS)
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

proc refusal {result} {
    lassign $result code output
    return [list $code [lindex [regexp -inline {cap_array: [^\n]*} $output] 0]]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc uses {path} {
    return [regexp -all -line {^use cmim_unit } [read_file $path]]
}

# rectangles of one layer of a .mag
proc rects {path layer} {
    set count 0
    set inside 0
    foreach line [split [read_file $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [string match "rect *" $line]} {
            incr count
        }
    }
    return $count
}

# REFUSALS
# A directory stands in for an unreadable file, because root can read any file.
# Cases with a change are written from cap_array_good.tcl.
foreach {name cell file change message} {
    no-cell {} cap_array_good.tcl {} "KILDA_CELL is not set"
    unknown-cell ldo_cx cap_array_good.tcl {} "no capacitor array 'ldo_cx'"
    missing-file ldo_cc nothing_here.tcl {} "does not exist"
    unreadable ldo_cc . {} "could not be read"
    garbled ldo_cc cap_array_garbled.tcl {} "could not be read"
    tiles-missing ldo_cc cap_array_no_tiles.tcl {comp cc_tiles} "has no comp(cc_tiles)"
    tiles-zero ldo_cff cap_array_zero.tcl {ff tiles 0} "ff(tiles) must be at least 1, not 0"
    tiles-negative ldo_cfilter cap_array_negative.tcl {adapt filter_tiles -2} "adapt(filter_tiles) must be at least 1, not -2"
    tiles-fraction ldo_cbypass cap_array_fraction.tcl {clamp cascode_bypass_tiles 2.5} "clamp(cascode_bypass_tiles) must be a whole number, not '2.5'"
    tiles-word ldo_cc cap_array_word.tcl {comp cc_tiles many} "comp(cc_tiles) must be a whole number, not 'many'"
    side-missing ldo_cc cap_array_no_side.tcl {comp tile_um} "has no comp(tile_um)"
    side-other ldo_cc cap_array_other_side.tcl {comp tile_um 25} "comp(tile_um) = 25 but cmim_unit is drawn at 20"
} {
    test cap-array-$name "the tiler refuses $file for '$cell'" -body {
        set sizes [sizes_case $cases/cap_array_good.tcl $out/sizes $file $change]
        lassign [refusal [tile $cell $sizes $name]] code line
        list $code [string match "*$message*" $line]
    } -result {1 1}
    test cap-array-$name-writes-nothing "no layout is left after $file" -body {
        llength [glob -nocomplain $out/$name/*.mag]
    } -result 0
}

foreach {name cell table message} {
    rings-no-substrate ldo_cc no_substrate.txt "ring table lists no substrate ring for ldo_cc"
    rings-well ldo_cfilter well_everywhere.txt "ring table lists a well ring for ldo_cfilter, which has no n-well"
    rings-unlisted ldo_cbypass good.txt "ring table lists no rings for ldo_cbypass"
} {
    test cap-array-$name "the tiler refuses the ring table $table for $cell" -body {
        lassign [refusal [tile $cell $cases/cap_array_good.tcl $name $ring_cases/$table]] code line
        list $code [string match "*$message" $line]
    } -result {1 1}
    test cap-array-$name-writes-nothing "no layout is left after the ring table $table" -body {
        llength [glob -nocomplain $out/$name/*.mag]
    } -result 0
}

# ARRAYS
# Each size takes in the substrate ring, 2 um outside the plates.
foreach {cell tiles shape size} {
    ldo_cc 7 "3 columns by 3 rows" "68.80 x 68.80"
    ldo_cff 1 "1 columns by 1 rows" "25.20 x 25.20"
    ldo_cfilter 4 "2 columns by 2 rows" "47.00 x 47.00"
    ldo_cbypass 5 "3 columns by 2 rows" "68.80 x 47.00"
} {
    test cap-array-$cell "$tiles tiles of $cell in $shape" -body {
        lassign [tile $cell $cases/cap_array_good.tcl $cell] code output
        list $code [uses $out/$cell/$cell.mag] \
            [string match "*cap_array: $cell, $tiles tiles in $shape, $size um*" $output]
    } -result [list 0 $tiles 1]
}

test cap-array-ports {every port is labelled in the top cell} -body {
    set names {}
    foreach {line layer name} [regexp -all -inline -line {^rlabel (\S+) [-\d ]+ (\S+)$} [read_file $out/ldo_cc/ldo_cc.mag]] {
        lappend names $name $layer
    }
    lsort -stride 2 $names
} -result {bottom metal5 top metal6 vss metal1}

test cap-array-substrate {every array sits in a closed ring of substrate ties} -body {
    set counts {}
    foreach cell {ldo_cc ldo_cff ldo_cfilter ldo_cbypass} {
        lappend counts [rects $out/$cell/$cell.mag hvptapdiffcont]
    }
    set counts
} -result {4 4 4 4}

cleanupTests
