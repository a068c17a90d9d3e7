namespace eval kilda::sizer {
    variable pi 3.14159265358979
    # rppd sheet resistance and cap_cmim area scale of cornerRES.lib and cornerCAP.lib
    variable rppd_sheet {typ 260.0 wcs 286.0 bcs 234.0}
    variable cmim_scale {typ 1.0 wcs 1.1 bcs 0.9}
    variable cmim_area 1.5e-15       ;# F/um2
    variable cmim_edge 40e-18        ;# F/um
    variable rppd_widening 0.006     ;# um
    # rppd body to its substrate terminal: area and edge terms of the kit's
    # r3_cmc card over the body and one head at each end
    variable rppd_head 0.86          ;# um
    variable rppd_area_f 90e-18      ;# F/um2
    variable rppd_edge_f 25e-18      ;# F/um
    variable least_ratio 2.0
    variable least_follower_vds 0.3   ;# V, to keep the follower in saturation
    # shortest L at which the process specification rates the HV devices for 3.3 V
    variable rated_l {pmos 0.5 nmos 0.6}
}

# CHOICES
proc kilda::sizer::choice {choices block key} {
    if {![dict exists $choices $block $key]} { error "design choices have no ${block}($key)" }
    set value [dict get $choices $block $key]
    return $value
}

proc kilda::sizer::number {choices block key} {
    set value [choice $choices $block $key]
    if {![string is double -strict $value]} { error "design choice ${block}($key) is '$value', not a number" }
    return [expr {double($value)}]
}

proc kilda::sizer::whole {choices block key} {
    set value [choice $choices $block $key]
    if {![string is integer -strict $value] || $value < 1} { error "design choice ${block}($key) is '$value', not a whole number above zero" }
    return $value
}

# a length choice, refused below the rating of every device type it sizes
proc kilda::sizer::length {choices block key types} {
    variable rated_l
    set value [number $choices $block $key]
    foreach type $types {
        set least [dict get $rated_l $type]
        if {$value < $least - 1e-9} {
            error "design choice ${block}($key) is $value um, below the rated [format %g $least] um of sg13_hv_$type"
        }
    }
    return $value
}

proc kilda::sizer::count {choices block key} {
    set value [choice $choices $block $key]
    if {![string is integer -strict $value] || $value < 0} { error "design choice ${block}($key) is '$value', not a whole number of zero or more" }
    return $value
}

# Every choice the sizer reads, with its kind: a number above zero, any
# number, a whole number above zero, a count of zero or more, an even count
# (or an even whole number),
# a length rated for the device types listed, a pair of numbers, or one of
# the words listed.
proc kilda::sizer::schema {} {
    return {
        ref vref positive ref ibias positive
        pass w_um positive pass l_um {length pmos} pass margin positive pass overdrive positive
        pass overdrive_tt pair pass vth_ss number pass vth_tt number
        bias unit positive bias l_um {length pmos nmos} bias gm_id positive
        bias cascode_l_um {length pmos nmos} bias headroom positive
        amp input_l_um {length pmos} amp input_unit_w_um positive amp input_gm_id positive amp tail_floor {even whole} amp fold whole
        amp cascode_l_um {length pmos nmos} amp cascode_gm_id positive amp wiring number
        buffer l_um {length pmos} buffer gm_id positive buffer floor whole buffer ratio positive
        adapt ratio whole adapt units whole adapt tail even adapt filter_hz positive adapt filter_tiles whole
        comp amid_beta positive comp zero_hz positive comp return {word vin vout} comp rz_body {word vin vss}
        comp cmim_um positive
        ff node {word gate amplifier} ff c positive
        divider current positive divider w_um positive divider l_um positive divider dummies whole
        clamp keeper_stack whole clamp keeper_w_um positive clamp keeper_l_um {length pmos nmos}
        clamp keeper_bias_stack whole clamp switch_l_um {length nmos} clamp cascode_l_um {length pmos}
        clamp cascode_gm_id positive clamp cascode_bias_stack whole clamp cascode_bias_w_um positive
        clamp cascode_bias_l_um {length pmos} clamp cascode_bypass_tiles count
        clamp windup_w_um positive clamp windup_l_um {length pmos}
        cout esr number cout esl number
    }
}

proc kilda::sizer::check_choices {choices} {
    set known {}
    foreach {block key kind} [schema] { dict set known $block,$key 1 }
    dict for {block values} $choices {
        foreach key [dict keys $values] {
            if {[dict exists $known $block,$key]} { continue }
            if {"$block,$key" eq "ref,vout"} { error "design choice ref(vout) is not read: vout is the middle of the specification's vout row" }
            set missing {}
            foreach {other wanted kind} [schema] {
                if {$other eq $block && ![dict exists $values $wanted]} { lappend missing "${block}($wanted)" }
            }
            set text "design choice ${block}($key) is not one the sizer reads"
            if {[llength $missing]} { append text ", and [join $missing {, }] [expr {[llength $missing] > 1 ? "are" : "is"}] missing" }
            error $text
        }
    }
    foreach {block key kind} [schema] {
        switch -- [lindex $kind 0] {
            positive {
                if {[number $choices $block $key] <= 0} { error "design choice ${block}($key) is [choice $choices $block $key], not above zero" }
            }
            number { number $choices $block $key }
            whole { whole $choices $block $key }
            count { count $choices $block $key }
            even {
                set value [expr {[lindex $kind 1] eq "whole" ? [whole $choices $block $key] : [count $choices $block $key]}]
                if {$value % 2} { error "design choice ${block}($key) must be even, not $value" }
            }
            length { length $choices $block $key [lrange $kind 1 end] }
            pair {
                set value [choice $choices $block $key]
                if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]] || ![string is double -strict [lindex $value 1]]
                    || [lindex $value 0] > [lindex $value 1]} {
                    error "design choice ${block}($key) is '$value', not a low and a high number"
                }
            }
            word {
                set value [choice $choices $block $key]
                if {$value ni [lrange $kind 1 end]} {
                    error "design choice ${block}($key) must be [join [lrange $kind 1 end] { or }], not '$value'"
                }
            }
        }
    }
}

# TABLES AND OPERATING POINTS
proc kilda::sizer::tables {dir processes} {
    set tables {}
    foreach process $processes {
        foreach device {pmos nmos} {
            set path [file join $dir sg13_hv_$device.$process.tsv]
            dict set tables $process $device [kilda::gmid::load_table $path]
        }
    }
    return $tables
}

# Table VDS points run from 0.3 V to 2.4 V. A bias outside that range is
# read at the nearest end, which is noted in the report.
proc kilda::sizer::clamp_vds {vds} { expr {min(2.4, max(0.3, $vds))} }

# small-signal values of one device at a current, W in um
proc kilda::sizer::op {tables process device l_um vds current w_um} {
    if {$current <= 0} { error "operating point of $device needs a current above zero" }
    set curves [dict get $tables $process $device]
    set row [kilda::gmid::lookup_by $curves $l_um [clamp_vds $vds] id_w [expr {$current / ($w_um * 1e-6)}]]
    set gm [expr {[dict get $row gm_id] * $current}]
    set w [expr {$w_um * 1e-6}]
    return [dict create vgs [dict get $row vgs] gm_id [dict get $row gm_id] gm $gm \
        gds [expr {$gm / [dict get $row gm_gds]}] \
        cgg [expr {[dict get $row cgg_w] * $w}] cgs [expr {[dict get $row cgs_w] * $w}] \
        cgd [expr {[dict get $row cgd_w] * $w}] \
        cgb [expr {([dict get $row cgg_w] - [dict get $row cgs_w] - [dict get $row cgd_w]) * $w}]]
}

# width for a current at a gm/ID
proc kilda::sizer::width {tables process device l_um vds current gm_id} {
    set row [kilda::gmid::lookup [dict get $tables $process $device] $l_um [clamp_vds $vds] $gm_id]
    return [expr {$current / [dict get $row id_w] * 1e6}]
}

# width for a current at a VGS
proc kilda::sizer::width_at_vgs {tables process device l_um vds current vgs} {
    set row [kilda::gmid::lookup_by [dict get $tables $process $device] $l_um [clamp_vds $vds] vgs $vgs]
    return [expr {$current / [dict get $row id_w] * 1e6}]
}

proc kilda::sizer::round_um {value} { expr {round($value * 100.0) / 100.0} }

# PASSIVES
# body only; the heads add about 16 Ohm to a 0.5 um by 20 um unit in ngspice
proc kilda::sizer::rppd_unit {w_um l_um corner_res} {
    variable rppd_sheet
    variable rppd_widening
    set sheet [dict get $rppd_sheet $corner_res]
    return [expr {$sheet * $l_um / ($w_um + $rppd_widening)}]
}

proc kilda::sizer::rppd_body {w_um l_um} {
    variable rppd_head
    variable rppd_area_f
    variable rppd_edge_f
    set length [expr {$l_um + $rppd_head}]
    return [expr {2.0 * ($rppd_area_f * 0.5 * $length * $w_um + $rppd_edge_f * ($length + $w_um))}]
}

proc kilda::sizer::cmim_tile {side_um corner_cap} {
    variable cmim_scale
    variable cmim_area
    variable cmim_edge
    return [expr {[dict get $cmim_scale $corner_cap] * $cmim_area * $side_um * $side_um + $cmim_edge * 4.0 * $side_um}]
}

