namespace eval kilda::bandgap {
    variable boltzmann_q 8.617333262e-5   ;# V/K
    # ngspice's TNOM, which the kit's cards leave at its default
    variable tnom 27.0
    variable kits {ihp-sg13g2}
    variable processes {tt ss ff}
    variable sections {typ wcs bcs}
    # one rppd unit of the LDO's strings, drawn with bar 0
    variable unit_w_um 0.5
    variable unit_l_um 20
    variable cmim_um 20
    # the gm/ID tables end at this length; longer devices are read there at
    # the same ID/W times L, as long-channel devices scale
    variable longest_table_l 4.0
    # 40 samples all inside the row with 90 % probability: each must be
    # inside with 0.9^(1/40) = 0.9974, which is 3 sigma two-sided
    variable sigma_k 3.0
    variable temps {-40 25 85}
    variable sweep_step 5
    # candidates for branch C's unit count, picked for the least worst TC
    variable branch_c_units {4 6 8 10 12 14 16 20 24}
    # rows the sizer reads, with the side each must carry, and their units
    variable needed {vref min vref max temperature_coefficient max bias_current min bias_current max supply_current max}
    variable units {vref V vref_mismatch V temperature_coefficient ppm/C bias_current uA supply_current uA}
    variable curves [dict create]
}

# KIT FILES
proc kilda::bandgap::models_dir {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set, and the kit's model files are read from it" }
    set dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {![file isdirectory $dir]} { error "the kit's model folder $dir does not exist" }
    return $dir
}

