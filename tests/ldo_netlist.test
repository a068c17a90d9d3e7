package require tcltest
namespace import ::tcltest::*
foreach name {sizes netlist params gmid equations network spec sizer} { source [file join [pwd] kilda $name.tcl] }

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set sizes [kilda::sizes::load design/ldo.sizes.tcl]
set text [kilda::netlist::ldo $sizes design/ldo.sizes.tcl]

# GENERATED SCHEMATIC
test ldo-committed {the committed schematic is the one the generator writes} -body {
    string equal [read_file cells/ldo.spice] $text
} -result 1

test ldo-ports {the subcircuit has the plan's ports in order} -body {
    regexp -line {^\.subckt ldo vin vss vout vsense vref ibias$} $text
} -result 1

test ldo-no-multiplier {no instance carries m=} -body {
    regexp {\sm=} $text
} -result 0

test ldo-kit-devices-only {every instance is a kit device or the pass array} -body {
    set others {}
    foreach line [split $text \n] {
        if {![string match X* $line]} { continue }
        if {![regexp {\s(sg13_hv_pmos|sg13_hv_nmos|rppd|cap_cmim|ldo_pass)(\s|$)} $line]} { lappend others $line }
    }
    set others
} -result {}

test ldo-counts {C_C tiles, R_z units and divider units follow the sizes} -body {
    list [regexp -all -line {^Xcc\d+ } $text] [regexp -all -line {^Xrz\d+ } $text] \
        [regexp -all -line {^Xrtop\d+ } $text] [regexp -all -line {^Xrbottom\d+ } $text]
} -result [list [dict get $sizes comp cc_tiles] [dict get $sizes comp rz_units] [dict get $sizes divider top_units] [dict get $sizes divider bottom_units]]

# SUB-BLOCK CELLS
test block-ports {each sub-block cell has its ports} -body {
    set found {}
    dict for {name ports} [kilda::netlist::blocks] {
        set block_text [kilda::netlist::block $name $sizes x]
        lappend found [regexp -line "^\\.subckt $name [join $ports { }]\$" $block_text]
    }
    lsort -unique $found
} -result 1

test block-same-devices {the input pair's cell holds the flat ldo's input devices, line for line} -body {
    set block [kilda::netlist::block ldo_input_pair $sizes x]
    set flat [lsearch -all -inline -regexp [split $text \n] {^Xinput_(fb|ref) }]
    set cell [lsearch -all -inline -regexp [split $block \n] {^Xinput_(fb|ref) }]
    list [llength $flat] [string equal $flat $cell]
} -result {2 1}

test block-counts {tiles, units and dummies of the arrays and strings follow the sizes} -body {
    set counts {}
    foreach {name pattern} {ldo_cc {^Xcc\d+ top bottom cap_cmim} ldo_cff {^Xcff\d+ } ldo_cfilter {^Xcfilter\d+ } ldo_cbypass {^Xcascode_bypass\d+ }
        ldo_rz {^Xrz\d+ } ldo_rfilter {^Xrfilter\d+ } ldo_divider {^Xr(top|bottom)\d+ }} {
        lappend counts [regexp -all -line $pattern [kilda::netlist::block $name $sizes x]]
    }
    lappend counts [regexp -all -line {^Xrz_dummy\d vss vss well rppd} [kilda::netlist::block ldo_rz $sizes x]]
} -result [list [dict get $sizes comp cc_tiles] [dict get $sizes ff tiles] [dict get $sizes adapt filter_tiles] \
    [dict get $sizes clamp cascode_bypass_tiles] [dict get $sizes comp rz_units] [dict get $sizes adapt filter_units] \
    [expr {[dict get $sizes divider top_units] + [dict get $sizes divider bottom_units]}] 2]

test block-unknown {a sub-block that does not exist is refused naming the ones that do} -body {
    kilda::netlist::block ldo_nothing $sizes x
} -returnCodes error -match glob -result {netlist: no sub-block ldo_nothing, only ldo_bias, *}