# SIZING
# Returns the sizes as a dictionary of blocks, each a dictionary of values.
proc kilda::sizer::size {spec choices tables} {
    variable pi
    check_choices $choices
    set target [kilda::spec::targets $spec]
    set vout [dict get $target vout_v]
    set vref [number $choices ref vref]
    if {$vref >= $vout} { error "design choice ref(vref) is $vref V, not below the [format %g $vout] V that the specification's vout row centres on" }
    set beta [expr {$vref / $vout}]
    set largest [dict get $target heavy_a]
    dict set sizes target [dict create vout_v $vout vref_v $vref ibias_a [number $choices ref ibias] \
        light_a [dict get $target light_a] heavy_a $largest step_a [dict get $target step_a] \
        vin_max_v [dict get $target vin_max_v] esr_ohm [number $choices cout esr] esl_h [number $choices cout esl]]
    set corners [kilda::spec::corners $spec]
    set ss [corner_named $corners ss]
    set tt [corner_named $corners tt]

    # pass device, sized at ss
    set finger_w [number $choices pass w_um]
    set pass_l [length $choices pass l_um pmos]
    set vds_ss [expr {[dict get $ss vdd] - $vout}]
    set vgs_ss [expr {[number $choices pass vth_ss] + [number $choices pass overdrive]}]
    set sized_current [expr {[number $choices pass margin] * $largest}]
    set finger_current [expr {[dict get [kilda::gmid::lookup_by [dict get $tables ss pmos] $pass_l $vds_ss vgs $vgs_ss] id_w] * $finger_w * 1e-6}]
    # fingers come in mirrored pairs that share a drain column
    set fingers [expr {2 * int(ceil($sized_current / $finger_current / 2.0))}]
    set pass_w [expr {$fingers * $finger_w}]
    set vds_tt [expr {[dict get $tt vdd] - $vout}]
    set vgs_tt [dict get [kilda::gmid::lookup_by [dict get $tables tt pmos] $pass_l $vds_tt id_w [expr {$largest / ($pass_w * 1e-6)}]] vgs]
    set overdrive_tt [expr {$vgs_tt - [number $choices pass vth_tt]}]
    lassign [choice $choices pass overdrive_tt] low high
    if {$overdrive_tt < $low || $overdrive_tt > $high} {
        error "pass device: overdrive at tt and [format %g $largest] A is [format %.3f $overdrive_tt] V, outside $low to $high V"
    }
    dict set sizes pass [dict create fingers $fingers w_um $finger_w l_um $pass_l \
        finger_current_ss_a $finger_current overdrive_tt_v $overdrive_tt]

    # bias units
    set unit [number $choices bias unit]
    set bias_l [length $choices bias l_um {pmos nmos}]
    set bias_gm_id [number $choices bias gm_id]
    set unit_p [round_um [width $tables tt pmos $bias_l 0.9 $unit $bias_gm_id]]
    set unit_n [round_um [width $tables tt nmos $bias_l [number $choices bias headroom] $unit $bias_gm_id]]
    set reference [expr {int(round([number $choices ref ibias] / $unit))}]
    dict set sizes bias [dict create unit_a $unit l_um $bias_l unit_p_um $unit_p unit_n_um $unit_n reference_units $reference]

    # amplifier
    set tail_floor [whole $choices amp tail_floor]
    if {$tail_floor % 2} { error "design choice amp(tail_floor) must be even, not $tail_floor" }
    set fold [whole $choices amp fold]
    set half [expr {$tail_floor / 2 * $unit}]
    set input_l [length $choices amp input_l_um pmos]
    # whole units of the drawn leaf, a multiple of four a side for the
    # ABBA over BAAB common centroid
    set input_unit_w [number $choices amp input_unit_w_um]
    set input_exact [width $tables tt pmos $input_l 1.0 $half [number $choices amp input_gm_id]]
    set input_units [input_units $input_exact $input_unit_w]
    set input_w [round_um [expr {$input_units * $input_unit_w}]]
    set cascode_l [length $choices amp cascode_l_um {pmos nmos}]
    set cascode_gm_id [number $choices amp cascode_gm_id]
    set ncas_w [round_um [width $tables tt nmos $cascode_l 0.9 [expr {$fold * $unit}] $cascode_gm_id]]
    set pcas_w [round_um [width $tables tt pmos $cascode_l 0.9 [expr {$fold * $unit}] $cascode_gm_id]]

    # cascode bias diodes: VGS of the cascode plus the headroom of the device below
    set headroom [number $choices bias headroom]
    set bias_cascode_l [length $choices bias cascode_l_um {pmos nmos}]
    set ncas_vgs [expr {[dict get [op $tables tt nmos $cascode_l 0.9 [expr {$fold * $unit}] $ncas_w] vgs] + $headroom}]
    set pcas_vgs [expr {[dict get [op $tables tt pmos $cascode_l 0.9 [expr {$fold * $unit}] $pcas_w] vgs] + $headroom}]
    set ncas_diode [round_um [width_at_vgs $tables tt nmos $bias_cascode_l $ncas_vgs $unit $ncas_vgs]]
    set pcas_diode [round_um [width_at_vgs $tables tt pmos $bias_cascode_l $pcas_vgs $unit $pcas_vgs]]
    foreach {name value} [list ncas $ncas_diode pcas $pcas_diode] {
        if {$value < 0.3} { error "bias: the $name diode comes out [format %.3f $value] um wide, below 0.3 um; lengthen bias(cascode_l_um)" }
    }
    dict set sizes amp [dict create tail_units $tail_floor fold_units $fold input_units $input_units input_unit_w_um $input_unit_w \
        input_w_um $input_w input_l_um $input_l \
        sink_units [expr {$tail_floor / 2 + $fold}] cascode_l_um $cascode_l ncas_w_um $ncas_w pcas_w_um $pcas_w \
        mirror_units $fold ncas_diode_w_um $ncas_diode pcas_diode_w_um $pcas_diode bias_cascode_l_um $bias_cascode_l \
        ncas_v $ncas_vgs pcas_v $pcas_vgs]

    # adaptive bias: sense device and the unit of its copies, about 3 uA a unit at 10 mA
    set ratio [whole $choices adapt ratio]
    set tail_copies [count $choices adapt tail]
    if {$tail_copies % 2} { error "design choice adapt(tail) must be even, not $tail_copies" }
    set sense_w [round_um [expr {$pass_w / $ratio}]]
    set sense_units [whole $choices adapt units]
    if {$tail_copies > $sense_units} { error "design choice adapt(tail) must not exceed adapt(units)" }
    dict set sizes adapt [dict create ratio $ratio sense_w_um $sense_w sense_l_um $pass_l units $sense_units tail_units $tail_copies \
        filter_units 1 filter_tiles 1]

    # divider
    set div_w [number $choices divider w_um]
    set div_l [number $choices divider l_um]
    set unit_r [rppd_unit $div_w $div_l typ]
    lassign [divider_units $vout $vref [number $choices divider current] $unit_r [dict get $target vout_min_v] [dict get $target vout_max_v]] top bottom
    dict set sizes divider [dict create top_units $top bottom_units $bottom w_um $div_w l_um $div_l dummies [whole $choices divider dummies] unit_ohm $unit_r]

    # start-up clamp
    dict set sizes clamp [dict create keeper_stack [whole $choices clamp keeper_stack] keeper_w_um [number $choices clamp keeper_w_um] \
        keeper_l_um [length $choices clamp keeper_l_um {pmos nmos}] keeper_bias_stack [whole $choices clamp keeper_bias_stack] \
        switch_l_um [length $choices clamp switch_l_um nmos] cascode_l_um [length $choices clamp cascode_l_um pmos] \
        cascode_bias_stack [whole $choices clamp cascode_bias_stack] cascode_bias_w_um [number $choices clamp cascode_bias_w_um] \
        cascode_bias_l_um [length $choices clamp cascode_bias_l_um pmos] cascode_bypass_tiles [count $choices clamp cascode_bypass_tiles] \
        windup_w_um [number $choices clamp windup_w_um] windup_l_um [length $choices clamp windup_l_um pmos]]
    # wide enough to hold no voltage while the buffer is sized; set after it
    dict set sizes clamp cascode_w_um 1000.0

    # compensation from the mid-band gain and the lag-lead zero at tt, light load
    set light [dict get $target light_a]
    set gm_ea [dict get [op $tables tt pmos $input_l 1.0 [expr {$half + [adaptive_tail $sizes $light $unit] / 2.0}] $input_w] gm]
    set r_z [expr {[number $choices comp amid_beta] / ($beta * $gm_ea)}]
    set rz_units [expr {max(1, int(round($r_z / $unit_r)))}]
    set r_z [expr {$rz_units * $unit_r}]
    set c_c [expr {1.0 / (2.0 * $pi * $r_z * [number $choices comp zero_hz])}]
    set side [number $choices comp cmim_um]
    set tile [cmim_tile $side typ]
    set cc_tiles [expr {max(1, int(round($c_c / $tile)))}]
    # low-pass between the pa diode and the adaptive pull-ups
    set filter_tiles [whole $choices adapt filter_tiles]
    set filter_r [expr {1.0 / (2.0 * $pi * [number $choices adapt filter_hz] * $filter_tiles * $tile)}]
    dict set sizes adapt filter_tiles $filter_tiles
    dict set sizes adapt filter_units [expr {max(1, int(round($filter_r / $unit_r)))}]

    set return [choice $choices comp return]
    if {$return ni {vin vout}} { error "design choice comp(return) must be vin or vout, not '$return'" }
    set body [choice $choices comp rz_body]
    if {$body ni {vin vss}} { error "design choice comp(rz_body) must be vin or vss, not '$body'" }
    dict set sizes comp [dict create rz_units $rz_units cc_tiles $cc_tiles tile_um $side return $return rz_body $body \
        r_z_ohm $r_z c_c_f [expr {$cc_tiles * $tile}] tile_f $tile]

    set ff_node [choice $choices ff node]
    if {$ff_node ni {gate amplifier}} { error "design choice ff(node) must be gate or amplifier, not '$ff_node'" }
    set ff_tiles [expr {max(1, int(round([number $choices ff c] / $tile)))}]
    dict set sizes ff [dict create node $ff_node tiles $ff_tiles c_f [expr {$ff_tiles * $tile}]]

    # gate buffer: width from its gm/ID at the middle load, then the adaptive copy that
    # holds its pole at buffer(ratio) times the unity-gain frequency at every load
    set buffer_l [length $choices buffer l_um pmos]
    set floor [whole $choices buffer floor]
    dict set sizes buffer [dict create l_um $buffer_l w_um 1000.0 floor_units $floor adaptive_units 0]
    set pole_ratio [number $choices buffer ratio]

    # width from the ideal-buffer unity-gain frequency at the middle load
    set loop_loads [lsort -real [kilda::spec::at $spec loop_gain iload]]
    set middle_load [lindex $loop_loads [expr {([llength $loop_loads] - 1) / 2}]]
    set at_middle 0.0
    foreach corner $corners {
        foreach c_out [kilda::spec::at $spec loop_gain cout] {
            set params [network_params $sizes $spec $choices $tables $corner $middle_load $c_out]
            dict set params g_buf 10.0
            set ugf [dict get [kilda::network::figures [network_only $params]] ugf_hz]
            set c_gate [expr {[dict get $params cgs_pass] + [dict get $params cgd_pass]}]
            set at_middle [expr {max($at_middle, $pole_ratio * 2.0 * $pi * $ugf * $c_gate)}]
        }
    }
    set buffer_w [round_um [width $tables tt pmos $buffer_l 2.0 [expr {$at_middle / [number $choices buffer gm_id]}] [number $choices buffer gm_id]]]
    dict set sizes buffer w_um $buffer_w

    # The adaptive copy loads the gate as well as feeding the follower, so
    # the least copy that holds the pole ratio is searched on the network.
    set low 0
    set high 400
    if {[least_buffer_ratio [dict set sizes buffer adaptive_units $high] $spec $choices $tables] < $pole_ratio} {
        error "gate buffer: even $high adaptive units leave the buffer pole under $pole_ratio times the unity-gain frequency"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[least_buffer_ratio [dict set sizes buffer adaptive_units $middle] $spec $choices $tables] >= $pole_ratio} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set adaptive $high
    dict set sizes buffer adaptive_units $adaptive

    # start-up switch under the follower's cascode, sized for twice the
    # heavy-load current at the ncas bias, and the cascode at its gm/ID there
    set largest_buffer [expr {$floor * $unit + double($adaptive) / $sense_units * $largest / $ratio}]
    set switch_w [round_um [width_at_vgs $tables ss nmos [dict get $sizes clamp switch_l_um] 0.3 [expr {2.0 * $largest_buffer}] $ncas_vgs]]
    set cascode_w [round_um [width $tables tt pmos [dict get $sizes clamp cascode_l_um] 1.2 $largest_buffer [number $choices clamp cascode_gm_id]]]
    dict set sizes buffer [dict create l_um $buffer_l w_um $buffer_w floor_units $floor adaptive_units $adaptive]
    dict set sizes clamp switch_w_um $switch_w
    dict set sizes clamp cascode_w_um $cascode_w
    return $sizes
}

