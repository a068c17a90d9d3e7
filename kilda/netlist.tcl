namespace eval kilda::netlist {}

# DEVICE LINES
proc kilda::netlist::um {value} {
    set text [format %.2f $value]
    regsub {\.?0+$} $text {} text
    return ${text}u
}

proc kilda::netlist::mos {name type d g s b w_um l_um fingers} {
    if {$fingers < 1} { error "netlist: $name has $fingers fingers" }
    return "X$name $d $g $s $b sg13_hv_$type w=[um $w_um] l=[um $l_um] ng=$fingers"
}

# a device of whole mirror units, one finger a unit
proc kilda::netlist::units {name type d g s b sizes units} {
    set unit [expr {$type eq "pmos" ? [get $sizes bias unit_p_um] : [get $sizes bias unit_n_um]}]
    return [mos $name $type $d $g $s $b [expr {$unit * $units}] [get $sizes bias l_um] $units]
}

# a wide device split into fingers of about 10 um
proc kilda::netlist::wide {name type d g s b w_um l_um} {
    set fingers [expr {max(1, int(ceil($w_um / 10.0)))}]
    return [mos $name $type $d $g $s $b $w_um $l_um $fingers]
}

proc kilda::netlist::get {sizes block key} {
    if {![dict exists $sizes $block $key]} { error "netlist: the sizes have no ${block}($key)" }
    return [dict get $sizes $block $key]
}

proc kilda::netlist::whole {sizes block key} {
    set value [get $sizes $block $key]
    if {![string is integer -strict $value] || $value < 0} { error "netlist: ${block}($key) is '$value', not a whole number" }
    return $value
}

# a string of rppd units from one node to another, inner nodes prefixed
proc kilda::netlist::resistors {name from to count sizes block {body vss}} {
    set w [um [get $sizes $block w_um]]
    set l [um [get $sizes $block l_um]]
    set lines {}
    set node $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "${name}_$i"}]
        lappend lines "X$name$i $node $next $body rppd w=$w l=$l b=0"
        set node $next
    }
    return $lines
}

proc kilda::netlist::capacitors {name plus minus count side_um} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "X$name$i $plus $minus cap_cmim w=[um $side_um] l=[um $side_um]"
    }
    return $lines
}

# SUB-BLOCKS
# The same lines make the flat ldo and each sub-block's own cell.
proc kilda::netlist::input_pair {sizes fb vref fold_fb fold_ref tail} {
    set units [whole $sizes amp input_units]
    if {$units < 4 || $units % 4} { error "netlist: amp(input_units) is $units, not a multiple of four" }
    set w [expr {$units * [get $sizes amp input_unit_w_um]}]
    if {abs($w - [get $sizes amp input_w_um]) > 1e-6} {
        error "netlist: amp(input_w_um) is [get $sizes amp input_w_um], not $units units of [get $sizes amp input_unit_w_um] um"
    }
    set l [get $sizes amp input_l_um]
    return [list [mos input_fb pmos $fold_fb $fb $tail $tail $w $l $units] [mos input_ref pmos $fold_ref $vref $tail $tail $w $l $units]]
}

# a string of rppd units with a dummy at each end, the dummies tied to TIE
proc kilda::netlist::resistor_string {name from to count sizes body tie} {
    set lines [resistors $name $from $to $count $sizes divider $body]
    set size "w=[um [get $sizes divider w_um]] l=[um [get $sizes divider l_um]] b=0"
    foreach end {1 2} { lappend lines "X${name}_dummy$end $tie $tie $body rppd $size" }
    return $lines
}

proc kilda::netlist::divider {sizes top tap bottom} {
    set lines [resistors rtop $top $tap [whole $sizes divider top_units] $sizes divider]
    lappend lines {*}[resistors rbottom $tap $bottom [whole $sizes divider bottom_units] $sizes divider]
    for {set i 1} {$i <= [whole $sizes divider dummies]} {incr i} {
        lappend lines "Xrdummy$i $bottom $bottom $bottom rppd w=[um [get $sizes divider w_um]] l=[um [get $sizes divider l_um]] b=0"
    }
    return $lines
}

# the sub-block cells, each with its ports
proc kilda::netlist::blocks {} {
    return {
        ldo_bias {vin vss ibias nb ncas pcas}
        ldo_adapt {vin vss gate pa}
        ldo_amp {vin vss ibias fb vref nb ncas pcas amp_out}
        ldo_buffer {vin vss vout gate amp_out ibias pa_slow ncas nb cascode_gate}
        ldo_input_pair {fb vref fold_fb fold_ref tail vss}
        ldo_cc {top bottom vss}
        ldo_cff {top bottom vss}
        ldo_cfilter {top bottom vss}
        ldo_cbypass {top bottom vss}
        ldo_rz {a b well vss}
        ldo_rfilter {a b vss}
        ldo_divider {top tap vss}
    }
}

