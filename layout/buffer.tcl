# Run from the project root: magic -dnull -noconsole -rcfile RC layout/buffer.tcl
# KILDA_SIZES and KILDA_LAYOUT override the sizes file and the output folder.

source [file join [pwd] layout lib.tcl]
source [file join [pwd] layout mos.tcl]
lassign [tiler_paths] sizes_file out_dir

# SPACINGS
set ring_gap 1.5           ;# device box to the outer edge of its tie ring
set well_space 4.6         ;# tie rings of wells on different nets, 3.2 um of p-well (NBL.c)
set well_edge 0.7          ;# n-well beyond a tie ring
set substrate_gap 2.0      ;# n-well or NMOS box to the substrate ring
set power_strap 2.0        ;# follower, cascode and clamp straps
set row_units 32           ;# most adaptive pull-up units in one row

# wide devices are split into fingers of about 10 um, as in the schematic
proc fingers_of {w_um} { return [expr {max(1, int(ceil($w_um / 10.0)))}] }

if {[catch {
    set rings [rings_of ldo_buffer]
    foreach kind {well substrate} {
        if {$kind ni $rings} { error "ring table lists no $kind ring for ldo_buffer" }
    }
    set sizes [kilda::sizes::load $sizes_file]
    foreach key {floor_units adaptive_units} {
        set $key [tiler_count $sizes $sizes_file buffer $key]
    }
    foreach key {cascode_bias_stack keeper_stack keeper_bias_stack} {
        set $key [tiler_count $sizes $sizes_file clamp $key]
    }
    foreach {block key} {
        buffer w_um buffer l_um
        clamp cascode_w_um clamp cascode_l_um clamp switch_w_um clamp switch_l_um
        clamp cascode_bias_w_um clamp cascode_bias_l_um clamp keeper_w_um clamp keeper_l_um
        clamp windup_w_um clamp windup_l_um
        bias unit_p_um bias unit_n_um bias l_um
    } {
        set value [kilda::sizes::get $sizes $block $key $sizes_file]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizes file $sizes_file: ${block}($key) must be a positive number, not '$value'"
        }
        set size($block,$key) $value
    }
} message]} {
    tiler_stop buffer $message
}

file mkdir $out_dir
load ldo_buffer
snap internal
box 0 0 0 0

proc rect_of {device key} { return [dict get $device $key] }