proc kilda::bandgap::read_text {path} {
    if {![file exists $path]} { error "kit file $path does not exist" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc kilda::bandgap::kit_value {text pattern what path} {
    if {![regexp -- $pattern $text -> value] || ![string is double -strict $value]} {
        error "kit file $path: no $what found"
    }
    return [expr {double($value)}]
}

# rsh of rppd per cornerRES section, and the res_rppd card's temperature
# terms, width offsets and contact resistance
proc kilda::bandgap::kit_rppd {{dir ""}} {
    variable sections
    if {$dir eq ""} { set dir [models_dir] }
    set corner_path [file join $dir cornerRES.lib]
    set text [read_text $corner_path]
    set sheet {}
    foreach section $sections {
        if {![regexp -nocase -- "\\.LIB res_$section\\s(.*?)\\.ENDL res_$section" $text -> body]} {
            error "kit file $corner_path: no section res_$section"
        }
        dict set sheet $section [kit_value $body {rsh_rppd\s*=\s*([-+0-9.eE]+)} "rsh_rppd in res_$section" $corner_path]
    }
    set model_path [file join $dir resistors_mod.lib]
    set text [read_text $model_path]
    if {![regexp -- {\.subckt rppd (.*?)\.ends rppd} $text -> body]} { error "kit file $model_path: no subckt rppd" }
    set result [dict create sheet $sheet]
    foreach {key pattern} {
        weff {\+weff=w\+([-+0-9.eE]+)}
        rzspec {\+rzspec=([-+0-9.eE]+)}
        xw {\+xw=([-+0-9.eE]+)}
        tc1 {\+tc1=([-+0-9.eE]+)}
        tc2 {\+tc2=([-+0-9.eE]+)}
        tc1rc {\+tc1rc=([-+0-9.eE]+)}
    } {
        dict set result $key [kit_value $body $pattern "$key in rppd" $model_path]
    }
    return $result
}

# area sigma of one npn13G2 instance, and the Pelgrom coefficients of the
# hv devices (V um for VT, um for the current factor)
proc kilda::bandgap::kit_mismatch {{dir ""}} {
    if {$dir eq ""} { set dir [models_dir] }
    set hbt_path [file join $dir sg13g2_hbt_mod_mismatch.lib]
    set text [read_text $hbt_path]
    set result [dict create hbt_area [kit_value $text {qarea='agauss\(1,\s*([-+0-9.eE]+),} "agauss line of qarea" $hbt_path]]
    set mos_path [file join $dir sg13g2_moshv_mismatch.lib]
    set text [read_text $mos_path]
    foreach device {nmos pmos} {
        dict set result ${device}_vt [kit_value $text "sg13g2_hv_${device}_delvto_mm\\s*=\\s*(\[-+0-9.eE\]+)" "${device} delvto" $mos_path]
        dict set result ${device}_beta [kit_value $text "sg13g2_hv_${device}_factuo_mm\\s*=\\s*(\[-+0-9.eE\]+)" "${device} factuo" $mos_path]
    }
    return $result
}

# RESISTORS AND THERMAL VOLTAGE
# one unit at a temperature: the body with the card's own width offset on
# top of the subckt's, and a contact at each end
proc kilda::bandgap::unit_ohm {rppd section temp} {
    variable tnom
    variable unit_w_um
    variable unit_l_um
    set delta [expr {$temp - $tnom}]
    set width [expr {$unit_w_um * 1e-6 + [dict get $rppd weff] + [dict get $rppd xw] * 1e-6}]
    set body [expr {[dict get $rppd sheet $section] * $unit_l_um * 1e-6 / $width}]
    set contacts [expr {2.0 * [dict get $rppd rzspec] / ($unit_w_um * 1e-6)}]
    return [expr {$body * (1 + [dict get $rppd tc1] * $delta + [dict get $rppd tc2] * $delta * $delta)
        + $contacts * (1 + [dict get $rppd tc1rc] * $delta)}]
}

proc kilda::bandgap::thermal_v {temp} {
    variable boltzmann_q
    return [expr {$boltzmann_q * ($temp + 273.15)}]
}

# HBT UNITS
proc kilda::bandgap::curve {section temp} {
    variable curves
    set key $section,$temp
    if {![dict exists $curves $key]} { dict set curves $key [kilda::hbt::curve $section $temp] }
    return [dict get $curves $key]
}

# vbe, r and ib of one unit at a collector current, from the cached curve
proc kilda::bandgap::unit_point {section temp ic} {
    set curve [curve $section $temp]
    set low [lindex $curve 0 0]
    set high [lindex $curve end 0]
    if {$ic < $low * (1 - 1e-9) || $ic > $high * (1 + 1e-9)} {
        error [format "an npn13G2 unit would carry %.3g A at %g C, outside the %s table's %g to %g A" $ic $temp $section $low $high]
    }
    set last [expr {[llength $curve] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$ic <= [lindex $curve $i+1 0]} { break }
    }
    set a [lindex $curve $i]
    set b [lindex $curve $i+1]
    set t [expr {(log($ic) - log([lindex $a 0])) / (log([lindex $b 0]) - log([lindex $a 0]))}]
    return [kilda::hbt::between $a $b $t]
}

# A group of diode-connected units fed with a current. The base current
# comes out of the feed, and an area error scales the saturation current,
# so the units sit where a unit of area 1 would carry IC / area.
proc kilda::bandgap::diode {section temp current units {area 1.0}} {
    set each [expr {double($current) / $units}]
    set ic $each
    foreach step {1 2} {
        set ic [expr {$each - [dict get [unit_point $section $temp $ic] ib_a]}]
    }
    set point [unit_point $section $temp [expr {$ic / $area}]]
    return [list [dict get $point vbe_v] [expr {[dict get $point r_ohm] / $units / $area}]]
}

# CORE
# Solves the loop at one corner and temperature: the amplifier holds a at b
# (less its offset), and branch C's current splits into R2 and the divider.
# SHIFT holds relative errors: vos (V), area_a, area_b, area_c, copy_a,
# copy_b and copy_c, each a fraction.
proc kilda::bandgap::core {design corner temp {shift {}}} {
    foreach key {vos area_a area_b area_c copy_a copy_b copy_c} { set s($key) 0.0 }
    dict for {key value} $shift { set s($key) $value }
    set section [dict get $corner hbt]
    set unit [unit_ohm [dict get $design rppd] [dict get $corner res] $temp]
    set n [dict get $design n]
    set m [dict get $design m]
    set m3 [dict get $design m3]
    set r1 [expr {[dict get $design r1] * $unit}]
    set r2 [expr {[dict get $design r2] * $unit}]
    set rd [expr {([dict get $design rt] + [dict get $design rb]) * $unit}]
    set area_a [expr {1 + $s(area_a)}]
    set area_b [expr {1 + $s(area_b)}]
    set area_c [expr {1 + $s(area_c)}]
    set ka [expr {1 + $s(copy_a)}]
    set kb [expr {1 + $s(copy_b)}]

    # Newton on the reference current, kept inside the table's range
    set least [expr {1.02e-9 * max($m / $ka, $n * $m / $kb)}]
    set most [expr {0.98e-5 * $m / $ka}]
    set current [expr {min($most, max($least, [thermal_v $temp] * log($n) / $r1))}]
    set converged 0
    for {set step 0} {$step < 40} {incr step} {
        lassign [diode $section $temp [expr {$current * $ka}] $m $area_a] va ra
        lassign [diode $section $temp [expr {$current * $kb}] [expr {$n * $m}] $area_b] vb rb
        set error [expr {$va - $vb - $current * $kb * $r1 - $s(vos)}]
        set slope [expr {$ra * $ka - $rb * $kb - $r1 * $kb}]
        set next [expr {$current - $error / $slope}]
        set next [expr {min($most, max($least, $next))}]
        if {abs($next - $current) < 1e-7 * $current} { set current $next; set converged 1; break }
        set current $next
    }
    if {!$converged} {
        error [format "the core has no operating point inside the HBT table at %s, %g C (reference current %.3g A)" [dict get $corner name] $temp $current]
    }
    lassign [diode $section $temp [expr {$current * $ka}] $m $area_a] va
    lassign [diode $section $temp [expr {$current * $kb}] [expr {$n * $m}] $area_b] vb

    # branch C: Newton on vbg inside a bracket, the diode current falling as vbg rises
    set branch_c [expr {[dict get $design copies] * $current * (1 + $s(copy_c))}]
    set low 0.0
    set high [expr {($branch_c - 1.02e-9 * $m3) * $rd}]
    if {$high <= 0} { error "branch C carries too little current for its $m3 units at [dict get $corner name], $temp C" }
    lassign [diode $section $temp [expr {$branch_c - $high / $rd}] $m3 $area_c] vc
    if {$high - $vc - ($branch_c - $high / $rd) * $r2 < 0} {
        error "the divider takes branch C's whole current at [dict get $corner name], $temp C"
    }
    set vbg [expr {min(0.5 * $high, $branch_c * $r2 + 0.6)}]
    for {set step 0} {$step < 60} {incr step} {
        set diode_current [expr {$branch_c - $vbg / $rd}]
        lassign [diode $section $temp $diode_current $m3 $area_c] vc rc
        set error [expr {$vbg - $vc - $diode_current * $r2}]
        if {$error > 0} { set high $vbg } else { set low $vbg }
        set next [expr {$vbg - $error / (1.0 + ($rc + $r2) / $rd)}]
        if {$next <= $low || $next >= $high} { set next [expr {0.5 * ($low + $high)}] }
        if {abs($next - $vbg) < 1e-9} { set vbg $next; break }
        set vbg $next
    }
    set diode_current [expr {$branch_c - $vbg / $rd}]
    lassign [diode $section $temp $diode_current $m3 $area_c] vc
    set vref [expr {$vbg * [dict get $design rb] / double([dict get $design rt] + [dict get $design rb])}]
    set ibias [expr {$vref / ([dict get $design ri] * $unit)}]
    return [dict create current $current vbg $vbg vref $vref ibias $ibias va $va vb $vb vc $vc \
        branch_c $branch_c diode_c $diode_current unit_ohm $unit]
}

# vref from -40 C to 85 C in sweep_step steps: the box TC over vref at
# 25 C, and the signed slope from the coldest to the hottest point
proc kilda::bandgap::sweep {design corner {step ""}} {
    variable sweep_step
    if {$step eq ""} { set step $sweep_step }
    set values {}
    for {set temp -40} {$temp <= 85} {incr temp $step} {
        lappend values [dict get [core $design $corner $temp] vref]
    }
    set middle [dict get [core $design $corner 25] vref]
    set sorted [lsort -real $values]
    set span [expr {85.0 - -40.0}]
    return [dict create \
        box_ppm [expr {([lindex $sorted end] - [lindex $sorted 0]) / ($middle * $span) * 1e6}] \
        slope_ppm [expr {([lindex $values end] - [lindex $values 0]) / ($middle * $span) * 1e6}]]
}

proc kilda::bandgap::worst_tc {design corners {step ""}} {
    set worst 0.0
    set where ""
    foreach corner $corners {
        set box [dict get [sweep $design $corner $step] box_ppm]
        if {$box > $worst} { set worst $box; set where [dict get $corner name] }
    }
    return [list $worst $where]
}

# MOS DEVICES
# one row of a gm/ID table at a current and width, for any length: past
# the table's longest L the row is read there at ID/W times L over that L
proc kilda::bandgap::mos_row {tables process device l_um vds current w_um} {
    variable longest_table_l
    set density [expr {$current / ($w_um * 1e-6)}]
    set read_l $l_um
    if {$l_um > $longest_table_l} {
        set density [expr {$density * $l_um / $longest_table_l}]
        set read_l $longest_table_l
    }
    set curves [dict get $tables $process $device]
    return [kilda::gmid::lookup_by $curves $read_l [kilda::sizer::clamp_vds $vds] id_w $density]
}

# the width that puts a current at a gm/ID
proc kilda::bandgap::mos_width {tables process device l_um vds current gm_id} {
    variable longest_table_l
    set read_l [expr {min($l_um, $longest_table_l)}]
    set row [kilda::gmid::lookup [dict get $tables $process $device] $read_l [kilda::sizer::clamp_vds $vds] $gm_id]
    return [expr {$current / [dict get $row id_w] * $l_um / $read_l * 1e6}]
}

# The start-up stack is taken as one device of the stack's whole length,
# its gates on vbg; its body effect is left out, so the figure is high.
proc kilda::bandgap::startup_current {tables process vdd startup vbg} {
    variable longest_table_l
    set length [expr {[dict get $startup stack] * [dict get $startup l_um]}]
    set row [kilda::gmid::lookup_by [dict get $tables $process pmos] $longest_table_l 2.4 vgs [expr {min($vdd - $vbg, 3.3)}]]
    return [expr {[dict get $row id_w] * [dict get $startup w_um] * 1e-6 * $longest_table_l / $length}]
}

# CHOICES
proc kilda::bandgap::schema {} {
    return {
        core unit_a positive core ratio whole core copies whole core divider_share fraction
        mirror l_um {length pmos} mirror gm_id positive mirror cascode_l_um {length pmos} mirror cascode_w_l positive
        ota tail positive ota pair_l_um {length pmos} ota pair_w_l positive ota load_l_um {length nmos} ota load_gm_id positive
        ota driver_l_um {length nmos} ota driver_w_l positive ota cc_f positive
        bias tail positive bias pair_l_um {length pmos} bias pair_w_l positive bias load_l_um {length nmos} bias load_w_l positive
        bias pass_l_um {length pmos} bias pass_w_l positive bias cc_f positive
        startup stack whole startup w_um positive startup l_um {length pmos} startup detect_l_um {length nmos} startup detect_w_l positive
        startup switch_l_um {length nmos} startup switch_w_l positive startup kick_f positive
        output filter {word none}
    }
}

proc kilda::bandgap::check_choices {choices} {
    set known {}
    foreach {block key kind} [schema] { dict set known $block,$key 1 }
    dict for {block values} $choices {
        foreach key [dict keys $values] {
            if {![dict exists $known $block,$key]} { error "design choice ${block}($key) is not one the bandgap sizer reads" }
        }
    }
    foreach {block key kind} [schema] {
        switch -- [lindex $kind 0] {
            positive {
                if {[kilda::sizer::number $choices $block $key] <= 0} {
                    error "design choice ${block}($key) is [kilda::sizer::choice $choices $block $key], not above zero"
                }
            }
            fraction {
                set value [kilda::sizer::number $choices $block $key]
                if {$value <= 0 || $value >= 1} { error "design choice ${block}($key) is $value, not between 0 and 1" }
            }
            whole { kilda::sizer::whole $choices $block $key }
            length { kilda::sizer::length $choices $block $key [lrange $kind 1 end] }
            word {
                set value [kilda::sizer::choice $choices $block $key]
                if {$value ni [lrange $kind 1 end]} {
                    error "design choice ${block}($key) must be [join [lrange $kind 1 end] { or }], not '$value'"
                }
            }
        }
    }
    if {[dict get $choices core ratio] < 2} { error "design choice core(ratio) is [dict get $choices core ratio], and the core needs 2 or more" }
}

# SPECIFICATION
proc kilda::bandgap::is_bandgap {spec} {
    if {![dict exists $spec spec]} { return 0 }
    foreach row [dict get $spec spec] {
        if {[dict exists $row cell] && [dict get $row cell] eq "bandgap"} { return 1 }
    }
    return 0
}

# the corners with every model section named, typ where the corner names none
proc kilda::bandgap::check_spec {spec path} {
    variable kits
    variable processes
    variable sections
    variable needed
    variable units
    if {![dict size $spec]} { error "specification $path is empty: it holds no kit, corner or row" }
    if {![dict exists $spec kit]} { error "specification $path names no kit" }
    if {[dict get $spec kit] ni $kits} { error "specification $path: unknown kit '[dict get $spec kit]', the sizer has tables for [join $kits {, }] only" }
    if {![dict exists $spec corner] || ![llength [dict get $spec corner]]} { error "specification $path has no corner" }
    set corners {}
    set number 0
    foreach corner [dict get $spec corner] {
        incr number
        set name [kilda::spec::check_corner $corner $number $path]
        check_temp [dict get $corner temp] "corner $name" $path
        if {[dict get $corner process] ni $processes} { error "specification $path: corner $name has unknown process '[dict get $corner process]'" }
        foreach key {res cap hbt} {
            if {![dict exists $corner $key]} { dict set corner $key typ }
            if {[dict get $corner $key] ni $sections} {
                error "specification $path: corner $name has $key '[dict get $corner $key]', not [join $sections { or }]"
            }
        }
        lappend corners $corner
    }
    if {![dict exists $spec spec] || ![llength [dict get $spec spec]]} { error "specification $path has no rows" }
    foreach row [dict get $spec spec] {
        if {![dict exists $row name] || [dict get $row name] eq ""} { error "specification $path: a row has no name" }
        set name [dict get $row name]
        foreach side {min max} {
            if {[dict exists $row $side] && ![string is double -strict [dict get $row $side]]} {
                error "specification $path: row $name has $side '[dict get $row $side]', not a number"
            }
        }
        if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] > [dict get $row max]} {
            error "specification $path: row $name has min [dict get $row min] above max [dict get $row max]"
        }
        if {[dict exists $row at temp]} {
            foreach temp [dict get $row at temp] { check_temp $temp "row $name" $path }
        }
    }
    foreach {name side} $needed {
        if {[catch {kilda::spec::row $spec $name}]} { error "specification $path has no row $name" }
        if {[catch {kilda::spec::limit $spec $name $side} message]} { error "specification $path: [regsub {^specification } $message {}]" }
    }
    if {[catch {kilda::spec::row $spec vref_mismatch} row]} { error "specification $path has no row vref_mismatch" }
    foreach {name side} {vref_mismatch min vref_mismatch max} {
        if {[catch {kilda::spec::limit $spec $name $side} message]} { error "specification $path: [regsub {^specification } $message {}]" }
    }
    dict for {name unit} $units {
        set checked [kilda::spec::row $spec $name]
        if {![dict exists $checked unit] || [dict get $checked unit] ne $unit} {
            error "specification $path: row $name must be in $unit, not '[expr {[dict exists $checked unit] ? [dict get $checked unit] : ""}]'"
        }
    }
    if {![dict exists [kilda::spec::row $spec vref] at temp]} { error "specification $path: row vref has no temp in at" }
    if {![dict exists $row samples] || ![string is integer -strict [dict get $row samples]] || [dict get $row samples] < 1} {
        error "specification $path: row vref_mismatch has no whole number of samples"
    }
    return $corners
}

proc kilda::bandgap::check_temp {temp what path} {
    if {![string is double -strict $temp]} { error "specification $path: $what has temperature '$temp', not a number" }
    if {$temp < -40 || $temp > 85} { error "specification $path: $what is at $temp C, outside the HBT tables' -40 C to 85 C" }
}

# ERROR BUDGET
# vref's sensitivity to each error, by a central difference of the solved
# loop at tt, 25 C
proc kilda::bandgap::gains {design corner} {
    set result {}
    foreach {key step} {vos 1e-4 area_a 1e-3 area_b 1e-3 area_c 1e-3 copy_a 1e-3 copy_b 1e-3 copy_c 1e-3} {
        set up [dict get [core $design $corner 25 [list $key $step]] vref]
        set down [dict get [core $design $corner 25 [list $key [expr {-$step}]]] vref]
        dict set result $key [expr {($up - $down) / (2.0 * $step)}]
    }
    return $result
}

# The OTA's input offset: threshold and current-factor mismatch of the pair
# and of the load, the load's referred to the input by its gm over the
# pair's. The mirror's copies: each copy's relative current error.
proc kilda::bandgap::mos_sigmas {mos kit} {
    set pair_area [expr {[dict get $mos pair w_um] * [dict get $mos pair l_um]}]
    set load_area [expr {[dict get $mos load w_um] * [dict get $mos load l_um]}]
    set copy_area [expr {[dict get $mos mirror w_um] * [dict get $mos mirror l_um]}]
    set pair_gm_id [dict get $mos pair gm_id]
    set load_gm_id [dict get $mos load gm_id]
    set ratio [expr {double($load_gm_id) / $pair_gm_id}]
    set pair_vt [expr {sqrt(2.0) * [dict get $kit pmos_vt] / sqrt($pair_area)}]
    set pair_beta [expr {sqrt(2.0) * [dict get $kit pmos_beta] / sqrt($pair_area) / $pair_gm_id}]
    set load_vt [expr {sqrt(2.0) * [dict get $kit nmos_vt] / sqrt($load_area) * $ratio}]
    set load_beta [expr {sqrt(2.0) * [dict get $kit nmos_beta] / sqrt($load_area) / $pair_gm_id}]
    set offset [expr {sqrt($pair_vt ** 2 + $pair_beta ** 2 + $load_vt ** 2 + $load_beta ** 2)}]
    set copy [expr {sqrt(([dict get $kit pmos_vt] / sqrt($copy_area) * [dict get $mos mirror gm_id]) ** 2
        + ([dict get $kit pmos_beta] / sqrt($copy_area)) ** 2)}]
    return [dict create pair_vt $pair_vt pair_beta $pair_beta load_vt $load_vt load_beta $load_beta offset $offset copy $copy]
}

# sigma of every error and its share of vref's sigma, in V
proc kilda::bandgap::budget {design gains kit mos_sigma} {
    set area [dict get $kit hbt_area]
    set m [dict get $design m]
    set sigmas [dict create \
        area_a [expr {$area / sqrt($m)}] \
        area_b [expr {$area / sqrt([dict get $design n] * $m)}] \
        area_c [expr {$area / sqrt([dict get $design m3])}] \
        vos [dict get $mos_sigma offset] \
        copy_a [dict get $mos_sigma copy] \
        copy_b [dict get $mos_sigma copy] \
        copy_c [expr {[dict get $mos_sigma copy] / sqrt([dict get $design copies])}]]
    set parts {}
    dict for {key sigma} $sigmas { dict set parts $key [expr {abs([dict get $gains $key]) * $sigma}] }
    set sum {hbt 0.0 ota 0.0 copies 0.0}
    foreach {group keys} {hbt {area_a area_b area_c} ota {vos} copies {copy_a copy_b copy_c}} {
        foreach key $keys { dict set sum $group [expr {[dict get $sum $group] + [dict get $parts $key] ** 2}] }
        dict set sum $group [expr {sqrt([dict get $sum $group])}]
    }
    set total [expr {sqrt([dict get $sum hbt] ** 2 + [dict get $sum ota] ** 2 + [dict get $sum copies] ** 2)}]
    return [dict create sigmas $sigmas parts $parts groups $sum total $total]
}

# JOINT QUIESCENT CURRENT
# The LDO's quiescent current with the bandgap's ibias in place of its own,
# from the LDO sizer's supply model and the committed LDO sizes.
proc kilda::bandgap::ldo_quiescent {ldo corner_name ibias load} {
    set sizes [dict get $ldo sizes]
    dict set sizes target ibias_a $ibias
    set corner [dict get $ldo corners $corner_name]
    set branches [kilda::sizer::supply $sizes [dict get $ldo choices] [dict get $ldo tables] $corner $load]
    return [kilda::sizer::total $branches]
}

# one message a record whose joint sum is above the limit
proc kilda::bandgap::joint_misses {records limit} {
    set misses {}
    foreach record $records {
        set sum [expr {[dict get $record ldo_a] + [dict get $record bandgap_a]}]
        if {$sum > $limit} {
            lappend misses [format "joint_quiescent: %.2f uA at %s, %g mA (LDO %.2f uA at ibias %.3f uA, bandgap %.2f uA), above the LDO's quiescent max of %g uA" \
                [expr {$sum * 1e6}] [dict get $record corner] [expr {[dict get $record load] * 1e3}] \
                [expr {[dict get $record ldo_a] * 1e6}] [expr {[dict get $record ibias] * 1e6}] \
                [expr {[dict get $record bandgap_a] * 1e6}] [expr {$limit * 1e6}]]
        }
    }
    return $misses
}

# SIZING
proc kilda::bandgap::supply_current {design corner temp point tables} {
    set ratio [expr {3 + [dict get $design copies] + [dict get $design ota_tail] + [dict get $design bias_tail]}]
    return [expr {$ratio * [dict get $point current] + [startup_current $tables [dict get $corner process] [dict get $corner vdd] [dict get $design startup] [dict get $point vbg]]}]
}

proc kilda::bandgap::corner_named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "specification has no corner $name"
}

# R1 whose current at tt, 25 C is nearest the target
proc kilda::bandgap::pick_r1 {design typical target} {
    set unit [unit_ohm [dict get $design rppd] [dict get $typical res] 25]
    set guess [expr {max(1, int(round([thermal_v 25] * log([dict get $design n]) / $target / $unit)))}]
    set best ""
    foreach r1 [list [expr {$guess - 2}] [expr {$guess - 1}] $guess [expr {$guess + 1}] [expr {$guess + 2}]] {
        if {$r1 < 1} { continue }
        dict set design r1 $r1
        if {[catch {core $design $typical 25} point]} { continue }
        set miss [expr {abs([dict get $point current] - $target)}]
        if {$best eq "" || $miss < [lindex $best 1]} { set best [list $r1 $miss] }
    }
    if {$best eq ""} { error "core: no R1 near $guess units gives an operating point at tt, 25 C" }
    return [lindex $best 0]
}

# R2 with the least worst box TC: a ternary search on 15 C steps, then
# each unit around its result on the full sweep
proc kilda::bandgap::tc_at {design corners r2 step} {
    dict set design r2 $r2
    if {[catch {worst_tc $design $corners $step} result]} { return 1e9 }
    return [lindex $result 0]
}

proc kilda::bandgap::pick_r2 {design corners} {
    set low 1
    set high [expr {8 * [dict get $design r1]}]
    while {$high - $low > 3} {
        set one [expr {$low + ($high - $low) / 3}]
        set two [expr {$high - ($high - $low) / 3}]
        if {[tc_at $design $corners $one 15] <= [tc_at $design $corners $two 15]} { set high $two } else { set low $one }
    }
    set best ""
    for {set r2 [expr {max(1, $low - 2)}]} {$r2 <= $high + 2} {incr r2} {
        set worst [tc_at $design $corners $r2 ""]
        if {$best eq "" || $worst < [lindex $best 1]} { set best [list $r2 $worst] }
    }
    if {[lindex $best 1] >= 1e9} { error "temperature_coefficient: no R2 up to [expr {8 * [dict get $design r1]}] units gives an operating point at every corner" }
    return [lindex $best 0]
}

# R2 and the divider for the current R1 and unit counts
proc kilda::bandgap::trim {design corners typical share vref} {
    foreach pass {1 2} {
        dict set design r2 [pick_r2 $design $corners]
        lassign [pick_divider $design $typical $share $vref] rt rb
        dict set design rt $rt
        dict set design rb $rb
    }
    return $design
}

# branch C's unit count with the least worst TC, each trimmed
proc kilda::bandgap::pick_m3 {design corners typical share vref} {
    variable branch_c_units
    set best ""
    foreach m3 $branch_c_units {
        dict set design m3 $m3
        if {[catch {trim $design $corners $typical $share $vref} trial]} { continue }
        set worst [lindex [worst_tc $trial $corners] 0]
        if {$best eq "" || $worst < [lindex $best 1] - 1e-6} { set best [list $m3 $worst] }
    }
    if {$best eq ""} { error "temperature_coefficient: no unit count of branch C gives an operating point at every corner" }
    return [lindex $best 0]
}

# The divider takes the chosen share of branch C's current at tt, 25 C.
# Its total and its tap are then set in whole units for vref nearest the
# target, searching a tenth either side of that total.
proc kilda::bandgap::pick_divider {design typical share vref} {
    set point [core $design $typical 25]
    set unit [dict get $point unit_ohm]
    set total [expr {max(2, int(round([dict get $point vbg] / ($share * [dict get $point branch_c]) / $unit)))}]
    set best ""
    set reach [expr {max(2, $total / 10)}]
    for {set sum [expr {max(2, $total - $reach)}]} {$sum <= $total + $reach} {incr sum} {
        set bottom [expr {max(1, int(round($sum * $vref / [dict get $point vbg])))}]
        if {$bottom >= $sum} { continue }
        dict set design rb $bottom
        dict set design rt [expr {$sum - $bottom}]
        if {[catch {core $design $typical 25} trial]} { continue }
        set miss [expr {abs([dict get $trial vref] - $vref)}]
        if {$best eq "" || $miss < [lindex $best 2] - 1e-9} { set best [list [expr {$sum - $bottom}] $bottom $miss] }
    }
    if {$best eq ""} { error "vref: no divider near $total units gives an operating point at tt, 25 C" }
    return [lrange $best 0 1]
}

# the least unit count of branch A whose budget meets the sigma target
proc kilda::bandgap::pick_m {design gains kit mos_sigma target corners} {
    for {set m 1} {$m <= 32} {incr m} {
        set trial $design
        dict set trial m $m
        # branch B's units must stay on the table at the coldest corner
        foreach corner $corners {
            if {[catch {core $trial $corner -40}]} {
                error [format "vref_mismatch: the sigma target of %.2f mV needs more than %d units in branch A, and branch B's units then leave the HBT table" [expr {$target * 1e3}] [expr {$m - 1}]]
            }
        }
        if {[dict get [budget $trial $gains $kit $mos_sigma] total] <= $target} { return $m }
    }
    error [format "vref_mismatch: no unit count up to 32 in branch A meets the sigma target of %.2f mV" [expr {$target * 1e3}]]
}

proc kilda::bandgap::tiles {capacitance} {
    variable cmim_um
    return [expr {max(1, int(ceil($capacitance / [kilda::sizer::cmim_tile $cmim_um typ] - 1e-9)))}]
}

proc kilda::bandgap::round_um {value} { expr {max(0.15, round($value * 10.0) / 10.0)} }

# W, L and the operating point of the mirror, the OTA's pair and load at
# tt from the unit current, and the fixed devices from their W/L
proc kilda::bandgap::mos_sizes {choices tables current} {
    set unit $current
    set mirror_l [dict get $choices mirror l_um]
    set mirror_w [round_um [mos_width $tables tt pmos $mirror_l 1.2 $unit [dict get $choices mirror gm_id]]]
    set tail [expr {$unit * [dict get $choices ota tail]}]
    set side [expr {$tail / 2.0}]
    set pair_l [dict get $choices ota pair_l_um]
    set pair_w [round_um [expr {[dict get $choices ota pair_w_l] * $pair_l}]]
    set load_l [dict get $choices ota load_l_um]
    set load_w [round_um [mos_width $tables tt nmos $load_l 0.6 $side [dict get $choices ota load_gm_id]]]
    set result [dict create \
        mirror [dict create w_um $mirror_w l_um $mirror_l gm_id [dict get [mos_row $tables tt pmos $mirror_l 1.2 $unit $mirror_w] gm_id]] \
        pair [dict create w_um $pair_w l_um $pair_l gm_id [dict get [mos_row $tables tt pmos $pair_l 1.2 $side $pair_w] gm_id]] \
        load [dict create w_um $load_w l_um $load_l gm_id [dict get [mos_row $tables tt nmos $load_l 0.6 $side $load_w] gm_id]]]
    set tail_w [round_um [expr {$mirror_w * [dict get $choices ota tail]}]]
    set bias_tail_w [round_um [expr {$mirror_w * [dict get $choices bias tail]}]]
    dict set result devices [dict create \
        mirror_w_um $mirror_w mirror_l_um $mirror_l \
        cascode_w_um [round_um [expr {[dict get $choices mirror cascode_w_l] * [dict get $choices mirror cascode_l_um]}]] \
        cascode_l_um [dict get $choices mirror cascode_l_um] \
        driver_w_um [round_um [expr {[dict get $choices ota driver_w_l] * [dict get $choices ota driver_l_um]}]] \
        driver_l_um [dict get $choices ota driver_l_um] \
        ota_tail_w_um $tail_w ota_pair_w_um $pair_w ota_pair_l_um $pair_l ota_load_w_um $load_w ota_load_l_um $load_l \
        bias_tail_w_um $bias_tail_w \
        bias_pair_w_um [round_um [expr {[dict get $choices bias pair_w_l] * [dict get $choices bias pair_l_um]}]] \
        bias_pair_l_um [dict get $choices bias pair_l_um] \
        bias_load_w_um [round_um [expr {[dict get $choices bias load_w_l] * [dict get $choices bias load_l_um]}]] \
        bias_load_l_um [dict get $choices bias load_l_um] \
        bias_pass_w_um [round_um [expr {[dict get $choices bias pass_w_l] * [dict get $choices bias pass_l_um]}]] \
        bias_pass_l_um [dict get $choices bias pass_l_um] \
        detect_w_um [round_um [expr {[dict get $choices startup detect_w_l] * [dict get $choices startup detect_l_um]}]] \
        detect_l_um [dict get $choices startup detect_l_um] \
        switch_w_um [round_um [expr {[dict get $choices startup switch_w_l] * [dict get $choices startup switch_l_um]}]] \
        switch_l_um [dict get $choices startup switch_l_um]]
    return $result
}

# vref at tt farthest from the target over the vref row's temperatures
proc kilda::bandgap::typical_spread {design typical temps vref} {
    set worst 0.0
    foreach temp $temps {
        set worst [expr {max($worst, abs([dict get [core $design $typical $temp] vref] - $vref))}]
    }
    return $worst
}

proc kilda::bandgap::sigma_target {spec design typical temps} {
    variable sigma_k
    set low [kilda::spec::limit $spec vref_mismatch min]
    set high [kilda::spec::limit $spec vref_mismatch max]
    set middle [expr {($low + $high) / 2.0}]
    set spread [typical_spread $design $typical $temps $middle]
    return [expr {(($high - $low) / 2.0 - $spread) / $sigma_k}]
}

# The design dict: counts and units, and what the core needs beside them.
proc kilda::bandgap::size {spec corners choices tables kit rppd} {
    check_choices $choices
    set typical [corner_named $corners tt]
    set vref [expr {([kilda::spec::limit $spec vref min] + [kilda::spec::limit $spec vref max]) / 2.0}]
    set temps [kilda::spec::at $spec vref temp]
    set target [dict get $choices core unit_a]
    set share [dict get $choices core divider_share]
    set mos [mos_sizes $choices $tables $target]
    set mos_sigma [mos_sigmas $mos $kit]

    set design [dict create rppd $rppd n [dict get $choices core ratio] copies [dict get $choices core copies] \
        m 8 m3 8 r1 1 r2 1 rt 1 rb 1 ri 1 \
        ota_tail [dict get $choices ota tail] bias_tail [dict get $choices bias tail] startup [dict get $choices startup]]
    set history {}

    # first guess: R1 from VT ln(N), R2 twice R1 and a divider from vbg near 0.8 V
    set unit [unit_ohm $rppd typ 25]
    dict set design r1 [expr {max(1, int(round([thermal_v 25] * log([dict get $design n]) / $target / $unit)))}]
    dict set design r2 [expr {2 * [dict get $design r1]}]
    set total [expr {max(4, int(round(0.8 / ($share * [dict get $design copies] * $target) / $unit)))}]
    dict set design rb [expr {int(round($total * $vref / 0.8))}]
    dict set design rt [expr {$total - [dict get $design rb]}]
    for {set round 0} {$round < 6} {incr round} {
        dict set design r1 [pick_r1 $design $typical $target]
        dict set design m3 [pick_m3 $design $corners $typical $share $vref]
        set design [trim $design $corners $typical $share $vref]
        set gains [gains $design $typical]
        set sigma [sigma_target $spec $design $typical $temps]
        if {$sigma <= 0} { error "vref_mismatch: vref at tt spreads over the whole row before mismatch" }
        set m [pick_m $design $gains $kit $mos_sigma $sigma $corners]
        set key [list $m [dict get $design m3] [dict get $design r1] [dict get $design r2] [dict get $design rt] [dict get $design rb]]
        if {$m == [dict get $design m] || $key in $history} { break }
        lappend history $key
        dict set design m $m
    }
    dict set design gains $gains
    dict set design sigma_target $sigma
    dict set design mos $mos
    dict set design mos_sigma $mos_sigma
    dict set design vref_target $vref
    return $design
}

# Ri for the bias current: the ibias of every corner and temperature must
# sit inside the bias_current row, and where the LDO is specified the joint
# sum inside its quiescent row. Of the units that meet both, the one with
# the widest margin to the nearer edge, in uA of ibias, is taken.
proc kilda::bandgap::pick_ri {design spec corners temps tables ldo} {
    set low [expr {[kilda::spec::limit $spec bias_current min] * 1e-6}]
    set high [expr {[kilda::spec::limit $spec bias_current max] * 1e-6}]
    set typical [corner_named $corners tt]
    set middle [dict get [core $design $typical 25] vref]
    set unit [unit_ohm [dict get $design rppd] typ 25]
    set centre [expr {int(round($middle / (($low + $high) / 2.0) / $unit))}]
    set points {}
    foreach corner $corners {
        foreach temp $temps { lappend points [list $corner $temp [core $design $corner $temp]] }
    }
    # the LDO's quiescent current is linear in ibias to well under 0.1 %
    # over the row, so each point is held as a line through 1.8 and 2.2 uA
    set lines {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $ldo corners $name]} { continue }
        set own [supply_current $design $corner [dict get $corner temp] [core $design $corner [dict get $corner temp]] $tables]
        foreach load [dict get $ldo loads] {
            set at_low [ldo_quiescent $ldo $name 1.8e-6 $load]
            set at_high [ldo_quiescent $ldo $name 2.2e-6 $load]
            lappend lines [list $corner $load $at_low [expr {($at_high - $at_low) / 0.4e-6}] $own]
        }
    }
    set best ""
    for {set ri [expr {max(1, $centre - $centre / 3)}]} {$ri <= $centre + $centre / 3} {incr ri} {
        set margin 1.0
        foreach point $points {
            lassign $point corner temp solved
            set ibias [expr {[dict get $solved vref] / ($ri * [dict get $solved unit_ohm])}]
            set margin [expr {min($margin, $ibias - $low, $high - $ibias)}]
        }
        foreach line $lines {
            lassign $line corner load base slope own
            set solved [core $design $corner [dict get $corner temp]]
            set ibias [expr {[dict get $solved vref] / ($ri * [dict get $solved unit_ohm])}]
            set sum [expr {$base + $slope * ($ibias - 1.8e-6) + $own}]
            set margin [expr {min($margin, ([dict get $ldo limit] - $sum) / $slope)}]
        }
        if {$best eq "" || $margin > [lindex $best 1]} { set best [list $ri $margin] }
    }
    return $best
}