# units of the input pair a side: the nearest multiple of four, at least four
proc kilda::sizer::input_units {width unit_w} {
    if {$width <= 0 || $unit_w <= 0} { error "input pair: width $width um and unit $unit_w um must be above zero" }
    return [expr {max(4, 4 * int(round($width / $unit_w / 4.0)))}]
}

# Divider strings of whole units: the bottom string carries the divider
# current at vref, and the top string the ratio that vout asks for. A ratio
# that whole units cannot hold within a tenth of the vout row's half-width is
# searched over longer bottom strings, up to twice the first.
proc kilda::sizer::divider_units {vout vref current unit_r low high} {
    set first [expr {max(1, int(round($vref / ($current * $unit_r))))}]
    set tolerance [expr {($high - $low) / 20.0}]
    for {set bottom $first} {$bottom <= 2 * $first} {incr bottom} {
        set top [expr {int(round($bottom * ($vout - $vref) / $vref))}]
        if {$top < 1} { continue }
        if {abs($vref * ($top + $bottom) / $bottom - $vout) <= $tolerance} { return [list $top $bottom] }
    }
    error "divider: no string of $first to [expr {2 * $first}] bottom units gives [format %g $vout] V from vref [format %g $vref] V within [format %g $tolerance] V (specification row vout)"
}

# Keeper gate bias: a stack of PMOS diodes from vin down to the keeper's
# gate node, and one NMOS diode from there to vout. Returns the leg's
# current and the gate node's voltage, found where the two halves carry the
# same current (the stack split evenly, body effect left out).
proc kilda::sizer::keeper_bias {tables process vdd vout clamp} {
    set w [expr {[dict get $clamp keeper_w_um] * 1e-6}]
    set l [dict get $clamp keeper_l_um]
    set stack [dict get $clamp keeper_bias_stack]
    set low [expr {$vout + 0.01}]
    set high [expr {$vdd - 0.01}]
    for {set step 0} {$step < 50} {incr step} {
        set node [expr {($low + $high) / 2.0}]
        set vsg [expr {($vdd - $node) / $stack}]
        set up [dict get [kilda::gmid::lookup_by [dict get $tables $process pmos] $l [clamp_vds $vsg] vgs $vsg] id_w]
        set down [dict get [kilda::gmid::lookup_by [dict get $tables $process nmos] $l [clamp_vds [expr {$node - $vout}]] vgs [expr {$node - $vout}]] id_w]
        if {$down > $up} { set high $node } else { set low $node }
    }
    return [list [expr {$up * $w}] $node]
}

# Operating-point estimates for the benches' .nodeset, at the coldest
# corner and the light load, where ngspice's op needs them. Voltages below
# vin are written as drops from vin.
proc kilda::sizer::nodes {sizes spec choices tables} {
    set corners [lsort -real -index 1 [lmap corner [kilda::spec::corners $spec] { list $corner [dict get $corner temp] }]]
    set corner [lindex $corners 0 0]
    set process [dict get $corner process]
    set light [dict get $sizes target light_a]
    set c_out [lindex [kilda::spec::at $spec loop_gain cout] 0]
    set params [network_params $sizes $spec $choices $tables $corner $light $c_out]
    set unit [dict get $sizes bias unit_a]
    set l [dict get $sizes bias l_um]
    set unit_p [dict get [op $tables $process pmos $l 0.9 $unit [dict get $sizes bias unit_p_um]] vgs]
    set unit_n [dict get [op $tables $process nmos $l 0.9 $unit [dict get $sizes bias unit_n_um]] vgs]
    set cascode_l [dict get $sizes amp bias_cascode_l_um]
    set ncas [dict get [op $tables $process nmos $cascode_l 0.9 $unit [dict get $sizes amp ncas_diode_w_um]] vgs]
    set pcas [dict get [op $tables $process pmos $cascode_l 0.9 $unit [dict get $sizes amp pcas_diode_w_um]] vgs]
    set fold [expr {[dict get $sizes amp fold_units] * $unit}]
    set ncas_device [dict get [op $tables $process nmos [dict get $sizes amp cascode_l_um] 0.9 $fold [dict get $sizes amp ncas_w_um]] vgs]
    set pcas_device [dict get [op $tables $process pmos [dict get $sizes amp cascode_l_um] 0.9 $fold [dict get $sizes amp pcas_w_um]] vgs]
    set units [dict get $sizes adapt units]
    set sense [expr {max(1e-9, $light / [dict get $sizes adapt ratio])}]
    set sense_n [dict get [op $tables $process nmos $l 0.9 $sense [expr {$units * [dict get $sizes bias unit_n_um]}]] vgs]
    set sense_p [dict get [op $tables $process pmos $l 0.9 $sense [expr {$units * [dict get $sizes bias unit_p_um]}]] vgs]
    return [dict create corner [dict get $corner name] vout_v [dict get $sizes target vout_v] fb_v [dict get $sizes target vref_v] \
        gate_drop_v [dict get $params pass_vgs] amp_out_drop_v [expr {[dict get $params pass_vgs] + [dict get $params follower_vgs]}] \
        tail_v [expr {[dict get $sizes target vref_v] + [dict get $params input_vgs]}] fold_v [expr {$ncas - $ncas_device}] \
        mirror_in_drop_v $unit_p top_drop_v [expr {$pcas - $pcas_device}] nb_v $unit_n ncas_v $ncas pcas_drop_v $pcas \
        ns_v $sense_n pa_drop_v $sense_p ibias_drop_v $unit_p]
}

proc kilda::sizer::least_buffer_ratio {sizes spec choices tables} {
    set least {}
    foreach corner [kilda::spec::corners $spec] {
        foreach load [kilda::spec::at $spec loop_gain iload] {
            foreach c_out [kilda::spec::at $spec loop_gain cout] {
                set ratio [dict get [lindex [predict $sizes $spec $choices $tables $corner $load $c_out] 0] buffer_ratio]
                if {$least eq "" || $ratio < $least} { set least $ratio }
            }
        }
    }
    return $least
}

proc kilda::sizer::corner_named {corners process} {
    foreach corner $corners {
        if {[dict get $corner process] eq $process} { return $corner }
    }
    error "specification has no corner with process $process"
}

proc kilda::sizer::adaptive_tail {sizes load unit} {
    set a [dict get $sizes adapt]
    return [expr {double([dict get $a tail_units]) / [dict get $a units] * $load / [dict get $a ratio]}]
}

# CURRENTS
# Branch currents at one corner and load. Mirror ratios are taken as exact,
# so only the divider and the keeper move with the corner.
proc kilda::sizer::branches {sizes choices tables corner load} {
    set unit [dict get $sizes bias unit_a]
    set ratio [dict get $sizes adapt ratio]
    set sense [expr {$load / $ratio}]
    set vout [dict get $sizes target vout_v]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set unit_r [rppd_unit [dict get $sizes divider w_um] [dict get $sizes divider l_um] $res]
    set divider [expr {$vout / (([dict get $sizes divider top_units] + [dict get $sizes divider bottom_units]) * $unit_r)}]
    set clamp [dict get $sizes clamp]
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    lassign [keeper_bias $tables $process $vdd $vout $clamp] keeper_bias keeper_gate
    set keeper_row [kilda::gmid::lookup_by [dict get $tables $process pmos] [dict get $clamp keeper_l_um] 1.2 vgs [expr {$vdd - $keeper_gate}]]
    set keeper [expr {[dict get $keeper_row id_w] * [dict get $clamp keeper_w_um] * 1e-6 / [dict get $clamp keeper_stack]}]
    return [dict create \
        reference [expr {[dict get $sizes bias reference_units] * $unit}] \
        bias_branches [expr {3 * $unit}] \
        amplifier [expr {([dict get $sizes amp tail_units] + 2 * [dict get $sizes amp fold_units]) * $unit}] \
        amplifier_adaptive [expr {double([dict get $sizes adapt tail_units]) / [dict get $sizes adapt units] * $sense}] \
        buffer_floor [expr {[dict get $sizes buffer floor_units] * $unit}] \
        buffer_adaptive [expr {double([dict get $sizes buffer adaptive_units]) / [dict get $sizes adapt units] * $sense}] \
        keeper $keeper \
        keeper_bias $keeper_bias \
        cascode_bias $unit \
        sense [expr {2.0 * $sense}] \
        divider $divider]
}