# cuts over the part of a tie ring side that a metal crosses
proc ring_cuts {low high x1 x2 y1 y2} {
    via_stack_between $low $high [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# a Via2 site on a one-column drain, on a Metal2 pad grown to the left
proc drain_site {device} {
    lassign [dict get $device d] x1 y1 x2 y2
    paint_rect metal2 [expr {$x1 - 1.0}] $y1 $x2 $y2
    return [list [expr {$x1 - 0.94}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]]
}

set unit_p $size(bias,unit_p_um)
set unit_n $size(bias,unit_n_um)
set unit_l $size(bias,l_um)

# NMOS BAND
# The clamp and the sink are upside down, sources on the substrate ring.
set left [expr {1.0 + $substrate_gap + $well_edge + $ring_gap}]
set nmos_y [expr {1.0 + 0.5}]
set clamp [mos_device nmos $size(clamp,switch_w_um) $size(clamp,switch_l_um) \
    [fingers_of $size(clamp,switch_w_um)] $left $nmos_y -strap $power_strap -upsidedown 1]
set x [expr {[lindex [dict get $clamp box] 2] + 2.0}]
set sink_row [mos_unit_row nmos $unit_n $unit_l 1 $x $nmos_y -upsidedown 1]
set sink [dict get $sink_row device]
set nmos_top [expr {max([lindex [dict get $clamp box] 3], [lindex [dict get $sink_row box] 3])}]

# C BAND: FOLLOWER CASCODE IN ITS OWN WELL
set cascode_ring_y1 [expr {$nmos_top + $substrate_gap + $well_edge}]
set cascode [mos_device pmos $size(clamp,cascode_w_um) $size(clamp,cascode_l_um) \
    [fingers_of $size(clamp,cascode_w_um)] $left [expr {$cascode_ring_y1 + $ring_gap}] -strap $power_strap]
lassign [dict get $cascode box] - - cascode_x2 cascode_y2
set cascode_ring_y2 [expr {$cascode_y2 + $ring_gap}]

# F BAND: FOLLOWER, CASCODE BIAS WELLS, SMALL VIN WELL
set follower_ring_y1 [expr {$cascode_ring_y2 + $well_space}]
set band_y [expr {$follower_ring_y1 + $ring_gap}]
set follower [mos_device pmos $size(buffer,w_um) $size(buffer,l_um) \
    [fingers_of $size(buffer,w_um)] $left $band_y -strap $power_strap]
lassign [dict get $follower box] - - follower_x2 follower_y2
set follower_ring_y2 [expr {$follower_y2 + $ring_gap}]
set follower_ring [list [expr {$left - $ring_gap}] $follower_ring_y1 [expr {$follower_x2 + $ring_gap}] $follower_ring_y2]

# cascode_bias2 and up, each in a well on its own source, the last one leftmost
set ring_x [expr {[lindex $follower_ring 2] + $well_space}]
set bias_wells {}
for {set i $cascode_bias_stack} {$i >= 2} {incr i -1} {
    set device [mos_device pmos $size(clamp,cascode_bias_w_um) $size(clamp,cascode_bias_l_um) 1 \
        [expr {$ring_x + $ring_gap}] $band_y -upsidedown 1]
    mos_diode_columns $device
    set ring [list $ring_x $follower_ring_y1 [expr {[lindex [dict get $device box] 2] + $ring_gap}] $follower_ring_y2]
    dict set bias_wells $i [dict create device $device ring $ring]
    set ring_x [expr {[lindex $ring 2] + $well_space}]
}

# cascode_bias1 and the windup device share a well on vin
set small_x1 $ring_x
set bias_first [mos_device pmos $size(clamp,cascode_bias_w_um) $size(clamp,cascode_bias_l_um) 1 \
    [expr {$small_x1 + $ring_gap}] $band_y -upsidedown 1]
mos_diode_columns $bias_first
set windup [mos_device pmos $size(clamp,windup_w_um) $size(clamp,windup_l_um) 1 \
    [expr {[lindex [dict get $bias_first box] 2] + 1.0}] $band_y -upsidedown 1]
mos_diode_columns $windup
set small_ring [list $small_x1 $follower_ring_y1 [expr {[lindex [dict get $windup box] 2] + $ring_gap}] $follower_ring_y2]

# VIN WELL: PULL-UP ROWS AND KEEPERS
set vin_ring_y1 [expr {$follower_ring_y2 + $well_space}]
set row_y [expr {$vin_ring_y1 + $ring_gap}]
set pull_row [mos_unit_row pmos $unit_p $unit_l $floor_units $left $row_y]
set pull [dict get $pull_row device]
set x [expr {[lindex [dict get $pull_row box] 2] + 2.0}]
set keeper_bias [mos_stack pmos $size(clamp,keeper_w_um) $size(clamp,keeper_l_um) $keeper_bias_stack \
    $x $row_y -diodes 1 -upsidedown 1]
set x [lindex [dict get $keeper_bias box] 2]
set keeper [mos_stack pmos $size(clamp,keeper_w_um) $size(clamp,keeper_l_um) $keeper_stack \
    $x $row_y -upsidedown 1]
set first_keeper [lindex [dict get $keeper devices] 0]
set last_keeper [lindex [dict get $keeper devices] end]
set last_bias [lindex [dict get $keeper_bias devices] end]
set row_right [lindex [dict get $keeper box] 2]
set row_y [expr {max([lindex [dict get $pull_row box] 3], [lindex [dict get $keeper box] 3])}]

# the adaptive units in rows of nearly equal length
set adaptive_rows {}
set row_count [expr {($adaptive_units + $row_units - 1) / $row_units}]
for {set r 0} {$r < $row_count} {incr r} {
    set units [expr {$adaptive_units / $row_count + ($r < $adaptive_units % $row_count)}]
    set row [mos_unit_row pmos $unit_p $unit_l $units $left $row_y]
    lappend adaptive_rows $row
    set row_right [expr {max($row_right, [lindex [dict get $row box] 2])}]
    set row_y [lindex [dict get $row box] 3]
}
set vin_ring [list [expr {$left - $ring_gap}] $vin_ring_y1 [expr {$row_right + $ring_gap}] [expr {$row_y + $ring_gap}]]

# the cascode ring reaches under the windup device, whose source lands on it
set cascode_ring [list [expr {$left - $ring_gap}] $cascode_ring_y1 \
    [expr {max($cascode_x2, [lindex [dict get $windup box] 2]) + $ring_gap}] $cascode_ring_y2]

# RINGS
well_tie_ring {*}$cascode_ring
well_tie_ring {*}$follower_ring
dict for {i well} $bias_wells { well_tie_ring {*}[dict get $well ring] }
well_tie_ring {*}$small_ring
well_tie_ring {*}$vin_ring

set cell_x2 $left
foreach ring [list $cascode_ring $small_ring $vin_ring] {
    set cell_x2 [expr {max($cell_x2, [lindex $ring 2] + $well_edge + $substrate_gap + 1.0)}]
}
set cell_y2 [expr {[lindex $vin_ring 3] + $well_edge + $substrate_gap + 1.0}]
substrate_ring 0 0 $cell_x2 $cell_y2

# SOURCES TO THEIR RINGS
# Each source strap is filled out to the facing side of its own tie ring.
proc fill_to_ring {strap ring} {
    lassign $strap x1 y1 x2 y2
    lassign $ring - ring_y1 - ring_y2
    if {abs($y1 - $ring_y1) < abs($ring_y2 - $y2)} {
        paint_rect metal1 $x1 [expr {$ring_y1 + 0.5}] $x2 $y2
    } else {
        paint_rect metal1 $x1 $y1 $x2 [expr {$ring_y2 - 0.5}]
    }
}
set cell_ring [list 0 0 $cell_x2 $cell_y2]
fill_to_ring [rect_of $clamp s] $cell_ring
fill_to_ring [dict get $sink_row rail] $cell_ring
fill_to_ring [rect_of $cascode s] $cascode_ring
fill_to_ring [rect_of $follower s] $follower_ring
dict for {i well} $bias_wells { fill_to_ring [rect_of [dict get $well device] s] [dict get $well ring] }
fill_to_ring [rect_of $bias_first s] $small_ring
fill_to_ring [rect_of [lindex [dict get $keeper_bias devices] 0] s] $vin_ring
fill_to_ring [rect_of $first_keeper s] $vin_ring

# pull-up rails run out to the sides of the vin ring
lassign $vin_ring vin_x1 - vin_x2
lassign [dict get $pull_row rail] - y1 x2 y2
paint_rect metal1 [expr {$vin_x1 + 0.5}] $y1 $x2 $y2
foreach row $adaptive_rows {
    lassign [dict get $row rail] - y1 - y2
    paint_rect metal1 [expr {$vin_x1 + 0.5}] $y1 [expr {$vin_x2 - 0.5}] $y2
}

# the small vin well's ring joins the big one on Metal2
lassign $small_ring - - x2 y2
paint_rect metal2 [expr {$x2 - 3.0}] [expr {$y2 - 1.0}] [expr {$x2 - 1.0}] [expr {[lindex $vin_ring 1] + 1.0}]
ring_cuts 1 2 [expr {$x2 - 3.0}] [expr {$x2 - 1.0}] [expr {$y2 - 1.0}] $y2
ring_cuts 1 2 [expr {$x2 - 3.0}] [expr {$x2 - 1.0}] [lindex $vin_ring 1] [expr {[lindex $vin_ring 1] + 1.0}]

# FOLLOWER DRAIN AND CASCODE DRAIN
# Short Metal2 bridges, each under the 10 um of the wide-metal rules, from
# the follower's drain to the cascode ring and from the cascode's drain to
# the clamp's.
proc bridges {x1 x2 y1 y2} {
    set count [expr {int(ceil(($x2 - $x1 + 1.0) / 9.0))}]
    set width [expr {($x2 - $x1 - ($count - 1) * 1.0) / $count}]
    set spans {}
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x1 + $i * ($width + 1.0)}]
        paint_rect metal2 $left $y1 [expr {$left + $width}] $y2
        lappend spans [list $left [expr {$left + $width}]]
    }
    return $spans
}
lassign [rect_of $follower d] x1 - x2 y2
foreach span [bridges $x1 $x2 [expr {[lindex $cascode_ring 3] - 1.0}] $y2] {
    ring_cuts 1 2 {*}$span [expr {[lindex $cascode_ring 3] - 1.0}] [lindex $cascode_ring 3]
}
lassign [rect_of $cascode d] cx1 - cx2 cy1
lassign [rect_of $clamp d] kx1 ky1 kx2
bridges [expr {max($cx1, $kx1)}] [expr {min($cx2, $kx2)}] $ky1 $cy1