# LDO SIDE
proc kilda::bandgap::ldo_data {paths} {
    set spec [kilda::spec::load [dict get $paths spec]]
    set corners {}
    foreach corner [kilda::spec::corners $spec] { dict set corners [dict get $corner name] $corner }
    set processes [lsort -unique [lmap corner [kilda::spec::corners $spec] { dict get $corner process }]]
    return [dict create \
        corners $corners \
        loads [lsort -real -unique [kilda::spec::at $spec quiescent iload]] \
        limit [kilda::spec::limit $spec quiescent max] \
        sizes [kilda::sizes::load [dict get $paths sizes]] \
        choices [kilda::sizes::load [dict get $paths choices] "choices file"] \
        tables [kilda::sizer::tables [dict get $paths tables] $processes]]
}

# PREDICTIONS
proc kilda::bandgap::predictions {design corners temps tables} {
    set records {}
    foreach corner $corners {
        set sweep [sweep $design $corner]
        foreach temp $temps {
            set point [core $design $corner $temp]
            lappend records [dict create corner [dict get $corner name] temp $temp \
                vref [dict get $point vref] ibias [dict get $point ibias] \
                iq [supply_current $design $corner $temp $point $tables] \
                vbe [expr {min([dict get $point va], [dict get $point vb], [dict get $point vc])}] \
                vbg [dict get $point vbg] current [dict get $point current] \
                box [dict get $sweep box_ppm] slope [dict get $sweep slope_ppm]]
        }
    }
    return $records
}