proc kilda::netlist::block {name sizes sizes_path} {
    if {![dict exists [blocks] $name]} { error "netlist: no sub-block $name, only [join [dict keys [blocks]] {, }]" }
    set tile [get $sizes comp tile_um]
    switch -- $name {
        ldo_bias { set lines [bias $sizes] }
        ldo_adapt { set lines [adapt $sizes] }
        ldo_amp { set lines [amp $sizes] }
        ldo_buffer { set lines [buffer $sizes] }
        ldo_input_pair { set lines [input_pair $sizes fb vref fold_fb fold_ref tail] }
        ldo_cc { set lines [capacitors cc top bottom [whole $sizes comp cc_tiles] $tile] }
        ldo_cff { set lines [capacitors cff top bottom [whole $sizes ff tiles] $tile] }
        ldo_cfilter { set lines [capacitors cfilter top bottom [whole $sizes adapt filter_tiles] $tile] }
        ldo_cbypass { set lines [capacitors cascode_bypass top bottom [whole $sizes clamp cascode_bypass_tiles] $tile] }
        ldo_rz { set lines [resistor_string rz a b [whole $sizes comp rz_units] $sizes well vss] }
        ldo_rfilter { set lines [resistor_string rfilter a b [whole $sizes adapt filter_units] $sizes vss vss] }
        ldo_divider { set lines [divider $sizes top tap vss] }
    }
    if {![llength $lines]} { error "netlist: sub-block $name has no devices" }
    return [join [list "* generated by 'bin/kilda block' (kilda/netlist.tcl) from $sizes_path, do not edit" \
        ".subckt $name [dict get [blocks] $name]" {*}$lines ".ends $name" ""] \n]
}

# ANALOG CORE
# Each proc gives the lines of one core sub-block with the flat ldo's net
# names, so the sub-block's cell and the flat ldo hold the same devices.

# bias: ibias is the drain of the reference diode
proc kilda::netlist::bias {sizes} {
    set lines [list [units reference pmos ibias ibias vin vin $sizes [whole $sizes bias reference_units]]]
    lappend lines [units nb_source pmos nb ibias vin vin $sizes 1]
    lappend lines [units nb_diode nmos nb nb vss vss $sizes 1]
    lappend lines [units ncas_source pmos ncas ibias vin vin $sizes 1]
    lappend lines [mos ncas_diode nmos ncas ncas vss vss [get $sizes amp ncas_diode_w_um] [get $sizes amp bias_cascode_l_um] 1]
    lappend lines [units pcas_sink nmos pcas nb vss vss $sizes 1]
    lappend lines [mos pcas_diode pmos pcas pcas vin vin [get $sizes amp pcas_diode_w_um] [get $sizes amp bias_cascode_l_um] 1]
    return $lines
}

# adaptive bias: the sense copy of the pass current into ns, copied into the pa diode
proc kilda::netlist::adapt {sizes} {
    set units [whole $sizes adapt units]
    set lines [list [mos sense pmos ns gate vin vin [get $sizes adapt sense_w_um] [get $sizes adapt sense_l_um] 2]]
    lappend lines [units sense_diode nmos ns ns vss vss $sizes $units]
    lappend lines [units pa_sink nmos pa ns vss vss $sizes $units]
    lappend lines [units pa_diode pmos pa pa vin vin $sizes $units]
    return $lines
}

# folded-cascode amplifier, feedback on the mirror's input side
proc kilda::netlist::amp {sizes} {
    set tail_copy [whole $sizes adapt tail_units]
    set lines [list [units tail pmos tail ibias vin vin $sizes [whole $sizes amp tail_units]]]
    if {$tail_copy > 0} { lappend lines [units tail_adaptive pmos tail pa_slow vin vin $sizes $tail_copy] }
    lappend lines {*}[input_pair $sizes fb vref fold_fb fold_ref tail]
    foreach side {fb ref} {
        lappend lines [units sink_$side nmos fold_$side nb vss vss $sizes [whole $sizes amp sink_units]]
        if {$tail_copy > 0} { lappend lines [units sink_adaptive_$side nmos fold_$side ns vss vss $sizes [expr {$tail_copy / 2}]] }
    }
    lappend lines [mos ncas_fb nmos mirror_in ncas fold_fb vss [get $sizes amp ncas_w_um] [get $sizes amp cascode_l_um] 1]
    lappend lines [mos ncas_ref nmos amp_out ncas fold_ref vss [get $sizes amp ncas_w_um] [get $sizes amp cascode_l_um] 1]
    lappend lines [mos pcas_fb pmos mirror_in pcas top_fb vin [get $sizes amp pcas_w_um] [get $sizes amp cascode_l_um] 1]
    lappend lines [mos pcas_ref pmos amp_out pcas top_ref vin [get $sizes amp pcas_w_um] [get $sizes amp cascode_l_um] 1]
    lappend lines [units mirror_fb pmos top_fb mirror_in vin vin $sizes [whole $sizes amp mirror_units]]
    lappend lines [units mirror_ref pmos top_ref mirror_in vin vin $sizes [whole $sizes amp mirror_units]]
    return $lines
}

