package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] sizes_variant.tcl]

set cases tests/cases/sizes
set rings tests/cases/rings
set out build/tests/tiler_adapt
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
        exec magic -dnull -noconsole -rcfile $rc layout/adapt.tcl < /dev/null 2>@1
    } output options]
    unset -nocomplain env(KILDA_SIZES) env(KILDA_LAYOUT) env(KILDA_RINGS)
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

proc refusal {result} {
    lassign $result code output
    return [list $code [regexp -all -line {^adapt: } $output] [lindex [regexp -inline {adapt: [^\n]*} $output] 0]]
}

proc layout_text {name} {
    global out
    set channel [open $out/$name/ldo_adapt.mag r]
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
# Cases with a change are written from adapt_good.tcl.
foreach {name file change ring_table message} {
    missing-file adapt_nothing_here.tcl {} {} "does not exist"
    garbled adapt_garbled.tcl {} {} "could not be read"
    units-missing adapt_no_units.tcl {adapt units} {} "has no adapt(units)"
    units-zero adapt_zero.tcl {adapt units 0} {} "must be at least 1, not 0"
    units-negative adapt_negative.tcl {adapt units -16} {} "must be at least 1, not -16"
    units-fraction adapt_fraction.tcl {adapt units 7.5} {} "must be a whole number, not '7.5'"
    units-word adapt_word.tcl {adapt units lots} {} "must be a whole number, not 'lots'"
    sense-missing adapt_no_sense.tcl {adapt sense_w_um} {} "has no adapt(sense_w_um)"
    sense-zero adapt_sense_zero.tcl {adapt sense_w_um 0} {} "adapt(sense_w_um) must be a positive number, not '0'"
    sense-short adapt_short.tcl {adapt sense_l_um 0.3} {} "adapt(sense_l_um) = 0.3 um is below the pmos rating of 0.5 um"
    no-well-ring adapt_good.tcl {} no_well.txt "ring table lists no well ring for ldo_adapt, which has an n-well"
    unlisted adapt_good.tcl {} pass_only.txt "ring table lists no rings for ldo_adapt"
} {
    set table [expr {$ring_table eq "" ? "" : "$rings/$ring_table"}]
    test adapt-$name "the tiler refuses $file $ring_table in one line" -body {
        set sizes [sizes_case $cases/adapt_good.tcl $out/sizes $file $change]
        lassign [refusal [tile $sizes $name $table]] code lines line
        list $code $lines [string match "*$message*" $line]
    } -result {1 1 1}
    test adapt-$name-writes-nothing "no layout is left after $file $ring_table" -body {
        file exists $out/$name/ldo_adapt.mag
    } -result 0
}

# CELLS
# PMOS gates: the pa_diode units, two dummies and the sense device's two
# fingers. NMOS: two rows of the units of both sides with a dummy at each end.
test adapt-sixteen {sixteen units a side give 20 PMOS gates and 36 NMOS} -body {
    lassign [tile $cases/adapt_good.tcl sixteen] code output
    set text [layout_text sixteen]
    list $code [gates $text hvpmos] [gates $text hvnmos] \
        [regexp {adapt: 16 units a side, 19 PMOS and 36 NMOS with dummies, 92.40 x 48.90 um} $output]
} -result {0 20 36 1}

test adapt-five {five units a side, an odd count, still fill both rows} -body {
    set sizes [sizes_variant $cases/adapt_good.tcl $out/sizes/adapt_five.tcl adapt units 5]
    lassign [tile $sizes five] code output
    set text [layout_text five]
    list $code [gates $text hvpmos] [gates $text hvnmos] \
        [regexp {adapt: 5 units a side, 8 PMOS and 14 NMOS with dummies, 48.40 x 48.90 um} $output]
} -result {0 9 14 1}

test adapt-ports {every port is labelled in the top cell} -body {
    set names {}
    foreach {line name} [regexp -all -inline -line {^rlabel \S+ [-\d ]+ (\S+)$} [layout_text sixteen]] {
        lappend names $name
    }
    lsort $names
} -result {gate pa vin vss}

cleanupTests