proc kilda::bandgap::joint_records {design corners tables ldo} {
    set records {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $ldo corners $name]} { continue }
        set temp [dict get $corner temp]
        set point [core $design $corner $temp]
        foreach load [dict get $ldo loads] {
            lappend records [dict create corner $name load $load ibias [dict get $point ibias] \
                ldo_a [ldo_quiescent $ldo $name [dict get $point ibias] $load] \
                bandgap_a [supply_current $design $corner $temp $point $tables]]
        }
    }
    return $records
}

# one message a missed row, each starting with the row's name
proc kilda::bandgap::judge {records spec design} {
    variable sigma_k
    set messages {}
    foreach {row key scale unit} {vref vref 1 V bias_current ibias 1e6 uA supply_current iq 1e6 uA} {
        set low [expr {[dict exists [kilda::spec::row $spec $row] min] ? [kilda::spec::limit $spec $row min] : ""}]
        set high [expr {[dict exists [kilda::spec::row $spec $row] max] ? [kilda::spec::limit $spec $row max] : ""}]
        foreach record $records {
            set value [expr {[dict get $record $key] * $scale}]
            if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
                lappend messages [format "%s: %.4g %s at %s, %g C, outside %s to %s %s" $row $value $unit \
                    [dict get $record corner] [dict get $record temp] [expr {$low eq "" ? "-" : $low}] [expr {$high eq "" ? "-" : $high}] $unit]
            }
        }
    }
    set limit [kilda::spec::limit $spec temperature_coefficient max]
    foreach record $records {
        if {[dict get $record temp] != 25} { continue }
        if {[dict get $record box] > $limit} {
            lappend messages [format "temperature_coefficient: %.1f ppm/C at %s, above %g ppm/C" [dict get $record box] [dict get $record corner] $limit]
        }
    }
    set low [kilda::spec::limit $spec vref_mismatch min]
    set high [kilda::spec::limit $spec vref_mismatch max]
    set sigma [dict get $design budget total]
    foreach record $records {
        if {[dict get $record corner] ne "tt"} { continue }
        set vref [dict get $record vref]
        if {$vref - $sigma_k * $sigma < $low || $vref + $sigma_k * $sigma > $high} {
            lappend messages [format "vref_mismatch: %.4f V +- %g x %.2f mV at tt, %g C reaches outside %g to %g V" \
                $vref $sigma_k [expr {$sigma * 1e3}] [dict get $record temp] $low $high]
        }
    }
    return $messages
}

