package require tcltest
namespace import ::tcltest::*
foreach name {spec stress compare crossings} { source [file join [pwd] kilda $name.tcl] }

set cases tests/cases/crossings
set spec [kilda::spec::load signoff/ldo.limits.toml]

proc judge {name {pending pending_none.txt}} {
    global cases spec
    kilda::crossings::judge [kilda::compare::values $cases/$name] $spec {ss_cold ff_hot} dc [kilda::stress::read_file $cases/$pending]
}

proc cell {result row corner} {
    set entry [dict get $result cells $row,$corner]
    list [dict get $entry value] [dict get $entry where] [dict get $entry points] [dict get $entry verdict]
}

proc kilda {args} {
    set status [catch {exec tclsh bin/kilda {*}$args 2>@1} output options]
    if {$status} { set status [lindex [dict get $options -errorcode] 2] }
    return [list $status $output]
}

proc crossings {values pending table} {
    global cases
    kilda crossings --corners ss_cold,ff_hot --benches dc $cases/$values signoff/ldo.limits.toml \
        signoff/ldo_crossings.corners.toml $cases/$pending $table "commit 0000000, a test"
}

# CORNERS AND ROWS
test corners-file {the committed corners file holds the six crossings} -body {
    lmap corner [kilda::crossings::corners signoff/ldo_crossings.corners.toml] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] {*}[kilda::crossings::passives $corner]
    }
} -result {{ss_cold ss 3.0 -40 wcs wcs} {ff_hot ff 3.0 85 bcs bcs} {ss_bcs ss 3.0 85 bcs bcs} {ff_wcs ff 3.6 -40 wcs wcs} {tt_hot_lo tt 3.0 85 typ typ} {tt_hot_hi tt 3.6 85 typ typ}}

test binding-rows {the binding rows of the three benches, no stretch or mismatch row} -body {
    lmap row [kilda::crossings::binding $spec {loop psrr dc}] { dict get $row name }
} -result {loop_gain phase_margin psrr_10k psrr_1m quiescent vout}

test no-binding-row {a bench without a binding row fails} -body {
    kilda::crossings::binding $spec startup
} -returnCodes error -result {no binding row runs on startup}

# WORST FIGURE
test worst-max {the worst of a max row is its greatest value} -body {
    cell [judge met.csv] quiescent ss_cold
} -result {41 iload=1m 2 met}

test worst-max-high-first {the same with the greatest value first} -body {
    cell [judge high_first.csv] quiescent ss_cold
} -result {41 iload=1m 2 met}

test worst-two-sided {the worst of a two-sided row is the value nearest a limit, low side} -body {
    list [cell [judge met.csv] vout ss_cold] [cell [judge high_first.csv] vout ss_cold]
} -result {{1.17 iload=10m 3 met} {1.17 iload=10m 3 met}}

test worst-two-sided-high {the same on the high side, in both orders} -body {
    list [cell [judge met.csv] vout ff_hot] [cell [judge high_first.csv] vout ff_hot]
} -result {{1.23 iload=50m 3 met} {1.23 iload=50m 3 met}}

# LIMITS
test at-limits {values exactly at the limits meet their rows} -body {
    dict get [judge at_limits.csv] miss
} -result {}

test past-max {a value just over max is missed} -body {
    dict get [judge past_max.csv] miss
} -result {{crossing:ff_hot:quiescent: 50.01 uA at iload=1m against max 50 uA}}

test past-min {a value just under min is missed} -body {
    dict get [judge past_min.csv] miss
} -result {{crossing:ss_cold:vout: 1.1639 V at iload=50m against min 1.164 V, max 1.236 V}}

# PENDING ROWS
test listed-miss {a listed miss is open} -body {
    set result [judge past_max.csv pending_listed.txt]
    list [dict get $result miss] [dict get $result open] [lindex [cell $result quiescent ff_hot] 3]
} -result {{} {{crossing:ff_hot:quiescent: 50.01 uA at iload=1m against max 50 uA}} {missed, listed}}

test listed-met {a listed row that is met is stale} -body {
    dict get [judge met.csv pending_listed.txt] stale
} -result {{crossing:ff_hot:quiescent: 43 uA at iload=1m against max 50 uA}}

# BAD INPUT
test missing-file {a missing values file fails} -body {
    judge none.csv
} -returnCodes error -result {no values file tests/cases/crossings/none.csv}

test garbled {a short line fails} -body {
    judge garbled.csv
} -returnCodes error -match glob -result {*garbled line*}

test not-number {a value that is not a number fails} -body {
    judge not_number.csv
} -returnCodes error -match glob -result {*value 'nan' of quiescent*}

test missing-corner {a corner without values fails} -body {
    judge no_ff_hot.csv
} -returnCodes error -result {row quiescent has no value at ff_hot}

test sample-line {a mismatch sample in the run fails} -body {
    judge sample.csv
} -returnCodes error -match glob -result {row quiescent at ss_cold iload=1m sample 1 is a mismatch sample*}

test corners-missing-file {a missing corners file fails} -body {
    kilda::crossings::corners tests/cases/crossings/none.toml
} -returnCodes error -match glob -result {*does not exist}

# TABLE AND COMMAND
test table-first-line {the table says on its first line that it is generated} -setup {
    file delete -force build/tests/crossings
} -body {
    lassign [crossings met.csv pending_none.txt build/tests/crossings/met.rst] status
    set channel [open build/tests/crossings/met.rst r]
    set text [read $channel]
    close $channel
    list $status [lindex [split $text \n] 0] [regexp {commit 0000000, a test} $text] [regexp -all {, met\n} $text]
} -result {0 {.. generated by make crossings (bin/kilda crossings) from tests/cases/crossings/met.csv, do not edit} 1 4}

test command-miss {an unlisted miss exits 1 and still writes the table} -setup {
    file delete -force build/tests/crossings
} -body {
    lassign [crossings past_max.csv pending_none.txt build/tests/crossings/miss.rst] status output
    list $status [lindex [split $output \n] 0] [file exists build/tests/crossings/miss.rst]
} -result {1 {MISSED crossing:ff_hot:quiescent: 50.01 uA at iload=1m against max 50 uA} 1}

test command-listed {a listed miss exits 0} -body {
    lindex [crossings past_max.csv pending_listed.txt build/tests/crossings/listed.rst] 0
} -result 0

test command-garbled {a garbled values file exits 1 and writes no table} -setup {
    file delete -force build/tests/crossings
} -body {
    lassign [crossings garbled.csv pending_none.txt build/tests/crossings/garbled.rst] status output
    list $status [string match "kilda crossings: *garbled line*" $output] [file exists build/tests/crossings/garbled.rst]
} -result {1 1 0}

test command-unknown-corner {a corner the corners file lacks fails} -body {
    kilda crossings --corners ss_cold,nocorner --benches dc $cases/met.csv signoff/ldo.limits.toml \
        signoff/ldo_crossings.corners.toml $cases/pending_none.txt build/tests/crossings/x.rst run
} -match glob -result {1 {kilda crossings: signoff/ldo_crossings.corners.toml has no corner nocorner*}}

cleanupTests
