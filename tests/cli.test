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

set commands {gmid size netlist params points rows nodeset-guard stress stress-check undershoot compare}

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

test size-same-file {the sizes and the report may not be one file} -body {
    lindex [kilda size build/tests/cli/same.txt build/tests/cli/same.txt] 0
} -result 2

cleanupTests
