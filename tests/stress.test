package require tcltest
namespace import ::tcltest::*
source [file join [pwd] kilda stress.tcl]

set cases tests/cases/stress
set work build/tests/stress
file delete -force $work
file mkdir $work

proc read_case {name} {
    global cases
    return [kilda::stress::read_file [file join $cases $name]]
}

# a binary raw file as ngspice writes it, with the time vector first
proc write_raw {path names rows {points ""}} {
    if {$points eq ""} { set points [llength $rows] }
    set header "Title: stress test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set i 0
    foreach name $names {
        set kind [expr {$name eq "time" ? "time" : "voltage"}]
        append header "\t$i\t$name\t$kind\n"
        incr i
    }
    append header "Binary:\n"
    set channel [open $path wb]
    puts -nonewline $channel $header
    foreach row $rows { puts -nonewline $channel [binary format q* $row] }
    close $channel
}

set portmap [kilda::stress::instance_nets [read_case run.sp] xdut ldo {vin vss vout vsense vref ibias}]
set devices [kilda::stress::devices [read_case cells.spice] ldo xdut $portmap]
set names {time v(vin) v(vout) v(xdut.gate) v(xdut.nb)}

# NETLIST
test stress-devices {the sub-cell is flattened, vss is ground, continuation lines are joined} -body {
    set devices
} -result {{xdut.xpass.xf1 vout xdut.gate vin} {xdut.xpass.xf2 vout xdut.gate vin} {xdut.xkeeper xdut.gate vout vin} {xdut.xsink xdut.gate xdut.nb 0}}

test stress-no-ldo {a netlist without the subcircuit fails} -body {
    kilda::stress::devices ".subckt other a b\n.ends" ldo xdut {}
} -returnCodes error -result {the netlist has no subcircuit ldo}

test stress-no-instance {a deck without the instance fails} -body {
    kilda::stress::instance_nets "title\nvin vin 0 3.3\n.end" xdut ldo {vin vss vout vsense vref ibias}
} -returnCodes error -result {the deck has no instance xdut of ldo}

# MAXIMA: unequal values in both orders. At the first row the largest |VDS|
# is 2.5 V (xsink) and |VGS| 2.1 V (xkeeper); at the other, 3.6 V (xpass
# fingers, vout at 0) and 3.6 V (xkeeper, gate on vout).
test stress-largest-later {the larger |VDS| at the second point is found} -body {
    write_raw $work/later.raw $names {{0 3.3 1.2 2.5 0.7} {1e-6 3.6 0.0 3.0 0.7}}
    set best [kilda::stress::maxima [kilda::stress::raw $work/later.raw] $devices]
    list [dict get $best vds] [dict get $best vgs]
} -result {{3.6 xdut.xpass.xf1 1e-6} {3.6 xdut.xkeeper 1e-6}}

test stress-largest-earlier {the larger |VDS| at the first point is found} -body {
    write_raw $work/earlier.raw $names {{0 3.6 0.0 3.0 0.7} {1e-6 3.3 1.2 2.5 0.7}}
    set best [kilda::stress::maxima [kilda::stress::raw $work/earlier.raw] $devices]
    list [dict get $best vds] [dict get $best vgs]
} -result {{3.6 xdut.xpass.xf1 0.0} {3.6 xdut.xkeeper 0.0}}

test stress-sign {|VGS| of a PMOS counts its negative VGS} -body {
    write_raw $work/pmos.raw $names {{0 3.3 1.2 0.0 0.7}}
    lrange [dict get [kilda::stress::maxima [kilda::stress::raw $work/pmos.raw] $devices] vgs] 0 1
} -result {3.3 xdut.xpass.xf1}

# BAD RAW FILES
test stress-raw-missing {a missing raw file fails} -body {
    kilda::stress::raw $work/none.raw
} -returnCodes error -match glob -result {no raw file *}

test stress-raw-short {a raw file cut short fails} -body {
    write_raw $work/short.raw $names {{0 3.3 1.2 2.5 0.7}} 2
    kilda::stress::raw $work/short.raw
} -returnCodes error -match glob -result {*is cut short*}

test stress-raw-missing-net {a device net with no vector fails} -body {
    write_raw $work/nonet.raw {time v(vin) v(vout) v(xdut.gate)} {{0 3.3 1.2 2.5}}
    kilda::stress::maxima [kilda::stress::raw $work/nonet.raw] $devices
} -returnCodes error -match glob -result {the raw file has no voltage of net xdut.nb*}

test stress-raw-text {a text file in place of a raw file fails} -body {
    kilda::stress::raw $cases/run.sp
} -returnCodes error -match glob -result {*is not a binary raw file}

