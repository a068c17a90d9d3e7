# The Verilog-A model of ldo, built from the sizer's network at tt, and its
# check against the transistor-level benches.
namespace eval kilda::model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    # the EKV law must give back the sizer's gm at every load within this
    variable fit_tolerance 0.03
}

# SIZES
proc kilda::model::value {sizes block key} {
    if {![dict exists $sizes $block $key]} { error "the sizes hold no ${block}($key)" }
    set value [dict get $sizes $block $key]
    if {![string is double -strict $value]} { error "${block}($key) is '$value', not a number" }
    return [expr {double($value)}]
}

proc kilda::model::network {sizes key} { value $sizes network tt,$key }

# the loads of the network at tt, least first
proc kilda::model::loads {sizes} {
    set loads {}
    if {[dict exists $sizes network]} {
        foreach key [dict keys [dict get $sizes network]] {
            if {[regexp {^tt,([^,]+),pass_a$} $key -> load]} { lappend loads $load }
        }
    }
    if {[llength $loads] < 2} { error "the sizes hold the network at tt at [llength $loads] loads, not at two or more (bin/kilda size writes them)" }
    return [lsort -real $loads]
}

proc kilda::model::middle {loads} { lindex $loads [expr {[llength $loads] / 2}] }

proc kilda::model::choice {sizes block key allowed} {
    if {![dict exists $sizes $block $key]} { error "the sizes hold no ${block}($key)" }
    set value [dict get $sizes $block $key]
    if {$value ni $allowed} { error "${block}($key) is '$value', not [join $allowed { or }]" }
    return $value
}

# EKV LAW
# I = Is ln^2(1 + exp((VSG - VTH) / (2 n Ut))), whose gm/ID is
# (1 - exp(-q)) / (q n Ut) with q = sqrt(I / Is). POINTS are {current gm vsg}
# at two or more currents; n and Is are fitted to the gm/ID of the least and
# the greatest current, VTH is the mean over all points.
proc kilda::model::shape {q} { expr {(1.0 - exp(-$q)) / $q} }

proc kilda::model::fit {points ut what} {
    variable fit_tolerance
    foreach point $points {
        lassign $point current gm vsg
        foreach number $point {
            if {![string is double -strict $number]} { error "$what: '$number' is not a number" }
        }
        if {$current <= 0 || $gm <= 0} { error "$what: current [format %g $current] A with gm [format %g $gm] S is not a point of a conducting device" }
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] low_current low_gm
    lassign [lindex $points end] high_current high_gm
    if {$high_current <= $low_current} { error "$what: the fit needs two different currents" }
    set spread [expr {sqrt($high_current / $low_current)}]
    set wanted [expr {($low_gm / $low_current) / ($high_gm / $high_current)}]
    # the ratio runs from 1 in weak inversion to the spread in strong inversion
    if {$wanted <= 1.0 || $wanted >= $spread} {
        error "$what: gm/ID falls by [format %.3f $wanted] from [format %g $low_current] A to [format %g $high_current] A, which no EKV law gives"
    }
    set low 1e-9
    set high 1e6
    for {set step 0} {$step < 200} {incr step} {
        set q [expr {sqrt($low * $high)}]
        if {[shape $q] / [shape [expr {$q * $spread}]] < $wanted} { set low $q } else { set high $q }
    }
    set q [expr {sqrt($low * $high)}]
    set n [expr {[shape $q] / ($ut * $low_gm / $low_current)}]
    set is [expr {$low_current / ($q * $q)}]
    set thresholds {}
    foreach point $points {
        lassign $point current gm vsg
        set q [expr {sqrt($current / $is)}]
        set model_gm [expr {$current * [shape $q] / ($n * $ut)}]
        if {abs($model_gm / $gm - 1.0) > $fit_tolerance} {
            error "$what: the EKV law gives gm [format %.4g $model_gm] S at [format %g $current] A against the sizer's [format %.4g $gm] S"
        }
        lappend thresholds [expr {$vsg - 2.0 * $n * $ut * log(exp($q) - 1.0)}]
    }
    set vth [expr {[tcl::mathop::+ {*}$thresholds] / [llength $thresholds]}]
    return [dict create n $n is $is vth $vth]
}

