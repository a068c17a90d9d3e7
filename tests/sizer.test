package require tcltest
namespace import ::tcltest::*
foreach name {sizes gmid equations network spec sizer netlist} { source [file join [pwd] kilda $name.tcl] }

set spec [kilda::spec::load signoff/ldo.limits.toml]
set choices [kilda::sizes::load design/ldo.choices.tcl]
set tables [kilda::sizer::tables tests/cases/gmid {tt ss ff}]

# a loop point that meets every rule, and the same point changed
proc record {args} {
    set base {
        corner tt load 0.01 c_out 1e-6 iq 3e-5 branches {divider 5e-6}
        gain_db 90.0 pm_deg 60.0 psrr10k_db 65.0 psrr1m_db 40.0 undershoot_mv 20.0
        buffer_ratio 3.0 rz_ratio 3.0 follower_vds 0.5
    }
    return [dict merge $base $args]
}

proc changed {block key value} {
    set copy $::choices
    dict set copy $block $key $value
    return $copy
}

proc errors_for {args} { kilda::sizer::judge [list [record {*}$args]] $::spec }

# JUDGEMENT, EACH RULE AT AND JUST PAST ITS LIMIT
test judge-sound {a point inside every limit gives no error} -body {
    errors_for
} -result {}

test judge-buffer-ratio-at-two {a buffer pole at twice the unity-gain frequency passes} -body {
    errors_for buffer_ratio 2.0
} -result {}

test judge-buffer-ratio-below-two {a buffer pole at 1.99 times the unity-gain frequency fails, naming the block} -body {
    errors_for buffer_ratio 1.99
} -match glob -result {{gate buffer: pole at 1.99 times the unity-gain frequency at tt 10 mA 1 uF, below 2.0}}

test judge-rz-ratio-below-two {an R_z C_a pole at 1.99 times the unity-gain frequency fails, naming the block} -body {
    errors_for rz_ratio 1.99
} -match glob -result {{compensation R_z C_a: pole at 1.99 *}}

test judge-follower-headroom {0.29 V across the follower fails, 0.30 V passes} -body {
    list [llength [errors_for follower_vds 0.30]] [errors_for follower_vds 0.29]
} -match glob -result {0 {{gate buffer: 0.29 V across the follower above its cascode at tt 10 mA 1 uF, below 0.3 V}}}

test judge-follower-garbled {a follower headroom that is not a number is an error} -body {
    errors_for follower_vds x
} -returnCodes error -result {sizer: follower_vds at tt 10 mA 1 uF is 'x'}

test judge-quiescent-at-limit {50.0 uA at 1 mA passes} -body {
    errors_for load 1e-3 iq 50.0e-6
} -result {}

test judge-quiescent-past-limit {50.1 uA at 1 mA fails with the branch table} -body {
    errors_for load 1e-3 iq 50.1e-6
} -match glob -result {{quiescent: 50.1 uA at tt 1 mA 1 uF, above 50 uA (divider 5.0)}}

test judge-quiescent-at-no-load {50.1 uA at 0 mA fails too} -body {
    kilda::sizer::judge [list [dict create corner tt load 0.0 c_out {} iq 50.1e-6 branches {divider 5e-6}]] $::spec
} -match glob -result {{quiescent: 50.1 uA at tt 0 mA, above 50 uA*}}

test judge-quiescent-heavy-load {a large current at 10 mA is not a quiescent row} -body {
    errors_for load 0.01 iq 400e-6
} -result {}

test judge-loop-gain {69.99 dB of loop gain fails, 70 passes} -body {
    list [llength [errors_for gain_db 70.0]] [errors_for gain_db 69.99]
} -match glob -result {0 {{loop_gain: predicted 69.99 *}}}

test judge-phase-margin {44.99 degrees fails, 45 passes} -body {
    list [llength [errors_for pm_deg 45.0]] [errors_for pm_deg 44.99]
} -match glob -result {0 {{phase_margin: predicted 44.99 *}}}

test judge-psrr-10k {59.99 dB at 10 kHz fails, 60 passes} -body {
    list [llength [errors_for psrr10k_db 60.0]] [errors_for psrr10k_db 59.99]
} -match glob -result {0 {{psrr_10k: predicted 59.99 *}}}

