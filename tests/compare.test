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

# THE TABLE
set small [kilda::sizes::load $cases/sizes_small.tcl]
set rows [kilda::compare::values $cases/values_small.csv]

# the rows with one value changed
proc with_value {row corner value} {
    global rows
    set out {}
    foreach entry $rows {
        if {[dict get $entry row] eq $row && [string match "$corner *" [dict get $entry where]]} { dict set entry value $value }
        lappend out $entry
    }
    return $out
}

proc verdicts {rows {pending ""}} {
    global small
    set result [kilda::compare::report [kilda::compare::table $small $rows] $pending]
    list [llength [dict get $result open]] [llength [dict get $result fail]]
}

test compare-table-within {every point within its tolerance passes, other rows are left out} -body {
    list [llength [kilda::compare::table $small $rows]] [verdicts $rows]
} -result {12 {0 0}}

# Each tolerance has an edge band (0.1 dB, 0.2 degrees, a ratio 1 % either
# way): a point inside it is undecided, and fails unless it is listed.
test compare-gain-edges {2.89 dB of gain passes, 3.0 dB is at the edge in both senses, 3.11 dB fails} -body {
    list [verdicts [with_value loop_gain tt 92.89]] [verdicts [with_value loop_gain tt 93.0]] \
        [verdicts [with_value loop_gain tt 93.11]] [verdicts [with_value loop_gain tt 87.0]]
} -result {{0 0} {0 1} {0 1} {0 1}}

test compare-ugf-edges {a ratio of 1.48 passes, 1.5 is at the edge, 1.52 fails, in both senses} -body {
    list [verdicts [with_value ugf_3m tt 296000]] [verdicts [with_value ugf_3m tt 300000]] [verdicts [with_value ugf_3m tt 304000]] \
        [verdicts [with_value ugf_3m tt 135136]] [verdicts [with_value ugf_3m tt 133334]] [verdicts [with_value ugf_3m tt 131578]]
} -result {{0 0} {0 1} {0 1} {0 0} {0 1} {0 1}}

test compare-ugf-double {a unity-gain frequency off by a factor of 2 fails} -body {
    verdicts [with_value ugf_3m ff_cold 150000]
} -result {0 1}

test compare-pm-edges {14.7 degrees pass, 15.0 are at the edge, 15.3 fail} -body {
    list [verdicts [with_value phase_margin ss_hot 67.3]] [verdicts [with_value phase_margin ss_hot 67.0]] \
        [verdicts [with_value phase_margin ss_hot 66.7]]
} -result {{0 0} {0 1} {0 1}}

test compare-psrr-edges {2.89 dB of rejection pass, 3.0 dB are at the edge, 3.11 dB fail} -body {
    list [verdicts [with_value psrr_1m ff_cold 49.11]] [verdicts [with_value psrr_1m ff_cold 49.0]] \
        [verdicts [with_value psrr_1m ff_cold 48.89]]
} -result {{0 0} {0 1} {0 1}}

test compare-edge-listed {a listed point at the edge is open, just inside the tolerance or just past it} -body {
    set key "compare:psrr1m_db:ff_cold_cout_1u_iload_10m   at the edge"
    list [verdicts [with_value psrr_1m ff_cold 49.05] $key] [verdicts [with_value psrr_1m ff_cold 48.95] $key]
} -result {{1 0} {1 0}}

test compare-edge-listed-inside {a listed point inside the tolerance by more than the band fails} -body {
    verdicts [with_value psrr_1m ff_cold 49.11] "compare:psrr1m_db:ff_cold_cout_1u_iload_10m   at the edge"
} -result {0 1}

test compare-listed-miss {a listed miss is open} -body {
    verdicts [with_value phase_margin tt 40] "compare:pm_deg:tt_cout_1u_iload_10m   predicted 80"
} -result {1 0}

test compare-listed-within {a listed point within its tolerance fails} -body {
    verdicts $rows "compare:pm_deg:tt_cout_1u_iload_10m   predicted 80"
} -result {0 1}

