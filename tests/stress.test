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
set names {time v(vin) v(vout) v(xdut.gate) v(xdut.nb) v(xdut.ncas)}

# Two points, each figure's largest at A or at B and the winner of one figure
# moving between devices (|VGD|: xsink at A, xcascode at B):
#   A: vin 3.25, vout 1.25, gate 2.5, nb 0.75, ncas 1.0
#   B: vin 3.5, vout 0, gate 3.0, nb 0.25, ncas 3.375
set row_a {3.25 1.25 2.5 0.75 1.0}
set row_b {3.5 0.0 3.0 0.25 3.375}
set largest [list \
    pass_vds {3.5 xdut.xpass.xf1 B} pass_vgb {0.75 xdut.xpass.xf1 A} pass_vgd {3.0 xdut.xpass.xf1 B} pass_vgs {0.75 xdut.xpass.xf1 A} \
    vds {3.0 xdut.xsink B} vgb {3.5 xdut.xkeeper B} vgd {3.125 xdut.xcascode B} vgs {3.5 xdut.xkeeper B}]

# the maxima with each time replaced by the name of its row
proc named_maxima {path times} {
    global devices
    set best [kilda::stress::maxima [kilda::stress::raw $path] $devices]
    dict map {figure record} $best {
        lassign $record value device t
        list $value $device [dict get $times $t]
    }
}

# NETLIST
test stress-devices {the sub-cell is flattened, vss is ground, continuation lines are joined, the fingers are the pass device} -body {
    set devices
} -result {{xdut.xpass.xf1 vout xdut.gate vin vin pass} {xdut.xpass.xf2 vout xdut.gate vin vin pass} {xdut.xkeeper xdut.gate vout vin vin other} {xdut.xsink xdut.gate xdut.nb 0 0 other} {xdut.xcascode xdut.nb xdut.ncas xdut.gate 0 other}}

test stress-devices-extracted {in a flat extracted netlist the pass device is found by the base names of its nets} -body {
    lmap device [kilda::stress::devices [read_case cells_extracted.spice] ldo xdut $portmap] {
        list [lindex $device 0] [lindex $device end]
    }
} -result {{xdut.x0 pass} {xdut.x1 pass} {xdut.x2 other} {xdut.x3 other} {xdut.x4 other}}

test stress-no-ldo {a netlist without the subcircuit fails} -body {
    kilda::stress::devices ".subckt other a b\n.ends" ldo xdut {}
} -returnCodes error -result {the netlist has no subcircuit ldo}

test stress-no-instance {a deck without the instance fails} -body {
    kilda::stress::instance_nets "title\nvin vin 0 3.3\n.end" xdut ldo {vin vss vout vsense vref ibias}
} -returnCodes error -result {the deck has no instance xdut of ldo}

# MAXIMA
test stress-largest-later {each figure's largest is found, B after A} -body {
    write_raw $work/later.raw $names [list [list 0.0 {*}$row_a] [list 1e-6 {*}$row_b]]
    named_maxima $work/later.raw {0.0 A 1e-6 B}
} -result $largest

test stress-largest-earlier {each figure's largest is found, B before A} -body {
    write_raw $work/earlier.raw $names [list [list 0.0 {*}$row_b] [list 1e-6 {*}$row_a]]
    named_maxima $work/earlier.raw {0.0 B 1e-6 A}
} -result $largest

test stress-unused-vectors {vectors of no device's net, and the nets in another order, leave the figures as they were} -body {
    set shuffled {time v(xdut.ncas) i(vin) v(xdut.gate) v(xdut.xpass.xf1.di) v(vout) v(xdut.nb) v(vin)}
    set rows {}
    foreach t {0.0 1e-6} row [list $row_a $row_b] {
        lassign $row vin vout gate nb ncas
        lappend rows [list $t $ncas 9.0 $gate 7.0 $vout $nb $vin]
    }
    write_raw $work/shuffled.raw $shuffled $rows
    named_maxima $work/shuffled.raw {0.0 A 1e-6 B}
} -result $largest

test stress-sign {|VGS| of a PMOS counts its negative VGS} -body {
    write_raw $work/pmos.raw $names {{0 3.25 1.25 0.0 0.75 1.0}}
    lrange [dict get [kilda::stress::maxima [kilda::stress::raw $work/pmos.raw] $devices] pass_vgs] 0 1
} -result {3.25 xdut.xpass.xf1}