# POST STEP
test stress-post {the post step prints both figures and removes the raw files} -body {
    file mkdir $work/post
    file copy -force $cases/run.sp $cases/cells.spice $work/post
    write_raw $work/post/stress0 $names {{0 3.3 1.2 2.5 0.7}}
    write_raw $work/post/stress1 $names {{0 3.6 0.0 3.0 0.7}}
    set lines [kilda::stress::post $work/post]
    list [lindex $lines 0] [lindex $lines 2] [llength [glob -nocomplain $work/post/stress*]]
} -result {{vds_max_v = 3.6000} {vgs_max_v = 3.6000} 0}

test stress-post-no-raw {a post step with no raw file fails} -body {
    file mkdir $work/post_empty
    file copy -force $cases/run.sp $cases/cells.spice $work/post_empty
    kilda::stress::post $work/post_empty
} -returnCodes error -match glob -result {no stress.raw or stressN in *}

# THE CHECK
proc check_dir {name logs} {
    global work cases
    set dir $work/$name
    file delete -force $dir
    foreach {point log} $logs {
        file mkdir $dir/spec/loadstep/$point
        file copy $cases/$log $dir/spec/loadstep/$point/post.log
    }
    return $dir
}

test stress-check-just-over {3.301 V fails against 3.3 V} -body {
    set result [kilda::stress::check [check_dir over {tt_cout_1u post_just_over.txt}] loadstep ""]
    list [llength [dict get $result ok]] [llength [dict get $result fail]]
} -result {0 1}

test stress-check-at-rating {3.300 V is within 3.3 V} -body {
    set result [kilda::stress::check [check_dir at {tt_cout_1u post_at_rating.txt}] loadstep ""]
    list [llength [dict get $result ok]] [llength [dict get $result fail]]
} -result {1 0}

test stress-check-listed {a point over the rating and listed in pending is open} -body {
    set result [kilda::stress::check [check_dir listed {ff_cold_cout_1u post_just_over.txt}] loadstep \
        "stress:loadstep:ff_cold_cout_1u   over at 3.6 V"]
    list [llength [dict get $result open]] [llength [dict get $result fail]]
} -result {1 0}

test stress-check-other-rows {stress: rows of other benches and notes are not runs} -body {
    set result [kilda::stress::check [check_dir notes {tt_cout_1u post_at_rating.txt}] loadstep \
        "stress:gate_length   a note\nstress:startup:ff_cold_cout_1u   another bench"]
    list [llength [dict get $result ok]] [llength [dict get $result fail]]
} -result {1 0}

test stress-check-listed-missing {a listed run of a checked bench that does not exist fails} -body {
    dict get [kilda::stress::check [check_dir gone {tt_cout_1u post_at_rating.txt}] loadstep \
        "stress:loadstep:ff_cold_cout_1u   was over"] fail
} -match glob -result {*listed in pending, but no such run*}

test stress-check-listed-within {a listed point within the rating fails} -body {
    set result [kilda::stress::check [check_dir stale {tt_cout_1u post_at_rating.txt}] loadstep \
        "stress:loadstep:tt_cout_1u   was over"]
    dict get $result fail
} -match glob -result {*within the rating: remove the row*}

test stress-check-garbled {a garbled figure fails} -body {
    kilda::stress::check [check_dir garbled {tt_cout_1u post_garbled.txt}] loadstep ""
} -returnCodes error -match glob -result {*garbled line*}

test stress-check-no-figure {a run without a figure fails} -body {
    dict get [kilda::stress::check [check_dir nofigure {tt_cout_1u post_no_vds.txt}] loadstep ""] fail
} -match glob -result {*no vds_max_v or vgs_max_v*}

test stress-check-no-post {a run folder without a post log fails} -body {
    set dir [check_dir nopost {tt_cout_1u post_at_rating.txt}]
    file mkdir $dir/spec/loadstep/ss_hot_cout_1u
    dict get [kilda::stress::check $dir loadstep ""] fail
} -match glob -result {*ss_hot_cout_1u: no post.log*}

test stress-check-no-runs {a bench with no runs fails} -body {
    dict get [kilda::stress::check [check_dir none {}] loadstep ""] fail
} -match glob -result {*no runs in*}

test stress-check-bad-rating {a rating that is not a number fails} -body {
    kilda::stress::check [check_dir at2 {tt_cout_1u post_at_rating.txt}] loadstep "" 3.3V
} -returnCodes error -result {rating '3.3V' is not a positive number}

cleanupTests