test compare-listed-absent {a listed point the table does not hold fails} -body {
    verdicts $rows "compare:pm_deg:tt_cout_4.7u_iload_10m   predicted 80"
} -result {0 1}

test compare-other-keys {compare rows of other figures are not table points} -body {
    verdicts $rows "compare:undershoot:ss_hot_1u   from make undershoot"
} -result {0 0}

# BAD VALUES
test compare-missing-corner {values without a corner fail} -body {
    kilda::compare::table $small [kilda::compare::values $cases/values_no_ff.csv]
} -returnCodes error -result {no loop_gain value at corner ff_cold}

test compare-values-missing {a missing values file fails} -body {
    kilda::compare::values $cases/none.csv
} -returnCodes error -match glob -result {no values file *}

test compare-values-garbled {a garbled line fails} -body {
    kilda::compare::values $cases/values_garbled.csv
} -returnCodes error -match glob -result {*garbled line*}

test compare-values-nan {a NaN value fails} -body {
    kilda::compare::values $cases/values_nan.csv
} -returnCodes error -match glob -result {*value 'NaN' of phase_margin*}

test compare-values-empty {a values file with no rows fails} -body {
    kilda::compare::values $cases/values_empty.csv
} -returnCodes error -match glob -result {*holds no values}

test compare-no-prediction {a point the sizes do not predict fails} -body {
    kilda::compare::table [dict create predict {}] $rows
} -returnCodes error -match glob -result {the sizes hold no prediction tt,0.01,1e-06,gain_db*}

test compare-bad-condition {a load that is not a number fails} -body {
    kilda::compare::where "tt cout=1u iload=1x"
} -returnCodes error -result {'1x' is not a number with an SI prefix}

# REDUCERS
test worst-later {the least value last in the list is found} -body {
    kilda::compare::worst {{tt 0.001 1e-06 60} {ss_hot 0.05 1e-06 52} {ff_cold 0.05 1e-06 48}}
} -result {ff_cold 0.05 1e-06 48}

test worst-earlier {the least value first in the list is found} -body {
    kilda::compare::worst {{ff_cold 0.05 1e-06 48} {ss_hot 0.05 1e-06 52} {tt 0.001 1e-06 60}}
} -result {ff_cold 0.05 1e-06 48}

test worst-equal {of equal values the first is kept, with its condition} -body {
    kilda::compare::worst {{tt 0.001 4.7e-06 50} {ss_hot 0.05 1e-06 50} {ff_cold 0.01 1e-06 70}}
} -result {tt 0.001 4.7e-06 50}

test worst-missing-corner {results without a corner fail} -body {
    kilda::compare::worst {{tt 0.001 1e-06 60} {ss_hot 0.05 1e-06 52}}
} -returnCodes error -result {no result at corner ff_cold}

test worst-nan {a NaN result fails} -body {
    kilda::compare::worst {{tt 0.001 1e-06 60} {ss_hot 0.05 1e-06 NaN} {ff_cold 0.05 1e-06 48}}
} -returnCodes error -result {value 'NaN' at ss_hot is not a number}

test worst-garbled {a result without its condition fails} -body {
    kilda::compare::worst {{tt 60} {ss_hot 0.05 1e-06 52} {ff_cold 0.05 1e-06 48}}
} -returnCodes error -result {garbled result 'tt 60'}

test worst-empty {no results fail} -body {
    kilda::compare::worst {}
} -returnCodes error -result {no results to reduce}

test worst-of-table {the worst phase margin of a table, bench and prediction} -body {
    set table [kilda::compare::table $small $rows]
    list [kilda::compare::worst_of $table pm_deg] [kilda::compare::worst_of $table pm_deg predicted] \
        [kilda::compare::worst_of $table psrr1m_db]
} -result {{ff_cold 0.01 1e-6 75} {ff_cold 0.01 1e-6 78} {ss_hot 0.01 1e-6 47}}

cleanupTests
