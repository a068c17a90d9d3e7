package require tcltest
namespace import ::tcltest::*
foreach name {sizes compare} { source [file join [pwd] kilda $name.tcl] }

set cases tests/cases/compare_bandgap
set sizes [kilda::sizes::load $cases/sizes.tcl]
set rows [kilda::compare::values $cases/values.csv]

# the rows with one value replaced: ROW and WHERE name it
proc changed {rows row where value} {
    set found 0
    set result {}
    foreach entry $rows {
        if {[dict get $entry row] eq $row && [dict get $entry where] eq $where} {
            dict set entry value $value
            set found 1
        }
        lappend result $entry
    }
    if {!$found} { error "no $row at $where in the case" }
    return $result
}

proc prediction {key} {
    dict get $::sizes predict $key
}

# the verdict of one point: within, MISS, and so on
proc verdict {rows key {pending ""}} {
    set result [kilda::compare::bandgap_report [kilda::compare::bandgap_table $::sizes $rows] $pending]
    foreach line [dict get $result fail] {
        if {[string match "$key:*" $line]} { return fail }
    }
    if {$key in [dict get $result open]} { return open }
    return ok
}

# THE CASE AS PREDICTED
test bandgap-compare-exact {values equal to the predictions pass at every point} -body {
    set result [kilda::compare::bandgap_report [kilda::compare::bandgap_table $sizes $rows] ""]
    list [llength [dict get $result fail]] [llength [dict get $result lines]]
} -result {0 31}

test bandgap-compare-corners {only tt, ss_hot and ff_cold are compared} -body {
    lsort -unique [lmap entry [kilda::compare::bandgap_table $sizes $rows] { lindex $entry 1 }]
} -result {ff_cold ss_hot tt}

# VREF: 1 PERCENT, IN BOTH SENSES
set vref [prediction tt,25,vref_v]
test bandgap-compare-vref-over {vref 1.01 % over the prediction fails} -body {
    verdict [changed $rows vref "tt temp=25" [expr {$vref * 1.0101}]] compare:bandgap:vref_v:tt_temp_25
} -result fail

test bandgap-compare-vref-under {vref 1.01 % under the prediction fails} -body {
    verdict [changed $rows vref "tt temp=25" [expr {$vref * 0.9899}]] compare:bandgap:vref_v:tt_temp_25
} -result fail

test bandgap-compare-vref-inside {vref 0.99 % over passes} -body {
    verdict [changed $rows vref "tt temp=25" [expr {$vref * 1.0099}]] compare:bandgap:vref_v:tt_temp_25
} -result ok

test bandgap-compare-vref-two-percent {a 2 % vref error is caught} -body {
    verdict [changed $rows vref "ss_hot temp=85" [expr {[prediction ss_hot,85,vref_v] * 0.98}]] compare:bandgap:vref_v:ss_hot_temp_85
} -result fail

# BOX TC: 10 PPM/C, IN BOTH SENSES
set tc [prediction ss_hot,tc_ppm]
test bandgap-compare-tc-over {a TC 10.1 ppm/C over the prediction fails} -body {
    verdict [changed $rows temperature_coefficient ss_hot [expr {$tc + 10.1}]] compare:bandgap:tc_ppm:ss_hot
} -result fail

test bandgap-compare-tc-under {a TC 10.1 ppm/C under fails} -body {
    verdict [changed $rows temperature_coefficient ss_hot [expr {$tc - 10.1}]] compare:bandgap:tc_ppm:ss_hot
} -result fail

test bandgap-compare-tc-inside {a TC 9.9 ppm/C over passes} -body {
    verdict [changed $rows temperature_coefficient ss_hot [expr {$tc + 9.9}]] compare:bandgap:tc_ppm:ss_hot
} -result ok

test bandgap-compare-tc-double {twice the predicted TC at ff_cold is caught} -body {
    verdict [changed $rows temperature_coefficient ff_cold [expr {2.0 * [prediction ff_cold,tc_ppm]}]] compare:bandgap:tc_ppm:ff_cold
} -result fail

