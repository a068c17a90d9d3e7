package require tcltest
namespace import ::tcltest::*
foreach name {sizes gmid hbt equations network spec sizer bandgap} { source [file join [pwd] kilda $name.tcl] }

set cases tests/cases/bandgap
set work [file join [pwd] build tests bandgap]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# the prototype's point: R1 17, R2 33, RT 34, RB 97, N 16, M 16, M3 12
proc prototype {} {
    return [dict create rppd [kilda::bandgap::kit_rppd] n 16 m 16 m3 12 copies 3 r1 17 r2 33 rt 34 rb 97 ri 31 \
        ota_tail 0.25 bias_tail 0.25 startup {stack 16 w_um 0.3 l_um 20}]
}

proc typical {} { return {name tt process tt vdd 3.3 temp 25 res typ hbt typ cap typ} }

proc refusal {spec choices} {
    global work
    set status [catch {kilda::bandgap::run $spec $choices tests/cases/gmid $work/refused.sizes.tcl $work/refused_report.txt} message]
    list $status $message [file exists $work/refused.sizes.tcl]
}

# ERROR BUDGET
# The loop gain from an offset to vref by hand: the offset moves the core
# current by 1/R1, branch C's diode and R2 carry KC times that less what
# the divider takes, and the tap passes RB/(RT+RB) of vbg.
test budget-gain {vref per volt of offset against the hand formula at the prototype's point} -body {
    set design [prototype]
    set point [kilda::bandgap::core $design [typical] 25]
    set unit [dict get $point unit_ohm]
    set r1 [expr {17 * $unit}]
    set r2 [expr {33 * $unit}]
    set rd [expr {(34 + 97) * $unit}]
    set rc [expr {[kilda::bandgap::thermal_v 25] / [dict get $point diode_c]}]
    set series [expr {$rc + $r2}]
    set hand [expr {-97.0 / 131.0 * 3 * $series / (1 + $series / $rd) / $r1}]
    set gains [kilda::bandgap::gains $design [typical]]
    list [near [dict get $gains vos] $hand 0.03] [format %.2f $hand]
} -result {1 -3.76}

# HBT area: 10 % an instance, so branch A's M units and branch B's N M
# give VT 0.1 sqrt(1/M + 1/(N M)) of offset, times the gain above
test budget-hbt {the HBT part of the budget against VT 0.1 sqrt(1/M + 1/NM) times the offset gain} -body {
    set design [prototype]
    set kit [kilda::bandgap::kit_mismatch]
    set gains [kilda::bandgap::gains $design [typical]]
    set mos {mirror {w_um 4 l_um 20 gm_id 5} pair {w_um 40 l_um 20 gm_id 21} load {w_um 2 l_um 80 gm_id 8}}
    set budget [kilda::bandgap::budget $design $gains $kit [kilda::bandgap::mos_sigmas $mos $kit]]
    set parts [dict get $budget parts]
    set model [expr {hypot([dict get $parts area_a], [dict get $parts area_b])}]
    set hand [expr {[kilda::bandgap::thermal_v 25] * 0.1 * sqrt(1.0 / 16 + 1.0 / 256) * abs([dict get $gains vos])}]
    list [near $model $hand 0.04] [format %.2f [expr {$hand * 1e3}]]
} -result {1 2.49}

# Pelgrom by hand: sqrt(2) 4.5 mV um / sqrt(40 um x 20 um) for the pair,
# sqrt(2) 7 mV um / sqrt(2 um x 80 um) x 8 / 21 for the load, and for one
# copy 4.5 mV um / sqrt(4 um x 20 um) x 5 with 0.4 % um / sqrt(80 um2)
test budget-offset {the OTA's offset parts against Pelgrom by hand} -body {
    set kit [kilda::bandgap::kit_mismatch]
    set mos {mirror {w_um 4 l_um 20 gm_id 5} pair {w_um 40 l_um 20 gm_id 21} load {w_um 2 l_um 80 gm_id 8}}
    set sigmas [kilda::bandgap::mos_sigmas $mos $kit]
    list [format %.4f [expr {[dict get $sigmas pair_vt] * 1e3}]] [format %.4f [expr {[dict get $sigmas load_vt] * 1e3}]] \
        [format %.4f [expr {[dict get $sigmas copy] * 100}]]
} -result {0.2250 0.2981 0.2555}

test kit-coefficients {the coefficients as read from the kit's mismatch libraries} -body {
    set kit [kilda::bandgap::kit_mismatch]
    lmap key {hbt_area nmos_vt pmos_vt nmos_beta pmos_beta} { dict get $kit $key }
} -result {0.1 0.007 0.0045 0.005 0.004}

# one unit against ngspice's own figures (a 1 V source across one unit,
# build/rcheck, on the change that added this test)
test rppd-unit {one rppd unit at tt 25 C, bcs -40 C and wcs 85 C against ngspice} -body {
    set rppd [kilda::bandgap::kit_rppd]
    list [near [kilda::bandgap::unit_ohm $rppd typ 25] 10293.13 2e-4] [near [kilda::bandgap::unit_ohm $rppd bcs -40] 9201.88 2e-4] \
        [near [kilda::bandgap::unit_ohm $rppd wcs 85] 11429.40 2e-4]
} -result {1 1 1}

