package require tcltest
namespace import ::tcltest::*
foreach name {sizes gmid equations network spec sizer netlist compare} { source [file join [pwd] kilda $name.tcl] }

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set spec [kilda::spec::load signoff/ldo.limits.toml]
set choices [kilda::sizes::load design/ldo.choices.tcl "choices file"]
set tables [kilda::sizer::tables tests/cases/gmid {tt ss ff}]
set sizes [kilda::sizes::load design/ldo.sizes.tcl]
set ff_cold [lindex [kilda::spec::corners $spec] 2]

# DRAIN VOLTAGE OF A COPY
test id-w-inside {inside the table's VDS points ID/W is the table's own} -body {
    expr {[kilda::sizer::id_w_at $tables ff pmos 0.5 0.55 1.8] == [dict get [kilda::gmid::lookup_by [dict get $tables ff pmos] 0.5 1.8 vgs 0.55] id_w]}
} -result 1

test id-w-past-last {past 2.4 V the log slope of 1.2 V to 2.4 V carries on} -body {
    set at [lmap vds {1.2 2.4 3.6} { kilda::sizer::id_w_at $tables ff nmos 2 0.6 $vds }]
    set slope [expr {[lindex $at 1] / [lindex $at 0]}]
    list [expr {abs([lindex $at 2] / [lindex $at 1] / $slope - 1.0) < 1e-12}] [expr {[lindex $at 2] > [lindex $at 1]}]
} -result {1 1}

test id-w-under-first {under 0.3 V the slope of 0.3 V to 1.2 V carries on downwards} -body {
    expr {[kilda::sizer::id_w_at $tables ff nmos 2 0.73 0.25] < [kilda::sizer::id_w_at $tables ff nmos 2 0.73 0.3]}
} -result 1

test id-w-garbled {a VDS that is not a number is refused} -body {
    kilda::sizer::id_w_at $tables ff nmos 2 0.73 high
} -returnCodes error -result {sizer: VDS 'high' is not a number}

test mirror-both-ways {a copy at a higher VDS carries more, at a lower one less, at the same exactly as much} -body {
    list [expr {[kilda::sizer::mirror $tables ff nmos 2 0.59 0.59 2.9] > 1.0}] \
        [expr {[kilda::sizer::mirror $tables ff nmos 2 0.59 2.9 0.59] < 1.0}] \
        [kilda::sizer::mirror $tables ff nmos 2 0.59 1.0 1.0]
} -result {1 1 1.0}

# The tables blend VGS linearly between VDS points at a given ID/W, but ID/W
# in log at a given VGS, so the two readings differ by about 0.2 % here.
test diode-vgs {a diode's VGS gives back its current at VDS = VGS within 0.5 %} -body {
    set vgs [kilda::sizer::diode_vgs $tables tt nmos 2 1e-6 1.52]
    set current [expr {[kilda::sizer::id_w_at $tables tt nmos 2 $vgs $vgs] * 1.52e-6}]
    expr {abs($current / 1e-6 - 1.0) < 5e-3}
} -result 1

# SUPPLY BRANCHES
test supply-branches {the branches of the vin current; the keeper bias leg returns through vout and is left out} -body {
    dict keys [kilda::sizer::supply $sizes $choices $tables $ff_cold 0.001]
} -result {reference bias_branches amplifier amplifier_adaptive buffer_floor buffer_adaptive keeper cascode_bias sense divider}

test supply-pa-sink {at ff_cold, 1 mA the pa sink at about 2.9 V copies the ns diode with a fifth more current} -body {
    set branches [kilda::sizer::supply $sizes $choices $tables $ff_cold 0.001]
    set ideal [kilda::sizer::branches $sizes $choices $tables $ff_cold 0.001]
    set ratio [expr {[dict get $branches buffer_adaptive] / [dict get $ideal buffer_adaptive]}]
    expr {$ratio > 1.15 && $ratio < 1.35 ? "within" : $ratio}
} -result within

# COMPARISON WITH THE DC BENCH
proc sizes_with {args} {
    set sizes {}
    foreach {key value} $args { dict set sizes predict $key $value }
    return $sizes
}

set bench tests/cases/quiescent/log_bench.txt

test compare-within {42.06 uA predicted against 42.07 uA on the bench is within 2 %} -body {
    kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 42.06 ff_cold,0.001,4.7e-06,iq_ua 42.06] $bench ff_cold 0.001
} -result {ok {quiescent current at ff_cold, 1 mA: predicted 42.06 uA, dc bench 42.07 uA, -0.03 %, within 2 %}}

test compare-at-limit {1.99 % either side passes} -body {
    list [lindex [kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 42.91] $bench ff_cold 0.001] 0] \
        [lindex [kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 41.24] $bench ff_cold 0.001] 0]
} -result {ok ok}

test compare-past-high {a prediction 2.03 % above the bench fails} -body {
    kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 42.93] $bench ff_cold 0.001
} -result {fail {quiescent current at ff_cold, 1 mA: predicted 42.93 uA, dc bench 42.07 uA, +2.04 %, beyond 2 %}}

test compare-past-low {a prediction 2.03 % below the bench fails, as the branch model's 39.50 uA does} -body {
    list [lindex [kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 41.22] $bench ff_cold 0.001] 0] \
        [lindex [kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 39.50] $bench ff_cold 0.001] 0]
} -result {fail fail}

test compare-no-load {the point at no load is found by its dc key} -body {
    lindex [kilda::compare::quiescent [sizes_with ff_cold,0,dc,iq_ua 42.0 ff_cold,0.001,1e-06,iq_ua 50.0] $bench ff_cold 0.0] 0
} -result ok