proc kilda::sizer::total {branches} {
    set sum 0.0
    foreach {name value} $branches { set sum [expr {$sum + $value}] }
    return $sum
}

# SUPPLY CURRENT
# ID/W at a VGS and a VDS. Past the table's first or last VDS it is carried
# on, in log as the tables blend, from the two nearest points: the copies of
# the bias network sit at up to 3 V, and the ns and fold nodes just under the
# table's 0.3 V.
proc kilda::sizer::id_w_at {tables process device l_um vgs vds} {
    if {![string is double -strict $vds]} { error "sizer: VDS '$vds' is not a number" }
    set curves [dict get $tables $process $device]
    set drains [lsort -real -unique [lmap key [dict keys $curves] { lindex $key 1 }]]
    set first [lindex $drains 0]
    set last [lindex $drains end]
    if {$vds >= $first && $vds <= $last} {
        return [dict get [kilda::gmid::lookup_by $curves $l_um $vds vgs $vgs] id_w]
    }
    lassign [expr {$vds < $first ? [lrange $drains 0 1] : [lrange $drains end-1 end]}] low high
    set at_low [dict get [kilda::gmid::lookup_by $curves $l_um $low vgs $vgs] id_w]
    set at_high [dict get [kilda::gmid::lookup_by $curves $l_um $high vgs $vgs] id_w]
    return [expr {exp(log($at_low) + ($vds - $low) / ($high - $low) * (log($at_high) - log($at_low)))}]
}

# VGS of a diode-connected device, whose VDS is its VGS
proc kilda::sizer::diode_vgs {tables process device l_um current w_um} {
    set curves [dict get $tables $process $device]
    set density [expr {$current / ($w_um * 1e-6)}]
    set vgs 0.9
    foreach step {1 2 3} {
        set vgs [dict get [kilda::gmid::lookup_by $curves $l_um [clamp_vds $vgs] id_w $density] vgs]
    }
    return $vgs
}

# current of a copy over that of the device it copies, at the same VGS and
# the two drain voltages
proc kilda::sizer::mirror {tables process device l_um vgs vds_from vds_to} {
    expr {[id_w_at $tables $process $device $l_um $vgs $vds_to] / [id_w_at $tables $process $device $l_um $vgs $vds_from]}
}

# Current from vin less the load, branch by branch, at one corner and load.
# Unlike the branch model above, every copy is taken at its own drain
# voltage: the pa sink at about 2.9 V copies the ns diode at 0.6 V, for
# instance, and carries about a fifth more. The loop network still reads the
# branch model. The keeper bias leg is left out, since its current returns
# through vout into the load.
proc kilda::sizer::supply {sizes choices tables corner load} {
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set vout [dict get $sizes target vout_v]
    set unit [dict get $sizes bias unit_a]
    set bias_l [dict get $sizes bias l_um]
    set unit_p [dict get $sizes bias unit_p_um]
    set unit_n [dict get $sizes bias unit_n_um]
    set units [dict get $sizes adapt units]
    set branch [branches $sizes $choices $tables $corner $load]
    set divider [dict get $branch divider]

    # ibias diode and its PMOS copies: the nb and ncas sources, the pull-up
    set reference [dict get $sizes target ibias_a]
    set reference_units [dict get $sizes bias reference_units]
    set vgs_ref [diode_vgs $tables $process pmos $bias_l $reference [expr {$reference_units * $unit_p}]]
    set per_unit [expr {$reference / $reference_units}]

    # nb diode and its NMOS copies; 0.75 V is only the first guess of its VGS
    set nb_current [expr {$per_unit * [mirror $tables $process pmos $bias_l $vgs_ref $vgs_ref [expr {$vdd - 0.75}]]}]
    set vgs_nb [diode_vgs $tables $process nmos $bias_l $nb_current $unit_n]
    set nb_current [expr {$per_unit * [mirror $tables $process pmos $bias_l $vgs_ref $vgs_ref [expr {$vdd - $vgs_nb}]]}]

    # cascode bias diodes
    set cascode_l [dict get $sizes amp bias_cascode_l_um]
    set vgs_ncas [diode_vgs $tables $process nmos $cascode_l $per_unit [dict get $sizes amp ncas_diode_w_um]]
    set ncas_current [expr {$per_unit * [mirror $tables $process pmos $bias_l $vgs_ref $vgs_ref [expr {$vdd - $vgs_ncas}]]}]
    set vgs_pcas [diode_vgs $tables $process pmos $cascode_l $nb_current [dict get $sizes amp pcas_diode_w_um]]
    set pcas_current [expr {$nb_current * [mirror $tables $process nmos $bias_l $vgs_nb $vgs_nb [expr {$vdd - $vgs_pcas}]]}]

    # follower cascode bias: the diode stack from vin into its sink
    set stack [dict get $sizes clamp cascode_bias_stack]
    set vgs_stack [diode_vgs $tables $process pmos [dict get $sizes clamp cascode_bias_l_um] $nb_current [dict get $sizes clamp cascode_bias_w_um]]
    set cascode_bias [expr {$nb_current * [mirror $tables $process nmos $bias_l $vgs_nb $vgs_nb [expr {$vdd - $stack * $vgs_stack}]]}]

    # pass gate, and the sense copy at the ns diode
    set pass_w [expr {[dict get $sizes pass fingers] * [dict get $sizes pass w_um]}]
    set pass_l [dict get $sizes pass l_um]
    set pass_current [expr {$load + $divider}]
    set pass [op $tables $process pmos $pass_l [expr {$vdd - $vout}] $pass_current $pass_w]
    set pass_vgs [dict get $pass vgs]
    set sense_w [dict get $sizes adapt sense_w_um]
    set sense [expr {$pass_current * $sense_w / $pass_w}]
    set vgs_ns [diode_vgs $tables $process nmos $bias_l $sense [expr {$units * $unit_n}]]
    set sense [expr {$sense * [mirror $tables $process pmos $pass_l $pass_vgs [expr {$vdd - $vout}] [expr {$vdd - $vgs_ns}]]}]
    set vgs_ns [diode_vgs $tables $process nmos $bias_l $sense [expr {$units * $unit_n}]]

    # pa sink into the pa diode, and the adaptive pull-up on the pass gate;
    # 0.7 V is the first guess of the pa diode's VGS
    set pa [expr {$sense * [mirror $tables $process nmos $bias_l $vgs_ns $vgs_ns [expr {$vdd - 0.7}]]}]
    set vgs_pa [diode_vgs $tables $process pmos $bias_l $pa [expr {$units * $unit_p}]]
    set pa [expr {$sense * [mirror $tables $process nmos $bias_l $vgs_ns $vgs_ns [expr {$vdd - $vgs_pa}]]}]
    set vgs_pa [diode_vgs $tables $process pmos $bias_l $pa [expr {$units * $unit_p}]]
    set adaptive_units [dict get $sizes buffer adaptive_units]
    set buffer_adaptive [expr {double($adaptive_units) / $units * $pa * [mirror $tables $process pmos $bias_l $vgs_pa $vgs_pa $pass_vgs]}]
    set buffer_floor [expr {[dict get $sizes buffer floor_units] * $per_unit * [mirror $tables $process pmos $bias_l $vgs_ref $vgs_ref $pass_vgs]}]

    # The amplifier draws from vin what its sinks take to vss: the tail
    # splits into the fold nodes, and the mirror tops carry the rest of each
    # sink. The fold nodes sit a cascode VGS under ncas.
    set fold [expr {[dict get $sizes amp fold_units] * $unit}]
    set fold_v [expr {$vgs_ncas - [dict get [op $tables $process nmos [dict get $sizes amp cascode_l_um] 0.9 $fold [dict get $sizes amp ncas_w_um]] vgs]}]
    set sinks [expr {2.0 * [dict get $sizes amp sink_units] * $nb_current * [mirror $tables $process nmos $bias_l $vgs_nb $vgs_nb $fold_v]}]
    set tail_copies [dict get $sizes adapt tail_units]
    set adaptive_sinks [expr {double($tail_copies) / $units * $sense * [mirror $tables $process nmos $bias_l $vgs_ns $vgs_ns $fold_v]}]

    return [dict create \
        reference $reference \
        bias_branches [expr {$nb_current + $ncas_current + $pcas_current}] \
        amplifier $sinks \
        amplifier_adaptive $adaptive_sinks \
        buffer_floor $buffer_floor \
        buffer_adaptive $buffer_adaptive \
        keeper [dict get $branch keeper] \
        cascode_bias $cascode_bias \
        sense [expr {$sense + $pa}] \
        divider $divider]
}

