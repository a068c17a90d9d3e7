package require tcltest
namespace import ::tcltest::*
source [file join [pwd] kilda nodeset.tcl]

set cases tests/cases/nodeset
set work build/tests/nodeset
file delete -force $work
file mkdir $work

# the deck NAME run by ngspice in its own folder, its output in run.log as signoff keeps it
proc run_deck {name} {
    global env cases work
    set dir $work/$name
    file mkdir $dir
    file copy -force $cases/$name.sp $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp >& run.log} output]
    cd $here
    if {$status} { error "ngspice failed on $name.sp: $output" }
    return $dir
}

# bin/kilda with ARGS: {exit-code output}
proc kilda {args} {
    set status [catch {exec [info nameofexecutable] bin/kilda {*}$args 2>@1} output options]
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { error $output }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

test nodeset-missing {a nodeset on a net that does not exist fails, naming the net} -body {
    kilda::nodeset::guard [run_deck missing]
} -returnCodes error -result {ngspice dropped the nodeset on xdiv.gone, a net the circuit does not have}

test nodeset-present {the same deck with the net that exists passes} -body {
    kilda::nodeset::guard [run_deck present]
} -match glob -result {nodeset-guard: every nodeset in */run.log names a node of the circuit}

test nodeset-no-log {a run folder without run.log fails} -body {
    file mkdir $work/empty
    kilda::nodeset::guard $work/empty
} -returnCodes error -match glob -result {no ngspice log */empty/run.log}

test nodeset-not-ngspice {a run.log that is not an ngspice log fails} -body {
    file mkdir $work/other
    set channel [open $work/other/run.log w]
    puts $channel "some other tool's output"
    close $channel
    kilda::nodeset::guard $work/other
} -returnCodes error -match glob -result {*has no Circuit: line*}

# THE COMMANDS
test nodeset-command {bin/kilda nodeset-guard reads \$SIGNOFF_DIR and exits 1 on a dropped nodeset} -body {
    set env(SIGNOFF_DIR) [run_deck missing]
    set result [kilda nodeset-guard]
    unset env(SIGNOFF_DIR)
    set result
} -result {1 {kilda nodeset-guard: ngspice dropped the nodeset on xdiv.gone, a net the circuit does not have}}

test nodeset-command-present {bin/kilda nodeset-guard exits 0 when every nodeset found its net} -body {
    kilda nodeset-guard [run_deck present]
} -match glob -result {0 {nodeset-guard: every nodeset in * names a node of the circuit}}

test nodeset-stress-first {bin/kilda stress fails on a dropped nodeset before it reads a raw file} -body {
    set dir [run_deck missing]
    file copy -force tests/cases/stress/run.sp tests/cases/stress/cells.spice $dir
    set channel [open $dir/stress.raw w]
    puts $channel "not read"
    close $channel
    list {*}[kilda stress $dir] [file exists $dir/stress.raw]
} -result {1 {kilda stress: ngspice dropped the nodeset on xdiv.gone, a net the circuit does not have} 1}

cleanupTests