# CURRENTS: BY RATIO, IN BOTH SENSES
set iq [prediction ff_cold,85,iq_ua]
test bandgap-compare-iq-over {a supply current 1.26 times the prediction fails} -body {
    verdict [changed $rows supply_current "ff_cold temp=85" [expr {$iq * 1.26}]] compare:bandgap:iq_ua:ff_cold_temp_85
} -result fail

test bandgap-compare-iq-under {a supply current 1.26 times under fails} -body {
    verdict [changed $rows supply_current "ff_cold temp=85" [expr {$iq / 1.26}]] compare:bandgap:iq_ua:ff_cold_temp_85
} -result fail

test bandgap-compare-iq-inside {1.24 times passes} -body {
    verdict [changed $rows supply_current "ff_cold temp=85" [expr {$iq * 1.24}]] compare:bandgap:iq_ua:ff_cold_temp_85
} -result ok

set ibias [prediction tt,-40,ibias_ua]
test bandgap-compare-ibias-over {ibias 1.11 times the prediction fails} -body {
    verdict [changed $rows bias_current "tt temp=-40" [expr {$ibias * 1.11}]] compare:bandgap:ibias_ua:tt_temp_-40
} -result fail

test bandgap-compare-ibias-under {ibias 1.11 times under fails} -body {
    verdict [changed $rows bias_current "tt temp=-40" [expr {$ibias / 1.11}]] compare:bandgap:ibias_ua:tt_temp_-40
} -result fail

test bandgap-compare-ibias-inside {1.09 times passes} -body {
    verdict [changed $rows bias_current "tt temp=-40" [expr {$ibias * 1.09}]] compare:bandgap:ibias_ua:tt_temp_-40
} -result ok

# PENDING
test bandgap-compare-listed-miss {a listed miss is open} -body {
    verdict [changed $rows bias_current "tt temp=-40" [expr {$ibias * 1.2}]] compare:bandgap:ibias_ua:tt_temp_-40 \
        "compare:bandgap:ibias_ua:tt_temp_-40   ibias 20 % over"
} -result open

test bandgap-compare-listed-within {a listed point within its tolerance fails} -body {
    verdict $rows compare:bandgap:ibias_ua:tt_temp_-40 "compare:bandgap:ibias_ua:tt_temp_-40   ibias 20 % over"
} -result fail

test bandgap-compare-listed-absent {a listed point the table lacks fails} -body {
    set result [kilda::compare::bandgap_report [kilda::compare::bandgap_table $sizes $rows] "compare:bandgap:vref_v:tt_temp_100   no such point"]
    dict get $result fail
} -match glob -result {*no such point*}

# BROKEN INPUTS
test bandgap-compare-missing-corner {a row without its ff_cold values fails} -body {
    set kept [lmap entry $rows { expr {[string match "ff_cold*" [dict get $entry where]] && [dict get $entry row] eq "vref" ? [continue] : $entry} }]
    kilda::compare::bandgap_table $sizes $kept
} -returnCodes error -result {no vref value at corner ff_cold}

test bandgap-compare-missing-prediction {a point the sizes do not predict fails} -body {
    kilda::compare::bandgap_table $sizes [concat $rows [list [dict create row vref where "tt temp=0" value 0.6 unit V netlist schematic]]]
} -returnCodes error -result {the sizes hold no prediction tt,0,vref_v for vref}

test bandgap-compare-no-temperature {a vref value without its temperature fails} -body {
    kilda::compare::bandgap_table $sizes [concat $rows [list [dict create row vref where "tt" value 0.6 unit V netlist schematic]]]
} -returnCodes error -result {vref at tt has no temperature}

test bandgap-compare-nan {a value that is not a number fails} -body {
    kilda::compare::bandgap_judge percent 1.0 0.6 nan
} -returnCodes error -result {'nan' is not a number}

test bandgap-compare-garbled {a garbled values file fails} -body {
    kilda::compare::values $cases/values_garbled.csv
} -returnCodes error -match glob -result {*garbled line*}

test bandgap-compare-no-file {a missing values file fails} -body {
    kilda::compare::values $cases/nothing.csv
} -returnCodes error -match glob -result {no values file*}

cleanupTests
