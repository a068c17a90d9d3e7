package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] sizes_variant.tcl]

set cases tests/cases/sizes
set rings tests/cases/rings
set out build/tests/tiler_amp
file mkdir $out

proc magic_run {tiler sizes folder {ring_table ""}} {
    global env
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(KILDA_SIZES) $sizes
    set env(KILDA_LAYOUT) $folder
    set env(PDK) ihp-sg13g2
    if {$ring_table ne ""} { set env(KILDA_RINGS) $ring_table }
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc $tiler < /dev/null 2>@1
    } output options]
    unset env(KILDA_SIZES) env(KILDA_LAYOUT)
    if {[info exists env(KILDA_RINGS)]} { unset env(KILDA_RINGS) }
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

# run the tiler on SIZES into a fresh folder NAME, with the pair built there
# first when PAIR is set
proc tile {sizes name {ring_table ""} {pair 0}} {
    global out
    file delete -force $out/$name
    if {$pair} {
        lassign [magic_run layout/input_pair.tcl design/ldo.sizes.tcl $out/$name] code output
        if {$code} { error "input pair tiler failed: $output" }
    }
    return [magic_run layout/amp.tcl $sizes $out/$name $ring_table]
}

proc refusal {result} {
    lassign $result code output
    return [list $code [regexp -all -line {^amp: } $output] [lindex [regexp -inline {amp: [^\n]*} $output] 0]]
}

proc layout_text {name} {
    global out
    set channel [open $out/$name/ldo_amp.mag r]
    set text [read $channel]
    close $channel
    return $text
}

# the rectangles of one layer, which is one for each gate of the top cell
proc gates {text layer} {
    if {![regexp "<< $layer >>\n((?:rect \[^\n\]*\n)*)" $text -> rects]} { return 0 }
    return [regexp -all -line {^rect } $rects]
}

# REFUSALS
# Cases with a change are written from amp_good.tcl.
foreach {name file change message} {
    missing-file amp_nothing_here.tcl {} "does not exist"
    garbled amp_garbled.tcl {} "could not be read"
    tail-missing amp_no_tail.tcl {amp tail_units} "has no amp(tail_units)"
    tail-zero amp_tail_zero.tcl {amp tail_units 0} "amp(tail_units) must be at least 1, not 0"
    tail-word amp_tail_word.tcl {amp tail_units many} "amp(tail_units) must be a whole number, not 'many'"
    sink-negative amp_sink_negative.tcl {amp sink_units -5} "amp(sink_units) must be at least 1, not -5"
    mirror-fraction amp_mirror_fraction.tcl {amp mirror_units 1.5} "amp(mirror_units) must be a whole number, not '1.5'"
    ncas-zero amp_ncas_zero.tcl {amp ncas_w_um 0} "amp(ncas_w_um) must be a positive number, not '0'"
    unit-missing amp_no_unit_p.tcl {bias unit_p_um} "has no bias(unit_p_um)"
} {
    test amp-$name "the tiler refuses $file in one line" -body {
        set sizes [sizes_case $cases/amp_good.tcl $out/sizes $file $change]
        lassign [refusal [tile $sizes $name]] code lines line
        list $code $lines [string match "*$message*" $line]
    } -result {1 1 1}
    test amp-$name-writes-nothing "no layout is left after $file" -body {
        file exists $out/$name/ldo_amp.mag
    } -result 0
}

foreach {name table message} {
    rings-absent good.txt "ring table lists no rings for ldo_amp"
    rings-no-well amp_no_well.txt "ring table lists no well ring for ldo_amp, which has an n-well"
} {
    test amp-$name "the tiler refuses $table in one line" -body {
        lassign [refusal [tile $cases/amp_good.tcl $name $rings/$table]] code lines line
        list $code $lines [string match "*$message*" $line]
    } -result {1 1 1}
    test amp-$name-writes-nothing "no layout is left after $table" -body {
        file exists $out/$name/ldo_amp.mag
    } -result 0
}

# CELLS
# Every unit, dummy and cascode is one gate rectangle in the top cell; the
# pair's devices stay in its own cell.
test amp-good {the design's sizes give every device of the amplifier} -body {
    lassign [tile $cases/amp_good.tcl good "" 1] code output
    set text [layout_text good]
    list $code [gates $text hvpmos] [gates $text hvnmos] [regexp -all -line {^use ldo_input_pair } $text] \
        [regexp {amp: 8 tail, 2 x 5 sink and 2 x 1 mirror units, 4 cascodes, 6 dummies, [\d.]+ x [\d.]+ um} $output]
} -result {0 16 14 1 1}

test amp-small {other counts change the rows and nothing else} -body {
    lassign [tile $cases/amp_small.tcl small "" 1] code output
    set text [layout_text small]
    list $code [gates $text hvpmos] [gates $text hvnmos] \
        [regexp {amp: 4 tail, 2 x 2 sink and 2 x 2 mirror units, 4 cascodes, 6 dummies} $output]
} -result {0 14 8 1}

test amp-ports {every port of the schematic is labelled in the top cell} -body {
    set names {}
    foreach {line name} [regexp -all -inline -line {^rlabel \S+ [-\d ]+ (\S+)$} [layout_text good]] {
        lappend names $name
    }
    lsort $names
} -result {amp_out fb ibias nb ncas pcas vin vref vss}

cleanupTests