test block-pair-not-four {an input pair that is no multiple of four units is refused} -body {
    set broken $sizes
    dict set broken amp input_units 10
    kilda::netlist::block ldo_input_pair $broken x
} -returnCodes error -result {netlist: amp(input_units) is 10, not a multiple of four}

test block-pair-width {an input width that is not the units of the leaf is refused} -body {
    set broken $sizes
    dict set broken amp input_w_um 124.09
    kilda::netlist::block ldo_input_pair $broken x
} -returnCodes error -result {netlist: amp(input_w_um) is 124.09, not 12 units of 10 um}

test ldo-return {the lag-lead returns to the node the sizes name} -body {
    regexp -line "^Xcc1 lag [dict get $sizes comp return] cap_cmim" $text
} -result 1

test ldo-feedback-side {feedback drives the mirror's input side, so the loop is negative} -body {
    list [regexp -line {^Xinput_fb fold_fb fb tail tail } $text] [regexp -line {^Xncas_fb mirror_in ncas fold_fb } $text] \
        [regexp -line {^Xncas_ref amp_out ncas fold_ref } $text]
} -result {1 1 1}

test ldo-missing-size {a size left out is an error naming it} -body {
    kilda::netlist::ldo [dict remove $sizes comp] x
} -returnCodes error -match glob -result {netlist: the sizes have no comp(*)}

test ldo-bad-count {a count that is not whole is an error} -body {
    set broken $sizes
    dict set broken comp cc_tiles 4.5
    kilda::netlist::ldo $broken x
} -returnCodes error -result {netlist: comp(cc_tiles) is '4.5', not a whole number}

test ldo-no-amplifier-copy {with adapt(tail) 0 the amplifier has no adaptive devices} -body {
    list [dict get $sizes adapt tail_units] [regexp -all -line {^X(tail|sink)_adaptive} $text]
} -result {0 0}

test ldo-keeper-gate {the keeper's gates sit one NMOS diode above vout, fed by the PMOS diode stack from vin} -body {
    list [regexp -all -line {^Xkeeper\d+ \S+ keeper_gate } $text] \
        [regexp -line {^Xkeeper_diode keeper_gate keeper_gate vout vss sg13_hv_nmos } $text] \
        [regexp -line {^Xkeeper_bias1 keeper_bias_1 keeper_bias_1 vin vin sg13_hv_pmos } $text] \
        [regexp -all -line {^Xkeeper_bias\d+ (\S+) \1 } $text]
} -result [list [dict get $sizes clamp keeper_stack] 1 1 [dict get $sizes clamp keeper_bias_stack]]

test ldo-follower-cascode {the follower reaches its switch through its cascode, whose gate hangs from vin on the diode stack} -body {
    list [regexp -line {^Xfollower follower_drain amp_out gate gate } $text] \
        [regexp -line {^Xfollower_cascode cascode_drain cascode_gate follower_drain follower_drain } $text] \
        [regexp -line {^Xclamp_switch cascode_drain ncas vss vss } $text] \
        [regexp -line {^Xcascode_bias1 cascode_bias_1 cascode_bias_1 vin vin } $text] \
        [regexp -line {^Xcascode_sink cascode_gate nb vss vss } $text] \
        [regexp -all -line {^Xcascode_bypass\d+ cascode_gate vin cap_cmim } $text] \
        [regexp -line {^Xwindup amp_out amp_out follower_drain vin sg13_hv_pmos } $text]
} -result [list 1 1 1 1 1 [dict get $sizes clamp cascode_bypass_tiles] 1]

test ldo-rz-body {the R_z string's body terminal is the node the sizes name} -body {
    list [regexp -all -line "^Xrz\\d+ \\S+ \\S+ [dict get $sizes comp rz_body] rppd " $text] [dict get $sizes comp rz_units]
} -result [list [dict get $sizes comp rz_units] [dict get $sizes comp rz_units]]