# NETWORK PARAMETERS AT ONE POINT
proc kilda::sizer::network_params {sizes spec choices tables corner load c_out} {
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set vout [dict get $sizes target vout_v]
    set unit [dict get $sizes bias unit_a]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set currents [branches $sizes $choices $tables $corner $load]
    set unit_r [rppd_unit [dict get $sizes divider w_um] [dict get $sizes divider l_um] $res]
    set unit_body [rppd_body [dict get $sizes divider w_um] [dict get $sizes divider l_um]]
    set tile [cmim_tile [dict get $sizes comp tile_um] $cap]

    # pass device and sense device, the gate's body capacitance on vin with cgs
    set pass_w [expr {[dict get $sizes pass fingers] * [dict get $sizes pass w_um]}]
    set pass_l [dict get $sizes pass l_um]
    set pass [op $tables $process pmos $pass_l [expr {$vdd - $vout}] [expr {$load + [dict get $currents divider]}] $pass_w]
    set sense_current [expr {max(1e-9, $load / [dict get $sizes adapt ratio])}]
    set sense [op $tables $process pmos $pass_l [expr {$vdd - 0.7}] $sense_current [dict get $sizes adapt sense_w_um]]
    set gate_v [expr {$vdd - [dict get $pass vgs]}]

    # follower over its cascode, whose gate sits a stack of diodes below vin
    set buffer_current [expr {[dict get $currents buffer_floor] + [dict get $currents buffer_adaptive] + [dict get $currents keeper]}]
    set stack [dict get $sizes clamp cascode_bias_stack]
    set diode [kilda::gmid::lookup_by [dict get $tables $process pmos] [dict get $sizes clamp cascode_bias_l_um] 1.2 id_w \
        [expr {[dict get $currents cascode_bias] / ([dict get $sizes clamp cascode_bias_w_um] * 1e-6)}]]
    set cascode_gate [expr {$vdd - $stack * [dict get $diode vgs]}]
    set cascode [op $tables $process pmos [dict get $sizes clamp cascode_l_um] [expr {$cascode_gate + 0.3}] $buffer_current [dict get $sizes clamp cascode_w_um]]
    set drain_v [expr {$cascode_gate + [dict get $cascode vgs]}]
    set follower [op $tables $process pmos [dict get $sizes buffer l_um] [expr {$gate_v - $drain_v}] $buffer_current [dict get $sizes buffer w_um]]
    set pull_up [op $tables $process pmos [dict get $sizes bias l_um] [dict get $pass vgs] $unit [dict get $sizes bias unit_p_um]]
    # The adaptive pull-up follows the sense device, whose gate is the pass
    # gate, so it loads the gate like a conductance to vin.
    set g_adapt [expr {double([dict get $sizes buffer adaptive_units]) / [dict get $sizes adapt units] * [dict get $sense gm]}]
    # vin also moves the VDS of the sense device (its drain on the ns diode)
    # and of the pa sink (its drain on the pa diode under vin), so their
    # output conductances copy vin into the pull-up current on their own.
    set pa_sink [op $tables $process nmos [dict get $sizes bias l_um] [expr {$vdd - 0.6}] $sense_current \
        [expr {[dict get $sizes adapt units] * [dict get $sizes bias unit_n_um]}]]
    set g_adapt_ds [expr {double([dict get $sizes buffer adaptive_units]) / [dict get $sizes adapt units] \
        * ([dict get $sense gds] + [dict get $pa_sink gds])}]
    set g_bias [expr {[dict get $pull_up gds] * $buffer_current / $unit}]
    # its filter carries the pull-up's gate and half the filter string's body
    set adaptive_units [dict get $sizes buffer adaptive_units]
    set c_filter [expr {[dict get $sizes adapt filter_tiles] * $tile + [dict get $sizes adapt filter_units] * $unit_body / 2.0}]
    if {$adaptive_units > 0} {
        set pull_up_adaptive [op $tables $process pmos [dict get $sizes bias l_um] [dict get $pass vgs] \
            [expr {max(1e-9, [dict get $currents buffer_adaptive])}] [expr {$adaptive_units * [dict get $sizes bias unit_p_um]}]]
        set c_filter [expr {$c_filter + [dict get $pull_up_adaptive cgg]}]
    }
    set tau_adapt [expr {[dict get $sizes adapt filter_units] * $unit_r * $c_filter}]

    # amplifier
    set half [expr {([dict get $sizes amp tail_units] * $unit + [dict get $currents amplifier_adaptive]) / 2.0}]
    set fold [expr {[dict get $sizes amp fold_units] * $unit}]
    set input [op $tables $process pmos [dict get $sizes amp input_l_um] 1.0 $half [dict get $sizes amp input_w_um]]
    set sink_unit [op $tables $process nmos [dict get $sizes bias l_um] 0.3 $unit [dict get $sizes bias unit_n_um]]
    set sink_gds [expr {[dict get $sink_unit gds] * ($half + $fold) / $unit}]
    set ncas [op $tables $process nmos [dict get $sizes amp cascode_l_um] 0.9 $fold [dict get $sizes amp ncas_w_um]]
    set pcas [op $tables $process pmos [dict get $sizes amp cascode_l_um] 0.9 $fold [dict get $sizes amp pcas_w_um]]
    set top [op $tables $process pmos [dict get $sizes bias l_um] 0.3 $unit [dict get $sizes bias unit_p_um]]
    set top_gds [expr {[dict get $top gds] * [dict get $sizes amp mirror_units]}]
    set r_up [expr {[dict get $pcas gm] / [dict get $pcas gds] / $top_gds}]
    set r_down [expr {[dict get $ncas gm] / [dict get $ncas gds] / ($sink_gds + [dict get $input gds])}]

    # Capacitance on the amplifier output, by the node its far side sits
    # on: the p-cascode's gate, the follower's drain and the wind-up diode
    # (off, its gate on this node) follow vin, while the n-cascode's gate and
    # the routing over the substrate sit on vss. The follower's gate-source
    # and gate-body capacitance goes to the pass gate.
    set c_ff [expr {[dict get $sizes ff tiles] * $tile}]
    set windup [kilda::gmid::lookup_by [dict get $tables $process pmos] [dict get $sizes clamp windup_l_um] 0.3 vgs 0.0]
    set c_windup [expr {[dict get $windup cgg_w] * [dict get $sizes clamp windup_w_um] * 1e-6}]
    set c_a [expr {[dict get $pcas cgd] + [dict get $follower cgd] + $c_windup}]
    if {[dict get $sizes ff node] eq "amplifier"} { set c_a [expr {$c_a + $c_ff}] }
    set c_a_vss [expr {[dict get $ncas cgd] + [number $choices amp wiring]}]
    set c_buf_in [expr {[dict get $follower cgs] + [dict get $follower cgb]}]
    set c_rz_body [expr {[dict get $sizes comp rz_units] * $unit_body}]
    set follower_gain [expr {[dict get $follower gm] / ([dict get $follower gm] + [dict get $follower gds] + $g_bias)}]
    set c_a_total [expr {$c_a + $c_a_vss + $c_rz_body / 4.0 + (1.0 - $follower_gain) * $c_buf_in}]

    # input gate on the divider tap: its source and body (the tail) move
    # with half the tap's swing
    set c_fb [expr {[dict get $input cgd] + ([dict get $input cgs] + [dict get $input cgb]) / 2.0}]

    set params [dict create \
        gm_pass [dict get $pass gm] gds_pass [dict get $pass gds] \
        cgs_pass [expr {[dict get $pass cgs] + [dict get $pass cgb] + [dict get $sense cgg]}] cgd_pass [dict get $pass cgd] \
        g_buf [dict get $follower gm] g_buf_ds [dict get $follower gds] buffer_drain vin g_bias $g_bias \
        g_adapt $g_adapt g_adapt_ds $g_adapt_ds tau_adapt $tau_adapt c_buf_in $c_buf_in \
        gm_ea [dict get $input gm] r_ea $r_up g_a_vss [expr {1.0 / $r_down}] c_a $c_a c_a_vss $c_a_vss \
        r_z [expr {[dict get $sizes comp rz_units] * $unit_r}] c_rz_body $c_rz_body rz_body_return [dict get $sizes comp rz_body] \
        c_c [expr {[dict get $sizes comp cc_tiles] * $tile}] lag_return [dict get $sizes comp return] \
        c_ff $c_ff ff_node [dict get $sizes ff node] \
        r_top [expr {[dict get $sizes divider top_units] * $unit_r}] r_bottom [expr {[dict get $sizes divider bottom_units] * $unit_r}] c_fb $c_fb \
        c_out $c_out r_esr [dict get $sizes target esr_ohm] l_esl [dict get $sizes target esl_h] \
        r_load [expr {$load > 0 ? $vout / $load : 1e12}] \
        gate_v $gate_v pass_vgs [dict get $pass vgs] tail [expr {2.0 * $half}] c_a_total $c_a_total \
        follower_vds [expr {$gate_v - $drain_v}] drain_v $drain_v follower_vgs [dict get $follower vgs] input_vgs [dict get $input vgs] \
        cgb_pass [dict get $pass cgb] c_pull_up_adaptive [expr {$adaptive_units > 0 ? [dict get $pull_up_adaptive cgg] : 0.0}]]
    # a study's change to the network, never written to the sizes file
    if {[dict exists $sizes study]} {
        set params [dict merge $params [dict get $sizes study]]
    }
    return $params
}

# only the names the network reads
proc kilda::sizer::network_only {params} {
    set result {}
    foreach name [concat $kilda::network::names $kilda::network::optional] {
        dict set result $name [dict get $params $name]
    }
    return $result
}

# PREDICTIONS AT ONE POINT
proc kilda::sizer::predict {sizes spec choices tables corner load c_out} {
    variable pi
    set params [network_params $sizes $spec $choices $tables $corner $load $c_out]
    set figures [kilda::network::figures [network_only $params]]
    set ugf [dict get $figures ugf_hz]
    set c_gate [expr {[dict get $params cgs_pass] + [dict get $params cgd_pass]}]
    dict set figures buffer_ratio [expr {([dict get $params g_buf] + [dict get $params g_bias]) / (2.0 * $pi * $c_gate) / $ugf}]
    dict set figures rz_ratio [expr {1.0 / (2.0 * $pi * [dict get $params r_z] * [dict get $params c_a_total]) / $ugf}]
    dict set figures follower_vds [dict get $params follower_vds]
    dict set figures output_pole_hz [expr {[dict get $params gm_pass] / (2.0 * $pi * $c_out)}]
    dict set figures tail_ua [expr {[dict get $params tail] * 1e6}]
    dict set figures g_buf_ms [expr {[dict get $params g_buf] * 1e3}]
    dict set figures gm_pass_ms [expr {[dict get $params gm_pass] * 1e3}]
    dict set figures share [expr {(1.0 - [dict get $figures k10k]) + [dict get $params gds_pass] / [dict get $params gm_pass]}]
    return [list $figures $params]
}