# MODEL PARAMETERS
# {name value source} in the order the module declares them. What the sizer
# gives at each load goes into the load tables, numbered from the least
# load; the rest is taken at the middle load.
proc kilda::model::parameters {sizes} {
    variable boltzmann
    variable charge
    set loads [loads $sizes]
    set mid [middle $loads]
    set temp [network $sizes temp_c]
    set vin [network $sizes vin_v]
    set ut [expr {$boltzmann * ($temp + 273.15) / $charge}]
    set ratio [value $sizes adapt ratio]
    set copy [expr {[value $sizes buffer adaptive_units] / [value $sizes adapt units] / $ratio}]
    set parameters {}

    # divider, amplifier and compensation
    lappend parameters \
        r_top [network $sizes r_top_ohm] "network(tt,r_top_ohm)" \
        r_bottom [network $sizes r_bottom_ohm] "network(tt,r_bottom_ohm)" \
        c_in [network $sizes c_fb_f] "network(tt,c_fb_f), on fb and on vref" \
        gm_ea [network $sizes gm_ea_s] "network(tt,gm_ea_s)" \
        i_amp [expr {[value $sizes amp sink_units] * [value $sizes bias unit_a]}] "amp(sink_units) times bias(unit_a)" \
        r_up [network $sizes r_ea_ohm] "network(tt,r_ea_ohm)" \
        r_down [expr {1.0 / [network $sizes g_a_vss_s]}] "1 / network(tt,g_a_vss_s)" \
        c_a [network $sizes $mid,c_a_f] "network(tt,$mid,c_a_f)" \
        c_a_vss [network $sizes c_a_vss_f] "network(tt,c_a_vss_f)" \
        amp_low [value $sizes node fold_v] "node(fold_v)" \
        amp_high [value $sizes node top_drop_v] "node(top_drop_v)" \
        r_z [network $sizes r_z_ohm] "network(tt,r_z_ohm)" \
        c_c [network $sizes c_c_f] "network(tt,c_c_f)" \
        c_rz_body [network $sizes c_rz_body_f] "network(tt,c_rz_body_f)" \
        c_ff [network $sizes c_ff_f] "network(tt,c_ff_f)"

    # pass device: the EKV law through its gm and VSG at every load
    set points [lmap load $loads {
        list [network $sizes $load,pass_a] [network $sizes $load,gm_pass_s] [network $sizes $load,pass_vgs_v]
    }]
    set pass [fit $points $ut "pass device"]
    lappend parameters \
        is_p [dict get $pass is] "EKV fit to network(tt,LOAD,pass_a), gm_pass_s and pass_vgs_v" \
        n_p [dict get $pass n] "the same fit" \
        vth_p [dict get $pass vth] "the same fit" \
        vsd_nominal [expr {$vin - [value $sizes target vout_v]}] "network(tt,vin_v) less target(vout_v)" \
        c_gd [network $sizes $mid,cgd_pass_f] "network(tt,$mid,cgd_pass_f)"

    # Follower, as the pass device, with current and gm taken less the share
    # of its output conductance at each load's VDS.
    set drain [network $sizes $mid,follower_drain_v]
    set share [expr {[network $sizes $mid,g_buf_ds_s] / [network $sizes $mid,buffer_a]}]
    set lambda_f [expr {$share / (1.0 - $share * ($vin - [network $sizes $mid,pass_vgs_v] - $drain))}]
    set points [lmap load $loads {
        set vds [expr {$vin - [network $sizes $load,pass_vgs_v] - [network $sizes $load,follower_drain_v]}]
        set factor [expr {1.0 + $lambda_f * $vds}]
        list [expr {[network $sizes $load,buffer_a] / $factor}] [expr {[network $sizes $load,g_buf_s] / $factor}] \
            [network $sizes $load,follower_vgs_v]
    }]
    set follower [fit $points $ut follower]
    lappend parameters \
        is_f [dict get $follower is] "EKV fit to network(tt,LOAD,buffer_a), g_buf_s and follower_vgs_v" \
        n_f [dict get $follower n] "the same fit" \
        vth_f [dict get $follower vth] "the same fit" \
        lambda_f $lambda_f "network(tt,$mid,g_buf_ds_s) over buffer_a" \
        drain_drop [expr {$vin - $drain}] "network(tt,vin_v) less network(tt,$mid,follower_drain_v)"

    # pull-ups: the floor with the keeper, and the adaptive copy
    lappend parameters \
        i_floor [expr {[network $sizes $mid,buffer_a] - [network $sizes $mid,adaptive_a]}] "network(tt,$mid,buffer_a) less adaptive_a" \
        lambda_up [expr {[network $sizes $mid,g_bias_s] / [network $sizes $mid,buffer_a]}] "network(tt,$mid,g_bias_s) over buffer_a" \
        vsg_up [network $sizes $mid,pass_vgs_v] "network(tt,$mid,pass_vgs_v)" \
        k_adapt $copy "buffer(adaptive_units) / adapt(units) / adapt(ratio)"

    # supply and reference
    lappend parameters \
        i_bias [network $sizes bias_a] "network(tt,bias_a)" \
        k_sense [expr {2.0 / $ratio}] "2 / adapt(ratio), the sense device and the pa sink" \
        vin_nominal $vin "network(tt,vin_v)" \
        r_ibias [expr {[value $sizes node ibias_drop_v] / [value $sizes target ibias_a]}] "node(ibias_drop_v) / target(ibias_a)" \
        temp_c $temp "network(tt,temp_c)"

    # load tables
    set index 0
    foreach load $loads {
        incr index
        set current [network $sizes $load,pass_a]
        lappend parameters \
            i_$index $current "network(tt,$load,pass_a)" \
            lambda_$index [expr {[network $sizes $load,gds_pass_s] / $current}] "network(tt,$load,gds_pass_s) over pass_a" \
            lambda_adapt_$index [expr {[network $sizes $load,g_adapt_ds_s] / ($copy * $current)}] "network(tt,$load,g_adapt_ds_s) over the copy" \
            tau_$index [network $sizes $load,tau_adapt_s] "network(tt,$load,tau_adapt_s)" \
            vsg_$index [network $sizes $load,pass_vgs_v] "network(tt,$load,pass_vgs_v)" \
            c_gs_$index [network $sizes $load,cgs_pass_f] "network(tt,$load,cgs_pass_f)" \
            vsg_f_$index [network $sizes $load,follower_vgs_v] "network(tt,$load,follower_vgs_v)" \
            c_buf_$index [network $sizes $load,c_buf_in_f] "network(tt,$load,c_buf_in_f)"
    }
    return $parameters
}