# REPORT
proc kilda::bandgap::report_lines {spec_path choices_path design records joint kit ri_margin ldo_paths} {
    variable sigma_k
    variable unit_w_um
    variable unit_l_um
    set typical_unit [unit_ohm [dict get $design rppd] typ 25]
    set lines {}
    lappend lines "Core at tt, 25 C" ""
    set point [dict get $design typical_point]
    lappend lines [format "  branch current %.4f uA, vbg %.4f V, vref %.4f V (target %.4f V)" \
        [expr {[dict get $point current] * 1e6}] [dict get $point vbg] [dict get $point vref] [dict get $design vref_target]]
    lappend lines [format "  rppd unit (w=%gu l=%gu) %.1f Ohm at tt, 25 C" $unit_w_um $unit_l_um $typical_unit]
    lappend lines [format "  %-26s %6s %12s" element units kOhm]
    foreach {label key} {"R1 (b to bq)" r1 "R2 (vbg to cq)" r2 "RT (vbg to vref)" rt "RB (vref to vss)" rb "Ri (xi to vss)" ri} {
        lappend lines [format "  %-26s %6d %12.1f" $label [dict get $design $key] [expr {[dict get $design $key] * $typical_unit / 1e3}]]
    }
    lappend lines [format "  HBT units: branch A %d, branch B %d (N = %d), branch C %d; %d copies into branch C" \
        [dict get $design m] [expr {[dict get $design n] * [dict get $design m]}] [dict get $design n] [dict get $design m3] [dict get $design copies]]
    lappend lines [format "  Ri margin to the nearer edge of the bias_current row or the joint sum: %.3f uA of ibias" [expr {$ri_margin * 1e6}]]

    lappend lines "" "Error budget at tt, 25 C (1 sigma)" ""
    set budget [dict get $design budget]
    set sigmas [dict get $budget sigmas]
    set gains [dict get $design gains]
    lappend lines [format "  %-34s %12s %14s %10s" error sigma "dvref/derror" "vref mV"]
    foreach {key label unit scale} {
        area_a "HBT area, branch A" % 100 area_b "HBT area, branch B" % 100 area_c "HBT area, branch C" % 100
        vos "OTA input offset" mV 1e3 copy_a "copy into branch A" % 100 copy_b "copy into branch B" % 100
        copy_c "copies into branch C" % 100
    } {
        lappend lines [format "  %-34s %9.3f %-2s %14.4g %10.3f" $label [expr {[dict get $sigmas $key] * $scale}] $unit \
            [dict get $gains $key] [expr {[dict get $budget parts $key] * 1e3}]]
    }
    set groups [dict get $budget groups]
    lappend lines [format "  HBT %.3f mV, OTA %.3f mV, copies %.3f mV; total %.3f mV against a target of %.3f mV" \
        [expr {[dict get $groups hbt] * 1e3}] [expr {[dict get $groups ota] * 1e3}] [expr {[dict get $groups copies] * 1e3}] \
        [expr {[dict get $budget total] * 1e3}] [expr {[dict get $design sigma_target] * 1e3}]]
    set mos_sigma [dict get $design mos_sigma]
    lappend lines [format "  OTA offset parts (mV): pair VT %.3f, pair beta %.3f, load VT %.3f, load beta %.3f" \
        {*}[lmap key {pair_vt pair_beta load_vt load_beta} { expr {[dict get $mos_sigma $key] * 1e3} }]]
    lappend lines [format "  kit: HBT area sigma %g per instance, A_VT %g mV um (nmos) and %g mV um (pmos), A_beta %g %%um (nmos) and %g %%um (pmos)" \
        [dict get $kit hbt_area] [expr {[dict get $kit nmos_vt] * 1e3}] [expr {[dict get $kit pmos_vt] * 1e3}] \
        [expr {[dict get $kit nmos_beta] * 100}] [expr {[dict get $kit pmos_beta] * 100}]]
    lappend lines [format "  The target is (half the vref_mismatch row less the widest spread of vref at tt over its temperatures) / k, k = %g:" $sigma_k]
    lappend lines "  40 samples all inside with 90 % probability need 0.9974 each, which is 3 sigma two-sided."
    lappend lines "  Resistor mismatch and the OTA's systematic offset are left out."

    lappend lines "" "Predictions" ""
    lappend lines [format "  %-16s %6s %9s %9s %9s %9s %9s %9s %9s" corner temp_C vref_V ibias_uA iq_uA vbg_V vbe_min_V box_ppm slope_ppm]
    foreach record $records {
        lappend lines [format "  %-16s %6g %9.4f %9.3f %9.3f %9.4f %9.4f %9.1f %9.1f" [dict get $record corner] [dict get $record temp] \
            [dict get $record vref] [expr {[dict get $record ibias] * 1e6}] [expr {[dict get $record iq] * 1e6}] \
            [dict get $record vbg] [dict get $record vbe] [dict get $record box] [dict get $record slope]]
    }
    lappend lines "  box_ppm is the box TC over -40 C to 85 C in 5 C steps, against vref at 25 C; slope_ppm is vref(85 C) - vref(-40 C) on the same scale."
    set lowest ""
    foreach record $records {
        if {[dict get $record temp] != 85} { continue }
        if {$lowest eq "" || [dict get $record vbe] < [dict get $lowest vbe]} { set lowest $record }
    }
    lassign $kilda::hbt::vbe_valid valid_low valid_high
    if {$lowest ne ""} {
        lappend lines [format "  Lowest VBE at 85 C: %.4f V at %s, against the model card's valid range of %g V to %g V%s" \
            [dict get $lowest vbe] [dict get $lowest corner] $valid_low $valid_high \
            [expr {[dict get $lowest vbe] < $valid_low ? ", below it" : ""}]]
    }

    lappend lines "" "Joint quiescent current (LDO from [dict get $ldo_paths sizes] by kilda::sizer::supply, with the bandgap's ibias)" ""
    lappend lines [format "  %-10s %8s %10s %10s %12s %10s" corner load_mA ibias_uA ldo_uA bandgap_uA sum_uA]
    foreach record $joint {
        lappend lines [format "  %-10s %8g %10.3f %10.2f %12.2f %10.2f" [dict get $record corner] [expr {[dict get $record load] * 1e3}] \
            [expr {[dict get $record ibias] * 1e6}] [expr {[dict get $record ldo_a] * 1e6}] [expr {[dict get $record bandgap_a] * 1e6}] \
            [expr {([dict get $record ldo_a] + [dict get $record bandgap_a]) * 1e6}]]
    }
    lappend lines "  The crossing corners have no LDO corner, so no joint sum is judged there."

    lappend lines "" "Devices (W and L in um; gm/ID at tt from the gm/ID tables, read at L = 4 um and ID/W x L / 4 past that length)" ""
    set mos [dict get $design mos]
    foreach {key label} {mirror "mirror and copies (Pd, branch copies)" pair "OTA1 pair" load "OTA1 load"} {
        lappend lines [format "  %-40s W %6.2f L %6.2f gm/ID %5.1f" $label [dict get $mos $key w_um] [dict get $mos $key l_um] [dict get $mos $key gm_id]]
    }
    dict for {key value} [dict get $mos devices] { lappend lines [format "  %-40s %g" $key $value] }
    return $lines
}