# Undershoot for the light-to-heavy load step from the loop delay at the light load and the
# slew of the amplifier output over the gate's swing.
proc kilda::sizer::undershoot {sizes spec choices tables corner c_out light heavy} {
    lassign [predict $sizes $spec $choices $tables $corner $light $c_out] figures params
    set high [network_params $sizes $spec $choices $tables $corner $heavy $c_out]
    set swing [expr {[dict get $high pass_vgs] - [dict get $params pass_vgs]}]
    return [kilda::equations::undershoot step [expr {$heavy - $light}] c_out $c_out \
        ugf_hz [dict get $figures ugf_hz] c_gate [dict get $params c_a_total] gate_swing $swing \
        i_slew [dict get $params tail]]
}

# EVALUATION OVER CORNERS, LOADS AND OUTPUT CAPACITORS
# One record per point: corner, load, c_out and the figures. Loads without a
# loop row (0 mA) carry the quiescent current only.
proc kilda::sizer::evaluate {sizes spec choices tables} {
    set loop_loads [kilda::spec::at $spec loop_gain iload]
    set loads [lsort -real -unique [concat $loop_loads [kilda::spec::at $spec quiescent iload]]]
    set couts [kilda::spec::at $spec loop_gain cout]
    set light [dict get $sizes target light_a]
    set heavy [dict get $sizes target heavy_a]
    set records {}
    foreach corner [kilda::spec::corners $spec] {
        foreach load $loads {
            set branches [supply $sizes $choices $tables $corner $load]
            set base [dict create corner [dict get $corner name] load $load iq [total $branches] branches $branches]
            if {$load ni $loop_loads} {
                lappend records [dict merge $base {c_out {}}]
                continue
            }
            foreach c_out $couts {
                lassign [predict $sizes $spec $choices $tables $corner $load $c_out] figures
                set record [dict merge $base [dict create c_out $c_out] $figures]
                if {$load == $light} {
                    dict set record undershoot_mv [expr {1e3 * [undershoot $sizes $spec $choices $tables $corner $c_out $light $heavy]}]
                }
                lappend records $record
            }
        }
    }
    return $records
}

# the design with one change, for the planted faults and the return study
proc kilda::sizer::variant {sizes name} {
    switch -- $name {
        design { }
        cc_quarter { dict set sizes comp cc_tiles [expr {max(1, int(round([dict get $sizes comp cc_tiles] / 4.0)))}] }
        cff_floor {
            dict set sizes ff tiles 0
            dict set sizes buffer floor_units [expr {[dict get $sizes buffer floor_units] / 2}]
        }
        return_vin { dict set sizes comp return vin }
        return_vout { dict set sizes comp return vout }
        body_vin { dict set sizes comp rz_body vin }
        body_vss { dict set sizes comp rz_body vss }
        drain_vss { dict set sizes study buffer_drain vss }
        default {
            if {![regexp {^ff_(gate|amplifier)_([0-9]+)$} $name -> node tiles]} { error "no variant $name" }
            dict set sizes ff node $node
            dict set sizes ff tiles $tiles
        }
    }
    return $sizes
}

# JUDGEMENT
proc kilda::sizer::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# The rows the sizer holds the prediction to, with the figure each one reads.
proc kilda::sizer::enforced {} {
    return {
        loop_gain gain_db min
        phase_margin pm_deg min
        psrr_10k psrr10k_db min
        psrr_1m psrr1m_db min
    }
}

# predicted and printed, but decided by the loadstep bench
proc kilda::sizer::printed {} {
    return {undershoot undershoot_mv max}
}

proc kilda::sizer::point_name {record} {
    set text "[dict get $record corner] [format %g [expr {[dict get $record load] * 1e3}]] mA"
    if {[dict get $record c_out] ne ""} { append text " [format %g [expr {[dict get $record c_out] * 1e6}]] uF" }
    return $text
}

# Returns a list of errors, empty when every row and rule is met.
proc kilda::sizer::judge {records spec} {
    variable least_ratio
    variable least_follower_vds
    set errors {}
    set quiescent_loads [kilda::spec::at $spec quiescent iload]
    set quiescent_max [kilda::spec::limit $spec quiescent max]
    foreach record $records {
        if {![dict exists $record corner]} { error "sizer: a record has no corner" }
        foreach key {load iq} {
            if {![dict exists $record $key] || ![finite [dict get $record $key]]} {
                error "sizer: a record has no usable $key"
            }
        }
        set where [point_name $record]
        foreach load $quiescent_loads {
            set iq_ua [expr {round([dict get $record iq] * 1e12) / 1e6}]
            if {abs([dict get $record load] - $load) < 1e-12 && $iq_ua > $quiescent_max} {
                lappend errors "quiescent: [format %.1f $iq_ua] uA at $where, above [format %g $quiescent_max] uA ([branch_text [dict get $record branches]])"
            }
        }
        if {[dict get $record c_out] eq ""} { continue }
        set vds [dict get $record follower_vds]
        if {![finite $vds]} { error "sizer: follower_vds at $where is '$vds'" }
        if {$vds < $least_follower_vds} {
            lappend errors "gate buffer: [format %.2f $vds] V across the follower above its cascode at $where, below $least_follower_vds V"
        }
        foreach {key block} {buffer_ratio "gate buffer" rz_ratio "compensation R_z C_a"} {
            set ratio [dict get $record $key]
            if {![finite $ratio]} { error "sizer: $key at $where is '$ratio'" }
            if {$ratio < $least_ratio} {
                lappend errors "$block: pole at [format %.2f $ratio] times the unity-gain frequency at $where, below $least_ratio"
            }
        }
        foreach {row figure side} [enforced] {
            if {![dict exists $record $figure]} { continue }
            set value [dict get $record $figure]
            if {![finite $value]} { error "sizer: $figure at $where is '$value'" }
            set limit [kilda::spec::limit $spec $row $side]
            if {($side eq "min" && $value < $limit) || ($side eq "max" && $value > $limit)} {
                lappend errors "$row: predicted [format %.2f $value] at $where, limit $side $limit"
            }
        }
    }
    return $errors
}

proc kilda::sizer::branch_text {branches} {
    set parts {}
    foreach {name value} $branches { lappend parts "$name [format %.1f [expr {$value * 1e6}]]" }
    return [join $parts ", "]
}

# worst value of a figure over the records that carry it, with its point
proc kilda::sizer::worst {records figure side} {
    set best {}
    foreach record $records {
        if {![dict exists $record $figure]} { continue }
        set value [dict get $record $figure]
        if {![finite $value]} { error "sizer: $figure at [point_name $record] is '$value'" }
        if {$best eq "" || ($side eq "min" && $value < [lindex $best 0]) || ($side eq "max" && $value > [lindex $best 0])} {
            set best [list $value [point_name $record]]
        }
    }
    if {$best eq ""} { error "sizer: no record carries $figure" }
    return $best
}

# REPORT
proc kilda::sizer::legend {} {
    return {
"Columns"
"  mA, uF      load current and output capacitor of the point"
"  gain_dB     loop gain at 1 Hz"
"  ugf_kHz     loop unity-gain frequency"
"  pm_deg      phase margin"
"  psrr10k     supply rejection at 10 kHz, dB"
"  psrr1m      supply rejection at 1 MHz, dB"
"  k10k, k1m   pass gate ripple over vin ripple with the loop broken, at 10 kHz and 1 MHz (1 when the gate follows vin)"
"  buffer      gate buffer pole over the unity-gain frequency"
"  rz_ca       pole of R_z with the amplifier output capacitance over the unity-gain frequency"
"  under_mV    undershoot for the load step, on the light-load rows"
"  iq_uA       vin current less the load current, summed over the branches"
    }
}

# One line a device of the netlist the sizes give, with its current at tt at
# the light and the heavy load. Stacks, strings and arrays are one line with
# their count.
proc kilda::sizer::design_lines {sizes choices tables spec} {
    set text [kilda::netlist::ldo $sizes sizes]
    set tt [corner_named [kilda::spec::corners $spec] tt]
    set light [device_currents $sizes $choices $tables $tt [dict get $sizes target light_a]]
    set heavy [device_currents $sizes $choices $tables $tt [dict get $sizes target heavy_a]]
    set groups {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s} $line -> name]} { continue }
        set fields [lrange $line 1 end]
        set model [lsearch -inline -regexp $fields {^(sg13_hv_pmos|sg13_hv_nmos|rppd|cap_cmim|ldo_pass)$}]
        if {$model eq ""} { error "sizer: no device model on netlist line '$line'" }
        set w {}
        set l {}
        set fingers 1
        foreach field $fields {
            regexp {^w=(\S+)u$} $field -> w
            regexp {^l=(\S+)u$} $field -> l
            regexp {^ng=(\d+)$} $field -> fingers
        }
        set group $name
        if {$model in {rppd cap_cmim} || [regexp {^(keeper|keeper_bias|cascode_bias)\d+$} $name]} { regsub {\d+$} $name {} group }
        if {$model eq "ldo_pass"} {
            set w [expr {[dict get $sizes pass fingers] * [dict get $sizes pass w_um]}]
            set l [dict get $sizes pass l_um]
            set fingers [dict get $sizes pass fingers]
        }
        if {[dict exists $groups $group]} {
            dict set groups $group count [expr {[dict get $groups $group count] + 1}]
            continue
        }
        if {![dict exists $light $group]} { error "sizer: no current for device $group" }
        dict set groups $group [dict create model $model w $w l $l fingers $fingers count 1]
    }
    set lines [list [format "  %-18s %-13s %9s %6s %7s %6s %10s %10s" device type W_um L_um fingers count I_light_uA I_heavy_uA]]
    dict for {group device} $groups {
        set currents {}
        foreach table [list $light $heavy] {
            set current [dict get $table $group]
            lappend currents [expr {$current eq "-" ? "-" : [format %.2f [expr {$current * 1e6}]]}]
        }
        lappend lines [format "  %-18s %-13s %9s %6s %7s %6s %10s %10s" $group [dict get $device model] \
            [dict get $device w] [dict get $device l] [dict get $device fingers] [dict get $device count] {*}$currents]
    }
    return $lines
}

