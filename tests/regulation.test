package require tcltest
namespace import ::tcltest::*
source [file join [pwd] kilda regulation.tcl]

# a spec folder of signoff sim, one run folder a sample with its run.log
proc spec_folder {name runs} {
    set dir [file join build tests regulation $name]
    file delete -force $dir
    foreach {bench folder log} $runs {
        file mkdir [file join $dir $bench $folder]
        if {$log eq "-"} { continue }
        set channel [open [file join $dir $bench $folder run.log] w]
        puts $channel $log
        close $channel
    }
    return $dir
}

proc judge {runs {pending ""} {benches dc}} {
    kilda::regulation::count [spec_folder case $runs] 20261226 $benches 1.164 1.236 $pending
}

set on "Circuit: * dc\nvout_v = 1.20001"

# SAMPLE INDEX
test index-own-seed {a sample of signoff's own draw is its tag} -body {
    kilda::regulation::index 7
} -result 7

test index-other-seed {a sample of another draw is the tag's last four digits} -body {
    kilda::regulation::index 612260059
} -result 59

# LIMITS
test on-regulation {a sample inside the row is not counted} -body {
    dict get [judge [list dc tt_iload_1m_sample_612260001 $on]] off
} -result {}

test at-min {a sample exactly at the row's min is on the regulation point} -body {
    dict get [judge {dc tt_iload_1m_sample_612260001 "vout_v = 1.164"}] off
} -result {}

test past-min {a sample just under the row's min is off} -body {
    dict get [judge {dc tt_iload_1m_sample_612260004 "vout_v = 1.1639"}] off
} -result {{dc iload_1m sample 4 (run 612260004): vout 1.1639 V}}

test past-max {a sample just over the row's max is off} -body {
    dict get [judge {dc tt_iload_50m_sample_612260004 "vout_v = 1.2361"}] off
} -result {{dc iload_50m sample 4 (run 612260004): vout 1.2361 V}}

test zero-state {the zero-output state is off} -body {
    dict get [judge {loop tt_cout_1u_iload_50m_sample_612260008 "vout_v = 0.0036"} "" loop] off
} -result {{loop cout_1u_iload_50m sample 8 (run 612260008): vout 0.0036 V}}

# RUNS WITHOUT A VALUE
test failed-op {a run whose op failed prints vout_v without a number and is off} -body {
    dict get [judge {dc tt_iload_1m_sample_612260120 "Error: Transient op failed, timestep too small\nvout_v = "}] off
} -result {{dc iload_1m sample 120 (run 612260120): vout_v printed as '', not a number (Error: Transient op failed, timestep too small)}}

test no-log {a run folder without run.log is off} -body {
    dict get [judge {dc tt_iload_1m_sample_612260002 -}] off
} -result {{dc iload_1m sample 2 (run 612260002): no run.log}}

test no-vout {a log that never printed vout_v is off} -body {
    dict get [judge {dc tt_iload_1m_sample_612260002 "Circuit: * dc"}] off
} -result {{dc iload_1m sample 2 (run 612260002): no vout_v}}

test nan {vout_v printed as nan is off} -body {
    dict get [judge {dc tt_iload_1m_sample_612260002 "vout_v = nan"}] off
} -result {{dc iload_1m sample 2 (run 612260002): vout_v printed as 'nan', not a number}}

test twice {a log with two vout_v lines is off} -body {
    dict get [judge {dc tt_iload_1m_sample_612260002 "vout_v = 1.2\nvout_v = 1.2"}] off
} -result {{dc iload_1m sample 2 (run 612260002): vout_v printed 2 times}}

# LEAST AND GREATEST
test range-low-first {least and greatest with the lower value first} -body {
    set result [judge {dc tt_iload_1m_sample_612260001 "vout_v = 1.19" dc tt_iload_1m_sample_612260002 "vout_v = 1.21"}]
    list [dict get $result least] [dict get $result greatest] [dict get $result samples]
} -result {1.19 1.21 2}

test range-high-first {least and greatest with the higher value first} -body {
    set result [judge {dc tt_iload_1m_sample_612260001 "vout_v = 1.21" dc tt_iload_1m_sample_612260002 "vout_v = 1.19"}]
    list [dict get $result least] [dict get $result greatest]
} -result {1.19 1.21}

# PENDING ROWS
test listed-open {an off sample that is listed is open, not off} -body {
    set result [judge {dc tt_iload_1m_sample_612260004 "vout_v = 0.0036"} "mc_op:20261226:dc:iload_1m:4  vout 3.6 mV"]
    list [dict get $result off] [dict get $result open]
} -result {{} {{dc iload_1m sample 4 (run 612260004): vout 0.0036 V}}}

test listed-other-seed {a row of another seed does not list the sample} -body {
    dict get [judge {dc tt_iload_1m_sample_612260004 "vout_v = 0.0036"} "mc_op:7:dc:iload_1m:4  vout 3.6 mV"] off
} -result {{dc iload_1m sample 4 (run 612260004): vout 0.0036 V}}

test listed-stale {a listed sample back on the regulation point is stale} -body {
    dict get [judge [list dc tt_iload_1m_sample_612260004 $on] "mc_op:20261226:dc:iload_1m:4  vout 3.6 mV"] stale
} -result {{dc iload_1m sample 4 (run 612260004): vout 1.20001 V, on the regulation point}}

test listed-not-run {a listed sample that the run does not hold is stale} -body {
    dict get [judge [list dc tt_iload_1m_sample_612260001 $on] "mc_op:20261226:dc:iload_1m:59  vout 3.6 mV"] stale
} -result {{dc iload_1m 59: listed, but not in this run}}

test listed-other-bench {a listed sample of a bench not counted is left to that bench} -body {
    dict get [judge [list dc tt_iload_1m_sample_612260001 $on] "mc_op:20261226:loop:cout_1u_iload_50m:59  vout 3.6 mV"] stale
} -result {}

# BAD INPUT
test no-folder {a missing spec folder fails} -body {
    kilda::regulation::count build/tests/regulation/none 1 dc 1.164 1.236 ""
} -returnCodes error -match glob -result {no spec folder*}

test no-samples {a bench without sample runs fails} -body {
    judge {dc tt_iload_1m $on}
} -returnCodes error -match glob -result {no mismatch samples of dc in*}

test other-bench {a bench the run did not hold fails} -body {
    judge [list dc tt_iload_1m_sample_612260001 $on] "" {dc loop}
} -returnCodes error -match glob -result {no mismatch samples of loop in*}

test garbled-folder {a sample folder without its point fails} -body {
    judge [list dc sample_612260001 $on]
} -returnCodes error -match glob -result {unread run folder sample_612260001}

test garbled-limit {a limit that is not a number fails} -body {
    kilda::regulation::count [spec_folder case [list dc tt_iload_1m_sample_1 $on]] 1 dc 1.164 high ""
} -returnCodes error -result {vout limit 'high' is not a number}

test crossed-limits {limits that leave no range fail} -body {
    kilda::regulation::count [spec_folder case [list dc tt_iload_1m_sample_1 $on]] 1 dc 1.236 1.164 ""
} -returnCodes error -match glob -result {*leave no range}

cleanupTests