# JOINT QUIESCENT SUM
proc joint_record {corner ldo_ua bandgap_ua} {
    dict create corner $corner load 1e-3 ibias 2.2e-6 ldo_a [expr {$ldo_ua * 1e-6}] bandgap_a [expr {$bandgap_ua * 1e-6}]
}

test joint-over {a sum of 50.01 uA fails, naming the corner} -body {
    set misses [kilda::bandgap::joint_misses [list [joint_record ff_cold 47.01 3.0]] 50e-6]
    list [llength $misses] [string match "joint_quiescent: 50.01 uA at ff_cold, 1 mA*" [lindex $misses 0]]
} -result {1 1}

test joint-under {a sum of 49.99 uA passes} -body {
    kilda::bandgap::joint_misses [list [joint_record ff_cold 46.99 3.0]] 50e-6
} -result {}

test joint-order {the record over the limit is found first or last} -body {
    set over [joint_record ff_cold 47.51 2.6]
    set under [joint_record tt 40.0 2.8]
    list [llength [kilda::bandgap::joint_misses [list $over $under] 50e-6]] [llength [kilda::bandgap::joint_misses [list $under $over] 50e-6]] \
        [string match "*ff_cold*" [lindex [kilda::bandgap::joint_misses [list $under $over] 50e-6] 0]]
} -result {1 1 1}

test ldo-quiescent {the LDO sizer's model at ff_cold, 1 mA rises with ibias by about 11.9 uA per uA} -body {
    set ldo [kilda::bandgap::ldo_data [dict merge $kilda::bandgap::ldo_paths {tables tests/cases/gmid}]]
    set low [kilda::bandgap::ldo_quiescent $ldo ff_cold 2.0e-6 1e-3]
    set high [kilda::bandgap::ldo_quiescent $ldo ff_cold 2.4e-6 1e-3]
    list [near $low 42.07e-6 0.02] [near [expr {($high - $low) / 0.4e-6}] 11.9 0.1]
} -result {1 1}

# R2
# More R2 adds more of the PTAT term to vbg, so vref's slope over
# temperature rises with R2 at every corner.
test r2-sense {vref's slope from -40 C to 85 C rises with R2, at tt and at ss_cold_lowres} -body {
    set design [prototype]
    set result {}
    foreach corner [list [typical] {name ss_cold_lowres process ss vdd 3.0 temp -40 res bcs hbt wcs cap bcs}] {
        set slopes {}
        foreach r2 {36 30 33} {
            dict set design r2 $r2
            dict set slopes $r2 [dict get [kilda::bandgap::sweep $design $corner 15] slope_ppm]
        }
        lappend result [expr {[dict get $slopes 30] < [dict get $slopes 33] && [dict get $slopes 33] < [dict get $slopes 36]}]
    }
    set result
} -result {1 1}

test r2-pick {the worst box TC at the R2 the sizer picks is no worse than one unit either side} -body {
    set design [prototype]
    set corners [kilda::bandgap::check_spec [kilda::spec::read signoff/bandgap.limits.toml] bandgap]
    set picked [kilda::bandgap::pick_r2 $design $corners]
    set worst {}
    foreach r2 [list [expr {$picked - 1}] $picked [expr {$picked + 1}]] {
        lappend worst [kilda::bandgap::tc_at $design $corners $r2 ""]
    }
    list $picked [expr {[lindex $worst 1] <= [lindex $worst 0] && [lindex $worst 1] <= [lindex $worst 2]}]
} -result {33 1}

# REFUSALS
test refuse-no-vref {a specification without a vref row is refused before any work} -body {
    refusal $cases/no_vref.limits.toml design/bandgap.choices.tcl
} -result {1 {specification tests/cases/bandgap/no_vref.limits.toml has no row vref} 0}

