package require tcltest
namespace import ::tcltest::*

source [file join [pwd] kilda testbench.tcl]
set cases tests/cases/views

# STATUS and the first line that bin/kilda printed
proc kilda {args} {
    set status [catch {exec tclsh bin/kilda {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [lindex [split $output \n] 0]]
}

proc check {log {spec signoff/ldo.limits.toml}} { kilda vout-check $log $spec }

# SYMBOL
test symbol-ports {the committed symbol names the ports of cells/ldo.spice in order} -body {
    kilda symbol-check views/ldo.sym cells/ldo.spice
} -result {0 {kilda symbol-check: views/ldo.sym follows the port order of cells/ldo.spice, vin vss vout vsense vref ibias}}

test symbol-swapped {vout and vsense swapped in the format line fail} -body {
    kilda symbol-check $cases/swapped.sym cells/ldo.spice
} -result [list 1 "kilda symbol-check: $cases/swapped.sym instantiates ldo with the pins {vin vss vsense vout vref ibias}, cells/ldo.spice has the ports {vin vss vout vsense vref ibias}"]

test symbol-renamed-box {a pin box whose name the format line lacks fails} -body {
    kilda symbol-check $cases/renamed_box.sym cells/ldo.spice
} -result [list 1 "kilda symbol-check: $cases/renamed_box.sym: its format line names the pins {vin vss vout vsense vref ibias}, its pin boxes are {vin vss vout sense vref ibias}"]

test symbol-pin-twice {a pin named twice in the format line fails} -body {
    lindex [kilda symbol-check $cases/twice.sym cells/ldo.spice] 0
} -result 1

test symbol-no-format {a symbol without a format line fails} -body {
    kilda symbol-check $cases/no_format.sym cells/ldo.spice
} -result [list 1 "kilda symbol-check: $cases/no_format.sym has no format line"]

test symbol-no-subckt {a netlist without the subcircuit fails} -body {
    kilda symbol-check views/ldo.sym $cases/on.out
} -result [list 1 "kilda symbol-check: $cases/on.out holds 0 .subckt lines of ldo, not one"]

test symbol-no-file {a missing symbol fails} -body {
    kilda symbol-check $cases/absent.sym cells/ldo.spice
} -result [list 1 "kilda symbol-check: no file $cases/absent.sym"]

# VOUT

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