# Gate buffer with its pull-ups. The switch under the follower is the
# start-up clamp. The follower's cascode, its gate a stack of diodes below
# vin, and the keeper's gate bias keep the follower and the keeper under the
# rating while vout is held at 0 V.
proc kilda::netlist::buffer {sizes} {
    set lines [list [wide follower pmos follower_drain amp_out gate gate [get $sizes buffer w_um] [get $sizes buffer l_um]]]
    lappend lines [wide follower_cascode pmos cascode_drain cascode_gate follower_drain follower_drain [get $sizes clamp cascode_w_um] [get $sizes clamp cascode_l_um]]
    lappend lines [wide clamp_switch nmos cascode_drain ncas vss vss [get $sizes clamp switch_w_um] [get $sizes clamp switch_l_um]]
    set stack [whole $sizes clamp cascode_bias_stack]
    set node vin
    for {set i 1} {$i <= $stack} {incr i} {
        set next [expr {$i == $stack ? "cascode_gate" : "cascode_bias_$i"}]
        lappend lines [mos cascode_bias$i pmos $next $next $node $node [get $sizes clamp cascode_bias_w_um] [get $sizes clamp cascode_bias_l_um] 1]
        set node $next
    }
    lappend lines [units cascode_sink nmos cascode_gate nb vss vss $sizes 1]
    lappend lines [mos windup pmos amp_out amp_out follower_drain vin [get $sizes clamp windup_w_um] [get $sizes clamp windup_l_um] 1]
    lappend lines [units pull_up pmos gate ibias vin vin $sizes [whole $sizes buffer floor_units]]
    lappend lines [units pull_up_adaptive pmos gate pa_slow vin vin $sizes [whole $sizes buffer adaptive_units]]
    set keeper_w [get $sizes clamp keeper_w_um]
    set keeper_l [get $sizes clamp keeper_l_um]
    set stack [whole $sizes clamp keeper_stack]
    set node vin
    for {set i 1} {$i <= $stack} {incr i} {
        set next [expr {$i == $stack ? "gate" : "keeper_$i"}]
        lappend lines [mos keeper$i pmos $next keeper_gate $node vin $keeper_w $keeper_l 1]
        set node $next
    }
    set stack [whole $sizes clamp keeper_bias_stack]
    set node vin
    for {set i 1} {$i <= $stack} {incr i} {
        set next [expr {$i == $stack ? "keeper_gate" : "keeper_bias_$i"}]
        lappend lines [mos keeper_bias$i pmos $next $next $node vin $keeper_w $keeper_l 1]
        set node $next
    }
    lappend lines [mos keeper_diode nmos keeper_gate keeper_gate vout vss $keeper_w $keeper_l 1]
    return $lines
}

# THE LDO
proc kilda::netlist::ldo {sizes sizes_path} {
    set lines [list "* generated by 'bin/kilda netlist' (kilda/netlist.tcl) from $sizes_path, do not edit" \
        ".subckt ldo vin vss vout vsense vref ibias"]
    lappend lines "* PASS DEVICE" "Xpass vin gate vout vss ldo_pass"
    lappend lines "* BIAS" {*}[bias $sizes]
    lappend lines "* ADAPTIVE BIAS" {*}[adapt $sizes]
    lappend lines {*}[resistor_string rfilter pa pa_slow [whole $sizes adapt filter_units] $sizes vss vss]
    lappend lines {*}[capacitors cfilter pa_slow vin [whole $sizes adapt filter_tiles] [get $sizes comp tile_um]]
    lappend lines "* ERROR AMPLIFIER" {*}[amp $sizes]
    lappend lines "* GATE BUFFER AND START-UP CLAMP" {*}[buffer $sizes]
    lappend lines {*}[capacitors cascode_bypass cascode_gate vin [whole $sizes clamp cascode_bypass_tiles] [get $sizes comp tile_um]]

    # lag-lead from the amplifier output to vin (or vout), Cff from vin to the gate
    set return [get $sizes comp return]
    if {$return ni {vin vout}} { error "netlist: comp(return) is '$return', not vin or vout" }
    set ff_node [get $sizes ff node]
    if {$ff_node ni {gate amplifier}} { error "netlist: ff(node) is '$ff_node', not gate or amplifier" }
    lappend lines "* COMPENSATION"
    set body [get $sizes comp rz_body]
    if {$body ni {vss vin}} { error "netlist: comp(rz_body) is '$body', not vss or vin" }
    lappend lines {*}[resistor_string rz amp_out lag [whole $sizes comp rz_units] $sizes $body vss]
    lappend lines {*}[capacitors cc lag $return [whole $sizes comp cc_tiles] [get $sizes comp tile_um]]
    lappend lines {*}[capacitors cff [expr {$ff_node eq "gate" ? "gate" : "amp_out"}] vin [whole $sizes ff tiles] [get $sizes comp tile_um]]

    # divider from the Kelvin sense pin, a dummy at each end
    lappend lines "* DIVIDER" {*}[divider $sizes vsense fb vss]
    lappend lines ".ends ldo"
    return "[join $lines \n]\n"
}