# BAD RAW FILES
test stress-raw-missing {a missing raw file fails} -body {
    kilda::stress::raw $work/none.raw
} -returnCodes error -match glob -result {no raw file *}

test stress-raw-short {a raw file cut short fails} -body {
    write_raw $work/short.raw $names [list [list 0.0 {*}$row_a]] 2
    kilda::stress::raw $work/short.raw
} -returnCodes error -match glob -result {*is cut short*}

test stress-raw-missing-net {a device net with no vector fails} -body {
    write_raw $work/nonet.raw {time v(vin) v(vout) v(xdut.gate) v(xdut.nb)} {{0 3.3 1.2 2.5 0.7}}
    kilda::stress::maxima [kilda::stress::raw $work/nonet.raw] $devices
} -returnCodes error -match glob -result {the raw file has no voltage of net xdut.ncas*}

test stress-raw-text {a text file in place of a raw file fails} -body {
    kilda::stress::raw $cases/run.sp
} -returnCodes error -match glob -result {*is not a binary raw file}

# POST STEP
proc post_dir {name netlist} {
    global work cases
    set dir $work/$name
    file delete -force $dir
    file mkdir $dir
    file copy $cases/run.sp $dir
    file copy $cases/$netlist $dir/cells.spice
    return $dir
}

test stress-post {the post step prints the eight figures over both raw files and removes them} -body {
    set dir [post_dir post cells.spice]
    write_raw $dir/stress0 $names [list [list 0.0 {*}$row_a]]
    write_raw $dir/stress1 $names [list [list 0.0 {*}$row_b]]
    set lines [kilda::stress::post $dir]
    list [lsearch -all -inline -regexp $lines {_max_v = }] [lsearch -inline -glob $lines {*|VGS|*pass device, 2 fingers}] [llength [glob -nocomplain $dir/stress*]]
} -result {{{vds_max_v = 3.0000} {vgs_max_v = 3.5000} {vgd_max_v = 3.1250} {vgb_max_v = 3.5000} {pass_vds_max_v = 3.5000} {pass_vgs_max_v = 0.7500} {pass_vgd_max_v = 3.0000} {pass_vgb_max_v = 0.7500}} {stress: largest |VGS| 0.750 V on xdut.xpass.xf1 at 0.00 us in stress0, pass device, 2 fingers} 0}

test stress-post-no-raw {a post step with no raw file fails} -body {
    kilda::stress::post [post_dir post_empty cells.spice]
} -returnCodes error -match glob -result {no stress.raw or stressN in *}

test stress-post-no-pass {a netlist without a pass device fails} -body {
    set dir [post_dir post_no_pass cells_no_pass.spice]
    write_raw $dir/stress.raw $names [list [list 0.0 {*}$row_a]]
    kilda::stress::post $dir
} -returnCodes error -result {subcircuit ldo has no pass device (gate on net gate, drain and source on vin and vout)}

# GATE LENGTH
test stress-length-rated {PMOS at 0.50 um and NMOS at 0.60 um, in every notation, pass} -body {
    kilda::stress::gate_lengths [read_case length_rated.spice]
} -result {}

test stress-length-pmos {a PMOS at 0.49 um fails, named with its L} -body {
    kilda::stress::gate_lengths [read_case length_pmos_short.spice]
} -result {{Xfollower in ldo: sg13_hv_pmos with L 0.490 um, under its rated 0.50 um}}

test stress-length-nmos {an NMOS at 0.59 um fails} -body {
    kilda::stress::gate_lengths [read_case length_nmos_short.spice]
} -result {{Xclamp_switch in ldo: sg13_hv_nmos with L 0.590 um, under its rated 0.60 um}}

test stress-length-metres {a length in metres, 4.9e-07, is read} -body {
    kilda::stress::gate_lengths [read_case length_metres_short.spice]
} -result {{Xfollower in ldo: sg13_hv_pmos with L 0.490 um, under its rated 0.50 um}}

test stress-length-fingers {short fingers of one cell make one line with their count} -body {
    kilda::stress::gate_lengths [read_case length_fingers.spice]
} -result {{XM1, XM2, ... XM8 (8 devices) in ldo_pass: sg13_hv_pmos with L 0.450 um, under its rated 0.50 um}}