test judge-psrr-1m {29.99 dB at 1 MHz fails, 30 passes} -body {
    list [llength [errors_for psrr1m_db 30.0]] [errors_for psrr1m_db 29.99]
} -match glob -result {0 {{psrr_1m: predicted 29.99 *}}}

test judge-undershoot-printed {an undershoot past the row is printed, not an error} -body {
    errors_for undershoot_mv 80.0
} -result {}

test worst-lines-undershoot-bound {the undershoot past its row is printed as a bound, never as MISSED} -body {
    set line [lsearch -inline -regexp [kilda::sizer::worst_lines [list [record load 0.001 undershoot_mv 80.0]] $::spec] {^\s+undershoot }]
    list [string match "*bound*80.00*upper bound only, judged by the loadstep bench" $line] [string match *MISSED* $line]
} -result {1 0}

test worst-lines-missed-row {a binding row past its limit still reads MISSED} -body {
    set line [lsearch -inline -regexp [kilda::sizer::worst_lines [list [record load 0.001 pm_deg 44.0]] $::spec] {^\s+phase_margin }]
    string match "*worst*44.00*MISSED" $line
} -result 1

test judge-garbled-figure {a figure that is not a number is an error} -body {
    errors_for pm_deg nan
} -returnCodes error -match glob -result {sizer: pm_deg at tt 10 mA 1 uF is 'nan'}

test judge-missing-current {a point without its quiescent current is an error} -body {
    kilda::sizer::judge [list [dict remove [record] iq]] $::spec
} -returnCodes error -result {sizer: a record has no usable iq}

# WORST OF A SET
test worst-min-both-orders {the least value is found in either order} -body {
    list [kilda::sizer::worst [list [record pm_deg 50.0] [record pm_deg 47.0 corner ss_hot]] pm_deg min] \
         [kilda::sizer::worst [list [record pm_deg 47.0 corner ss_hot] [record pm_deg 50.0]] pm_deg min]
} -result {{47.0 {ss_hot 10 mA 1 uF}} {47.0 {ss_hot 10 mA 1 uF}}}

test worst-max-both-orders {the greatest value is found in either order} -body {
    list [kilda::sizer::worst [list [record undershoot_mv 10.0] [record undershoot_mv 30.0 corner ff_cold]] undershoot_mv max] \
         [kilda::sizer::worst [list [record undershoot_mv 30.0 corner ff_cold] [record undershoot_mv 10.0]] undershoot_mv max]
} -result {{30.0 {ff_cold 10 mA 1 uF}} {30.0 {ff_cold 10 mA 1 uF}}}

test worst-none {a figure no record carries is an error} -body {
    kilda::sizer::worst [list [record]] dip_db min
} -returnCodes error -result {sizer: no record carries dip_db}