# windup source down to the cascode ring
lassign [rect_of $windup s] x1 y1 x2 y2
paint_rect metal1 [expr {$x1 - 0.6}] $y1 $x2 $y2
via_stack_between 1 2 [expr {$x1 - 0.54}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
paint_rect metal2 [expr {$x1 - 0.6}] [expr {[lindex $cascode_ring 3] - 1.0}] $x2 $y2
ring_cuts 1 2 [expr {$x1 - 0.6}] $x2 [expr {[lindex $cascode_ring 3] - 1.0}] [lindex $cascode_ring 3]

# CASCODE BIAS CHAIN
# Each drain runs left on Metal2 to the ring of the next device's well; the
# last drain is cascode_gate.
set chain [list $bias_first]
for {set i 2} {$i <= $cascode_bias_stack} {incr i} { lappend chain [dict get $bias_wells $i device] }
for {set i 0} {$i < [llength $chain] - 1} {incr i} {
    lassign [rect_of [lindex $chain $i] d] - y1 x2 y2
    set ring [dict get $bias_wells [expr {$i + 2}] ring]
    lassign $ring - - ring_x2
    paint_rect metal2 [expr {$ring_x2 - 1.0}] $y1 $x2 $y2
    via_stack_between 1 2 [expr {$ring_x2 - 0.85}] [expr {$y1 + 0.06}] [expr {$ring_x2 - 0.15}] [expr {$y2 - 0.06}]
}
set bias_site [drain_site [lindex $chain end]]
via_stack_between 2 3 {*}$bias_site

# CASCODE_GATE
# A Metal4 trunk from the sink's drain to the bottom edge, up through the
# cascode's gate line and the bias chain's line.
set sink_site [drain_site $sink]
via_stack_between 2 4 {*}$sink_site
lassign $sink_site trunk_x1 - trunk_x2
paint_rect metal4 [expr {$trunk_x1 - 0.06}] 0 [expr {$trunk_x2 + 0.06}] [expr {[lindex $bias_site 3] + 0.06}]
set pad [mos_gate_pad $cascode left]
via_stack_between 1 3 {*}$pad
paint_rect metal3 [lindex $pad 0] [expr {[lindex $pad 1] - 0.06}] $trunk_x2 [expr {[lindex $pad 3] + 0.06}]
via_stack_between 3 4 $trunk_x1 [lindex $pad 1] $trunk_x2 [lindex $pad 3]
paint_rect metal3 $trunk_x1 [expr {[lindex $bias_site 1] - 0.06}] [lindex $bias_site 2] [expr {[lindex $bias_site 3] + 0.06}]
via_stack_between 3 4 $trunk_x1 [lindex $bias_site 1] $trunk_x2 [lindex $bias_site 3]

# AMP_OUT
# The follower's gate, a line to the windup device's gate and the left edge.
set pad [mos_gate_pad $follower left]
via_stack_between 1 3 {*}$pad
set amp_line [list 0 [expr {[lindex $pad 1] - 0.06}] 0 [expr {[lindex $pad 3] + 0.06}]]
set windup_pad [mos_gate_pad $windup left]
via_stack_between 1 3 {*}$windup_pad
paint_rect metal3 0 [lindex $amp_line 1] [expr {[lindex $windup_pad 2] + 0.06}] [lindex $amp_line 3]
paint_rect metal3 [expr {[lindex $windup_pad 0] - 0.06}] [lindex $amp_line 1] \
    [expr {[lindex $windup_pad 2] + 0.06}] [lindex $windup_pad 3]

# GATE
# The follower's source strap leaves by the left edge on Metal2 and Metal3.
# A Metal3 trunk over the pull-up rows takes every pull-up drain down to the
# follower's ring, which is gate.
lassign [rect_of $follower s] x1 y1 x2 y2
set gate_port [list 0 $y1 [expr {$x1 + 5.0}] $y2]
paint_rect metal2 {*}$gate_port
paint_rect metal3 {*}$gate_port
via_stack_between 1 3 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x1 + 4.85}] [expr {$y2 - 0.15}]