test stress-length-no-l {a device with no l= fails} -body {
    kilda::stress::gate_lengths [read_case length_no_l.spice]
} -result {{Xfollower in ldo: sg13_hv_pmos with no l=}}

test stress-length-garbled {a length that is not a number fails} -body {
    kilda::stress::gate_lengths [read_case length_garbled.spice]
} -result {{Xfollower in ldo: sg13_hv_pmos with l=0.5x is not a length}}

test stress-length-unparsed {a line naming an hv model that is not a subcircuit instance fails} -body {
    kilda::stress::gate_lengths [read_case length_unparsed.spice]
} -match glob -result {{unparsed line naming sg13_hv_pmos: M1 *}}

test stress-length-none {a netlist with no hv device fails} -body {
    kilda::stress::gate_lengths ".subckt ldo a b\nR1 a b 1k\n.ends ldo"
} -result {{no hv MOS device}}

# THE CHECK
# run folders POINT of BENCH with post log LOG, the netlist NETLIST and the
# deck DECK ("" for none)
proc check_dir {name logs {netlist length_rated.spice} {deck run.sp} {bench loadstep}} {
    global work cases
    set dir $work/$name
    file delete -force $dir
    foreach {point log} $logs {
        file mkdir $dir/spec/$bench/$point
        file copy $cases/$log $dir/spec/$bench/$point/post.log
        if {$netlist ne ""} { file copy $cases/$netlist $dir/spec/$bench/$point/cells.spice }
        if {$deck ne ""} { file copy $cases/$deck $dir/spec/$bench/$point/run.sp }
    }
    return $dir
}

proc counts {result} {
    lmap kind {ok open fail} { llength [dict get $result $kind] }
}

test stress-check-at-rating {every figure at 3.30 V is within 3.3 V} -body {
    set result [kilda::stress::check [check_dir at {tt_cout_1u post_at_rating.txt}] loadstep ""]
    list [counts $result] [dict get $result ok]
} -result {{3 0 0} {{stress:loadstep:tt_cout_1u: |VDS| 3.300 V, |VGS| 3.300 V, |VGD| 3.300 V, |VGB| 3.300 V, rating 3.30 V} {stress:loadstep:tt_cout_1u:pass: pass device |VDS| 3.300 V, |VGS| 3.300 V, |VGD| 3.300 V, |VGB| 3.300 V, rating 3.30 V} {stress:loadstep:tt_cout_1u: gate length of every hv MOS device at or above its rating}}}

# each figure at 3.31 V in turn, the others at 3.30 V
foreach figure {vds vgs vgd vgb pass_vds pass_vgs pass_vgd pass_vgb} {
    set key stress:loadstep:tt_cout_1u[expr {[string match pass_* $figure] ? ":pass" : ""}]
    test stress-check-over-$figure "${figure}_max_v at 3.31 V fails under $key" -body {
        set dir [check_dir over_$figure {tt_cout_1u post_at_rating.txt}]
        set log $dir/spec/loadstep/tt_cout_1u/post.log
        set text [kilda::stress::read_file $log]
        regsub -line "^${figure}_max_v = 3.3000\$" $text "${figure}_max_v = 3.3100" text
        set channel [open $log w]
        puts -nonewline $channel $text
        close $channel
        set result [kilda::stress::check $dir loadstep ""]
        list [counts $result] [string match "$key: *over the rating" [lindex [dict get $result fail] 0]]
    } -result {{2 0 1} 1}
}

test stress-check-listed {a point over the rating and listed in pending is open} -body {
    set dir [check_dir listed {ff_cold_cout_1u post_at_rating.txt}]
    set text [string map {"vgd_max_v = 3.3000" "vgd_max_v = 3.6000"} [kilda::stress::read_file $cases/post_at_rating.txt]]
    set channel [open $dir/spec/loadstep/ff_cold_cout_1u/post.log w]
    puts -nonewline $channel $text
    close $channel
    counts [kilda::stress::check $dir loadstep "stress:loadstep:ff_cold_cout_1u   over at 3.6 V\nstress:loadstep:ff_cold_cout_1u:pass   over at 3.6 V"]
} -result {1 2 0}

