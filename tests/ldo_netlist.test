package require tcltest
namespace import ::tcltest::*
foreach name {sizes netlist} { source [file join [pwd] kilda $name.tcl] }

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
} -result [list [dict get $sizes comp cc_tiles] [dict get $sizes comp rz_units] [dict get $sizes divider units] [dict get $sizes divider units]]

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
    list [dict get $sizes adapt tail] [regexp -all -line {^X(tail|sink)_adaptive} $text]
} -result {0 0}

test ldo-keeper-on-vout {the keeper's gates sit on vout} -body {
    regexp -all -line {^Xkeeper\d+ \S+ vout } $text
} -result [dict get $sizes clamp keeper_stack]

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
proc dc_deck {temp nodeset control} {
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
        ".lib $models/cornerMOShv.lib mos_tt" ".lib $models/cornerRES.lib res_typ" ".lib $models/cornerCAP.lib cap_typ" \
        ".temp $temp" ".param vdd=3.3" ".param iload=1m" ".include [file normalize cells/ldo_pass.spice]" ".include [file normalize cells/ldo.spice]" \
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

cleanupTests
