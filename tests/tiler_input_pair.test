package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] sizes_variant.tcl]

set cases tests/cases/sizes
set ring_cases tests/cases/rings
set out build/tests/tiler_input_pair
file mkdir $out

# run the tiler on SIZES into a fresh folder NAME, with the ring table RINGS
# if one is given
proc tile {sizes name {rings ""}} {
    global env out
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file delete -force $out/$name
    set env(KILDA_SIZES) $sizes
    set env(KILDA_LAYOUT) $out/$name
    set env(PDK) ihp-sg13g2
    if {$rings ne ""} { set env(KILDA_RINGS) $rings }
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc layout/input_pair.tcl < /dev/null 2>@1
    } output options]
    unset -nocomplain env(KILDA_SIZES) env(KILDA_LAYOUT) env(KILDA_RINGS)
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

proc refusal {result} {
    lassign $result code output
    return [list $code [regexp -all -line {^input_pair: } $output] [lindex [regexp -inline {input_pair: [^\n]*} $output] 0]]
}

proc layout_text {name} {
    global out
    set channel [open $out/$name/ldo_input_pair.mag r]
    set text [read $channel]
    close $channel
    return $text
}

# rectangles of one layer of a layout
proc rects {name layer} {
    set count 0
    set inside 0
    foreach line [split [layout_text $name] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> found]} {
            set inside [expr {$found eq $layer}]
        } elseif {$inside && [string match "rect *" $line]} {
            incr count
        }
    }
    return $count
}

# REFUSALS
# Cases with a change are written from input_pair_four.tcl.
foreach {name file change message} {
    missing-file input_pair_nothing_here.tcl {} "does not exist"
    garbled input_pair_garbled.tcl {} "could not be read"
    units-missing input_pair_no_units.tcl {amp input_units} "has no amp(input_units)"
    units-zero input_pair_zero.tcl {amp input_units 0} "must be at least 4, not 0"
    units-negative input_pair_negative.tcl {amp input_units -4} "must be at least 4, not -4"
    units-fraction input_pair_fraction.tcl {amp input_units 6.5} "must be a whole number, not '6.5'"
    units-word input_pair_word.tcl {amp input_units many} "must be a whole number, not 'many'"
    units-six input_pair_six.tcl {amp input_units 6} "must be a multiple of four, not 6"
    other-width input_pair_other_width.tcl {amp input_unit_w_um 12} "asks for amp(input_unit_w_um) = 12 but input_unit is drawn at 10"
    other-length input_pair_other_length.tcl {amp input_l_um 1} "asks for amp(input_l_um) = 1 but input_unit is drawn at 2"
    length-missing input_pair_no_length.tcl {amp input_l_um} "has no amp(input_l_um)"
} {
    test pair-$name "the tiler refuses $file in one line" -body {
        set sizes [sizes_case $cases/input_pair_four.tcl $out/sizes $file $change]
        lassign [refusal [tile $sizes $name]] code lines line
        list $code $lines [string match "*$message*" $line]
    } -result {1 1 1}
    test pair-$name-writes-nothing "no layout is left after $file" -body {
        file exists $out/$name/ldo_input_pair.mag
    } -result 0
}

foreach {name table message} {
    rings-no-well no_well.txt "ring table lists no well ring for ldo_input_pair, which has an n-well"
    rings-no-substrate no_substrate.txt "ring table lists no substrate ring for ldo_input_pair"
} {
    test pair-$name "the tiler refuses the ring table $table in one line" -body {
        lassign [refusal [tile $cases/input_pair_four.tcl $name $ring_cases/$table]] code lines line
        list $code $lines [string match "*$message" $line]
    } -result {1 1 1}
    test pair-$name-writes-nothing "no layout is left after the ring table $table" -body {
        file exists $out/$name/ldo_input_pair.mag
    } -result 0
}

# ARRAYS
test pair-four {four units a side tile into two rows of six} -body {
    lassign [tile $cases/input_pair_four.tcl four] code output
    set uses [regexp -all -line {^use input_unit } [layout_text four]]
    list $code $uses [regexp {input_pair: 4 units a side, 2 rows of 6, 40.20 x 35.44 um} $output]
} -result {0 12 1}

test pair-twelve {twelve units a side tile into two rows of fourteen} -body {
    set sizes [sizes_variant $cases/input_pair_four.tcl $out/sizes/input_pair_twelve.tcl amp input_units 12]
    lassign [tile $sizes twelve] code output
    set uses [regexp -all -line {^use input_unit } [layout_text twelve]]
    list $code $uses [regexp {input_pair: 12 units a side, 2 rows of 14, 75.72 x 35.44 um} $output]
} -result {0 28 1}

test pair-ports {every port is labelled in the top cell} -body {
    set names {}
    foreach {line name} [regexp -all -inline -line {^rlabel \S+ [-\d ]+ (\S+)$} [layout_text four]] {
        lappend names $name
    }
    lsort $names
} -result {fb fold_fb fold_ref tail vref vss}

test pair-rings {the well ring and a closed substrate ring of ties are drawn} -body {
    list [rects four hvntapdiffcont] [rects four hvptapdiffcont]
} -result {4 4}

cleanupTests