# current of each device group at one corner and load, from the branch model;
# "-" for capacitors, 0 for devices that are off in regulation
proc kilda::sizer::device_currents {sizes choices tables corner load} {
    set branch [branches $sizes $choices $tables $corner $load]
    set unit [dict get $sizes bias unit_a]
    set sense [expr {$load / [dict get $sizes adapt ratio]}]
    set half [expr {([dict get $sizes amp tail_units] * $unit + [dict get $branch amplifier_adaptive]) / 2.0}]
    set fold [expr {[dict get $sizes amp fold_units] * $unit}]
    set follower [expr {[dict get $branch buffer_floor] + [dict get $branch buffer_adaptive] + [dict get $branch keeper]}]
    set currents [dict create \
        pass [expr {$load + [dict get $branch divider] - [dict get $branch keeper_bias]}] \
        sense $sense sense_diode $sense pa_sink $sense pa_diode $sense rfilter 0 cfilter - \
        reference [dict get $branch reference] \
        tail [expr {2.0 * $half}] tail_adaptive [dict get $branch amplifier_adaptive] \
        input_fb $half input_ref $half sink_fb [expr {$half + $fold}] sink_ref [expr {$half + $fold}] \
        sink_adaptive_fb 0 sink_adaptive_ref 0 \
        follower $follower follower_cascode $follower clamp_switch 0 cascode_sink $unit cascode_bias $unit \
        cascode_bypass - windup 0 pull_up [dict get $branch buffer_floor] pull_up_adaptive [dict get $branch buffer_adaptive] \
        keeper [dict get $branch keeper] keeper_bias [dict get $branch keeper_bias] keeper_diode [dict get $branch keeper_bias] \
        rz 0 rz_dummy 0 rfilter_dummy 0 cc - cff - rtop [dict get $branch divider] rbottom [dict get $branch divider] rdummy 0]
    foreach name {nb_source nb_diode ncas_source ncas_diode pcas_sink pcas_diode} { dict set currents $name $unit }
    foreach name {ncas_fb ncas_ref pcas_fb pcas_ref mirror_fb mirror_ref} { dict set currents $name $fold }
    return $currents
}

proc kilda::sizer::table {records} {
    set lines {}
    lappend lines [format "%-8s %6s %6s %7s %8s %6s %7s %7s %6s %6s %6s %6s %8s %7s" \
        corner mA uF gain_dB ugf_kHz pm_deg psrr10k psrr1m k10k k1m buffer rz_ca under_mV iq_uA]
    foreach record $records {
        set load [format %g [expr {[dict get $record load] * 1e3}]]
        set iq [format %.1f [expr {[dict get $record iq] * 1e6}]]
        if {[dict get $record c_out] eq ""} {
            lappend lines [format "%-8s %6s %6s %7s %8s %6s %7s %7s %6s %6s %6s %6s %8s %7s" \
                [dict get $record corner] $load - - - - - - - - - - - $iq]
            continue
        }
        set under -
        if {[dict exists $record undershoot_mv]} { set under [format %.1f [dict get $record undershoot_mv]] }
        lappend lines [format "%-8s %6s %6s %7.1f %8.1f %6.1f %7.1f %7.1f %6.3f %6.3f %6.2f %6.2f %8s %7s" \
            [dict get $record corner] $load [format %g [expr {[dict get $record c_out] * 1e6}]] \
            [dict get $record gain_db] [expr {[dict get $record ugf_hz] / 1e3}] [dict get $record pm_deg] \
            [dict get $record psrr10k_db] [dict get $record psrr1m_db] [dict get $record k10k] [dict get $record k1m] \
            [dict get $record buffer_ratio] [dict get $record rz_ratio] $under $iq]
    }
    return [join $lines \n]
}

proc kilda::sizer::worst_lines {records spec} {
    set lines {}
    foreach {row figure side} [concat [enforced] [printed]] {
        lassign [worst $records $figure $side] value where
        set limit [kilda::spec::limit $spec $row $side]
        if {$row in [printed]} {
            lappend lines [format "  %-13s bound %8.2f at %-20s limit %s %g  upper bound only, judged by the loadstep bench" $row $value $where $side $limit]
            continue
        }
        set met [expr {($side eq "min" && $value >= $limit) || ($side eq "max" && $value <= $limit) ? "met" : "MISSED"}]
        lappend lines [format "  %-13s worst %8.2f at %-20s limit %s %g  %s" $row $value $where $side $limit $met]
    }
    foreach {figure label} {buffer_ratio "gate buffer" rz_ratio "R_z C_a"} {
        lassign [worst $records $figure min] value where
        lappend lines [format "  %-13s least pole ratio %.2f at %s" $label $value $where]
    }
    lassign [worst $records follower_vds min] value where
    lappend lines [format "  %-13s least |VDS| %.2f V at %s" follower $value $where]
    set iq_records {}
    foreach record $records {
        if {[dict get $record load] in [kilda::spec::at $spec quiescent iload]} { lappend iq_records $record }
    }
    lassign [worst $iq_records iq max] value where
    lappend lines [format "  %-13s worst %8.2f uA at %-14s limit max %g" quiescent [expr {$value * 1e6}] $where [kilda::spec::limit $spec quiescent max]]
    return $lines
}

# NETWORK AT TT
# The network's values and operating point at the typical corner at every
# loop load, which bin/kilda model builds the Verilog-A model from. Values
# that no load changes are written once. The currents are those of the
# branch model, which the network reads.
namespace eval kilda::sizer {
    variable typical_once {
        gm_ea gm_ea_s r_ea r_ea_ohm g_a_vss g_a_vss_s c_a_vss c_a_vss_f
        r_z r_z_ohm c_rz_body c_rz_body_f c_c c_c_f c_ff c_ff_f
        r_top r_top_ohm r_bottom r_bottom_ohm c_fb c_fb_f
    }
    variable typical_each {
        pass_vgs pass_vgs_v gm_pass gm_pass_s gds_pass gds_pass_s cgs_pass cgs_pass_f cgd_pass cgd_pass_f
        follower_vgs follower_vgs_v drain_v follower_drain_v g_buf g_buf_s g_buf_ds g_buf_ds_s g_bias g_bias_s
        g_adapt g_adapt_s g_adapt_ds g_adapt_ds_s tau_adapt tau_adapt_s c_buf_in c_buf_in_f c_a c_a_f
    }
}

# {KEY VALUE ...} for network(KEY); none when the specification has no tt corner
proc kilda::sizer::typical {sizes spec choices tables} {
    variable typical_once
    variable typical_each
    set corner {}
    foreach candidate [kilda::spec::corners $spec] {
        if {[dict get $candidate name] eq "tt"} { set corner $candidate }
    }
    if {$corner eq ""} { return {} }
    set c_out [lindex [kilda::spec::at $spec loop_gain cout] 0]
    set result [list tt,vin_v [dict get $corner vdd] tt,temp_c [dict get $corner temp]]

    # the supply branches that no load moves, less the reference current,
    # which the ibias pin carries
    set supply [supply $sizes $choices $tables $corner 0.0]
    lappend result tt,bias_a [expr {[dict get $supply bias_branches] + [dict get $supply amplifier] + [dict get $supply cascode_bias]}]

    set loads [kilda::spec::at $spec loop_gain iload]
    foreach load $loads {
        set params [network_params $sizes $spec $choices $tables $corner $load $c_out]
        set currents [branches $sizes $choices $tables $corner $load]
        if {$load == [lindex $loads 0]} {
            foreach {name key} $typical_once { lappend result tt,$key [dict get $params $name] }
        }
        set at "tt,[format %g $load]"
        lappend result $at,pass_a [expr {$load + [dict get $currents divider]}] \
            $at,buffer_a [expr {[dict get $currents buffer_floor] + [dict get $currents buffer_adaptive] + [dict get $currents keeper]}] \
            $at,adaptive_a [dict get $currents buffer_adaptive]
        foreach {name key} $typical_each { lappend result $at,$key [dict get $params $name] }
    }
    return $result
}

# SIZES FILE
proc kilda::sizer::sizes_text {sizes records choices_path spec_path {typical {}}} {
    set lines [list "# generated by 'bin/kilda size' (kilda/sizer.tcl) from $spec_path and $choices_path, do not edit"]
    foreach block {target pass bias amp buffer adapt comp ff divider clamp node} {
        lappend lines "" "# [string toupper $block]"
        dict for {key value} [dict get $sizes $block] {
            if {[string is double -strict $value] && ![string is integer -strict $value]} { set value [format %.6g $value] }
            lappend lines "set ${block}($key) $value"
        }
    }
    lappend lines "" "# PREDICTIONS"
    foreach record $records {
        if {[dict get $record c_out] eq ""} {
            set key "[dict get $record corner],[format %g [dict get $record load]],dc"
            lappend lines "set predict($key,iq_ua) [format %.4g [expr {[dict get $record iq] * 1e6}]]"
            continue
        }
        set key "[dict get $record corner],[format %g [dict get $record load]],[format %g [dict get $record c_out]]"
        foreach figure {gain_db ugf_hz pm_deg psrr10k_db psrr1m_db undershoot_mv} {
            if {[dict exists $record $figure]} { lappend lines "set predict($key,$figure) [format %.4g [dict get $record $figure]]" }
        }
        lappend lines "set predict($key,iq_ua) [format %.4g [expr {[dict get $record iq] * 1e6}]]"
    }
    if {[llength $typical]} {
        lappend lines "" "# NETWORK AT TT"
        foreach {key value} $typical {
            if {[string is double -strict $value] && ![string is integer -strict $value]} { set value [format %.6g $value] }
            lappend lines "set network($key) $value"
        }
    }
    return "[join $lines \n]\n"
}