# VERILOG-A TEXT
# Lines that set CHARGE from VOLTAGE, whose capacitance runs linearly
# between the points ${point}_K, ${capacitance}_K and is held outside them.
proc kilda::model::charge_lines {charge voltage point capacitance count} {
    set lines [list "        ${charge}_1 = ${capacitance}_1 * ${point}_1;"]
    for {set i 2} {$i <= $count} {incr i} {
        set j [expr {$i - 1}]
        lappend lines "        ${charge}_$i = ${charge}_$j + 0.5 * (${capacitance}_$j + ${capacitance}_$i) * (${point}_$i - ${point}_$j);"
    }
    lappend lines "        if ($voltage <= ${point}_1)" "            $charge = ${capacitance}_1 * $voltage;"
    for {set i 2} {$i <= $count} {incr i} {
        set j [expr {$i - 1}]
        set step "($voltage - ${point}_$j)"
        lappend lines "        else if ($voltage <= ${point}_$i)" \
            "            $charge = ${charge}_$j + ${capacitance}_$j * $step + 0.5 * (${capacitance}_$i - ${capacitance}_$j) / (${point}_$i - ${point}_$j) * $step * $step;"
    }
    lappend lines "        else" "            $charge = ${charge}_$count + ${capacitance}_$count * ($voltage - ${point}_$count);"
    return $lines
}

# Lines that set each of NAMES from its table ${name}_K against the pass
# current, a power law between the loads and held outside them.
proc kilda::model::table_lines {names count} {
    set lines [list "        if (i_channel <= i_1) begin"]
    foreach name $names { lappend lines "            $name = ${name}_1;" }
    for {set i 2} {$i <= $count} {incr i} {
        set j [expr {$i - 1}]
        lappend lines "        end else if (i_channel <= i_$i) begin" \
            "            position = ln(i_channel / i_$j) / ln(i_$i / i_$j);"
        foreach name $names { lappend lines "            $name = ${name}_$j * pow(${name}_$i / ${name}_$j, position);" }
    }
    lappend lines "        end else begin"
    foreach name $names { lappend lines "            $name = ${name}_$count;" }
    lappend lines "        end"
    return $lines
}