test stress-check-pass-key {a row without :pass does not cover the pass device} -body {
    set dir [check_dir pass_key {ff_cold_cout_1u post_at_rating.txt}]
    set text [string map {"pass_vds_max_v = 3.3000" "pass_vds_max_v = 3.6000"} [kilda::stress::read_file $cases/post_at_rating.txt]]
    set channel [open $dir/spec/loadstep/ff_cold_cout_1u/post.log w]
    puts -nonewline $channel $text
    close $channel
    dict get [kilda::stress::check $dir loadstep "stress:loadstep:ff_cold_cout_1u   over"] fail
} -match glob -result {{*:ff_cold_cout_1u: |VDS|*remove the row} {*:ff_cold_cout_1u:pass: pass device |VDS| 3.600 V*over the rating}}

test stress-check-other-rows {stress: rows of other benches and notes are not runs} -body {
    counts [kilda::stress::check [check_dir notes {tt_cout_1u post_at_rating.txt}] loadstep \
        "stress:gate_length   a note\nstress:startup:ff_cold_cout_1u   another bench"]
} -result {3 0 0}

test stress-check-listed-missing {a listed run of a checked bench that does not exist fails} -body {
    dict get [kilda::stress::check [check_dir gone {tt_cout_1u post_at_rating.txt}] loadstep \
        "stress:loadstep:ff_cold_cout_1u:pass   was over"] fail
} -result {{stress:loadstep:ff_cold_cout_1u:pass: listed in pending, but no such run}}

test stress-check-listed-within {a listed point within the rating fails} -body {
    dict get [kilda::stress::check [check_dir stale {tt_cout_1u post_at_rating.txt}] loadstep \
        "stress:loadstep:tt_cout_1u:pass   was over"] fail
} -match glob -result {{stress:loadstep:tt_cout_1u:pass: *within the rating: remove the row}}

test stress-check-garbled {a garbled figure fails} -body {
    kilda::stress::check [check_dir garbled {tt_cout_1u post_garbled.txt}] loadstep ""
} -returnCodes error -match glob -result {*garbled line 'vds_max_v = 3.3o00'}

test stress-check-nan {a figure of nan fails} -body {
    kilda::stress::check [check_dir nan {tt_cout_1u post_nan.txt}] loadstep ""
} -returnCodes error -match glob -result {*garbled line 'pass_vgd_max_v = nan'}

test stress-check-twice {a figure printed twice fails} -body {
    kilda::stress::check [check_dir twice {tt_cout_1u post_twice.txt}] loadstep ""
} -returnCodes error -match glob -result {*vgs_max_v printed twice}

test stress-check-no-figure {a run without a figure fails} -body {
    dict get [kilda::stress::check [check_dir nofigure {tt_cout_1u post_no_vgb.txt}] loadstep ""] fail
} -result {{stress:loadstep:tt_cout_1u: no vgb_max_v in build/tests/stress/nofigure/spec/loadstep/tt_cout_1u/post.log}}

test stress-check-two-figures {a post log with only |VDS| and |VGS| fails for both groups} -body {
    counts [kilda::stress::check [check_dir two {tt_cout_1u post_two_figures.txt}] loadstep ""]
} -result {1 0 2}

test stress-check-no-post {a run folder without a post log fails} -body {
    set dir [check_dir nopost {tt_cout_1u post_at_rating.txt}]
    file mkdir $dir/spec/loadstep/ss_hot_cout_1u
    file copy $cases/length_rated.spice $dir/spec/loadstep/ss_hot_cout_1u/cells.spice
    file copy $cases/run.sp $dir/spec/loadstep/ss_hot_cout_1u/run.sp
    dict get [kilda::stress::check $dir loadstep ""] fail
} -match glob -result {*ss_hot_cout_1u: no post.log*}

test stress-check-no-runs {a bench with no runs fails} -body {
    dict get [kilda::stress::check [check_dir none {}] loadstep ""] fail
} -match glob -result {*no runs in*}

test stress-check-bad-rating {a rating that is not a number fails} -body {
    kilda::stress::check [check_dir at2 {tt_cout_1u post_at_rating.txt}] loadstep "" 3.3V
} -returnCodes error -result {rating '3.3V' is not a positive number}

