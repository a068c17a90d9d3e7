package require tcltest
namespace import ::tcltest::*
package require json
foreach name {spec nodeset tc} { source [file join [pwd] kilda $name.tcl] }

set cases tests/cases/bandgap
set work build/tests/bandgap_benches
file delete -force $work
file mkdir $work

set row_max [kilda::spec::limit [kilda::spec::read signoff/bandgap.limits.toml] temperature_coefficient max]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the committed tt sweep with each line passed through SCRIPT (a body of
# lmap over line), as DIR/tc_sweep.txt, with a run log of the deck's FIGURE
proc run_dir {name {figure 11.7915} {script {set line}}} {
    global work cases
    set dir $work/$name
    file delete -force $dir
    file mkdir $dir
    set lines [split [kilda::tc::read_file $cases/tc_tt_sweep.txt] \n]
    write $dir/tc_sweep.txt [join [lmap line $lines $script] \n]
    if {$figure ne ""} { write $dir/run.log "Circuit: * run at tt, 3.3 v, 25 c\nvref25_v            =  6.009752e-01\ntc_ppm = $figure\n" }
    return $dir
}

proc rounded {box} {
    lmap name {tc_ppm least_v greatest_v nominal_v coldest_c hottest_c} { format %.10g [dict get $box $name] }
}

# BOX METHOD BY HAND
# (0.6021 - 0.5983425) V / (0.6 V * 125 C) = 50.1 ppm/C
test tc-box-short {the short sweep gives 50.1 ppm/C, just past the row's max} -body {
    set box [kilda::tc::box [kilda::tc::sweep $cases/tc_short.txt]]
    list [rounded $box] [expr {[dict get $box tc_ppm] > $row_max}]
} -result {{50.1 0.5983425 0.6021 0.6 -40 85} 1}

test tc-box-short-ascending {the same points in ascending order give the same figure} -body {
    rounded [kilda::tc::box [lreverse [kilda::tc::sweep $cases/tc_short.txt]]]
} -result {50.1 0.5983425 0.6021 0.6 -40 85}

test tc-box-extremes-swapped {the greatest first and the least last, then the other way round} -body {
    set points {{-40 0.6021} {25 0.6} {85 0.5983425}}
    list [format %.6g [dict get [kilda::tc::box $points] tc_ppm]] [format %.6g [dict get [kilda::tc::box [lreverse $points]] tc_ppm]]
} -result {50.1 50.1}

# (0.6009860215906 - 0.6001002208340) V / (0.6009751835816 V * 125 C), the
# greatest at 15 C, the least at -40 C and vref at 25 C read off the file
test tc-box-tt {the committed tt sweep gives the hand figure, 11.79151 ppm/C} -body {
    format %.7g [dict get [kilda::tc::box [kilda::tc::sweep $cases/tc_tt_sweep.txt]] tc_ppm]
} -result 11.79151

test tc-box-no-nominal {a sweep without a point at 25 C fails} -body {
    kilda::tc::box {{-40 0.6} {85 0.601}}
} -returnCodes error -result {the sweep has no point at 25 C}

test tc-box-one-point {a single point has no span} -body {
    kilda::tc::box {{25 0.6}}
} -returnCodes error -result {a sweep of 1 points has no span}

# THE SWEEP FILE
test tc-sweep-tt {the committed sweep reads as 26 points from 85 C down} -body {
    set points [kilda::tc::sweep $cases/tc_tt_sweep.txt]
    list [llength $points] [lindex $points 0 0] [lindex $points end 0]
} -result {26 85.0 -40.0}

test tc-sweep-missing {a missing sweep file fails} -body {
    kilda::tc::sweep $work/none.txt
} -returnCodes error -result {no sweep file build/tests/bandgap_benches/none.txt}

test tc-sweep-garbled {a garbled value fails, naming its line} -body {
    set dir [run_dir garbled 11.7915 {string map {6.009751835816e-01 6.0o9751835816e-01} $line}]
    kilda::tc::sweep $dir/tc_sweep.txt
} -returnCodes error -match glob -result {*line 15 is garbled: '2.500000000000e+01  6.0o9751835816e-01'}

test tc-sweep-nan {a nan fails} -body {
    set dir [run_dir nan 11.7915 {string map {6.009751835816e-01 nan} $line}]
    kilda::tc::sweep $dir/tc_sweep.txt
} -returnCodes error -match glob -result {*line 15 is garbled*}

test tc-sweep-no-header {a sweep without the header fails} -body {
    set dir [run_dir noheader 11.7915 {expr {[string match *temp-sweep* $line] ? "" : $line}}]
    kilda::tc::sweep $dir/tc_sweep.txt
} -returnCodes error -match glob -result {*line 3 is '8.500000000000e+01  6.002149798421e-01', not the header 'temp-sweep v(vref)'}

test tc-sweep-empty {a header alone fails} -body {
    write $work/header_only.txt " temp-sweep          v(vref)\n"
    kilda::tc::sweep $work/header_only.txt
} -returnCodes error -result {build/tests/bandgap_benches/header_only.txt holds 0 points, fewer than two}

# THE POST STEP
test tc-post-tt {the recomputed figure agrees with the deck's 11.7915} -body {
    kilda::tc::post [run_dir post]
} -result {{tc: box method over -40 C to 85 C from tc_sweep.txt (26 points): vref 0.600100 V to 0.600986 V, 0.600975 V at 25 C, 11.7915 ppm/C, as the deck printed}}

test tc-post-disagrees {a deck figure 0.002 ppm/C away from the sweep fails} -body {
    kilda::tc::post [run_dir disagrees 11.7935]
} -returnCodes error -match glob -result {*11.7915 ppm/C, but the deck printed tc_ppm 11.7935}

test tc-agrees-large {a large figure printed to six digits agrees: 1450.7465 as 1450.75} -body {
    kilda::tc::agrees 1450.7465 1450.75
} -result 1

test tc-agrees-large-off {a large figure 0.02 ppm/C off, past 1e-5 of it, does not} -body {
    list [kilda::tc::agrees 1450.7465 1450.7665] [kilda::tc::agrees 1450.7665 1450.7465]
} -result {0 0}

test tc-agrees-small {below 100 ppm/C the 0.001 ppm/C floor holds, in both orders} -body {
    list [kilda::tc::agrees 11.7915 11.7924] [kilda::tc::agrees 11.7915 11.7926] [kilda::tc::agrees 11.7926 11.7915]
} -result {1 0 0}

test tc-post-no-sweep {a run without its sweep file fails} -body {
    set dir [run_dir nosweep]
    file delete $dir/tc_sweep.txt
    kilda::tc::post $dir
} -returnCodes error -match glob -result {no sweep file */nosweep/tc_sweep.txt}

test tc-post-no-figure {a run log without tc_ppm fails} -body {
    set dir [run_dir nofigure]
    write $dir/run.log "Circuit: * run at tt\nError: &tc_ppm: no such variable.\ntc_ppm = \n"
    kilda::tc::post $dir
} -returnCodes error -match glob -result {*garbled tc_ppm ''}

test tc-post-no-log {a run without a log fails} -body {
    kilda::tc::post [run_dir nolog ""]
} -returnCodes error -match glob -result {no ngspice log */nolog/run.log}

test tc-post-short-range {a sweep that stops at 80 C fails} -body {
    kilda::tc::post [run_dir to80 11.7915 {expr {[string match " 8.5*" $line] ? "" : $line}}]
} -returnCodes error -match glob -result {*the sweep ends at 80 C, below 85 C}

test tc-post-coarse {a sweep in 10 C steps from -40 C to 80 C, then 85 C, fails} -body {
    kilda::tc::post [run_dir coarse 11.7915 {expr {[scan $line %g temp] == 1 && fmod($temp + 40, 10) != 0 && $temp != 85 ? "" : $line}}]
} -returnCodes error -match glob -result {*/coarse/tc_sweep.txt: a step of 10 C from -40 C, over 5 C; a step of 10 C from -30 C, over 5 C; *; a step of 10 C from 70 C, over 5 C}

# THE COMMAND
proc kilda {args} {
    set status [catch {exec tclsh bin/kilda {*}$args 2>@1} output options]
    if {$status} { set status [lindex [dict get $options -errorcode] 2] }
    return [list $status $output]
}

test tc-command {bin/kilda tc runs the nodeset guard, then the post step} -body {
    lassign [kilda tc [run_dir command]] status output
    list $status [llength [split $output \n]] [string match "*as the deck printed" $output]
} -result {0 2 1}

test tc-command-no-sweep {bin/kilda tc exits 1 without a sweep file} -body {
    set dir [run_dir command_nosweep]
    file delete $dir/tc_sweep.txt
    kilda tc $dir
} -match glob -result {1 {nodeset-guard: *kilda tc: no sweep file */command_nosweep/tc_sweep.txt*}}

cleanupTests