# MAIN
# LISTED names the rules whose miss is open (listed in signoff/pending), by
# the key that rule_key gives; a listed rule that is met fails the run.
proc kilda::sizer::run {spec_path choices_path tables_dir sizes_path report_path {listed {}}} {
    set spec [kilda::spec::load $spec_path]
    set choices [kilda::sizes::load $choices_path "choices file"]
    check_choices $choices
    set failed_path [failed_path $report_path]
    foreach {path what} [list $sizes_path sizes $report_path report $failed_path "failed run's report"] { check_output $path $what }
    set processes {}
    foreach corner [kilda::spec::corners $spec] { lappend processes [dict get $corner process] }
    set tables [tables $tables_dir [lsort -unique $processes]]
    set sizes [size $spec $choices $tables]
    dict set sizes node [nodes $sizes $spec $choices $tables]

    set target [dict get $sizes target]
    set report [list "# generated by 'bin/kilda size' (kilda/sizer.tcl) from $spec_path and $choices_path, do not edit" "" \
        [format "Targets: vout %g V (middle of the vout row), vref %g V, loads %s mA, step %g mA to %g mA, C_out %s uF" \
            [dict get $target vout_v] [dict get $target vref_v] [join [lmap load [kilda::spec::at $spec loop_gain iload] { format %g [expr {$load * 1e3}] }] ", "] \
            [expr {[dict get $target light_a] * 1e3}] [expr {[dict get $target heavy_a] * 1e3}] \
            [join [lmap c_out [kilda::spec::at $spec loop_gain cout] { format %g [expr {$c_out * 1e6}] }] ", "]] "" \
        "Lag-lead returned to [dict get $sizes comp return], Cff [dict get $sizes ff tiles] tiles at the [dict get $sizes ff node]" ""]

    # The quiescent table needs the sizes only, so a quiescent limit that
    # they miss stops the run here, ahead of the loop predictions.
    set quiescent [quiescent_records $sizes $spec $choices $tables]
    set branch_lines [list "Quiescent branches (uA)"]
    foreach record $quiescent {
        lappend branch_lines "  [format %-16s [point_name $record]] [branch_text [dict get $record branches]]"
    }
    set early {}
    foreach message [judge $quiescent $spec] {
        if {[rule_key $message] ni $listed} { lappend early $message }
    }
    if {[llength $early]} { fail $failed_path [concat $report $branch_lines] $early }

    # loop predictions and the rules, then the studies, which take most of
    # the time and are left out of a failed run
    set records [evaluate $sizes $spec $choices $tables]
    lappend report {*}[legend] "" [table $records] "" "Worst figures" {*}[worst_lines $records $spec] "" {*}$branch_lines
    lassign [partition [judge $records $spec] $listed] open errors
    if {[llength $errors]} {
        if {[llength $open]} { lappend report "" "Listed misses" {*}[lmap line $open { string cat "  " $line }] }
        fail $failed_path $report $errors
    }
    variable checked_at [clock milliseconds]
    lappend report {*}[studies $sizes $spec $choices $tables]
    lappend report "" "Design (currents at tt from the sizer's branch model)" {*}[design_lines $sizes $choices $tables $spec] \
        "" "Predicted worst figures" {*}[worst_lines $records $spec]
    set text "[join $report \n]\n"
    if {[llength $open]} { append text "\nListed misses\n  [join $open "\n  "]\n" }
    write_file $sizes_path [sizes_text $sizes $records $choices_path $spec_path [typical $sizes $spec $choices $tables]]
    write_file $report_path $text
    file delete $failed_path
    return $text
}

# one record a corner and quiescent load, with the supply current's branches
proc kilda::sizer::quiescent_records {sizes spec choices tables} {
    set records {}
    foreach corner [kilda::spec::corners $spec] {
        foreach load [lsort -real -unique [kilda::spec::at $spec quiescent iload]] {
            set branches [supply $sizes $choices $tables $corner $load]
            lappend records [dict create corner [dict get $corner name] load $load c_out {} iq [total $branches] branches $branches]
        }
    }
    return $records
}

# A failed run writes neither output, so a committed sizes file is never
# half replaced. What it has found goes into a report beside the one asked
# for.
proc kilda::sizer::fail {path lines errors} {
    write_file $path "[join $lines \n]\n\nErrors\n  [join $errors "\n  "]\n"
    error "the sizes miss [llength $errors] rules, first: [lindex $errors 0] (report in $path)"
}

proc kilda::sizer::failed_path {report_path} {
    set extension [file extension $report_path]
    return "[file rootname $report_path].failed$extension"
}

# An output must be a file in a folder that can be written, checked before
# the first operating point. A folder given as the output is refused, since
# file rename would move the file into it.
proc kilda::sizer::check_output {path what} {
    if {[file isdirectory $path]} { error "the $what $path is a folder, not a file" }
    set folder [file dirname $path]
    while {![file exists $folder]} { set folder [file dirname $folder] }
    if {![file isdirectory $folder]} { error "the $what $path cannot be written: $folder is a file, not a folder" }
    if {![file writable $folder]} { error "the $what $path cannot be written: the folder $folder is read-only" }
}

# STUDIES
# the lag-lead's return, the reference of the amplifier output and the
# follower's drain, Cff, and the two planted compensation faults
proc kilda::sizer::studies {sizes spec choices tables} {
    set report {}
    set other [expr {[dict get $sizes comp return] eq "vin" ? "vout" : "vin"}]
    set study [evaluate [variant $sizes return_$other] $spec $choices $tables]
    lappend report "" "Study: lag-lead returned to $other" "" [table $study] "" "Worst figures" {*}[worst_lines $study $spec]

    lappend report "" "Study: amplifier output and follower drain referenced to vin, worst over every corner, load and C_out" ""
    lappend report [format "  %-44s %10s %10s %8s" change psrr10k_dB psrr1m_dB pm_deg]
    foreach {name label} {
        design "as sized"
        body_vss "R_z body on vss"
        drain_vss "follower drain on vss (no cascode)"
        {body_vss drain_vss} "both on vss"
    } {
        set trial $sizes
        foreach change $name { set trial [variant $trial $change] }
        set trial_records [evaluate $trial $spec $choices $tables]
        lappend report [format "  %-44s %10.2f %10.2f %8.2f" $label [lindex [worst $trial_records psrr10k_db min] 0] \
            [lindex [worst $trial_records psrr1m_db min] 0] [lindex [worst $trial_records pm_deg min] 0]]
    }
    foreach {node femto} {vin 150 vin 300 vin 600 vss 20 vss 50} {
        set trial $sizes
        set trial_records {}
        foreach corner [kilda::spec::corners $spec] {
            foreach load [kilda::spec::at $spec loop_gain iload] {
                foreach c_out [kilda::spec::at $spec loop_gain cout] {
                    set params [network_params $trial $spec $choices $tables $corner $load $c_out]
                    set key [expr {$node eq "vin" ? "c_a" : "c_a_vss"}]
                    dict set params $key [expr {[dict get $params $key] + $femto * 1e-15}]
                    lappend trial_records [dict merge [dict create corner [dict get $corner name] load $load c_out $c_out] \
                        [kilda::network::figures [network_only $params]]]
                }
            }
        }
        lappend report [format "  %-44s %10.2f %10.2f %8.2f" "$femto fF more from the amplifier output to $node" \
            [lindex [worst $trial_records psrr10k_db min] 0] [lindex [worst $trial_records psrr1m_db min] 0] [lindex [worst $trial_records pm_deg min] 0]]
    }

    lappend report "" "Study: Cff node and size, worst over every corner, load and C_out" ""
    lappend report [format "  %-10s %6s %8s %12s %10s" node tiles pF psrr1m_dB pm_deg]
    foreach node {gate amplifier} {
        foreach tiles {0 2 3 5} {
            set trial [evaluate [variant $sizes ff_${node}_$tiles] $spec $choices $tables]
            lappend report [format "  %-10s %6d %8.2f %12.2f %10.2f" $node $tiles [expr {$tiles * [dict get $sizes comp tile_f] * 1e12}] \
                [lindex [worst $trial psrr1m_db min] 0] [lindex [worst $trial pm_deg min] 0]]
        }
    }

    foreach {fault row figure} {cc_quarter phase_margin pm_deg cff_floor psrr_1m psrr1m_db} {
        set faulted [evaluate [variant $sizes $fault] $spec $choices $tables]
        lassign [worst $faulted $figure min] value where
        set limit [kilda::spec::limit $spec $row min]
        set verdict [expr {$value < $limit ? "caught, [format %.2f [expr {$limit - $value}]] below the limit" : "NOT caught, [format %.2f [expr {$value - $limit}]] above the limit"}]
        lappend report "" "Fault $fault: worst $row [format %.2f $value] at $where, limit min $limit, $verdict" "" [table $faulted]
    }
    return $report
}

# Splits the judgements into listed misses and errors; a listed rule that
# no judgement names is an error too.
proc kilda::sizer::partition {messages listed} {
    set open {}
    set errors {}
    set missed {}
    foreach message $messages {
        set key [rule_key $message]
        dict set missed $key 1
        if {$key in $listed} { lappend open $message } else { lappend errors $message }
    }
    foreach key $listed {
        if {![dict exists $missed $key]} { lappend errors "$key: listed as a miss but met; remove it from the list" }
    }
    return [list $open $errors]
}

# the rule a judgement names, as one word: "gate buffer: pole at ..." is gate_buffer
proc kilda::sizer::rule_key {message} {
    if {![regexp {^([^:]+):} $message -> rule]} { error "sizer: judgement '$message' names no rule" }
    return [string map {" " _} $rule]
}

# through a temporary file beside the target, renamed into place
proc kilda::sizer::write_file {path text} {
    if {[file isdirectory $path]} { error "cannot write $path: it is a folder" }
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}
