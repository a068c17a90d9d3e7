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

cleanupTests
