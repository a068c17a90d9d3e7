package require tcltest
namespace import ::tcltest::*
foreach name {sizes compare} { source [file join [pwd] kilda $name.tcl] }

set cases tests/cases/compare
set sizes [kilda::sizes::load $cases/sizes.tcl]
set listed "compare:undershoot:ss_hot_1u   predicted 100 mV"

# RATIO: the larger over the smaller, in both senses
test compare-ratio-over {a simulation of half the prediction less a little is past a factor of 2} -body {
    set r [kilda::compare::ratio 100.0 49.9]
    list [format %.4f [dict get $r ratio]] [dict get $r within]
} -result {2.0040 0}

test compare-ratio-under {a simulation of twice the prediction and a little is past a factor of 2} -body {
    dict get [kilda::compare::ratio 100.0 200.1] within
} -result 0

test compare-ratio-inside {a ratio of 1.996 is within a factor of 2} -body {
    dict get [kilda::compare::ratio 100.0 50.1] within
} -result 1

test compare-ratio-zero {a zero figure fails} -body {
    kilda::compare::ratio 100.0 0
} -returnCodes error -result {'0' is not a positive figure}

# THE UNDERSHOOT ROW
test compare-undershoot-within {within a factor of 2 and not listed passes} -body {
    lindex [kilda::compare::undershoot $sizes $cases/log_within.txt ""] 0
} -result ok

test compare-undershoot-miss {beyond a factor of 2 and not listed fails} -body {
    kilda::compare::undershoot $sizes $cases/log_below.txt ""
} -match glob -result {fail {*ratio 2.00, beyond a factor of 2 and not listed*}}

test compare-undershoot-listed {beyond a factor of 2 and listed is open} -body {
    lindex [kilda::compare::undershoot $sizes $cases/log_above.txt $listed] 0
} -result open

test compare-undershoot-stale {within a factor of 2 but listed fails} -body {
    lindex [kilda::compare::undershoot $sizes $cases/log_within.txt $listed] 0
} -result fail

# BAD INPUT
test compare-log-missing {a missing run log fails} -body {
    kilda::compare::undershoot $sizes $cases/none.txt ""
} -returnCodes error -match glob -result {no run log *}

test compare-log-garbled {a figure that is not a number fails} -body {
    kilda::compare::undershoot $sizes $cases/log_garbled.txt ""
} -returnCodes error -match glob -result {*undershoot_mv is '1OO', not a number}

test compare-log-no-figure {a log without the figure fails} -body {
    kilda::compare::undershoot $sizes $cases/log_none.txt ""
} -returnCodes error -match glob -result {*prints no undershoot_mv}

test compare-log-twice {a figure printed twice fails} -body {
    kilda::compare::undershoot $sizes $cases/log_twice.txt ""
} -returnCodes error -match glob -result {*prints undershoot_mv 2 times}

test compare-no-prediction {sizes without the prediction fail} -body {
    kilda::compare::undershoot [dict create bias {unit 1e-6}] $cases/log_within.txt ""
} -returnCodes error -match glob -result {the sizes hold no *}

cleanupTests