set pads [mos_gate_pad $pull left]
lassign [dict get $pull g] gx1
set trunk [list [expr {$gx1 + 2.2}] [expr {$gx1 + 4.2}]]
lassign $trunk x1 x2
set rows [list $pull {*}[lmap row $adaptive_rows {dict get $row device}]]
lassign [rect_of [lindex $rows end] d] - - - top
paint_rect metal3 $x1 [expr {[lindex $follower_ring 3] - 1.0}] $x2 $top
ring_cuts 1 3 $x1 $x2 [expr {[lindex $follower_ring 3] - 1.0}] [lindex $follower_ring 3]
foreach row $rows {
    lassign [rect_of $row d] - y1 - y2
    via_stack_between 2 3 [expr {$x1 + 0.1}] [expr {$y1 + 0.06}] [expr {$x2 - 0.1}] [expr {$y2 - 0.06}]
}

# The last keeper's drain rises on Metal3 above the keepers and runs left to
# the trunk, clear of the keeper_gate pad beside the drain line.
lassign [rect_of $last_keeper d] dx1 dy1 dx2 dy2
paint_rect metal2 $dx1 $dy1 [expr {$dx2 + 1.0}] $dy2
set keeper_site [list [expr {$dx2 + 0.1}] [expr {$dy1 + 0.06}] [expr {$dx2 + 0.94}] [expr {$dy2 - 0.06}]]
via_stack_between 2 3 {*}$keeper_site
set line_y [expr {[lindex [dict get $keeper box] 3] + 0.8}]
paint_rect metal3 [expr {[lindex $keeper_site 0] - 0.06}] $dy1 [expr {[lindex $keeper_site 2] + 0.06}] [expr {$line_y + 0.6}]
paint_rect metal3 $x1 $line_y [expr {[lindex $keeper_site 2] + 0.06}] [expr {$line_y + 0.6}]

