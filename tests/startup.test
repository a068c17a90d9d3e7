package require tcltest
namespace import ::tcltest::*
foreach name {spec nodeset stress tc startup} { source [file join [pwd] kilda $name.tcl] }

set cases tests/cases/startup
set work build/tests/startup
file delete -force $work
file mkdir $work

set row_max [kilda::spec::limit [kilda::spec::read signoff/bandgap.limits.toml] startup max]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc settle_of {name} {
    global cases
    set result [kilda::startup::settle [kilda::startup::wave $cases/$name]]
    format %.4f [dict get $result settle_us]
}

# the show lines of ngspice for the switch, and its answer without one
set show "     device n.xdut.xms.nsg13_hv_n\n      model xdut.xms:sg13g2_hv_nm\n        ids           7.65705e-15\n"
set no_device "No matching instances or models\n"

# a run folder with a case's waveform, a log ending in LOG and a netlist
proc run_dir {name wave log {netlist "bandgap_cells.spice"}} {
    global work cases
    set dir $work/$name
    file delete -force $dir
    file mkdir $dir
    if {$wave ne ""} { file copy $cases/$wave $dir/startup_wave.txt }
    write $dir/run.log "Circuit: * run at tt, 3.3 v, 25 c\nNo. of Data Rows : 2156\n$log"
    file copy tests/cases/stress/$netlist $dir/cells.spice
    return $dir
}

# SETTLING TIME
test startup-settle-above {vref falling into the band 100.5 us after vin reaches 3.0 V gives 100.5 us, past the row's max} -body {
    set settle [settle_of settle_above.txt]
    list $settle [expr {$settle > $row_max}]
} -result {100.5000 1}

test startup-settle-below {the same from below gives the same figure} -body {
    settle_of settle_below.txt
} -result 100.5000

test startup-settle-inside {entering a microsecond earlier gives 99.5 us, inside the row} -body {
    set settle [settle_of settle_inside.txt]
    list $settle [expr {$settle > $row_max}]
} -result {99.5000 0}

test startup-settled-early {vref in the band before vin reaches 3.0 V gives zero} -body {
    set result [kilda::startup::settle [kilda::startup::wave $cases/settled_early.txt]]
    list [dict get $result settle_us] [format %.1f [dict get $result start_us]] [expr {[dict get $result entered_us] < 1000}]
} -result {0.0 1000.0 1}

test startup-never-settled {vref still swinging by 10 mV at the end fails} -body {
    kilda::startup::settle [kilda::startup::wave $cases/ringing.txt]
} -returnCodes error -result {vref is not settled at the end of the run: it is 10.000 mV off its last point (0.6000 V) in the last 100 us, over 0.600 mV}

test startup-stuck {vref held near 0 V fails, though it is flat} -body {
    kilda::startup::settle [kilda::startup::wave $cases/stuck.txt]
} -returnCodes error -result {vref ends at 0.0020 V, under 0.3 V: the core is not running at the end of the run}

test startup-low-supply {vin that never reaches 3.0 V fails} -body {
    kilda::startup::settle [kilda::startup::wave $cases/low_supply.txt]
} -returnCodes error -result {vin never reaches 3 V (2.9000 V at the end of the run)}

test startup-short-run {a run that ends 60 us after vin reaches 3.0 V fails} -body {
    kilda::startup::settle [kilda::startup::wave $cases/short_run.txt]
} -returnCodes error -result {the run ends 60.0 us after vin reaches 3 V, short of the 100 us in which vref must be quiet}

test startup-crossing {the entry is interpolated between the points either side of the band} -body {
    lmap pair {{{105e-6 0.612} {116e-6 0.600}} {{116e-6 0.600} {105e-6 0.612}}} {
        format %.6g [expr {[kilda::startup::crossing {*}$pair 0.606] * 1e6}]
    }
} -result {110.5 110.5}

# THE WAVEFORM FILE
test startup-wave-missing {a missing waveform file fails} -body {
    kilda::startup::wave $work/none.txt
} -returnCodes error -result {no file build/tests/startup/none.txt}