# SIZES FILE
proc kilda::bandgap::sizes_text {design records joint spec_path choices_path} {
    set lines [list "# generated by 'bin/kilda size' (kilda/bandgap.tcl) from $spec_path and $choices_path, do not edit"]
    lappend lines "" "set cell(name) bandgap"
    lappend lines "" "# CORE"
    foreach key {n m m3 copies r1 r2 rt rb ri} { lappend lines "set core($key) [dict get $design $key]" }
    lappend lines "set core(unit_w_um) $kilda::bandgap::unit_w_um" "set core(unit_l_um) $kilda::bandgap::unit_l_um"
    lappend lines "" "# DEVICES"
    dict for {key value} [dict get $design mos devices] { lappend lines "set device($key) $value" }
    foreach key {stack w_um l_um} { lappend lines "set device(startup_$key) [dict get $design startup $key]" }
    lappend lines "" "# CAPACITORS"
    dict for {key value} [dict get $design tiles] { lappend lines "set cap($key) $value" }
    lappend lines "set cap(tile_um) $kilda::bandgap::cmim_um"
    lappend lines "" "# OUTPUT" "set output(filter) [dict get $design filter]"
    lappend lines "" "# BUDGET"
    lappend lines "set budget(sigma_mv) [format %.4g [expr {[dict get $design budget total] * 1e3}]]"
    lappend lines "set budget(target_mv) [format %.4g [expr {[dict get $design sigma_target] * 1e3}]]"
    lappend lines "" "# PREDICTIONS"
    foreach record $records {
        set key "[dict get $record corner],[format %g [dict get $record temp]]"
        lappend lines "set predict($key,vref_v) [format %.5f [dict get $record vref]]"
        lappend lines "set predict($key,ibias_ua) [format %.4f [expr {[dict get $record ibias] * 1e6}]]"
        lappend lines "set predict($key,iq_ua) [format %.4f [expr {[dict get $record iq] * 1e6}]]"
        if {[dict get $record temp] == 25} {
            lappend lines "set predict([dict get $record corner],tc_ppm) [format %.2f [dict get $record box]]"
            lappend lines "set predict([dict get $record corner],slope_ppm) [format %.2f [dict get $record slope]]"
        }
    }
    foreach record $joint {
        lappend lines "set predict([dict get $record corner],[format %g [expr {[dict get $record load] * 1e3}]]m,joint_ua) [format %.3f [expr {([dict get $record ldo_a] + [dict get $record bandgap_a]) * 1e6}]]"
    }
    return "[join $lines \n]\n"
}