# gate length in the check
test stress-check-length-short {a short device fails once for the runs of one netlist, whatever pending lists} -body {
    set dir [check_dir short {tt_cout_1u post_at_rating.txt ss_hot_cout_1u post_at_rating.txt} length_pmos_short.spice]
    dict get [kilda::stress::check $dir loadstep "stress:loadstep:ss_hot_cout_1u   over\nstress:gate_length   note"] fail
} -match glob -result {{stress:loadstep:ss_hot_cout_1u: * remove the row} {stress:loadstep:ss_hot_cout_1u and 1 more runs of the same cells.spice: gate length: Xfollower in ldo: sg13_hv_pmos with L 0.490 um, under its rated 0.50 um}}

test stress-check-length-nmos {an NMOS at 0.59 um fails the check} -body {
    dict get [kilda::stress::check [check_dir short_nmos {tt_cout_1u post_at_rating.txt} length_nmos_short.spice] loadstep ""] fail
} -match glob -result {{*gate length: Xclamp_switch in ldo: sg13_hv_nmos with L 0.590 um*}}

test stress-check-no-netlist {a run folder without cells.spice fails} -body {
    dict get [kilda::stress::check [check_dir nonetlist {tt_cout_1u post_at_rating.txt} ""] loadstep ""] fail
} -result {{stress:loadstep:tt_cout_1u: no cells.spice, so the gate lengths of the run are not known}}

test stress-check-length-garbled {an unreadable length fails the check} -body {
    dict get [kilda::stress::check [check_dir length_garbled {tt_cout_1u post_at_rating.txt} length_garbled.spice] loadstep ""] fail
} -match glob -result {{*gate length: Xfollower in ldo: sg13_hv_pmos with l=0.5x is not a length}}

# NPN13G2
set bandgap_map [kilda::stress::instance_nets [read_case bandgap_run.sp] xdut bandgap {vin vss vref ibias}]
set bandgap_devices [kilda::stress::devices [read_case bandgap_cells.spice] bandgap xdut $bandgap_map]
set bandgap_names {time v(vin) v(vref) v(ibias) v(xdut.a) v(xdut.bq) v(xdut.b) v(xdut.pgate) v(xdut.xi) v(xdut.o2) v(xdut.x)}

# Each HBT figure's largest at A or at B, |VCE| moving from xq1 (A) to xqo (B):
#   A: vin 3.3, vref 0.6, ibias 2.3, a 1.2, bq 0.6, b 1.0, pgate 2.0, xi 1.6, o2 1.0, x 0.5
#   B: vin 3.6, vref 0.2, ibias 2.6, a 0.65, bq 0.55, b 1.2, pgate 2.5, xi 0.9, o2 0.8, x 3.9
# xqo (c x, b vref, e xi): |VCE| 1.1 and 3.0, VCB -0.1 and 3.7, VEB 1.0 and 0.7
set bandgap_a {3.3 0.6 2.3 1.2 0.6 1.0 2.0 1.6 1.0 0.5}
set bandgap_b {3.6 0.2 2.6 0.65 0.55 1.2 2.5 0.9 0.8 3.9}
set bandgap_largest [list \
    vcb {3.7 xdut.xqo B} vce {3 xdut.xqo B} vds {2.4 xdut.xpb B} veb {1 xdut.xqo A} \
    vgb {2.8 xdut.xmi B} vgd {1.3 xdut.xpb B} vgs {1.8 xdut.xmi B}]

proc bandgap_maxima {path times} {
    global bandgap_devices
    set best [kilda::stress::maxima [kilda::stress::raw $path] $bandgap_devices]
    dict map {figure record} $best {
        lassign $record value device t
        list [format %.4g $value] $device [dict get $times $t]
    }
}

test stress-hbt-devices {npn13G2 units are found in sub-cells with collector, base, emitter and substrate, the resistor is not} -body {
    set bandgap_devices
} -result {{xdut.xcore.xq1 xdut.a xdut.a 0 0 hbt} {xdut.xcore.xq2 xdut.bq xdut.bq 0 0 hbt} {xdut.xpb xdut.b xdut.pgate vin vin other} {xdut.xmi xdut.xi xdut.o2 ibias vin other} {xdut.xqo xdut.x vref xdut.xi 0 hbt}}

