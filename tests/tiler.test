package require tcltest
namespace import ::tcltest::*

set cases tests/cases/sizes
set ring_cases tests/cases/rings
set out build/tests/tiler
file mkdir $out

# RINGS names a ring table in place of the project's
proc tile {sizes name {rings ""}} {
    global env out
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(KILDA_SIZES) $sizes
    set env(KILDA_LAYOUT) $out/$name
    set env(PDK) ihp-sg13g2
    if {$rings ne ""} { set env(KILDA_RINGS) $rings }
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc layout/pass_array.tcl < /dev/null 2>@1
    } output options]
    unset -nocomplain env(KILDA_SIZES) env(KILDA_LAYOUT) env(KILDA_RINGS)
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

proc refusal {result} {
    lassign $result code output
    return [list $code [lindex [regexp -inline {pass_array: [^\n]*} $output] 0]]
}

proc uses {path} {
    set channel [open $path r]
    set count [regexp -all -line {^use pass_finger } [read $channel]]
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

# REFUSALS
foreach {name file message} {
    missing-file nothing_here.tcl "does not exist"
    fingers-missing no_fingers.tcl "has no pass(fingers)"
    fingers-zero zero.tcl "must be at least 1, not 0"
    fingers-negative negative.tcl "must be at least 1, not -4"
    fingers-fraction fraction.tcl "must be a whole number, not '2.5'"
    fingers-word word.tcl "must be a whole number, not 'many'"
    garbled garbled.tcl "could not be read"
    other-length other_length.tcl "but the leaf is drawn at W=200 L=0.50"
} {
    test tiler-$name "the tiler refuses $file" -body {
        lassign [refusal [tile $cases/$file $name]] code line
        list $code [string match "*$message*" $line]
    } -result {1 1}
    test tiler-$name-writes-nothing "no layout is left after $file" -body {
        file exists $out/$name/ldo_pass.mag
    } -result 0
}

foreach {name table message} {
    rings-no-well no_well.txt "ring table lists no well ring for ldo_pass, which has an n-well"
    rings-no-substrate no_substrate.txt "ring table lists no substrate ring for ldo_pass"
    rings-unlisted good.txt "ring table lists no rings for ldo_pass"
    rings-missing absent.txt "ring table tests/cases/rings/absent.txt can't be read"
} {
    test tiler-$name "the tiler refuses the ring table $table" -body {
        lassign [refusal [tile $cases/four.tcl $name $ring_cases/$table]] code line
        list $code [string match "*$message" $line]
    } -result {1 1}
    test tiler-$name-writes-nothing "no layout is left after the ring table $table" -body {
        file exists $out/$name/ldo_pass.mag
    } -result 0
}

# ARRAYS
test tiler-four {four fingers tile into one group} -body {
    lassign [tile $cases/four.tcl four] code output
    list $code [uses $out/four/ldo_pass.mag] [regexp {4 fingers in 1 groups} $output]
} -result {0 4 1}

test tiler-two-groups {33 fingers need a second group with an n-tap column} -body {
    lassign [tile $cases/two_groups.tcl two_groups] code output
    list $code [uses $out/two_groups/ldo_pass.mag] [regexp {33 fingers in 2 groups} $output]
} -result {0 33 1}

test tiler-nine-groups {282 fingers tile into nine groups at a pitch of 0.88 um} -body {
    lassign [tile $cases/nine_groups.tcl nine_groups] code output
    list $code [uses $out/nine_groups/ldo_pass.mag] [regexp {282 fingers in 9 groups, 259.58 um wide} $output]
} -result {0 282 1}

test tiler-ports {every port is labelled in the top cell} -body {
    set channel [open $out/four/ldo_pass.mag r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -inline -line {^rlabel \S+ [-\d ]+ (\S+)$} $text] {
        lappend names $name
    }
    lsort $names
} -result {gate vin vout vss}

test tiler-rings {the well ring and a closed substrate ring of ties are drawn} -body {
    list [rects $out/four/ldo_pass.mag hvntapdiffcont] [rects $out/four/ldo_pass.mag hvptapdiffcont]
} -result {4 4}

cleanupTests