test startup-wave-garbled {a garbled value fails, naming its line} -body {
    write $work/garbled.txt [string map {6.120000000000e-01 6.1z0000000000e-01} [kilda::startup::read_file $cases/settle_above.txt]]
    kilda::startup::wave $work/garbled.txt
} -returnCodes error -result {build/tests/startup/garbled.txt: line 10 is garbled: '1.050000000000e-04  3.300000000000e+00  6.1z0000000000e-01'}

test startup-wave-nan {a nan fails} -body {
    write $work/nan.txt [string map {6.120000000000e-01 nan} [kilda::startup::read_file $cases/settle_above.txt]]
    kilda::startup::wave $work/nan.txt
} -returnCodes error -match glob -result {*line 10 is garbled*}

test startup-wave-two-columns {a line of two numbers fails} -body {
    write $work/columns.txt [string map {"  6.120000000000e-01" ""} [kilda::startup::read_file $cases/settle_above.txt]]
    kilda::startup::wave $work/columns.txt
} -returnCodes error -match glob -result {*line 10 is garbled*}

test startup-wave-no-header {a file without the header fails} -body {
    write $work/noheader.txt [join [lrange [split [kilda::startup::read_file $cases/settle_above.txt] \n] 3 end] \n]
    kilda::startup::wave $work/noheader.txt
} -returnCodes error -result {build/tests/startup/noheader.txt: line 1 is '0.000000000000e+00  0.000000000000e+00  0.000000000000e+00', not the header 'time v(vin) v(vref)'}

test startup-wave-backwards {a time not after the one before it fails} -body {
    write $work/backwards.txt [string map {1.160000000000e-04 1.000000000000e-04} [kilda::startup::read_file $cases/settle_above.txt]]
    kilda::startup::wave $work/backwards.txt
} -returnCodes error -result {build/tests/startup/backwards.txt: line 11 is at 0.0001 s, not after the line before it}

test startup-wave-header-only {a header alone fails} -body {
    write $work/header_only.txt " time                v(vin)              v(vref)            \n"
    kilda::startup::wave $work/header_only.txt
} -returnCodes error -result {build/tests/startup/header_only.txt holds 0 points, fewer than two}

# THE SWITCH
test startup-switch {the show lines give the switch's current} -body {
    set dir [run_dir switch "" $show]
    kilda::startup::switch_current $dir/run.log
} -result 7.65705e-15

test startup-switch-none {ngspice finding no device gives no current} -body {
    set dir [run_dir switch_none "" $no_device]
    kilda::startup::switch_current $dir/run.log
} -result {}

test startup-switch-no-line {a log with neither fails} -body {
    set dir [run_dir switch_no_line "" "Note: Simulation executed from .control section\n"]
    kilda::startup::switch_current $dir/run.log
} -returnCodes error -match glob -result {*/switch_no_line/run.log has no ids line of the start-up switch}

test startup-switch-garbled {a garbled current fails} -body {
    set dir [run_dir switch_garbled "" [string map {7.65705e-15 7.6x705e-15} $show]]
    kilda::startup::switch_current $dir/run.log
} -returnCodes error -match glob -result {*garbled ids '7.6x705e-15'}

test startup-switch-twice {two ids lines fail} -body {
    set dir [run_dir switch_twice "" $show$show]
    kilda::startup::switch_current $dir/run.log
} -returnCodes error -match glob -result {*has 2 ids lines}

test startup-has-switch {the switch is found in the bandgap's subcircuit only} -body {
    list [kilda::startup::has_switch ".subckt bandgap vin vss vref ibias\nXms pcas x vss vss sg13_hv_nmos w=1u l=1u\n.ends"] \
        [kilda::startup::has_switch ".subckt other a b\nXms a b 0 0 sg13_hv_nmos w=1u l=1u\n.ends\n.subckt bandgap vin vss vref ibias\n.ends"]
} -result {1 0}

# THE POST STEP
test startup-post {the post step prints the switch's current and the settling time} -body {
    kilda::startup::post [run_dir post settle_inside.txt $show]
} -result {{switch_end_na = 7.65705e-06} {startup: vin reaches 3.0 V at 10.00 us, vref ends at 0.60000 V (0.100 mV at most off it in the last 100 us), last enters the 1 % band at 109.50 us} {settle_us = 99.500}}