test stress-hbt-later {each npn13G2 and MOS figure's largest is found, B after A} -body {
    write_raw $work/hbt_later.raw $bandgap_names [list [list 0.0 {*}$bandgap_a] [list 1e-6 {*}$bandgap_b]]
    bandgap_maxima $work/hbt_later.raw {0.0 A 1e-6 B}
} -result $bandgap_largest

test stress-hbt-earlier {each npn13G2 and MOS figure's largest is found, B before A} -body {
    write_raw $work/hbt_earlier.raw $bandgap_names [list [list 0.0 {*}$bandgap_b] [list 1e-6 {*}$bandgap_a]]
    bandgap_maxima $work/hbt_earlier.raw {0.0 B 1e-6 A}
} -result $bandgap_largest

test stress-hbt-vce-device {at A alone the largest |VCE| is on the diode xq1, not on xqo} -body {
    write_raw $work/hbt_a.raw $bandgap_names [list [list 0.0 {*}$bandgap_a]]
    lrange [dict get [kilda::stress::maxima [kilda::stress::raw $work/hbt_a.raw] $bandgap_devices] vce] 0 1
} -result {1.2 xdut.xcore.xq1}

test stress-hbt-reverse-sign {VEB of a diode is negative, -VBE, when nothing is reverse biased} -body {
    set diodes [lrange $bandgap_devices 0 1]
    write_raw $work/hbt_diodes.raw $bandgap_names [list [list 0.0 {*}$bandgap_a]]
    format %.4g [lindex [dict get [kilda::stress::maxima [kilda::stress::raw $work/hbt_diodes.raw] $diodes] veb] 0]
} -result -0.6

# the operating point (one point, no scale) and a dc sweep of temperature
test stress-op-raw {a raw file of one operating point has no scale, and its point is ""} -body {
    write_raw $work/op.raw [lrange $bandgap_names 1 end] [list $bandgap_b]
    lrange [dict get [kilda::stress::maxima [kilda::stress::raw $work/op.raw] $bandgap_devices] vcb] 1 2
} -result {xdut.xqo {}}

test stress-op-raw-two-points {two points with no time or sweep vector fail} -body {
    write_raw $work/op2.raw [lrange $bandgap_names 1 end] [list $bandgap_a $bandgap_b]
    kilda::stress::maxima [kilda::stress::raw $work/op2.raw] $bandgap_devices
} -returnCodes error -result {the raw file holds 2 points and no time or sweep vector}

proc bandgap_post_dir {name netlist} {
    global work cases
    set dir $work/$name
    file delete -force $dir
    file mkdir $dir
    file copy $cases/bandgap_run.sp $dir/run.sp
    file copy $cases/$netlist $dir/cells.spice
    return $dir
}

test stress-post-bandgap {the bandgap's post step prints the MOS and npn13G2 figures of a dc sweep at their temperatures} -body {
    set dir [bandgap_post_dir post_bandgap bandgap_cells.spice]
    write_raw $dir/stress.raw [lreplace $bandgap_names 0 0 temp-sweep] [list [list 85.0 {*}$bandgap_a] [list -40.0 {*}$bandgap_b]]
    set lines [kilda::stress::post $dir]
    list [lsearch -all -inline -regexp $lines {_max_v = }] [lsearch -inline -glob $lines {*VEB*}] [lsearch -inline -glob $lines {*|VDS|*}]
} -result {{{vds_max_v = 2.4000} {vgs_max_v = 1.8000} {vgd_max_v = 1.3000} {vgb_max_v = 2.8000} {vce_max_v = 3.0000} {vcb_max_v = 3.7000} {veb_max_v = 1.0000}} {stress: largest VEB 1.000 V on xdut.xqo at 85 C in stress.raw, 3 npn13G2} {stress: largest |VDS| 2.400 V on xdut.xpb at -40 C in stress.raw, 2 hv MOS devices}}

test stress-post-bandgap-op {an operating point's figures are printed as such} -body {
    set dir [bandgap_post_dir post_bandgap_op bandgap_cells.spice]
    write_raw $dir/stress.raw [lrange $bandgap_names 1 end] [list $bandgap_a]
    lsearch -inline -glob [kilda::stress::post $dir] {*|VCE|*}
} -result {stress: largest |VCE| 1.200 V on xdut.xcore.xq1 in the operating point in stress.raw, 3 npn13G2}

