package require tcltest
namespace import ::tcltest::*

source [file join [pwd] kilda testbench.tcl]
set cases tests/cases/vout_check

# STATUS and the first line that bin/kilda vout-check printed on a case
proc check {log {spec signoff/ldo.limits.toml}} {
    set status [catch {exec tclsh bin/kilda vout-check $log $spec 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [lindex [split $output \n] 0]]
}

# ON THE ROW
test on-row {the testbench's vout inside the vout row passes} -body {
    check $cases/on.out
} -result {0 {kilda vout-check: vout_v = 1.1999 V, inside the vout row (1.164 V to 1.236 V) of signoff/ldo.limits.toml}}

test at-min {a vout exactly at the row's min passes} -body {
    lindex [check $cases/at_min.out] 0
} -result 0

test at-max {a vout exactly at the row's max passes} -body {
    lindex [check $cases/at_max.out] 0
} -result 0

# OFF THE ROW
test under-min {a vout just under the row's min fails} -body {
    check $cases/under_min.out
} -result {1 {kilda vout-check: vout 1.1639 V is outside the vout row, 1.164 V to 1.236 V}}

test over-max {a vout just over the row's max fails} -body {
    check $cases/over_max.out
} -result {1 {kilda vout-check: vout 1.2361 V is outside the vout row, 1.164 V to 1.236 V}}

# NO VALUE
test no-vout {a run that printed no vout_v line fails with ngspice's first error} -body {
    check $cases/no_vout.out
} -result [list 1 "kilda vout-check: $cases/no_vout.out holds no vout_v line (Error opening osdi lib \"/opt/pdk/nokit/libs.tech/ngspice/osdi/psp103.osdi\": No such file or directory!)"]

test no-value {a vout_v line without a number fails} -body {
    check $cases/no_value.out
} -result [list 1 "kilda vout-check: $cases/no_value.out: unread line 'vout_v ='"]

test garbled {a vout_v line with a unit after the number fails} -body {
    check $cases/unit.out
} -result [list 1 "kilda vout-check: $cases/unit.out: unread line 'vout_v = 1.1999 V'"]

test nan {a vout printed as nan fails} -body {
    check $cases/nan.out
} -result [list 1 "kilda vout-check: $cases/nan.out: unread line 'vout_v = nan'"]

test twice {two vout_v lines fail} -body {
    check $cases/twice.out
} -result [list 1 "kilda vout-check: $cases/twice.out holds 2 vout_v lines"]

test no-log {a missing ngspice output fails} -body {
    check $cases/absent.out
} -result [list 1 "kilda vout-check: no ngspice output $cases/absent.out"]

# THE ROW
test no-vout-max {a specification whose vout row has no max fails} -body {
    lindex [check $cases/on.out tests/cases/spec/no_vout_max.toml] 0
} -result 1

test no-spec {a missing specification fails} -body {
    lindex [check $cases/on.out $cases/absent.toml] 0
} -result 1

test limits-crossed {limits that leave no range are refused} -body {
    kilda::testbench::vout $cases/on.out 1.236 1.164
} -returnCodes error -result {vout limits 1.236 and 1.164 leave no range}

cleanupTests