proc kilda::model::text {sizes sizes_path} {
    set parameters [parameters $sizes]
    set count [llength [loads $sizes]]
    set return [choice $sizes comp return {vin vout}]
    set body [choice $sizes comp rz_body {vin vss}]
    set ff_node [dict get {gate gate amplifier amp} [choice $sizes ff node {gate amplifier}]]
    set corners {}
    for {set i 1} {$i <= $count} {incr i} { lappend corners q_gs_$i q_buf_$i }

    set lines [list "// generated by 'bin/kilda model' (kilda/model.tcl) from $sizes_path, do not edit" \
        "`include \"constants.vams\"" "`include \"disciplines.vams\"" "" \
        "module ldo(vin, vss, vout, vsense, vref, ibias);" \
        "    inout vin, vss, vout, vsense, vref, ibias;" \
        "    electrical vin, vss, vout, vsense, vref, ibias;" \
        "    electrical fb, amp, rz, lag, gate, adapt;" ""]
    foreach {name value source} $parameters {
        lappend lines [format "    parameter real %-14s = %-13s ;// %s" $name [format %.6g $value] $source]
    }
    lappend lines "" \
        "    real ut, clamp, vsg, vsd, vsg_f, position, lambda, lambda_adapt, tau;" \
        "    real i_channel, i_pass, i_follower, i_adapt, i_up, q_gs, q_buf;" \
        "    real [join $corners {, }];" "" \
        "    // ln(1 + exp(x)), the soft corner of the EKV law and of the clamps" \
        "    analog function real soft;" \
        "        input x;" \
        "        real x;" \
        "        soft = x > 40.0 ? x : ln(1.0 + exp(x));" \
        "    endfunction" "" \
        "    analog begin" \
        "        ut = `P_K * (temp_c + `P_CELSIUS0) / `P_Q;" \
        "        clamp = i_amp / ut;" \
        "        vsg = V(vin, gate);" \
        "        vsd = V(vin, vout);" \
        "        vsg_f = V(gate, amp);" \
        "        i_channel = is_p * pow(soft((vsg - vth_p) / (2.0 * n_p * ut)), 2);" "" \
        "        // LOAD TABLES" \
        {*}[table_lines {lambda lambda_adapt tau} $count] \
        {*}[charge_lines q_gs vsg vsg c_gs $count] \
        {*}[charge_lines q_buf vsg_f vsg_f c_buf $count] "" \
        "        // DIVIDER" \
        "        I(vsense, fb) <+ V(vsense, fb) / r_top;" \
        "        I(fb, vss) <+ V(fb, vss) / r_bottom;" \
        "        I(fb, vss) <+ c_in * ddt(V(fb, vss));" \
        "        I(vref, vss) <+ c_in * ddt(V(vref, vss));" "" \
        "        // AMPLIFIER" \
        "        // Its output current stops at what one sink carries, and its output at" \
        "        // the cascodes' sources." \
        "        I(vss, amp) <+ i_amp * tanh(gm_ea * V(fb, vref) / i_amp);" \
        "        I(amp, vin) <+ V(amp, vin) / r_up;" \
        "        I(amp, vss) <+ V(amp, vss) / r_down;" \
        "        I(amp, vin) <+ c_a * ddt(V(amp, vin));" \
        "        I(amp, vss) <+ c_a_vss * ddt(V(amp, vss));" \
        "        I(vss, amp) <+ clamp * ut * soft((amp_low - V(amp, vss)) / ut);" \
        "        I(amp, vin) <+ clamp * ut * soft((V(amp, vin) + amp_high) / ut);" "" \
        "        // COMPENSATION" \
        "        I(amp, rz) <+ 2.0 * V(amp, rz) / r_z;" \
        "        I(rz, lag) <+ 2.0 * V(rz, lag) / r_z;" \
        "        I(amp, $body) <+ 0.25 * c_rz_body * ddt(V(amp, $body));" \
        "        I(rz, $body) <+ 0.5 * c_rz_body * ddt(V(rz, $body));" \
        "        I(lag, $body) <+ 0.25 * c_rz_body * ddt(V(lag, $body));" \
        "        I(lag, $return) <+ c_c * ddt(V(lag, $return));" \
        "        I($ff_node, vin) <+ c_ff * ddt(V($ff_node, vin));" "" \
        "        // PASS DEVICE" \
        "        // The reverse term takes the current to zero at no VSD, in dropout." \
        "        i_pass = (i_channel - is_p * pow(soft((vsg - vth_p - n_p * vsd) / (2.0 * n_p * ut)), 2)) * (1.0 + lambda * (vsd - vsd_nominal));" \
        "        I(vin, vout) <+ i_pass;" \
        "        I(vin, gate) <+ ddt(q_gs);" \
        "        I(gate, vout) <+ c_gd * ddt(V(gate, vout));" "" \
        "        // GATE BUFFER" \
        "        // The follower's drain sits a fixed drop under vin, on its cascode." \
        "        i_follower = is_f * pow(soft((vsg_f - vth_f) / (2.0 * n_f * ut)), 2) * (1.0 + lambda_f * (V(gate, vin) + drain_drop));" \
        "        I(gate, vss) <+ i_follower;" \
        "        I(gate, amp) <+ ddt(q_buf);" \
        "        i_adapt = V(adapt, vss) / 1000.0;" \
        "        i_up = (i_floor + i_adapt) * (1.0 + lambda_up * (vsg - vsg_up)) * tanh(vsg / (2.0 * ut));" \
        "        I(vin, gate) <+ i_up;" "" \
        "        // ADAPTIVE BIAS" \
        "        // adapt holds the filtered copy of the pass current at 1 V per mA" \
        "        I(adapt, vss) <+ V(adapt, vss) / 1000.0 - k_adapt * i_channel * (1.0 + lambda_adapt * (V(vin, vss) - vin_nominal));" \
        "        I(adapt, vss) <+ tau / 1000.0 * ddt(V(adapt, vss));" "" \
        "        // SUPPLY AND REFERENCE" \
        "        I(vin, vss) <+ i_bias + k_sense * i_channel;" \
        "        I(vin, ibias) <+ V(vin, ibias) / r_ibias;" \
        "    end" \
        "endmodule"
    return "[join $lines \n]\n"
}