test refuse-hot-corner {a corner past the HBT tables is refused} -body {
    refusal $cases/hot_corner.limits.toml design/bandgap.choices.tcl
} -result {1 {specification tests/cases/bandgap/hot_corner.limits.toml: corner ss_hot is at 125 C, outside the HBT tables' -40 C to 85 C} 0}

test refuse-ratio {a ratio of one is refused} -body {
    refusal signoff/bandgap.limits.toml $cases/ratio_one.choices.tcl
} -result {1 {design choice core(ratio) is 1, and the core needs 2 or more} 0}

test refuse-short {a mirror length below the rating is refused} -body {
    refusal signoff/bandgap.limits.toml $cases/short_mirror.choices.tcl
} -result {1 {design choice mirror(l_um) is 0.3 um, below the rated 0.5 um of sg13_hv_pmos} 0}

test refuse-filter {a vref filter other than none is refused} -body {
    refusal signoff/bandgap.limits.toml $cases/filter_rc.choices.tcl
} -result {1 {design choice output(filter) must be none, not 'rc'} 0}

test refuse-unknown {a choice the sizer does not read is refused} -body {
    refusal signoff/bandgap.limits.toml $cases/unknown.choices.tcl
} -result {1 {design choice core(trim) is not one the bandgap sizer reads} 0}

test refuse-missing {a missing choice is refused} -body {
    refusal signoff/bandgap.limits.toml $cases/missing.choices.tcl
} -result {1 {design choices have no ota(cc_f)} 0}

test refuse-table {a missing HBT table is refused before any work} -body {
    set kept $kilda::hbt::table_dir
    set kilda::hbt::table_dir [file join $work no_tables]
    set result [refusal signoff/bandgap.limits.toml design/bandgap.choices.tcl]
    set kilda::hbt::table_dir $kept
    list [lindex $result 0] [string match "HBT table */no_tables/npn13G2.*.tsv does not exist" [lindex $result 1]] [lindex $result 2]
} -result {1 1 0}

test refuse-kit {no PDK_ROOT, no kit figures} -body {
    set kept $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $work nokit]
    set status [catch {kilda::bandgap::kit_rppd} message]
    set env(PDK_ROOT) $kept
    list $status $message
} -match glob -result {1 {the kit's model folder */nokit/ihp-sg13g2/libs.tech/ngspice/models does not exist}}

# NETLIST
proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

set netlist_lines [read_lines cells/bandgap.spice]
set sizes [kilda::sizes::load design/bandgap.sizes.tcl]

test netlist-head {the committed schematic says it is generated and holds the block's ports in order} -body {
    lrange $netlist_lines 0 1
} -result {{* generated by 'bin/kilda netlist' (kilda/bandgap.tcl) from design/bandgap.sizes.tcl, do not edit} {.subckt bandgap vin vss vref ibias}}

test netlist-rebuilt {the committed schematic is what the netlist writes from the committed sizes} -body {
    expr {[kilda::bandgap::netlist $sizes design/bandgap.sizes.tcl] eq "[join $netlist_lines \n]\n"}
} -result 1

# collector on base, so VCE is VBE by construction, and emitter and bn on vss
test netlist-hbt {every npn13G2 is diode-connected with emitter and bn on vss, and the counts are the sizes'} -body {
    set wrong {}
    set count 0
    foreach line $netlist_lines {
        if {[lsearch -exact $line npn13G2] < 0} { continue }
        incr count
        lassign $line name collector base emitter bulk
        if {$collector ne $base || $emitter ne "vss" || $bulk ne "vss" || [lsearch -exact $line Nx=1] < 0} { lappend wrong $name }
    }
    set core [dict get $sizes core]
    list $wrong [expr {$count == [dict get $core m] * (1 + [dict get $core n]) + [dict get $core m3]}]
} -result {{} 1}

test netlist-elements {every element is a kit subcircuit, none carries m=, and no ideal element is left} -body {
    set wrong {}
    foreach line [lrange $netlist_lines 2 end-1] {
        if {[string index $line 0] eq "*"} { continue }
        set model [lindex [regexp -inline {(sg13_hv_pmos|sg13_hv_nmos|npn13G2|rppd|cap_cmim)} $line] 1]
        if {[string index $line 0] ne "X" || $model eq "" || [regexp {\sm=} $line]} { lappend wrong $line }
    }
    list $wrong [lindex $netlist_lines end]
} -result {{} {.ends bandgap}}

test netlist-nodes {the prototype's inner nodes are kept} -body {
    set nodes {}
    foreach line $netlist_lines {
        if {[string index $line 0] eq "X"} { foreach node [lrange $line 1 4] { dict set nodes $node 1 } }
    }
    lmap node {a b bq cq vbg pgate pcas o1 l1 o2 l2 t1 t2 xi x vref} { expr {[dict exists $nodes $node] ? $node : "no $node"} }
} -result {a b bq cq vbg pgate pcas o1 l1 o2 l2 t1 t2 xi x vref}

test netlist-units {the strings hold the sizes' unit counts} -body {
    set counts {}
    foreach line $netlist_lines {
        if {[regexp {^X(r1|r2|rt|rb|ri)\d+ } $line -> name]} { dict incr counts $name }
    }
    set core [dict get $sizes core]
    lmap name {r1 r2 rt rb ri} { expr {[dict get $counts $name] == [dict get $core $name]} }
} -result {1 1 1 1 1}

test netlist-not-bandgap {the LDO's sizes are refused} -body {
    catch {kilda::bandgap::netlist [kilda::sizes::load design/ldo.sizes.tcl] design/ldo.sizes.tcl} message
    set message
} -result {sizes file design/ldo.sizes.tcl has no cell(name)}

# REPORT
test report-first-line {the committed report says it is generated, by which command and from what} -body {
    lindex [read_lines doc/bandgap_sizer_report.txt] 0
} -result {# generated by 'bin/kilda size' (kilda/bandgap.tcl) from signoff/bandgap.limits.toml and design/bandgap.choices.tcl, do not edit}

test sizes-first-line {the committed sizes say the same} -body {
    lindex [read_lines design/bandgap.sizes.tcl] 0
} -result {# generated by 'bin/kilda size' (kilda/bandgap.tcl) from signoff/bandgap.limits.toml and design/bandgap.choices.tcl, do not edit}

cleanupTests