test ldo-rated-lengths {no PMOS under 0.5 um and no NMOS under 0.6 um} -body {
    set short {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+) .* sg13_hv_(pmos|nmos) .*\sl=([0-9.]+)u} $line -> name type l]} {
            if {$l < ($type eq "pmos" ? 0.5 : 0.6)} { lappend short "$name $l" }
        }
    }
    set short
} -result {}

test ldo-bad-return {a return other than vin or vout is an error} -body {
    set broken $sizes
    dict set broken comp return gate
    kilda::netlist::ldo $broken x
} -returnCodes error -result {netlist: comp(return) is 'gate', not vin or vout}

# TIAN PROBE AGAINST A LOOP BROKEN WITH L AND C
# tests/cases/tian_check.sp holds one ideal loop probed by Tian's two runs and
# a copy broken with 1 GH and 1 GF. The divider loads the break, which the LC
# break leaves out, so the two differ by 20 log(21/20) = 0.42 dB there.
proc tian_figures {} {
    global env
    set dir build/tests/tian
    file mkdir $dir
    file copy -force tests/cases/tian_check.sp $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b tian_check.sp 2>@1} output]
    cd $here
    if {$status} { error "ngspice failed on tian_check.sp: $output" }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(tian_db|lc_db|tian_deg|lc_deg|tian_ugf|lc_ugf)\s+=\s+(\S+)} $line -> name value]} { dict set figures $name $value }
    }
    foreach name {tian_db lc_db tian_deg lc_deg tian_ugf lc_ugf} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "tian_check.sp printed no $name"
        }
    }
    return $figures
}

test tian-against-lc {gain within 0.6 dB, phase within 2 degrees, UGF within 2 %} -body {
    set f [tian_figures]
    list [expr {abs([dict get $f tian_db] - [dict get $f lc_db]) < 0.6}] \
        [expr {abs([dict get $f tian_deg] - [dict get $f lc_deg]) < 2.0}] \
        [expr {abs([dict get $f tian_ugf] / [dict get $f lc_ugf] - 1.0) < 0.02}] \
        [expr {[dict get $f tian_db] > 60.0}]
} -result {1 1 1 1}

test tian-formula-shared {the loop and psrr benches use the formula checked here} -body {
    regexp -line {^let tian = (.*)$} [read_file tests/cases/tian_check.sp] -> checked
    set loop [string first $checked [read_file benches/loop.sp]]
    regsub -all {ac2\.} $checked {ac3.} shifted
    set psrr [string first $shifted [read_file benches/psrr.sp]]
    list [expr {$loop > 0}] [expr {$psrr > 0}]
} -result {1 1}

# NODESET OF THE BENCHES
# benches/dc.sp holds a .nodeset because ngspice's op does not converge at
# -40 C without it. The point it reaches must be the one a dc temp
# continuation from 25 C reaches, run on the same bench without the nodeset.
proc dc_deck {temp nodeset control {iload 1m} {process tt}} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set body {}
    set skip 0
    foreach line [lrange [split [read_file benches/dc.sp] \n] 1 end] {
        if {[string match .control* $line]} { break }
        if {[string match .nodeset* $line]} { set skip [expr {!$nodeset}] } elseif {![string match +* $line]} { set skip 0 }
        if {!$skip} { lappend body $line }
    }
    return [join [list "KILDA nodeset check, generated by tests/ldo_netlist.test" \
        ".lib $models/cornerMOShv.lib mos_$process" ".lib $models/cornerRES.lib res_typ" ".lib $models/cornerCAP.lib cap_typ" \
        ".temp $temp" ".param vdd=3.3" ".param iload=$iload" ".include [file normalize cells/ldo_params.spice]" \
        ".include [file normalize cells/ldo_pass.spice]" ".include [file normalize cells/ldo.spice]" \
        {*}$body .control "set num_threads=1" {*}$control .endc .end] \n]
}

proc run_dc_deck {name text} {
    global env
    set dir build/tests/nodeset
    file mkdir $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set channel [open $dir/$name.sp w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    if {$status} { error "ngspice failed on $name.sp: $output" }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(iq|vout) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    foreach key {iq vout} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "$name.sp printed no $key"
        }
    }
    return $figures
}