# MODEL RUNS
# Each figure is compared at one point: the row of signoff's spec/values.csv
# it is read from, the bench that prints it, the load and C_out at tt, and
# its tolerance. A share is a relative difference, db and deg a difference
# and ratio the larger over the smaller. The phase margin is there because
# a feedback of the wrong sign leaves every magnitude of the AC benches and
# the operating point in place; of the others only the undershoot sees it.
namespace eval kilda::model {
    variable points {
        vout_v        dc       vout         {iload 10m}           share 0.02
        gain_db       loop     loop_gain    {cout 1u iload 1m}    db    3.0
        ugf_hz        loop     ugf_3m       {cout 1u iload 50m}   ratio 1.4
        pm_deg        loop     phase_margin {cout 4.7u iload 1m}  deg   10.0
        psrr10k_db    psrr     psrr_10k     {cout 4.7u iload 50m} db    3.0
        psrr1m_db     psrr     psrr_1m      {cout 4.7u iload 50m} db    3.0
        undershoot_mv loadstep undershoot   {cout 1u}             ratio 1.4
    }
}

proc kilda::model::read_file {path what} {
    if {![file readable $path]} { error "no $what $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc kilda::model::compile {va osdi} {
    if {[auto_execok openvaf] eq ""} { error "openvaf is not on PATH" }
    if {![file readable $va]} { error "no Verilog-A file $va" }
    file mkdir [file dirname $osdi]
    file delete $osdi
    if {[catch {exec openvaf $va -o $osdi 2>@1} output] || ![file exists $osdi]} {
        regsub -all {\x1b\[[0-9;]*m} $output "" output
        error "openvaf did not compile $va:\n[string trim $output]"
    }
    return $osdi
}

# the lines every model run starts with
proc kilda::model::header {osdi params} {
    foreach {path what} [list $osdi "compiled model" $params "bench parameters"] {
        if {![file readable $path]} { error "no $what $path" }
    }
    return [join [list \
        "* the Verilog-A model of ldo in place of the transistor-level block" \
        ".include [file normalize $params]" \
        ".model ldo_va ldo" \
        ".subckt ldo vin vss vout vsense vref ibias" \
        "Nmodel vin vss vout vsense vref ibias ldo_va" \
        ".ends ldo" \
        ".control" \
        "pre_osdi [file normalize $osdi]" \
        ".endc"] \n]\n
}

# A bench as the model runs it: its title, the header and the corner's
# temperature, the rest of the bench, and the corner's and the point's
# parameters last, where they override the bench's own defaults (the
# start-up deck's order) as signoff's do. The .nodeset keeps only the
# bench's own nets. ngspice 45 warns on a net inside xdut that the model
# lacks, and then stops with a syntax error on the next value that a {...}
# expression wrote, so those entries are dropped.
proc kilda::model::deck {bench_text header_path vin temp at} {
    set lines [split [string trimright $bench_text] \n]
    set out [list [lindex $lines 0] ".include [file normalize $header_path]" ".temp $temp"]
    set values [list vdd=$vin]
    foreach {name value} $at { lappend values $name=$value }
    set end {}
    if {[string match -nocase .end [string trim [lindex $lines end]]]} {
        set end [lindex $lines end]
        set lines [lrange $lines 0 end-1]
    }
    set count [llength $lines]
    for {set i 1} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {![string match -nocase .nodeset* $line]} {
            lappend out $line
            continue
        }
        set items [string range $line 8 end]
        while {$i + 1 < $count && [string index [lindex $lines [expr {$i + 1}]] 0] eq "+"} {
            incr i
            append items " " [string range [lindex $lines $i] 1 end]
        }
        set kept {}
        foreach item [regexp -all -inline {[vV]\([^)]*\)\s*=\s*(?:\{[^\}]*\}|\S+)} $items] {
            if {![string match -nocase "v(xdut.*" $item]} { lappend kept $item }
        }
        if {[llength $kept]} { lappend out ".nodeset [join $kept { }]" }
    }
    lappend out ".param [join $values { }]"
    if {$end ne ""} { lappend out $end }
    return "[join $out \n]\n"
}