# WHOLE RUNS
test run-nokit {a specification naming an unknown kit stops the sizer} -body {
    kilda::sizer::run tests/cases/spec/nokit.toml design/ldo.choices.tcl tests/cases/gmid build/tests/sizer/nokit.tcl build/tests/sizer/nokit.txt
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test run-missing-spec {a missing specification stops the sizer} -body {
    kilda::sizer::run tests/cases/spec/absent.toml design/ldo.choices.tcl tests/cases/gmid build/tests/sizer/absent.tcl build/tests/sizer/absent.txt
} -returnCodes error -match glob -result {specification * does not exist}

test run-garbled-spec {a garbled specification stops the sizer} -body {
    kilda::sizer::run tests/cases/spec/garbled.toml design/ldo.choices.tcl tests/cases/gmid build/tests/sizer/garbled.tcl build/tests/sizer/garbled.txt
} -returnCodes error -match glob -result {*could not be read*}

test run-limit-word {a limit of "seventy" stops the run before any sizing and writes no file} -body {
    file delete -force build/tests/sizer/seventy
    set status [catch {kilda::sizer::run tests/cases/spec/seventy.toml design/ldo.choices.tcl tests/cases/gmid \
        build/tests/sizer/seventy/sizes.tcl build/tests/sizer/seventy/report.txt} message]
    list $status $message [file exists build/tests/sizer/seventy]
} -result {1 {specification tests/cases/spec/seventy.toml: row loop_gain has min 'seventy', not a number} 0}

test run-negative-load {a negative load stops the run and writes no file} -body {
    file delete -force build/tests/sizer/negative
    set status [catch {kilda::sizer::run tests/cases/spec/negative_load.toml design/ldo.choices.tcl tests/cases/gmid \
        build/tests/sizer/negative/sizes.tcl build/tests/sizer/negative/report.txt} message]
    list $status [string match *quiescent* $message] [file exists build/tests/sizer/negative]
} -result {1 1 0}

test choice-missing {a design choice left out is an error naming it} -body {
    kilda::sizer::size $spec [dict remove $choices amp] $tables
} -returnCodes error -match glob -result {design choices have no amp(*)}

test choice-odd-tail {an odd tail floor cannot be split between the sinks} -body {
    kilda::sizer::size $spec [changed amp tail_floor 7] $tables
} -returnCodes error -result {design choice amp(tail_floor) must be even, not 7}

test choice-negative-copy {a negative adaptive copy into the amplifier is an error} -body {
    kilda::sizer::size $spec [changed adapt tail -2] $tables
} -returnCodes error -result {design choice adapt(tail) is '-2', not a whole number of zero or more}

test choice-garbled-copy {an adaptive copy that is not a number is an error} -body {
    kilda::sizer::size $spec [changed adapt tail two] $tables
} -returnCodes error -result {design choice adapt(tail) is 'two', not a whole number of zero or more}

test choice-bad-return {a lag-lead return other than vin or vout is an error} -body {
    kilda::sizer::size $spec [changed comp return gate] $tables
} -returnCodes error -result {design choice comp(return) must be vin or vout, not 'gate'}

test choice-unknown {a choice the sizer does not read is refused, so a misspelt one is never ignored} -body {
    kilda::sizer::check_choices [changed pass w_mu 200]
} -returnCodes error -result {design choice pass(w_mu) is not one the sizer reads}

test choice-misspelt-names-both {a misspelt choice is named with the one it stands for, which is missing} -body {
    set copy [dict remove [changed buffer ration 3.0] buffer]
    dict set copy buffer [dict remove [dict get [changed buffer ration 3.0] buffer] ratio]
    kilda::sizer::check_choices $copy
} -returnCodes error -result {design choice buffer(ration) is not one the sizer reads, and buffer(ratio) is missing}

test choice-vout {vout is no longer a choice} -body {
    kilda::sizer::check_choices [changed ref vout 1.2]
} -returnCodes error -result {design choice ref(vout) is not read: vout is the middle of the specification's vout row}

test choice-negative {a negative divider current is refused} -body {
    kilda::sizer::check_choices [changed divider current -5e-6]
} -returnCodes error -result {design choice divider(current) is -5e-6, not above zero}

test choice-pair {an overdrive window must be a low and a high number} -body {
    list [catch {kilda::sizer::check_choices [changed pass overdrive_tt {0.15 0.10}]}] \
        [catch {kilda::sizer::check_choices [changed pass overdrive_tt 0.1]}] [kilda::sizer::check_choices $choices]
} -result {1 1 {}}

test choice-vref-above-vout {a reference above the target output is refused} -body {
    kilda::sizer::size $spec [changed ref vref 1.3] $tables
} -returnCodes error -result {design choice ref(vref) is 1.3 V, not below the 1.2 V that the specification's vout row centres on}

# OUTPUTS
# Every refusal below comes before the gm/ID tables are read, so before the
# first operating point: the table reader is counted.
rename kilda::gmid::load_table kilda::gmid::load_table_counted
proc kilda::gmid::load_table {path} {
    incr ::tables_read
    kilda::gmid::load_table_counted $path
}

proc refused {sizes_path {report_path ""} {spec_path signoff/ldo.limits.toml} {choices_path design/ldo.choices.tcl}} {
    set ::tables_read 0
    if {$report_path eq ""} { set report_path [file join [file dirname $sizes_path] sizer_report.txt] }
    set status [catch {kilda::sizer::run $spec_path $choices_path tests/cases/gmid $sizes_path $report_path} message]
    list $status $message $::tables_read
}

test output-folder {a folder as the sizes is refused before any table is read, and the report beside it is kept} -setup {
    file delete -force build/tests/sizer/folder
    file mkdir build/tests/sizer/folder/adir
    set channel [open build/tests/sizer/folder/sizer_report.txt w]
    puts -nonewline $channel "earlier report"
    close $channel
} -body {
    list {*}[refused build/tests/sizer/folder/adir] [glob -nocomplain -tails -directory build/tests/sizer/folder/adir *] \
        [string equal [exec cat build/tests/sizer/folder/sizer_report.txt] "earlier report"]
} -result {1 {the sizes build/tests/sizer/folder/adir is a folder, not a file} 0 {} 1}

test output-report-folder {a folder as the report is refused as well} -setup {
    file delete -force build/tests/sizer/folder
    file mkdir build/tests/sizer/folder/report
} -body {
    refused build/tests/sizer/folder/ldo.sizes.tcl build/tests/sizer/folder/report
} -result {1 {the report build/tests/sizer/folder/report is a folder, not a file} 0}

test output-under-file {an output under a path that is a file is refused} -setup {
    file delete -force build/tests/sizer/folder
    file mkdir build/tests/sizer/folder
    close [open build/tests/sizer/folder/plain w]
} -body {
    refused build/tests/sizer/folder/plain/sub/ldo.sizes.tcl
} -result {1 {the sizes build/tests/sizer/folder/plain/sub/ldo.sizes.tcl cannot be written: build/tests/sizer/folder/plain is a file, not a folder} 0}

# root writes into a folder of mode 555, so the folder is made immutable too
proc lock_folder {path locked} {
    if {$locked} {
        file attributes $path -permissions 0555
        if {[exec id -u] == 0} { exec chattr +i $path }
    } else {
        if {[exec id -u] == 0} { exec chattr -i $path }
        file attributes $path -permissions 0755
    }
}

test output-read-only {a read-only output folder is refused before any table is read} -setup {
    file delete -force build/tests/sizer/locked
    file mkdir build/tests/sizer/locked
    lock_folder build/tests/sizer/locked 1
} -body {
    refused build/tests/sizer/locked/ldo.sizes.tcl
} -cleanup {
    lock_folder build/tests/sizer/locked 0
} -result {1 {the sizes build/tests/sizer/locked/ldo.sizes.tcl cannot be written: the folder build/tests/sizer/locked is read-only} 0}

test output-new-folder {an output in a folder not made yet passes the check and makes nothing} -setup {
    file delete -force build/tests/sizer/fresh
} -body {
    kilda::sizer::check_output build/tests/sizer/fresh/deeper/ldo.sizes.tcl sizes
    file exists build/tests/sizer/fresh
} -result 0

test output-failed-beside {a failed run's report goes beside the report asked for} -body {
    list [kilda::sizer::failed_path build/mine/sizer_report.txt] [kilda::sizer::failed_path build/mine/report]
} -result {build/mine/sizer_report.failed.txt build/mine/report.failed}

test write-file-folder {the file writer refuses a folder rather than moving the file into it} -setup {
    file delete -force build/tests/sizer/writer
    file mkdir build/tests/sizer/writer/target
} -body {
    list [catch {kilda::sizer::write_file build/tests/sizer/writer/target text} message] $message \
        [glob -nocomplain -directory build/tests/sizer/writer/target *] [glob -nocomplain -directory build/tests/sizer/writer *.tmp]
} -result {1 {cannot write build/tests/sizer/writer/target: it is a folder} {} {}}

test choices-missing-file {a missing choices file is called one} -body {
    refused build/tests/sizer/none/ldo.sizes.tcl "" signoff/ldo.limits.toml build/tests/sizer/absent_choices.tcl
} -result {1 {choices file build/tests/sizer/absent_choices.tcl does not exist} 0}

test at-key-refused-early {a misspelt at key is refused before any table is read} -body {
    lrange [refused build/tests/sizer/none/ldo.sizes.tcl "" tests/cases/spec/cuot.limits.toml] 0 2
} -result {1 {specification tests/cases/spec/cuot.limits.toml: row phase_margin has at key 'cuot', not iload or cout} 0}

# DIVIDER
test divider-equal {1.2 V from 0.6 V: equal strings, 12 units of 10.3 kOhm at 5 uA} -body {
    kilda::sizer::divider_units 1.2 0.6 5e-6 10276.7 1.164 1.236
} -result {12 12}

test divider-third {1.8 V from 0.6 V: beta 1/3, the top string twice the bottom} -body {
    kilda::sizer::divider_units 1.8 0.6 5e-6 10276.7 1.746 1.854
} -result {24 12}

test divider-ratio-hand {1.0 V from 0.6 V: 8 over 12 units gives 0.6 * 20 / 12 = 1.0 V} -body {
    kilda::sizer::divider_units 1.0 0.6 5e-6 10276.7 0.97 1.03
} -result {8 12}

test divider-refused {a ratio that whole units cannot hold inside the row is refused naming it} -body {
    kilda::sizer::divider_units 1.2345 0.6 5e-6 10276.7 1.2344 1.2346
} -returnCodes error -match glob -result {divider: no string of 12 to 24 bottom units gives 1.2345 V *(specification row vout)}

# INPUT PAIR UNITS
test input-units-nearest {the width in units of the leaf, rounded to the nearest multiple of four} -body {
    list [kilda::sizer::input_units 124.09 10] [kilda::sizer::input_units 141.0 10] [kilda::sizer::input_units 139.0 10]
} -result {12 16 12}

test input-units-least {a narrow pair still has four units a side} -body {
    kilda::sizer::input_units 3.0 10
} -result 4

test input-units-refused {a unit of no width is refused} -body {
    kilda::sizer::input_units 124.09 0
} -returnCodes error -result {input pair: width 124.09 um and unit 0 um must be above zero}

test input-units-sized {the committed sizes hold whole units of the leaf, a multiple of four} -body {
    set sizes [kilda::sizes::load design/ldo.sizes.tcl]
    set units [dict get $sizes amp input_units]
    list [expr {$units % 4}] [expr {$units * [dict get $sizes amp input_unit_w_um] == [dict get $sizes amp input_w_um]}]
} -result {0 1}

# LISTED MISSES
test partition-listed {a listed miss is open, an unlisted one an error} -body {
    kilda::sizer::partition {{phase_margin: predicted 44.1} {gate buffer: pole at 1.9}} phase_margin
} -result {{{phase_margin: predicted 44.1}} {{gate buffer: pole at 1.9}}}

test partition-stale {a listed rule that is met is an error} -body {
    kilda::sizer::partition {} {phase_margin}
} -result {{} {{phase_margin: listed as a miss but met; remove it from the list}}}

test partition-rule-key {a rule of two words becomes one key, a judgement without a rule is an error} -body {
    list [kilda::sizer::rule_key {gate buffer: pole at 1.9}] [catch {kilda::sizer::rule_key {no rule here}}]
} -result {gate_buffer 1}

# RATED LENGTHS
# The process specification rates the HV devices for 3.3 V at L of 0.5 um
# (PMOS) and 0.6 um (NMOS) and more.
foreach {name block key value type} {
    pass pass l_um 0.49 pmos
    follower buffer l_um 0.49 pmos
    input amp input_l_um 0.49 pmos
    bias-nmos bias l_um 0.59 nmos
    cascode-nmos amp cascode_l_um 0.59 nmos
    bias-cascode-nmos bias cascode_l_um 0.59 nmos
    switch clamp switch_l_um 0.59 nmos
    cascode clamp cascode_l_um 0.49 pmos
    cascode-bias clamp cascode_bias_l_um 0.49 pmos
    windup clamp windup_l_um 0.49 pmos
    keeper-nmos clamp keeper_l_um 0.59 nmos
} {
    test rated-$name "${block}($key) of $value um is refused" -body {
        kilda::sizer::size $spec [changed $block $key $value] $tables
    } -returnCodes error -result "design choice ${block}($key) is $value um, below the rated [expr {$type eq "pmos" ? 0.5 : 0.6}] um of sg13_hv_$type"
}

test rated-at-limit {a length at the rating passes for each type, one just under fails} -body {
    set values {}
    foreach {types value} {pmos 0.5 nmos 0.6 {pmos nmos} 0.6} {
        lappend values [kilda::sizer::length [changed x l $value] x l $types]
    }
    lappend values [catch {kilda::sizer::length [changed x l 0.599] x l {pmos nmos}}]
} -result {0.5 0.6 0.6 1}

test rated-garbled {a length that is not a number is refused} -body {
    kilda::sizer::length [changed x l short] x l pmos
} -returnCodes error -result {design choice x(l) is 'short', not a number}

# CHECKS AGAINST HAND CALCULATION AND NGSPICE
# SIZING PATH
# The sizes, every prediction and the rules of the committed specification,
# without the report's studies, on one core. The run of 9633aa6 took 28 s
# here and 207 s on a loaded machine; this one takes about 14 s.
set started [clock milliseconds]
set sized [kilda::sizer::size $spec $choices $tables]
set quiescent [kilda::sizer::quiescent_records $sized $spec $choices $tables]
set records [kilda::sizer::evaluate $sized $spec $choices $tables]
set judged [kilda::sizer::judge [concat $quiescent $records] $spec]
set sizing_s [expr {([clock milliseconds] - $started) / 1000.0}]

test sizing-path-time {the sizing path of the committed specification meets every rule in under 60 s} -body {
    list $judged [expr {$sizing_s < 60.0 ? "in time" : "$sizing_s s"}]
} -result {{} {in time}}

test pass-fingers-hand {the pass count is within 1 % of the sweep of doc/pass_sizing.rst: 60 mA over 212.9 uA a finger at L = 0.5 um} -body {
    set sizes $sized
    set hand [expr {60e-3 / 212.9e-6}]
    expr {abs([dict get $sizes pass fingers] / $hand - 1.0) < 0.01 ? "agree" : "sizer [dict get $sizes pass fingers] hand $hand"}
} -result agree

test design-lines {the design table has one line a device group, with the pass array's fingers and the tail's 8 units at tt} -body {
    set sizes $sized
    set lines [kilda::sizer::design_lines $sizes $choices $tables $spec]
    set pass [lsearch -inline -regexp $lines {^\s+pass\s}]
    set tail [lsearch -inline -regexp $lines {^\s+tail\s}]
    list [lindex $pass 4] [lindex $tail 6] [lindex $tail 7] [expr {[llength $lines] > 40}]
} -result {280 8.0 8.0 1}

test loop-gain-hand {the DC loop gain at tt, 10 mA is the product of the stage gains, the adaptive pull-up loading the follower, within 0.5 dB} -body {
    set sizes $sized
    set corner [lindex [kilda::spec::corners $spec] 0]
    set params [kilda::sizer::network_params $sizes $spec $choices $tables $corner 0.01 1e-6]
    dict with params {}
    set r_amp [expr {1.0 / (1.0 / $r_ea + $g_a_vss)}]
    set follower [expr {$g_buf / ($g_buf + $g_bias + $g_adapt)}]
    set r_out [expr {1.0 / ($gds_pass + 1.0 / $r_load + 1.0 / ($r_top + $r_bottom))}]
    set hand [expr {20.0 * log10($gm_ea * $r_amp * $follower * $gm_pass * $r_out * $r_bottom / ($r_top + $r_bottom))}]
    set model [dict get [kilda::network::figures [kilda::sizer::network_only $params]] gain_db]
    expr {abs($model - $hand) < 0.5 ? "agree" : "model $model hand $hand"}
} -result agree

proc ngspice_passives {} {
    global env
    set dir build/tests/passives
    file mkdir $dir
    file copy -force tests/cases/passives_check.sp $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b passives_check.sp 2>@1} output]
    cd $here
    if {$status} { error "ngspice failed on passives_check.sp: $output" }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(rppd_ohm|cmim_f|body_f) (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    foreach name {rppd_ohm cmim_f body_f} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "passives_check.sp printed no $name"
        }
    }
    return $values
}