# INDEX picks the -40 C point of the sweep: 25 C to -40 C in 5 C steps is 14 points
proc measure {index} {
    return [list \
        "let load = i(vout_meter) - i(vsense_meter)" \
        "let ground = (-i(vin) - load) * 1e6" \
        "let iq = ground$index" \
        "let vo = v(vout)$index" \
        {echo "iq = $&iq"} \
        {echo "vout = $&vo"}]
}

test nodeset-deck-strips {the continuation deck holds no nodeset, the other one does} -body {
    list [regexp -all {\.nodeset|\n\+} [dc_deck 25 0 op]] [regexp -all {\.nodeset} [dc_deck -40 1 op]]
} -result {0 1}

test nodeset-equals-continuation {tt, -40 C, 1 mA: op with the nodeset within 0.2 uA and 0.5 mV of a dc temp continuation} -body {
    set direct [run_dc_deck direct [dc_deck -40 1 [list op {*}[measure ""]]]]
    set swept [run_dc_deck swept [dc_deck 25 0 [list "dc temp 25 -40 -5" {*}[measure {[13]}]]]]
    list [expr {abs([dict get $direct iq] - [dict get $swept iq]) < 0.2}] \
        [expr {abs([dict get $direct vout] - [dict get $swept vout]) < 0.5e-3}] \
        [expr {abs([dict get $direct vout] - 1.2) < 0.01}]
} -result {1 1 1}

# The nodeset voltages are the sizer's estimates at ff, -40 C and the light
# load; the schematic's operating point there, found with them, holds each
# within 0.1 V, which catches a drop written as a level or a wrong device.
test nodeset-estimates {ff, -40 C, 1 mA: every nodeset estimate within 0.1 V of the schematic's operating point} -body {
    set nodes {vout fb gate amp_out tail fold_fb fold_ref mirror_in top_fb top_ref nb ncas pcas ns pa pa_slow ibias}
    set lines {op}
    foreach node $nodes {
        set name [expr {$node in {vout ibias} ? $node : "xdut.$node"}]
        lappend lines "let node = v($name)" "echo \"node $node \$&node\""
    }
    set deck [dc_deck -40 1 $lines 1m ff]
    set dir build/tests/nodeset
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set channel [open $dir/estimates.sp w]
    puts $channel [string map {".param vdd=3.3" ".param vdd=3.6"} $deck]
    close $channel
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b estimates.sp 2>@1} output]
    cd $here
    if {$status} { error "ngspice failed on estimates.sp: $output" }
    set simulated {}
    foreach line [split $output \n] {
        if {[regexp {^node (\S+) (\S+)$} $line -> node value]} { dict set simulated $node $value }
    }
    set node [dict get $sizes node]
    set vdd 3.6
    set estimate [dict create vout [dict get $node vout_v] fb [dict get $node fb_v] \
        gate [expr {$vdd - [dict get $node gate_drop_v]}] amp_out [expr {$vdd - [dict get $node amp_out_drop_v]}] \
        tail [dict get $node tail_v] fold_fb [dict get $node fold_v] fold_ref [dict get $node fold_v] \
        mirror_in [expr {$vdd - [dict get $node mirror_in_drop_v]}] top_fb [expr {$vdd - [dict get $node top_drop_v]}] \
        top_ref [expr {$vdd - [dict get $node top_drop_v]}] nb [dict get $node nb_v] ncas [dict get $node ncas_v] \
        pcas [expr {$vdd - [dict get $node pcas_drop_v]}] ns [dict get $node ns_v] pa [expr {$vdd - [dict get $node pa_drop_v]}] \
        pa_slow [expr {$vdd - [dict get $node pa_drop_v]}] ibias [expr {$vdd - [dict get $node ibias_drop_v]}]]
    set far {}
    foreach name $nodes {
        if {![dict exists $simulated $name]} { error "estimates.sp printed no $name" }
        set gap [expr {[dict get $simulated $name] - [dict get $estimate $name]}]
        if {abs($gap) > 0.1} { lappend far [format "%s %.3f" $name $gap] }
    }
    set far
} -result {}