test stress-post-bandgap-no-hbt {a bandgap without an npn13G2 fails} -body {
    set dir [bandgap_post_dir post_bandgap_no_hbt bandgap_no_hbt.spice]
    write_raw $dir/stress.raw {v(vin) v(vref) v(xdut.pgate)} {{3.3 0.6 2.0}}
    kilda::stress::post $dir
} -returnCodes error -result {subcircuit bandgap has no npn13G2}

test stress-post-unknown-cell {a cell with no device groups fails} -body {
    set dir [bandgap_post_dir post_unknown bandgap_cells.spice]
    set channel [open $dir/cells.spice a]
    puts $channel ".subckt other vin vss vref ibias\nXq vin vref vss vss npn13G2\n.ends other"
    close $channel
    set channel [open $dir/run.sp w]
    puts $channel "title\nxdut vin 0 vref ibias other\n.end"
    close $channel
    kilda::stress::post $dir
} -returnCodes error -result {no device groups are known for cell other}

# the check on the bandgap's op runs
test stress-check-hbt-at-limits {|VCE| 1.0 V, VCB 3.8 V and VEB 1.0 V are within the npn13G2 limits} -body {
    set result [kilda::stress::check [check_dir hbt_at {tt_temp_25 post_bandgap_at_limits.txt} bandgap_cells.spice bandgap_run.sp op] op ""]
    list [counts $result] [lsearch -inline -glob [dict get $result ok] *:hbt:*]
} -result {{3 0 0} {stress:op:tt_temp_25:hbt: npn13G2 |VCE| 1.000 V of 1.00 V, VCB 3.800 V of 3.80 V, VEB 1.000 V of 1.00 V}}

# each figure just past its limit in turn
foreach {figure at past} {vce 1.0000 1.0100 vcb 3.8000 3.8100 veb 1.0000 1.0100} {
    test stress-check-hbt-over-$figure "${figure}_max_v at $past V fails under stress:op:tt_temp_25:hbt" -body {
        set dir [check_dir hbt_over_$figure {tt_temp_25 post_bandgap_at_limits.txt} bandgap_cells.spice bandgap_run.sp op]
        set log $dir/spec/op/tt_temp_25/post.log
        set text [kilda::stress::read_file $log]
        regsub -line "^${figure}_max_v = $at\$" $text "${figure}_max_v = $past" text
        set channel [open $log w]
        puts -nonewline $channel $text
        close $channel
        set result [kilda::stress::check $dir op ""]
        list [counts $result] [string match "stress:op:tt_temp_25:hbt: *over the limit" [lindex [dict get $result fail] 0]]
    } -result {{2 0 1} 1}
}

test stress-check-hbt-listed {an npn13G2 over its limit and listed as :hbt is open, and the MOS key does not cover it} -body {
    set dir [check_dir hbt_listed {ff_cold_temp_85 post_bandgap_at_limits.txt} bandgap_cells.spice bandgap_run.sp op]
    set text [string map {"vce_max_v = 1.0000" "vce_max_v = 1.2000"} [kilda::stress::read_file $cases/post_bandgap_at_limits.txt]]
    set channel [open $dir/spec/op/ff_cold_temp_85/post.log w]
    puts -nonewline $channel $text
    close $channel
    list [counts [kilda::stress::check $dir op "stress:op:ff_cold_temp_85:hbt   over"]] \
        [dict get [kilda::stress::check $dir op "stress:op:ff_cold_temp_85   over"] fail]
} -result {{2 1 0} {{stress:op:ff_cold_temp_85: |VDS| 3.300 V, |VGS| 3.300 V, |VGD| 3.300 V, |VGB| 3.300 V, rating 3.30 V, listed in pending but within the rating: remove the row} {stress:op:ff_cold_temp_85:hbt: npn13G2 |VCE| 1.200 V of 1.00 V, VCB 3.800 V of 3.80 V, VEB 1.000 V of 1.00 V, over the limit}}}

