package require tcltest
namespace import ::tcltest::*
foreach name {spec stress compare regulation mc} { source [file join [pwd] kilda $name.tcl] }

set cases tests/cases/mc
set spec [kilda::spec::load signoff/ldo.limits.toml]

proc judge {name {pending pending_none.txt}} {
    global cases spec
    set path $cases/$name
    kilda::mc::judge [kilda::compare::values $path] $spec [kilda::stress::read_file $cases/$pending] [file dirname $path]
}

proc figure {result point} {
    foreach figure [dict get $result figures] {
        if {[dict get $figure point] eq $point} { return $figure }
    }
    error "no figure at $point"
}

proc rounded {figure} {
    lmap name {count least greatest mean sigma} { format %.7g [dict get $figure $name] }
}

proc kilda {args} {
    set status [catch {exec tclsh bin/kilda {*}$args 2>@1} output options]
    if {$status} { set status [lindex [dict get $options -errorcode] 2] }
    return [list $status $output]
}

# STATISTICS
# 1.19, 1.20, 1.21, 1.22: mean 1.205, squares 5e-4 over n - 1 = 3, sigma 0.01290994
test known-values {least, greatest, mean and sigma against the hand calculation} -body {
    rounded [figure [judge known.csv] tt_iload_1m]
} -result {4 1.19 1.22 1.205 0.01290994}

test known-two {two samples: mean 1.205, sigma 0.005 times root 2} -body {
    rounded [figure [judge known.csv] tt_iload_50m]
} -result {2 1.2 1.21 1.205 0.007071068}

test low-first {least and greatest with the lower value first} -body {
    lrange [rounded [figure [judge low_first.csv] tt_iload_1m]] 1 2
} -result {1.19 1.21}

test high-first {least and greatest with the higher value first} -body {
    lrange [rounded [figure [judge high_first.csv] tt_iload_1m]] 1 2
} -result {1.19 1.21}

test one-value {one value gives no sigma} -body {
    kilda::mc::statistics {1.2}
} -returnCodes error -result {1 value gives no sigma}

test other-rows {rows without samples are left out} -body {
    lmap figure [dict get [judge known.csv] figures] { dict get $figure row }
} -result {vout_mismatch vout_mismatch}

# LIMITS
test at-limits {samples exactly at min and max meet the row} -body {
    dict get [judge at_limits.csv] miss
} -result {}

test past-min {a sample just under min misses} -body {
    dict get [judge past_min.csv] miss
} -result {{mc:vout_mismatch:tt_iload_1m:318470001: 1.1639 V, below min 1.164}}

test past-max {a sample just over max misses} -body {
    dict get [judge past_max.csv] miss
} -result {{mc:vout_mismatch:tt_iload_50m:318470002: 1.2361 V, above max 1.236}}

# PENDING ROWS
test listed-miss {a listed miss is open, not a miss} -body {
    set result [judge past_min.csv pending_listed.txt]
    list [dict get $result miss] [dict get $result open]
} -result {{} {{mc:vout_mismatch:tt_iload_1m:318470001: 1.1639 V, below min 1.164}}}

test listed-met {a listed sample that meets its row is stale} -body {
    dict get [judge known.csv pending_listed.txt] stale
} -result {{mc:vout_mismatch:tt_iload_1m:318470001: 1.19 V, met}}

# RUN FOLDERS
# A signoff sim folder whose row has one sample without a value, written here
# as build output: the values file and one run.log a sample.
proc run_folders {} {
    global cases
    set dir build/tests/mc/runs
    file delete -force $dir
    file mkdir $dir/spec
    file copy $cases/runs_values.csv $dir/spec/values.csv
    foreach {point log} {
        tt_iload_1m_sample_318470001 "vout_v = 1.201"
        tt_iload_1m_sample_318470002 "Error: Transient op failed, timestep too small\nvout_v = "
        tt_iload_1m_sample_318470003 "vout_v = 1.203"
        tt_iload_50m_sample_318470001 "vout_v = 1.201"
        tt_iload_50m_sample_318470002 "vout_v = 1.202"
        tt_iload_50m_sample_318470003 "vout_v = 1.203"
    } {
        file mkdir $dir/spec/dc/$point
        set channel [open $dir/spec/dc/$point/run.log w]
        puts $channel [subst -nocommands -novariables $log]
        close $channel
    }
    return $dir/spec/values.csv
}

test no-value {a sample without a value is a miss, read from its run folder} -body {
    set path [run_folders]
    set result [kilda::mc::judge [kilda::compare::values $path] $spec [kilda::stress::read_file $cases/pending_none.txt] [file dirname $path]]
    list [dict get $result miss] [rounded [figure $result tt_iload_1m]] [dict get [figure $result tt_iload_1m] empty]
} -result {{{mc:vout_mismatch:tt_iload_1m:318470002: no value (vout_v printed as '', not a number)}} {2 1.201 1.203 1.202 0.001414214} 1}

# BAD INPUT
test missing-file {a missing values file fails} -body {
    judge none.csv
} -returnCodes error -result {no values file tests/cases/mc/none.csv}

test garbled-line {a line without its value fails} -body {
    judge garbled.csv
} -returnCodes error -match glob -result {*garbled line*}

test no-header {a file without the header fails} -body {
    judge no_header.csv
} -returnCodes error -match glob -result {*has no header*}

test not-number {a value that is not a number fails} -body {
    judge not_number.csv
} -returnCodes error -match glob -result {*value 'high' of vout_mismatch*is not a number}

test no-samples {a run without samples of the row fails} -body {
    judge no_samples.csv
} -returnCodes error -result {no samples of row vout_mismatch}

test missing-point {a point of the row without samples fails} -body {
    judge one_point.csv
} -returnCodes error -result {row vout_mismatch has no samples at tt_iload_50m}

test one-sample {one sample at a point fails} -body {
    judge one_sample.csv
} -returnCodes error -match glob -result {*too few for a sigma}

test no-sample-word {a line of the row without its sample fails} -body {
    judge no_sample_word.csv
} -returnCodes error -result {'tt iload=1m' is not a point with its sample}

# COMMAND
test command-met {the command prints each figure and exits 0} -body {
    lassign [kilda mc $cases/known.csv signoff/ldo.limits.toml $cases/pending_none.txt] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {vout_mismatch tt_iload_1m: 4 samples, least 1.19 V, greatest 1.22 V, mean 1.205 V, sigma 0.01291 V}}

test command-miss {an unlisted miss exits 1} -body {
    lassign [kilda mc $cases/past_max.csv signoff/ldo.limits.toml $cases/pending_none.txt] status output
    list $status [lsearch -inline [split $output \n] MISS*]
} -result {1 {MISS mc:vout_mismatch:tt_iload_50m:318470002: 1.2361 V, above max 1.236}}

test command-listed {a listed miss exits 0} -body {
    lindex [kilda mc $cases/past_min.csv signoff/ldo.limits.toml $cases/pending_listed.txt] 0
} -result 0

test command-garbled {unreadable input exits 1 with the reason} -body {
    kilda mc $cases/garbled.csv signoff/ldo.limits.toml $cases/pending_none.txt
} -match glob -result {1 {kilda mc: *garbled line*}}

test command-no-pending {a missing pending file exits 1} -body {
    lindex [kilda mc $cases/known.csv signoff/ldo.limits.toml $cases/none.txt] 0
} -result 1

cleanupTests