# MAIN
variable kilda::bandgap::ldo_paths {spec signoff/ldo.limits.toml sizes design/ldo.sizes.tcl choices design/ldo.choices.tcl tables tests/cases/gmid}

proc kilda::bandgap::run {spec_path choices_path tables_dir sizes_path report_path {listed {}}} {
    variable ldo_paths
    set spec [kilda::spec::read $spec_path]
    set corners [check_spec $spec $spec_path]
    set choices [kilda::sizes::load $choices_path "choices file"]
    check_choices $choices
    set failed_path [kilda::sizer::failed_path $report_path]
    foreach {path what} [list $sizes_path sizes $report_path report $failed_path "failed run's report"] { kilda::sizer::check_output $path $what }
    set kit [kit_mismatch]
    set rppd [kit_rppd]
    set tables [kilda::sizer::tables $tables_dir [lsort -unique [lmap corner $corners { dict get $corner process }]]]
    foreach section [lsort -unique [lmap corner $corners { dict get $corner hbt }]] { kilda::hbt::table $section }
    set ldo [ldo_data [dict merge $ldo_paths [list tables $tables_dir]]]
    set temps [kilda::spec::at $spec vref temp]

    set design [size $spec $corners $choices $tables $kit $rppd]
    lassign [pick_ri $design $spec $corners $temps $tables $ldo] ri ri_margin
    dict set design ri $ri
    dict set design budget [budget $design [dict get $design gains] $kit [dict get $design mos_sigma]]
    dict set design typical_point [core $design [corner_named $corners tt] 25]
    dict set design tiles [dict create cc1 [tiles [dict get $choices ota cc_f]] cc2 [tiles [dict get $choices bias cc_f]] \
        kick [tiles [dict get $choices startup kick_f]]]
    dict set design filter [dict get $choices output filter]

    set records [predictions $design $corners $temps $tables]
    set joint [joint_records $design $corners $tables $ldo]
    set report [list "# generated by 'bin/kilda size' (kilda/bandgap.tcl) from $spec_path and $choices_path, do not edit" ""]
    lappend report {*}[report_lines $spec_path $choices_path $design $records $joint $kit $ri_margin $ldo_paths]
    set messages [concat [judge $records $spec $design] [joint_misses $joint [dict get $ldo limit]]]
    lassign [kilda::sizer::partition $messages $listed] open errors
    if {[llength $open]} { lappend report "" "Listed misses" {*}[lmap line $open { string cat "  " $line }] }
    if {[llength $errors]} { kilda::sizer::fail $failed_path $report $errors }
    set text "[join $report \n]\n"
    kilda::sizer::write_file $sizes_path [sizes_text $design $records $joint $spec_path $choices_path]
    kilda::sizer::write_file $report_path $text
    file delete $failed_path
    return $text
}