test passives-ngspice {one rppd unit, its body and one cmim tile agree with ngspice within 1 %} -body {
    set simulated [ngspice_passives]
    set r [kilda::sizer::rppd_unit 0.5 20 typ]
    set c [kilda::sizer::cmim_tile 20 typ]
    set body [kilda::sizer::rppd_body 0.5 20]
    list [expr {abs($r / [dict get $simulated rppd_ohm] - 1.0) < 0.01}] [expr {abs($c / [dict get $simulated cmim_f] - 1.0) < 0.01}] \
        [expr {abs($body / [dict get $simulated body_f] - 1.0) < 0.01}]
} -result {1 1 1}

test rppd-body-wider {a unit twice as wide has more body capacitance, but less than twice} -body {
    set narrow [kilda::sizer::rppd_body 0.5 20]
    set wide [kilda::sizer::rppd_body 1.0 20]
    list [expr {$wide > $narrow}] [expr {$wide < 2.0 * $narrow}]
} -result {1 1}

test passives-corners {the wcs rppd is higher and the bcs lower than typical} -body {
    set typ [kilda::sizer::rppd_unit 0.5 20 typ]
    list [expr {[kilda::sizer::rppd_unit 0.5 20 wcs] > $typ}] [expr {[kilda::sizer::rppd_unit 0.5 20 bcs] < $typ}]
} -result {1 1}

cleanupTests