test compare-no-prediction {a point the sizes do not predict is an error} -body {
    kilda::compare::quiescent [sizes_with tt,0.001,1e-06,iq_ua 42.0] $bench ff_cold 0.001
} -returnCodes error -result {the sizes hold no quiescent prediction at ff_cold, 1 mA}

test compare-unequal {two unequal predictions of one point are an error} -body {
    kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 42.0 ff_cold,0.001,4.7e-06,iq_ua 41.0] $bench ff_cold 0.001
} -returnCodes error -result {the sizes hold unequal quiescent predictions at ff_cold, 1 mA: 41.0, 42.0}

test compare-log-missing {a run log that is not there is an error} -body {
    kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 42.0] tests/cases/quiescent/absent.txt ff_cold 0.001
} -returnCodes error -result {no run log tests/cases/quiescent/absent.txt}

test compare-log-none {a run log without iq_ua is an error} -body {
    kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 42.0] tests/cases/quiescent/log_none.txt ff_cold 0.001
} -returnCodes error -result {tests/cases/quiescent/log_none.txt prints no iq_ua}

test compare-log-garbled {an iq_ua that is not a number is an error} -body {
    kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 42.0] tests/cases/quiescent/log_garbled.txt ff_cold 0.001
} -returnCodes error -result {tests/cases/quiescent/log_garbled.txt: iq_ua is '42.O7', not a number}

test compare-log-twice {an iq_ua printed twice is an error} -body {
    kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua 42.0] tests/cases/quiescent/log_twice.txt ff_cold 0.001
} -returnCodes error -result {tests/cases/quiescent/log_twice.txt prints iq_ua 2 times}

test compare-garbled-prediction {a prediction that is not a number is an error} -body {
    kilda::compare::quiescent [sizes_with ff_cold,0.001,1e-06,iq_ua nan] $bench ff_cold 0.001
} -returnCodes error -result {quiescent current 'nan' at ff_cold, 1 mA is not a positive number}

# The committed schematic's operating point at ff_cold (ff, -40 C, 3.6 V,
# rppd and cmim at bcs), 1 mA, from benches/dc.sp with its nodeset, and the
# committed sizes' prediction there.
proc dc_bench {} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set body {}
    foreach line [lrange [split [read_file benches/dc.sp] \n] 1 end] {
        if {[string match .control* $line]} { break }
        lappend body $line
    }
    set text [join [list "KILDA quiescent check at ff_cold, 1 mA, generated by tests/quiescent.test" \
        ".lib $models/cornerMOShv.lib mos_ff" ".lib $models/cornerRES.lib res_bcs" ".lib $models/cornerCAP.lib cap_bcs" \
        ".temp -40" ".param vdd=3.6" ".param iload=1m" ".include [file normalize cells/ldo_params.spice]" \
        ".include [file normalize cells/ldo_pass.spice]" ".include [file normalize cells/ldo.spice]" \
        {*}$body .control "set num_threads=1" op \
        "let load = i(vout_meter) - i(vsense_meter)" "let ground = (-i(vin) - load) * 1e6" {echo "iq_ua = $&ground"} \
        .endc .end] \n]
    set dir build/tests/quiescent
    file mkdir $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set channel [open $dir/dc.sp w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b dc.sp > run.log 2>@1} output]
    cd $here
    if {$status} { error "ngspice failed on dc.sp: $output" }
    return $dir/run.log
}

test committed-against-bench {the committed prediction at ff_cold, 1 mA is within 2 % of the dc bench on the committed schematic} -body {
    lrange [kilda::compare::quiescent $sizes [dc_bench] ff_cold 0.001] 0 0
} -result ok

# WHOLE RUNS
# The quiescent table is known once the sizes are, so a run whose quiescent
# current misses its row stops there: its report, beside the one asked for,
# holds the branches and no loop prediction, and neither output is written.
proc refused_run {name spec_path} {
    set dir build/tests/quiescent/$name
    file delete -force $dir
    set status [catch {kilda::sizer::run $spec_path design/ldo.choices.tcl tests/cases/gmid $dir/ldo.sizes.tcl $dir/sizer_report.txt} message]
    set report {}
    if {[file exists $dir/sizer_report.failed.txt]} { set report [read_file $dir/sizer_report.failed.txt] }
    return [list $status $message [file exists $dir/ldo.sizes.tcl] [file exists $dir/sizer_report.txt] \
        [string match "*Quiescent branches*" $report] [string match "*gain_dB*" $report] [string match "*Study*" $report]]
}

test run-1v5-iq40 {vout 1.5 V with 40 uA at most: refused on the quiescent row before the loop predictions} -body {
    lassign [refused_run 1v5 tests/cases/spec/ldo_1v5_iq40.limits.toml] status message sizes report branches loop studies
    list $status [regexp {^the sizes miss \d+ rules, first: quiescent: 4\d\.\d uA at ff_cold 1 mA, above 40 uA} $message] \
        $sizes $report $branches $loop $studies
} -result {1 1 0 0 1 0 0}

test run-iq30 {30 uA at most: refused on the quiescent row, its report beside the output asked for} -body {
    lassign [refused_run iq30 tests/cases/spec/iq30.limits.toml] status message sizes report branches loop studies
    list $status [string match "*(report in build/tests/quiescent/iq30/sizer_report.failed.txt)" $message] \
        $sizes $report $branches $loop $studies
} -result {1 1 0 0 1 0 0}

cleanupTests