# two blocks with a startup bench each: the bandgap's keys carry its name
proc startup_dir {name vgd} {
    global cases
    set dir [check_dir $name {ff_cold_ramp_10u post_bandgap_at_limits.txt ff_cold_ramp_1m post_bandgap_at_limits.txt} bandgap_cells.spice bandgap_run.sp startup]
    set text [string map [list "vgd_max_v = 3.3000" "vgd_max_v = $vgd"] [kilda::stress::read_file $cases/post_bandgap_at_limits.txt]]
    foreach point {ff_cold_ramp_10u ff_cold_ramp_1m} {
        set channel [open $dir/spec/startup/$point/post.log w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}
set ldo_startup_rows "stress:startup:ff_cold_cout_1u_iload_1m:pass   the LDO's own row"

test stress-check-block-listed {with a block, listed stress:bandgap:startup rows are open and the LDO's startup rows are not read} -body {
    set rows "$ldo_startup_rows\nstress:bandgap:startup:ff_cold_ramp_10u   over\nstress:bandgap:startup:ff_cold_ramp_1m   over"
    set result [kilda::stress::check [startup_dir block_listed 3.6000] startup $rows "" bandgap]
    list [counts $result] [dict get $result open]
} -result {{3 2 0} {{stress:bandgap:startup:ff_cold_ramp_10u: |VDS| 3.300 V, |VGS| 3.300 V, |VGD| 3.600 V, |VGB| 3.300 V, rating 3.30 V, over the rating (listed)} {stress:bandgap:startup:ff_cold_ramp_1m: |VDS| 3.300 V, |VGS| 3.300 V, |VGD| 3.600 V, |VGB| 3.300 V, rating 3.30 V, over the rating (listed)}}}

test stress-check-block-unlisted {with a block, the row without the block's name does not cover the run} -body {
    dict get [kilda::stress::check [startup_dir block_unlisted 3.6000] startup "stress:startup:ff_cold_ramp_1m   over" "" bandgap] fail
} -match glob -result {{stress:bandgap:startup:ff_cold_ramp_10u: *|VGD| 3.600 V*over the rating} {stress:bandgap:startup:ff_cold_ramp_1m: *|VGD| 3.600 V*over the rating}}

test stress-check-block-stale {with a block, its listed row without a run fails} -body {
    dict get [kilda::stress::check [startup_dir block_stale 3.3000] startup "stress:bandgap:startup:tt_ramp_10u   over" "" bandgap] fail
} -result {{stress:bandgap:startup:tt_ramp_10u: listed in pending, but no such run}}

test stress-check-no-block-ignores-block-rows {without a block, rows of stress:bandgap: are not read} -body {
    counts [kilda::stress::check [check_dir ldo_side {tt_cout_1u post_at_rating.txt}] loadstep "stress:bandgap:loadstep:tt_cout_1u   a bandgap row"]
} -result {3 0 0}

test stress-check-hbt-reverse {negative VCB and VEB are read} -body {
    counts [kilda::stress::check [check_dir hbt_reverse {tt_temp_25 post_bandgap_reverse.txt} bandgap_cells.spice bandgap_run.sp op] op ""]
} -result {3 0 0}

test stress-check-hbt-garbled {a garbled VEB fails} -body {
    kilda::stress::check [check_dir hbt_garbled {tt_temp_25 post_bandgap_garbled.txt} bandgap_cells.spice bandgap_run.sp op] op ""
} -returnCodes error -match glob -result {*garbled line 'veb_max_v = -0.38o'}

test stress-check-hbt-negative-vce {a negative |VCE| is garbled} -body {
    kilda::stress::check [check_dir hbt_negative {tt_temp_25 post_bandgap_negative_vce.txt} bandgap_cells.spice bandgap_run.sp op] op ""
} -returnCodes error -match glob -result {*garbled line 'vce_max_v = -0.5000'}

test stress-check-hbt-missing {a bandgap run whose post log has no npn13G2 figures fails} -body {
    dict get [kilda::stress::check [check_dir hbt_missing {tt_temp_25 post_at_rating.txt} bandgap_cells.spice bandgap_run.sp op] op ""] fail
} -result {{stress:op:tt_temp_25:hbt: no vce_max_v, vcb_max_v, veb_max_v in build/tests/stress/hbt_missing/spec/op/tt_temp_25/post.log}}

test stress-check-no-deck {a run folder without run.sp fails} -body {
    dict get [kilda::stress::check [check_dir nodeck {tt_temp_25 post_bandgap_at_limits.txt} bandgap_cells.spice "" op] op ""] fail
} -result {{stress:op:tt_temp_25: no run.sp, so the cell of the run is not known}}

cleanupTests