# IBIAS AND PA_SLOW
via_stack_between 1 3 {*}$pads
paint_rect metal3 0 [expr {[lindex $pads 1] - 0.06}] [lindex $pads 2] [expr {[lindex $pads 3] + 0.06}]
set pa_low {}
foreach row $adaptive_rows {
    set pad [mos_gate_pad [dict get $row device] left]
    via_stack_between 1 3 {*}$pad
    if {$pa_low eq ""} { set pa_low [lindex $pad 1] }
}
set pa_line [list [expr {[lindex $pads 0] - 0.06}] [expr {$pa_low - 0.06}] [expr {[lindex $pads 2] + 0.06}] $cell_y2]
paint_rect metal3 {*}$pa_line

# KEEPER_GATE
# The last bias diode's drain joins the keepers' gate bar, and a Metal4
# trunk takes keeper_gate down to the keeper diode in the NMOS band.
lassign [rect_of $last_bias g] - gy1
lassign [mos::column_x $last_bias 1] - cx2
lassign [rect_of $first_keeper g] kx1 - - gy2
paint_rect metal1 $cx2 $gy1 $kx1 $gy2
set keeper_pad [mos_gate_pad $first_keeper left]
via_stack_between 1 4 {*}$keeper_pad
lassign $keeper_pad x1 - x2
set diode_x [lindex [dict get $first_keeper box] 0]
set diode [mos_device nmos $size(clamp,keeper_w_um) $size(clamp,keeper_l_um) 1 $diode_x $nmos_y -upsidedown 1]
mos_diode_columns $diode
set diode_pad [mos_gate_pad $diode left]
via_stack_between 1 4 {*}$diode_pad
paint_rect metal4 [expr {$x1 - 0.06}] [lindex $diode_pad 1] [expr {$x2 + 0.06}] [lindex $keeper_pad 3]
if {[lindex [dict get $diode box] 0] < [lindex [dict get $sink_row box] 2] + 1.0} {
    tiler_stop buffer "the keeper diode at x [format %.2f $diode_x] runs into the cascode sink"
}