# one run of BENCH at AT in DIR/NAME; returns ngspice's output
proc kilda::model::simulate {dir name bench_path header_path vin temp at} {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    set run [file join $dir $name]
    file delete -force $run
    file mkdir $run
    kilda::sizer::write_file $run/deck.sp [deck [read_file $bench_path bench] $header_path $vin $temp $at]
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} { error "$name is not set, so the kit's ngspice init file can't be found" }
    }
    set init [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice .spiceinit]
    if {![file readable $init]} { error "no ngspice init file $init of the kit" }
    file copy -force $init $run/.spiceinit
    # a hang guard: each run takes well under a second
    set status [catch {exec sh -c {cd "$1" && exec timeout 60 ngspice -b deck.sp > run.log 2>&1} sh $run} message]
    set log [read_file $run/run.log "run log"]
    if {$status} {
        error "ngspice stopped on $run/deck.sp: [join [lrange [split [string trim $log] \n] end-5 end] { / }]"
    }
    return $log
}

# a figure the run printed, as "NAME = NUMBER" by echo or meas
proc kilda::model::printed {log name where} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> value]} { lappend values $value }
    }
    if {[llength $values] == 0} { error "the model run at $where prints no $name" }
    if {[llength $values] > 1} { error "the model run at $where prints $name [llength $values] times" }
    set value [lindex $values 0]
    if {![kilda::compare::finite $value]} { error "the model run at $where prints $name '$value', not a number" }
    return $value
}

# the run name and the where of signoff's values for a point at tt
proc kilda::model::run_name {bench at} {
    set name $bench
    foreach {key value} $at { append name _${key}_$value }
    return $name
}

proc kilda::model::where_text {at} {
    set words [list tt]
    foreach {key value} $at { lappend words $key=$value }
    return [join $words " "]
}

# THE COMPARISON
# the bench figure of ROW at the point: exactly one row, at tt, with the
# same load and C_out
proc kilda::model::bench_value {rows row at} {
    set wanted [kilda::compare::where [where_text $at]]
    set found {}
    foreach entry $rows {
        if {[dict get $entry row] ne $row} { continue }
        set here [kilda::compare::where [dict get $entry where]]
        if {[lsort [dict keys $here]] ne [lsort [dict keys $wanted]]} { continue }
        set same 1
        dict for {key value} $wanted {
            if {$key eq "corner" ? $value ne [dict get $here corner] : abs($value - [dict get $here $key]) > 1e-9 * abs($value)} { set same 0 }
        }
        if {$same} { lappend found $entry }
    }
    if {[llength $found] == 0} { error "the values hold no $row at [where_text $at]" }
    if {[llength $found] > 1} { error "the values hold $row at [where_text $at] [llength $found] times" }
    return [dict get [lindex $found 0] value]
}

