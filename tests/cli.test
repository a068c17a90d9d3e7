package require tcltest
namespace import ::tcltest::*

# bin/kilda as a user runs it; STATUS and the joined output
proc kilda {args} {
    set status [catch {exec tclsh bin/kilda {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    }
    return [list $status $output]
}

proc digest {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

set commands {gmid hbt size netlist params model points rows nodeset-guard stress stress-check undershoot compare model-check quiescent symbol-check vout-check layout-check mc crossings join-deck gain-deck join datasheet tc startup noise}

# HELP
foreach command $commands {
    foreach flag {-h --help} {
        test help-$command$flag "$command $flag prints its usage and exits 0" -body {
            lassign [kilda $command $flag] status output
            list $status [string match "usage: bin/kilda $command*" $output]
        } -result {0 1}
    }
}

test help-does-no-work {size --help writes no file named --help and no sizes} -setup {
    file delete -force build/tests/cli/help
    file mkdir build/tests/cli/help
} -body {
    lassign [kilda size --help build/tests/cli/help/sizes.tcl] status
    list $status [file exists --help] [glob -nocomplain build/tests/cli/help/*]
} -result {0 0 {}}

test help-all {--help alone lists every command} -body {
    lassign [kilda --help] status output
    list $status [llength [lmap command $commands { expr {[string match "*bin/kilda $command *" $output] ? $command : [continue]} }]]
} -result [list 0 [llength $commands]]

# REFUSALS
test unknown-command {an unknown command is named} -body {
    lassign [kilda sise] status output
    list $status [lindex [split $output \n] 0]
} -result {2 {kilda: unknown command 'sise'}}

test no-command {no command prints the usage and exits 2} -body {
    lindex [kilda] 0
} -result 2

test unknown-option {an option size does not take is refused before any work} -body {
    lassign [kilda size --fast build/tests/cli/x.tcl] status output
    list $status [lindex [split $output \n] 0] [file exists build/tests/cli/x.tcl]
} -result {2 {kilda size: unknown option '--fast'} 0}

test option-without-file {--spec with no file is refused} -body {
    lassign [kilda size --spec] status output
    list $status [lindex [split $output \n] 0]
} -result {2 {kilda size: --spec needs a file}}

test gmid-unknown-corner {a corner gmid has no table for is refused before any sweep} -body {
    lassign [kilda gmid sf] status output
    list $status [lindex [split $output \n] 0]
} -result {2 {kilda gmid: unknown corner 'sf'}}

test hbt-unknown-corner {a corner hbt has no section for is refused before any sweep} -setup {
    file delete -force build/tests/cli/hbt
    set env(KILDA_HBT) build/tests/cli/hbt
} -body {
    lassign [kilda hbt typ nocorner] status output
    list $status [lindex [split $output \n] 0] [file exists build/tests/cli/hbt]
} -cleanup {
    unset env(KILDA_HBT)
} -result {2 {kilda hbt: unknown corner 'nocorner'} 0}

test netlist-too-many {netlist with three paths is refused} -body {
    lindex [kilda netlist a b c] 0
} -result 2

# A FAILED RUN CHANGES NOTHING COMMITTED
test size-bad-spec-default {a refused specification leaves the committed sizes and report as they were} -body {
    set before [list [digest design/ldo.sizes.tcl] [digest doc/sizer_report.txt]]
    lassign [kilda size --spec tests/cases/spec/seventy.toml] status output
    list $status [string match "*row loop_gain has min 'seventy', not a number*" $output] \
        [string equal $before [list [digest design/ldo.sizes.tcl] [digest doc/sizer_report.txt]]]
} -result {1 1 1}

test size-bad-spec-path {a refused specification writes neither output} -setup {
    file delete -force build/tests/cli/refused
} -body {
    lassign [kilda size --spec tests/cases/spec/negative_load.toml build/tests/cli/refused/sizes.tcl] status output
    list $status [string match "*row quiescent has iload -1m, below zero*" $output] [file exists build/tests/cli/refused]
} -result {1 1 0}

test size-syntax-error {a TOML error is reported with its line and column} -body {
    lassign [kilda size --spec tests/cases/spec/syntax.toml build/tests/cli/syntax/sizes.tcl] status output
    list $status [regexp {\(at line 35, column 10\)} $output]
} -result {1 1}

test size-bad-choices {a misspelt choice is refused naming it} -setup {
    file mkdir build/tests/cli
    file copy -force design/ldo.choices.tcl build/tests/cli/choices.tcl
    set channel [open build/tests/cli/choices.tcl a]
    puts $channel "set pass(w_mu) 200"
    close $channel
} -body {
    lassign [kilda size --choices build/tests/cli/choices.tcl build/tests/cli/choices/sizes.tcl] status output
    list $status [string match "*design choice pass(w_mu) is not one the sizer reads*" $output]
} -result {1 1}

test size-misspelt-choice {a misspelt choice is named with the one it stands for} -setup {
    file mkdir build/tests/cli
    set channel [open build/tests/cli/ration.tcl w]
    puts $channel [string map {"set buffer(ratio)" "set buffer(ration)"} [digest design/ldo.choices.tcl]]
    close $channel
} -body {
    lassign [kilda size --choices build/tests/cli/ration.tcl build/tests/cli/ration/sizes.tcl] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {kilda size: design choice buffer(ration) is not one the sizer reads, and buffer(ratio) is missing}}

# The sizer takes about 45 s, and these refusals come before it sizes
# anything; each is given 10 s.
proc timed {args} {
    set started [clock milliseconds]
    lassign [kilda {*}$args] status output
    return [list $status [lindex [split $output \n] 0] [expr {[clock milliseconds] - $started < 10000}]]
}

test size-output-folder {an existing folder as the output path is refused at once} -setup {
    file delete -force build/tests/cli/bad
    file mkdir build/tests/cli/bad/adir
} -body {
    timed size build/tests/cli/bad/adir
} -result {1 {kilda size: the sizes build/tests/cli/bad/adir is a folder, not a file} 1}

test size-read-only {a read-only output folder is refused at once} -setup {
    file delete -force build/tests/cli/locked
    file mkdir build/tests/cli/locked
    file attributes build/tests/cli/locked -permissions 0555
    if {[exec id -u] == 0} { exec chattr +i build/tests/cli/locked }
} -body {
    timed size build/tests/cli/locked/ldo.sizes.tcl
} -cleanup {
    if {[exec id -u] == 0} { exec chattr -i build/tests/cli/locked }
    file attributes build/tests/cli/locked -permissions 0755
} -result {1 {kilda size: the sizes build/tests/cli/locked/ldo.sizes.tcl cannot be written: the folder build/tests/cli/locked is read-only} 1}

test size-missing-choices {a missing choices file is called a choices file} -body {
    timed size --choices build/tests/cli/absent.tcl build/tests/cli/absent/sizes.tcl
} -result {1 {kilda size: choices file build/tests/cli/absent.tcl does not exist} 1}

test size-spec-folder {a folder as the specification is named as one, not with Python's error} -body {
    timed size --spec tests/cases build/tests/cli/folder/sizes.tcl
} -result {1 {kilda size: specification tests/cases is a folder, not a file} 1}

test size-at-key {a misspelt at key is refused at once} -body {
    timed size --spec tests/cases/spec/cuot.limits.toml build/tests/cli/cuot/sizes.tcl
} -result {1 {kilda size: specification tests/cases/spec/cuot.limits.toml: row phase_margin has at key 'cuot', not iload or cout} 1}

# QUIESCENT AGAINST THE DC BENCH
test quiescent-ok {a prediction within 2 % exits 0} -setup {
    file mkdir build/tests/cli
    set channel [open build/tests/cli/iq_sizes.tcl w]
    puts $channel "set predict(ff_cold,0.001,1e-06,iq_ua) 42.06"
    close $channel
} -body {
    kilda quiescent build/tests/cli/iq_sizes.tcl tests/cases/quiescent/log_bench.txt ff_cold 1m
} -result {0 {kilda quiescent: ok: quiescent current at ff_cold, 1 mA: predicted 42.06 uA, dc bench 42.07 uA, -0.03 %, within 2 %}}

test quiescent-fail {the branch model's 39.50 uA exits 1} -setup {
    set channel [open build/tests/cli/iq_low.tcl w]
    puts $channel "set predict(ff_cold,0.001,1e-06,iq_ua) 39.50"
    close $channel
} -body {
    lindex [kilda quiescent build/tests/cli/iq_low.tcl tests/cases/quiescent/log_bench.txt ff_cold 1m] 0
} -result 1

test quiescent-garbled-load {a load that is not a number is refused} -body {
    lassign [kilda quiescent build/tests/cli/iq_sizes.tcl tests/cases/quiescent/log_bench.txt ff_cold lots] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {kilda quiescent: 'lots' is not a number}}

test size-same-file {the sizes and the report may not be one file} -body {
    lindex [kilda size build/tests/cli/same.txt build/tests/cli/same.txt] 0
} -result 2

cleanupTests
