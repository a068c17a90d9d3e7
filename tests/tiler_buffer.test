package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] sizes_variant.tcl]

set cases tests/cases/sizes
set out build/tests/tiler_buffer
file mkdir $out

proc magicrc {} {
    global env
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

# run the tiler on SIZES into a fresh folder NAME, with RINGS as the ring table
proc tile {sizes name {rings ""}} {
    global env out
    file delete -force $out/$name
    set env(KILDA_SIZES) $sizes
    set env(KILDA_LAYOUT) $out/$name
    set env(PDK) ihp-sg13g2
    if {$rings ne ""} { set env(KILDA_RINGS) $rings }
    set status [catch {
        exec magic -dnull -noconsole -rcfile [magicrc] layout/buffer.tcl < /dev/null 2>@1
    } output options]
    unset env(KILDA_SIZES) env(KILDA_LAYOUT)
    if {$rings ne ""} { unset env(KILDA_RINGS) }
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

proc refusal {result} {
    lassign $result code output
    return [list $code [regexp -all -line {^buffer: } $output] [lindex [regexp -inline {buffer: [^\n]*} $output] 0]]
}

proc layout_text {name} {
    global out
    set channel [open $out/$name/ldo_buffer.mag r]
    set text [read $channel]
    close $channel
    return $text
}

# Magic extracts one device a finger, dummies included
proc extracted {name} {
    global out
    set folder [file normalize $out/$name]
    set script $folder/extract.tcl
    set channel [open $script w]
    puts $channel "load $folder/ldo_buffer\nextract path $folder\nextract all\nquit -noprompt"
    close $channel
    exec magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null >/dev/null 2>/dev/null
    set channel [open $folder/ldo_buffer.ext r]
    set text [read $channel]
    close $channel
    set counts {}
    foreach type {sg13_hv_pmos sg13_hv_nmos} {
        lappend counts [regexp -all -line "^device msubckt $type " $text]
    }
    return $counts
}

# REFUSALS
# Cases with a change are written from buffer_small.tcl.
foreach {name file change message} {
    missing-file buffer_nothing_here.tcl {} "does not exist"
    garbled buffer_garbled.tcl {} "could not be read"
    floor-missing buffer_no_floor.tcl {buffer floor_units} "has no buffer(floor_units)"
    floor-zero buffer_floor_zero.tcl {buffer floor_units 0} "buffer(floor_units) must be at least 1, not 0"
    adaptive-negative buffer_adaptive_negative.tcl {buffer adaptive_units -3} "buffer(adaptive_units) must be at least 1, not -3"
    adaptive-fraction buffer_adaptive_fraction.tcl {buffer adaptive_units 2.5} "buffer(adaptive_units) must be a whole number, not '2.5'"
    keeper-word buffer_keeper_word.tcl {clamp keeper_stack many} "clamp(keeper_stack) must be a whole number, not 'many'"
    keeper-bias-missing buffer_no_keeper_bias.tcl {clamp keeper_bias_stack} "has no clamp(keeper_bias_stack)"
    cascode-bias-zero buffer_cascode_bias_zero.tcl {clamp cascode_bias_stack 0} "clamp(cascode_bias_stack) must be at least 1, not 0"
    keeper-length-missing buffer_no_keeper_length.tcl {clamp keeper_l_um} "has no clamp(keeper_l_um)"
    windup-negative buffer_windup_negative.tcl {clamp windup_l_um -1} "clamp(windup_l_um) must be a positive number, not '-1'"
} {
    test buffer-$name "the tiler refuses $file in one line" -body {
        set sizes [sizes_case $cases/buffer_small.tcl $out/sizes $file $change]
        lassign [refusal [tile $sizes $name]] code lines line
        list $code $lines [string match "*$message*" $line]
    } -result {1 1 1}
    test buffer-$name-writes-nothing "no layout is left after $file" -body {
        file exists $out/$name/ldo_buffer.mag
    } -result 0
}

foreach {name rings message} {
    rings-unlisted tests/cases/rings/good.txt "ring table lists no rings for ldo_buffer"
    rings-no-well tests/cases/rings/buffer_no_well.txt "ring table lists no well ring for ldo_buffer"
    rings-missing tests/cases/rings/nothing_here.txt "can't be read"
} {
    test buffer-$name "the tiler refuses a ring table without the buffer's rings" -body {
        lassign [refusal [tile $cases/buffer_small.tcl $name $rings]] code lines line
        list $code $lines [string match "*$message*" $line] [file exists $out/$name/ldo_buffer.mag]
    } -result {1 1 1 0}
}

# A SMALL BUFFER
# follower 2 fingers, cascode 3, clamp 1; pull-ups 2 + 3 units in two rows
# with a dummy at each end; a cascode bias stack of 3, 2 keepers, 1 keeper
# bias, the windup device, the sink with its two dummies and the keeper diode
test buffer-small {the small sizes give every device and dummy} -body {
    lassign [tile $cases/buffer_small.tcl small] code output
    set line [lindex [regexp -inline {buffer: [^\n]*} $output] 0]
    list $code [regexp {^buffer: 14 devices and 6 dummies, 2 \+ 3 pull-up units in 1 \+ 1 rows, [\d.]+ x [\d.]+ um$} $line] \
        [extracted small]
} -result [list 0 1 [list [expr {2 + 3 + 3 + 1 + (2 + 2) + (3 + 2) + 2 + 1}] [expr {1 + 3 + 1}]]]

test buffer-ports {every port of the schematic is labelled in the top cell} -body {
    set names {}
    foreach {line name} [regexp -all -inline -line {^rlabel \S+ [-\d ]+ (\S+)$} [layout_text small]] {
        lappend names $name
    }
    lsort $names
} -result [lsort {vin vss vout gate amp_out ibias pa_slow ncas nb cascode_gate}]

cleanupTests