# {measure M within 0|1 shown TEXT}
proc kilda::model::judge {kind limit model bench} {
    foreach value [list $model $bench] {
        if {![kilda::compare::finite $value]} { error "'$value' is not a number" }
    }
    set model [expr {double($model)}]
    set bench [expr {double($bench)}]
    switch -- $kind {
        share {
            if {$bench == 0} { error "a bench figure of 0 has no share" }
            set measure [expr {$model / $bench - 1.0}]
            return [dict create measure $measure within [expr {abs($measure) <= $limit}] shown [format "%+.2f %%" [expr {$measure * 100.0}]]]
        }
        db - deg {
            set measure [expr {$model - $bench}]
            return [dict create measure $measure within [expr {abs($measure) <= $limit}] shown [format "%+.2f %s" $measure [dict get {db dB deg deg} $kind]]]
        }
        ratio {
            if {$model <= 0 || $bench <= 0} {
                return [dict create measure Inf within 0 shown "sign differs"]
            }
            set measure [expr {max($model, $bench) / min($model, $bench)}]
            return [dict create measure $measure within [expr {$measure <= $limit}] shown [format "x%.3f" $measure]]
        }
    }
    error "unknown kind of comparison '$kind'"
}

proc kilda::model::tolerance_text {kind limit} {
    switch -- $kind {
        share { return "[format %g [expr {$limit * 100.0}]] %" }
        db { return "[format %g $limit] dB" }
        deg { return "[format %g $limit] deg" }
        ratio { return "x[format %g $limit]" }
    }
}

# MODEL is a dict of figure to the model's value. Returns
# {lines {...} fail {...} open {...}} against PENDING's model:FIGURE rows.
proc kilda::model::report {model rows pending_text} {
    variable points
    set figures [lmap {figure bench row at kind limit} $points { set figure }]
    set listed {}
    foreach line [split $pending_text \n] {
        if {[regexp {^model:(\S+)} $line -> figure]} { lappend listed $figure }
    }
    set lines [list [format "%-14s %-24s %11s %11s %9s %11s  %s" figure point bench model tolerance difference verdict]]
    set fail {}
    set open {}
    foreach {figure bench row at kind limit} $points {
        if {![dict exists $model $figure]} { error "the model runs gave no $figure" }
        set model_value [dict get $model $figure]
        set bench_value [bench_value $rows $row $at]
        set result [judge $kind $limit $model_value $bench_value]
        set is_listed [expr {$figure in $listed}]
        set key model:$figure
        set text "$figure at [where_text $at]: bench $bench_value, model $model_value, [dict get $result shown]"
        if {[dict get $result within] && !$is_listed} {
            set verdict within
        } elseif {[dict get $result within]} {
            set verdict "within, but listed"
            lappend fail "$text, within [tolerance_text $kind $limit] but listed as $key: remove the row"
        } elseif {$is_listed} {
            set verdict "MISS (listed)"
            lappend open $key
        } else {
            set verdict MISS
            lappend fail "$text, beyond [tolerance_text $kind $limit] and not listed as $key"
        }
        lappend lines [format "%-14s %-24s %11.5g %11.5g %9s %11s  %s" $figure [where_text $at] $bench_value $model_value \
            [tolerance_text $kind $limit] [dict get $result shown] $verdict]
    }
    foreach figure $listed {
        if {$figure ni $figures} { lappend fail "model:$figure: listed in pending, but no such figure is compared" }
    }
    return [dict create lines $lines fail $fail open $open]
}

# Every run the points need, each once: a dict of figure to value.
proc kilda::model::run_all {osdi params benches dir vin temp} {
    variable points
    file mkdir $dir
    set header $dir/header.spice
    kilda::sizer::write_file $header [header $osdi $params]
    set logs {}
    set model {}
    foreach {figure bench row at kind limit} $points {
        set name [run_name $bench $at]
        if {![dict exists $logs $name]} {
            dict set logs $name [simulate $dir $name [file join $benches $bench.sp] $header $vin $temp $at]
        }
        dict set model $figure [printed [dict get $logs $name] $figure [where_text $at]]
    }
    return $model
}

# the whole check: the values are read first, so that a missing file fails
# before the runs; the model is compiled beside DIR
proc kilda::model::check {sizes va values_path pending_text dir {params cells/ldo_params.spice} {benches benches}} {
    set rows [kilda::compare::values $values_path]
    set osdi [file join [file dirname $dir] ldo.osdi]
    compile $va $osdi
    set model [run_all $osdi $params $benches $dir [network $sizes vin_v] [network $sizes temp_c]]
    return [report $model $rows $pending_text]
}