# NETLIST
proc kilda::bandgap::whole_size {sizes block key path} {
    set value [kilda::sizes::get $sizes $block $key $path]
    if {![string is integer -strict $value] || $value < 1} { error "sizes file $path: ${block}($key) must be a whole number above zero, not '$value'" }
    return $value
}

proc kilda::bandgap::number_size {sizes block key path} {
    set value [kilda::sizes::get $sizes $block $key $path]
    if {![string is double -strict $value] || $value <= 0} { error "sizes file $path: ${block}($key) must be a number above zero, not '$value'" }
    return $value
}

proc kilda::bandgap::mos {name drain gate source body type w l} {
    return "X$name $drain $gate $source $body sg13_hv_$type w=${w}u l=${l}u"
}

# diode-connected units, collector and base on one node, emitter and bn on
# vss. selft=0 keeps self-heating off: with it on, the model's temperature
# limiter was handed NaN during gmin stepping.
proc kilda::bandgap::diodes {name node count} {
    set lines {}
    for {set i 0} {$i < $count} {incr i} { lappend lines "X$name$i $node $node vss vss npn13G2 Nx=1 selft=0" }
    return $lines
}

proc kilda::bandgap::string_of {name from to count w l} {
    set nodes [list $from]
    for {set i 1} {$i < $count} {incr i} { lappend nodes ${name}_$i }
    lappend nodes $to
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "X$name$i [lindex $nodes $i] [lindex $nodes $i+1] vss rppd w=${w}u l=${l}u b=0"
    }
    return $lines
}

proc kilda::bandgap::caps {name top bottom count side} {
    set lines {}
    for {set i 0} {$i < $count} {incr i} { lappend lines "X$name$i $top $bottom cap_cmim w=${side}u l=${side}u" }
    return $lines
}

proc kilda::bandgap::netlist {sizes path} {
    if {[kilda::sizes::get $sizes cell name $path] ne "bandgap"} { error "sizes file $path is not the bandgap's" }
    foreach key {n m m3 copies r1 r2 rt rb ri} { set $key [whole_size $sizes core $key $path] }
    set unit_w [number_size $sizes core unit_w_um $path]
    set unit_l [number_size $sizes core unit_l_um $path]
    foreach key {mirror_w_um mirror_l_um cascode_w_um cascode_l_um driver_w_um driver_l_um ota_tail_w_um ota_pair_w_um ota_pair_l_um
        ota_load_w_um ota_load_l_um bias_tail_w_um bias_pair_w_um bias_pair_l_um bias_load_w_um bias_load_l_um bias_pass_w_um
        bias_pass_l_um detect_w_um detect_l_um switch_w_um switch_l_um startup_w_um startup_l_um} {
        set d($key) [number_size $sizes device $key $path]
    }
    set stack [whole_size $sizes device startup_stack $path]
    set side [number_size $sizes cap tile_um $path]
    set filter [kilda::sizes::get $sizes output filter $path]
    if {$filter ne "none"} { error "sizes file $path: output(filter) is '$filter', and the netlist knows none only" }

    set lines [list "* generated by 'bin/kilda netlist' (kilda/bandgap.tcl) from $path, do not edit" ".subckt bandgap vin vss vref ibias"]
    lappend lines "* REFERENCE BRANCH"
    lappend lines [mos pd pgate pgate vin vin pmos $d(mirror_w_um) $d(mirror_l_um)]
    lappend lines [mos pdc pcas pcas pgate vin pmos $d(cascode_w_um) $d(cascode_l_um)]
    lappend lines [mos mn pcas o1 vss vss nmos $d(driver_w_um) $d(driver_l_um)]

    lappend lines "* CORE"
    foreach {branch node count} [list a a 1 b b 1 c vbg $copies] {
        for {set j 0} {$j < $count} {incr j} {
            lappend lines [mos p$branch$j n$branch pgate vin vin pmos $d(mirror_w_um) $d(mirror_l_um)]
            lappend lines [mos p${branch}c$j $node pcas n$branch vin pmos $d(cascode_w_um) $d(cascode_l_um)]
        }
    }
    lappend lines {*}[diodes qa a $m]
    lappend lines {*}[string_of r1 b bq $r1 $unit_w $unit_l]
    lappend lines {*}[diodes qb bq [expr {$n * $m}]]
    lappend lines {*}[string_of r2 vbg cq $r2 $unit_w $unit_l]
    lappend lines {*}[diodes qc cq $m3]
    lappend lines {*}[string_of rt vbg vref $rt $unit_w $unit_l]
    lappend lines {*}[string_of rb vref vss $rb $unit_w $unit_l]

    lappend lines "* ERROR AMPLIFIER"
    lappend lines [mos pt1 t1 pgate vin vin pmos $d(ota_tail_w_um) $d(mirror_l_um)]
    lappend lines [mos ma l1 a t1 vin pmos $d(ota_pair_w_um) $d(ota_pair_l_um)]
    lappend lines [mos mb o1 b t1 vin pmos $d(ota_pair_w_um) $d(ota_pair_l_um)]
    lappend lines [mos la l1 l1 vss vss nmos $d(ota_load_w_um) $d(ota_load_l_um)]
    lappend lines [mos lb o1 l1 vss vss nmos $d(ota_load_w_um) $d(ota_load_l_um)]
    lappend lines {*}[caps cc1 o1 vss [whole_size $sizes cap cc1 $path] $side]

    lappend lines "* BIAS OUTPUT"
    lappend lines [mos pt2 t2 pgate vin vin pmos $d(bias_tail_w_um) $d(mirror_l_um)]
    lappend lines [mos m2x l2 xi t2 vin pmos $d(bias_pair_w_um) $d(bias_pair_l_um)]
    lappend lines [mos m2r o2 vref t2 vin pmos $d(bias_pair_w_um) $d(bias_pair_l_um)]
    lappend lines [mos l2a l2 l2 vss vss nmos $d(bias_load_w_um) $d(bias_load_l_um)]
    lappend lines [mos l2b o2 l2 vss vss nmos $d(bias_load_w_um) $d(bias_load_l_um)]
    lappend lines [mos mi xi o2 ibias vin pmos $d(bias_pass_w_um) $d(bias_pass_l_um)]
    lappend lines {*}[caps cc2 o2 vss [whole_size $sizes cap cc2 $path] $side]
    lappend lines {*}[string_of ri xi vss $ri $unit_w $unit_l]

    # The stack keeps a DC pull-up on x: without one the block has a
    # zero-current operating point, and ngspice's op did not converge at
    # ss, -40 C, 3.0 V. Its gates sit on vbg, not vss, so that the top
    # device has vin less vbg across gate and body once the core runs
    # (2.8 V at 3.6 V), inside the 3.3 V rating; at vss it had all of vin.
    lappend lines "* START-UP"
    for {set i 0} {$i < $stack} {incr i} {
        set top [expr {$i == 0 ? "vin" : "w$i"}]
        set bottom [expr {$i == $stack - 1 ? "x" : "w[expr {$i + 1}]"}]
        lappend lines [mos pw$i $top vbg $bottom vin pmos $d(startup_w_um) $d(startup_l_um)]
    }
    lappend lines [mos mdet x l1 vss vss nmos $d(detect_w_um) $d(detect_l_um)]
    lappend lines [mos ms pcas x vss vss nmos $d(switch_w_um) $d(switch_l_um)]
    lappend lines {*}[caps cx vin x [whole_size $sizes cap kick $path] $side]
    lappend lines ".ends bandgap"
    return "[join $lines \n]\n"
}
