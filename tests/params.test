package require tcltest
namespace import ::tcltest::*
foreach name {sizes params} { source [file join [pwd] kilda $name.tcl] }

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set sizes [kilda::sizes::load design/ldo.sizes.tcl]
set text [kilda::params::text $sizes design/ldo.sizes.tcl]

# GENERATED PARAMETERS
test params-committed {the committed parameters are the ones the generator writes} -body {
    string equal [read_file cells/ldo_params.spice] $text
} -result 1

test params-targets {vout, the load step and the reference come from the sizes' targets} -body {
    list [regexp -line {^\.param vout_target=1\.2$} $text] [regexp -line {^\.param iload_step=0\.049$} $text] \
        [regexp -line {^\.param iload_light=0\.001$} $text] [regexp -line {^\.param vref_dc=0\.6$} $text]
} -result {1 1 1 1}

test params-every-bench-name {every parameter a bench reads is written} -body {
    set missing {}
    set scanned 0
    foreach deck [glob benches/*.sp] {
        # the LDO's decks; the bandgap's print figures such as vref_v and read no sizes
        if {![regexp -line {^xdut .* ldo$} [read_file $deck]]} { continue }
        incr scanned
        foreach {match name} [regexp -all -inline {\m((?:ns|vout|iload|vref|ibias|cout|vin)_[a-z_]+)\M} [read_file $deck]] {
            if {$name in {vout_meter vout_v}} { continue }
            if {![regexp -line "^\\.param $name=" $text]} { lappend missing "$deck $name" }
        }
    }
    if {$scanned == 0} { lappend missing "no deck instances ldo" }
    lsort -unique $missing
} -result {}

test params-no-literal {no deck holds the output voltage or the load step as a number} -body {
    set found {}
    foreach deck [glob benches/*.sp] {
        foreach line [split [read_file $deck] \n] {
            if {[string match {\**} $line] || [string match {KILDA *} $line]} { continue }
            if {[regexp {(^|[^0-9.])(1\.2|49m|0\.049|1\.2k)([^0-9]|$)} $line]} { lappend found "$deck: $line" }
        }
    }
    set found
} -result {}

test params-missing {a sizes file without a target is an error naming it} -body {
    kilda::params::text [dict remove $sizes target] x
} -returnCodes error -result {params: the sizes have no target(vout_v)}

test params-garbled {a target that is not a number is an error} -body {
    set broken $sizes
    dict set broken target step_a x
    kilda::params::text $broken x
} -returnCodes error -result {params: target(step_a) is 'x', not a number}

test params-no-step {a load step of zero is refused} -body {
    set broken $sizes
    dict set broken target step_a 0
    kilda::params::text $broken x
} -returnCodes error -result {params: target(step_a) is 0, not above zero}

cleanupTests