# NETWORK CAPACITANCES AGAINST THE SCHEMATIC
# The operating point of the schematic at tt, 25 C, 50 mA gives the device
# capacitances that the sizer's network takes from the gm/ID tables at the
# same point. Each is held within 20 %, which catches a factor of 2 or a
# capacitance put on the wrong device.
proc capacitances {} {
    set lines {op}
    foreach {name device} {
        follower xdut.xfollower.nsg13_hv_pmos
        ncas xdut.xncas_ref.nsg13_hv_nmos
        pcas xdut.xpcas_ref.nsg13_hv_pmos
        pass xdut.xpass.xm1.nsg13_hv_pmos
        pull_up xdut.xpull_up_adaptive.nsg13_hv_pmos
        input xdut.xinput_fb.nsg13_hv_pmos
    } {
        lappend lines "let cgg = @n.$device\[cgg\] + @n.$device\[cgsol\] + @n.$device\[cgdol\]" \
            "let cgs = @n.$device\[cgs\] + @n.$device\[cgsol\]" \
            "let cgd = @n.$device\[cgd\] + @n.$device\[cgdol\]" \
            "echo \"cap $name \$&cgg \$&cgs \$&cgd\""
    }
    set text [dc_deck 25 1 $lines 50m]
    set dir build/tests/capacitance
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set channel [open $dir/op.sp w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b op.sp 2>@1} output]
    cd $here
    if {$status} { error "ngspice failed on op.sp: $output" }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^cap (\S+) (\S+) (\S+) (\S+)$} $line -> name cgg cgs cgd]} {
            dict set result $name [dict create cgg $cgg cgs $cgs cgd $cgd cgb [expr {$cgg - $cgs - $cgd}]]
        }
    }
    foreach name {follower ncas pcas pass pull_up input} {
        if {![dict exists $result $name]} { error "op.sp printed no capacitances of $name" }
    }
    return $result
}

set spec [kilda::spec::load signoff/ldo.limits.toml]
set choices [kilda::sizes::load design/ldo.choices.tcl]
set tables [kilda::sizer::tables tests/cases/gmid {tt ss ff}]
set model [kilda::sizer::network_params $sizes $spec $choices $tables [lindex [kilda::spec::corners $spec] 0] 0.05 1e-6]
set simulated [capacitances]
proc near {value expected} { expr {abs($value / $expected - 1.0) < 0.2 ? 1 : "$value against $expected"} }
proc part {device key} { dict get $::simulated $device $key }

test cap-amplifier-to-vss {the n-cascode's Cgd on the amplifier output, to vss} -body {
    near [expr {[dict get $model c_a_vss] - [dict get $choices amp wiring]}] [part ncas cgd]
} -result 1

test cap-amplifier-to-vin {the follower's and the p-cascode's Cgd on the amplifier output, to nodes that follow vin} -body {
    near [dict get $model c_a] [expr {[part follower cgd] + [part pcas cgd]}]
} -result 1

test cap-follower-input {follower Cgs and Cgb between the amplifier output and the gate} -body {
    near [dict get $model c_buf_in] [expr {[part follower cgs] + [part follower cgb]}]
} -result 1

test cap-pass-body {the pass gate's capacitance to its body on vin} -body {
    near [dict get $model cgb_pass] [expr {[part pass cgb] * [dict get $sizes pass fingers]}]
} -result 1

test cap-adaptive-gate {the adaptive pull-up's gate on its filter node} -body {
    near [dict get $model c_pull_up_adaptive] [part pull_up cgg]
} -result 1

test cap-divider-tap {the input gate on the divider tap, its source and body moving by half} -body {
    near [dict get $model c_fb] [expr {[part input cgd] + ([part input cgs] + [part input cgb]) / 2.0}]
} -result 1

cleanupTests