test startup-post-no-switch {a netlist without xms gives a note in place of the current} -body {
    write $work/no_switch.spice ".subckt bandgap vin vss vref ibias\nXmn pcas o1 vss vss sg13_hv_nmos w=2u l=4u\n.ends bandgap\n"
    set dir [run_dir post_no_switch settle_inside.txt $no_device]
    file copy -force $work/no_switch.spice $dir/cells.spice
    lindex [kilda::startup::post $dir] 0
} -result {startup: the netlist has no start-up switch xms, so no switch current}

test startup-post-lost-switch {a netlist with xms that ngspice did not find fails} -body {
    write $work/with_switch.spice ".subckt bandgap vin vss vref ibias\nXms pcas x vss vss sg13_hv_nmos w=1u l=1u\n.ends bandgap\n"
    set dir [run_dir post_lost settle_inside.txt $no_device]
    file copy -force $work/with_switch.spice $dir/cells.spice
    kilda::startup::post $dir
} -returnCodes error -result {the netlist holds xms, but ngspice found no device n.xdut.xms.nsg13_hv_nmos}

test startup-post-no-wave {a run without its waveform fails} -body {
    kilda::startup::post [run_dir post_no_wave "" $show]
} -returnCodes error -match glob -result {no file */post_no_wave/startup_wave.txt}

# THE COMMAND
proc kilda {args} {
    set status [catch {exec tclsh bin/kilda {*}$args 2>@1} output options]
    if {$status} { set status [lindex [dict get $options -errorcode] 2] }
    return [list $status $output]
}

# a binary raw file as ngspice writes it, with the time vector first
proc write_raw {path names rows} {
    set header "Title: startup test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    set i 0
    foreach name $names {
        append header "\t$i\t$name\t[expr {$name eq "time" ? "time" : "voltage"}]\n"
        incr i
    }
    append header "Binary:\n"
    set channel [open $path wb]
    puts -nonewline $channel $header
    foreach row $rows { puts -nonewline $channel [binary format q* $row] }
    close $channel
}

# the nets of tests/cases/stress/bandgap_cells.spice, at two points
proc command_dir {name log} {
    set dir [run_dir $name settle_inside.txt $log]
    file copy tests/cases/stress/bandgap_run.sp $dir/run.sp
    write_raw $dir/stress.raw {time v(vin) v(vref) v(ibias) v(xdut.a) v(xdut.bq) v(xdut.b) v(xdut.pgate) v(xdut.xi) v(xdut.o2) v(xdut.x)} \
        {{0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} {250e-6 3.3 0.6 2.3 0.7 0.6 0.65 2.0 0.6 1.0 0.5}}
    return $dir
}

test startup-command {bin/kilda startup prints the nodeset guard, the stress figures, then the settling time} -body {
    lassign [kilda startup [command_dir command $no_device]] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] [lsearch -all -inline -regexp $lines {^(vds_max_v|vce_max_v|settle_us) =}] [lindex $lines end-2] \
        [file exists build/tests/startup/command/stress.raw]
} -result {0 18 {nodeset-guard: every nodeset in build/tests/startup/command/run.log names a node of the circuit} {{vds_max_v = 2.6500} {vce_max_v = 0.7000} {settle_us = 99.500}} {startup: the netlist has no start-up switch xms, so no switch current} 0}

test startup-command-stress-first {a run that did not settle still prints its stress figures and the switch's current, then fails} -body {
    set dir [command_dir command_ringing $show]
    file copy -force tests/cases/startup/ringing.txt $dir/startup_wave.txt
    lassign [kilda startup $dir] status output
    set lines [split $output \n]
    list $status [llength [lsearch -all -regexp $lines {_max_v = }]] [lsearch -inline $lines "switch_end_na = *"] [lsearch -inline $lines "kilda startup:*"]
} -result {1 7 {switch_end_na = 7.65705e-06} {kilda startup: vref is not settled at the end of the run: it is 10.000 mV off its last point (0.6000 V) in the last 100 us, over 0.600 mV}}

test startup-command-no-raw {bin/kilda startup fails when the stress raw file is missing} -body {
    set dir [command_dir command_no_raw $show]
    file delete $dir/stress.raw
    lassign [kilda startup $dir] status output
    list $status [lsearch -inline [split $output \n] "kilda startup:*"]
} -match glob -result {1 {kilda startup: no stress.raw or stressN in */command_no_raw}}

cleanupTests