# NMOS PORTS
# ncas, nb and vout leave by the bottom edge on Metal3.
set clamp_pad [mos_gate_pad $clamp left]
via_stack_between 1 3 {*}$clamp_pad
paint_rect metal3 [expr {[lindex $clamp_pad 0] - 0.06}] 0 [expr {[lindex $clamp_pad 2] + 0.06}] [lindex $clamp_pad 3]
set sink_pad [mos_gate_pad $sink left]
via_stack_between 1 3 {*}$sink_pad
paint_rect metal3 [expr {[lindex $sink_pad 0] - 0.06}] 0 [expr {[lindex $sink_pad 2] + 0.06}] [lindex $sink_pad 3]
lassign [rect_of $diode s] x1 y1 x2 y2
paint_rect metal1 [expr {$x1 - 0.6}] $y1 $x2 $y2
set vout_site [list [expr {$x1 - 0.54}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]]
via_stack_between 1 3 {*}$vout_site
paint_rect metal3 [expr {[lindex $vout_site 0] - 0.06}] 0 [expr {[lindex $vout_site 2] + 0.06}] [lindex $vout_site 3]

# VIN TO THE TOP EDGE
lassign $vin_ring - - x2 y2
set vin_port [list [expr {$x2 - 6.0}] [expr {$y2 - 1.0}] [expr {$x2 - 2.0}] $cell_y2]
paint_rect metal3 {*}$vin_port
ring_cuts 1 3 [expr {$x2 - 6.0}] [expr {$x2 - 2.0}] [expr {$y2 - 1.0}] $y2

# PORTS
set edge 0.5
port_label vin metal3 [lindex $vin_port 0] [expr {$cell_y2 - $edge}] [lindex $vin_port 2] $cell_y2 1
port_label vss metal1 0 0 1.0 $cell_y2 2
port_label vout metal3 [expr {[lindex $vout_site 0] - 0.06}] 0 [expr {[lindex $vout_site 2] + 0.06}] $edge 3
port_label gate metal2 0 [lindex $gate_port 1] $edge [lindex $gate_port 3] 4
port_label amp_out metal3 0 [lindex $amp_line 1] $edge [lindex $amp_line 3] 5
port_label ibias metal3 0 [expr {[lindex $pads 1] - 0.06}] $edge [expr {[lindex $pads 3] + 0.06}] 6
port_label pa_slow metal3 [lindex $pa_line 0] [expr {$cell_y2 - $edge}] [lindex $pa_line 2] $cell_y2 7
port_label ncas metal3 [expr {[lindex $clamp_pad 0] - 0.06}] 0 [expr {[lindex $clamp_pad 2] + 0.06}] $edge 8
port_label nb metal3 [expr {[lindex $sink_pad 0] - 0.06}] 0 [expr {[lindex $sink_pad 2] + 0.06}] $edge 9
port_label cascode_gate metal4 [expr {$trunk_x1 - 0.06}] 0 [expr {$trunk_x2 + 0.06}] $edge 10

save [file join $out_dir ldo_buffer]
set devices [expr {8 + $cascode_bias_stack + $keeper_stack + $keeper_bias_stack}]
set dummies [expr {2 * ($row_count + 2)}]
puts "buffer: $devices devices and $dummies dummies, $floor_units + $adaptive_units pull-up units in 1 + $row_count rows, [format %.2f $cell_x2] x [format %.2f $cell_y2] um"
quit -noprompt
