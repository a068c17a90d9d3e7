package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] sizes_variant.tcl]

set cases tests/cases/sizes
set rings tests/cases/rings
set out build/tests/tiler_bias
file mkdir $out

# run the tiler on SIZES, and RINGS if given, into a fresh folder NAME
proc tile {sizes name {rings ""}} {
    global env out
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file delete -force $out/$name
    set env(KILDA_SIZES) $sizes
    set env(KILDA_LAYOUT) $out/$name
    set env(PDK) ihp-sg13g2
    if {$rings ne ""} { set env(KILDA_RINGS) $rings }
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc layout/bias.tcl < /dev/null 2>@1
    } output options]
    unset -nocomplain env(KILDA_SIZES) env(KILDA_LAYOUT) env(KILDA_RINGS)
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

proc refusal {result} {
    lassign $result code output
    return [list $code [regexp -all -line {^bias: } $output] [lindex [regexp -inline {bias: [^\n]*} $output] 0]]
}

proc layout_text {name} {
    global out
    set channel [open $out/$name/ldo_bias.mag r]
    set text [read $channel]
    close $channel
    return $text
}

# gate rectangles of one layer, one for each single-finger device
proc gates {text layer} {
    set count 0
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> name]} { set inside [expr {$name eq $layer}] }
        if {$inside && [string match "rect *" $line]} { incr count }
    }
    return $count
}

# REFUSALS
# Cases with a change are written from bias_good.tcl.
foreach {name file change ring_table message} {
    missing-file bias_nothing_here.tcl {} {} "does not exist"
    garbled bias_garbled.tcl {} {} "could not be read"
    reference-missing bias_no_reference.tcl {bias reference_units} {} "has no bias(reference_units)"
    reference-zero bias_zero.tcl {bias reference_units 0} {} "must be at least 1, not 0"
    reference-negative bias_negative.tcl {bias reference_units -2} {} "must be at least 1, not -2"
    reference-fraction bias_fraction.tcl {bias reference_units 2.5} {} "must be a whole number, not '2.5'"
    reference-word bias_word.tcl {bias reference_units many} {} "must be a whole number, not 'many'"
    width-word bias_width_word.tcl {bias unit_p_um wide} {} "bias(unit_p_um) must be a positive number, not 'wide'"
    cascode-missing bias_no_cascode.tcl {amp bias_cascode_l_um} {} "has no amp(bias_cascode_l_um)"
    length-short bias_short.tcl {bias l_um 0.5} {} "bias(l_um) = 0.5 um is below the nmos rating of 0.6 um"
    no-well-ring bias_good.tcl {} no_well.txt "ring table lists no well ring for ldo_bias, which has an n-well"
    unlisted bias_good.tcl {} pass_only.txt "ring table lists no rings for ldo_bias"
} {
    set table [expr {$ring_table eq "" ? "" : "$rings/$ring_table"}]
    test bias-$name "the tiler refuses $file $ring_table in one line" -body {
        set sizes [sizes_case $cases/bias_good.tcl $out/sizes $file $change]
        lassign [refusal [tile $sizes $name $table]] code lines line
        list $code $lines [string match "*$message*" $line]
    } -result {1 1 1}
    test bias-$name-writes-nothing "no layout is left after $file $ring_table" -body {
        file exists $out/$name/ldo_bias.mag
    } -result 0
}

# CELLS
# PMOS: the reference units, nb_source, ncas_source, two dummies and
# pcas_diode. NMOS: nb_diode, pcas_sink, two dummies and ncas_diode.
test bias-two {two reference units give seven PMOS and five NMOS} -body {
    lassign [tile $cases/bias_good.tcl two] code output
    set text [layout_text two]
    list $code [gates $text hvpmos] [gates $text hvnmos] \
        [regexp {bias: 2 reference units, 7 PMOS and 5 NMOS with dummies, 40.40 x 25.65 um} $output]
} -result {0 7 5 1}

test bias-four {four reference units widen the PMOS row by two units} -body {
    set sizes [sizes_variant $cases/bias_good.tcl $out/sizes/bias_four.tcl bias reference_units 4]
    lassign [tile $sizes four] code output
    set text [layout_text four]
    list $code [gates $text hvpmos] [gates $text hvnmos] \
        [regexp {bias: 4 reference units, 9 PMOS and 5 NMOS with dummies, 48.40 x 25.65 um} $output]
} -result {0 9 5 1}

test bias-ports {every port is labelled in the top cell} -body {
    set names {}
    foreach {line name} [regexp -all -inline -line {^rlabel \S+ [-\d ]+ (\S+)$} [layout_text two]] {
        lappend names $name
    }
    lsort $names
} -result {ibias nb ncas pcas vin vss}

cleanupTests
