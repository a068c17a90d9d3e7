# Run from the project root: magic -dnull -noconsole -rcfile RC layout/ldo.tcl
# KILDA_SIZES overrides the sizes file, and KILDA_LAYOUT the folder that holds
# the sub-blocks and takes the output.

source [file join [pwd] layout lib.tcl]
lassign [tiler_paths] sizes_file out_dir

set blocks {ldo_pass ldo_bias ldo_adapt ldo_amp ldo_buffer ldo_cc ldo_cff ldo_cfilter ldo_cbypass ldo_rz ldo_rfilter ldo_divider}
set nested {ldo_input_pair}

# PORTS OF A SUB-BLOCK
# the port labels of a .mag as layer x1 y1 x2 y2, in um of its own origin
proc mag_ports {path} {
    lassign [mag_text $path] text scale
    set ports [dict create]
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set ports $name [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]]
    }
    return $ports
}

if {[catch {
    kilda::sizes::load $sizes_file
    set labels [dict create]
    foreach cell [concat $blocks $nested] {
        set path [file join $out_dir $cell.mag]
        if {![file readable $path] || ![file isfile $path]} { error "$cell is not built, $path is missing" }
        dict set labels $cell [mag_ports $path]
    }
} message]} {
    tiler_stop ldo [join [split $message \n] " "]
}

# The top cell is opened before the search path gains the output folder, so
# an ldo.mag left there by an earlier run is never read back in.
load ldo
addpath $out_dir
addpath layout/leaf

set extent [dict create]
foreach cell $blocks {
    load $cell
    dict set extent $cell [drawn_extent]
}
load ldo
snap internal
box 0 0 0 0

# PLACEMENT
# Each instance keeps its cell, the lower left corner of its box in the top
# cell and its flip, so that points of the cell can be carried over.
set placed [dict create]

proc place {name cell x y {flip ""}} {
    global placed
    place_leaf $cell $x $y {*}$flip
    select clear
    dict set placed $name [list $cell $x $y $flip]
}

# a point of an instance, from its cell's coordinates to the top cell's
proc top_point {name x y} {
    global placed extent
    lassign [dict get $placed $name] cell ox oy flip
    lassign [dict get $extent $cell] bx1 by1 bx2 by2
    if {$flip eq "sideways"} {
        set x [expr {$ox + $bx2 - $x}]
    } else {
        set x [expr {$ox + $x - $bx1}]
    }
    return [list $x [expr {$oy + $y - $by1}]]
}

proc top_rect {name x1 y1 x2 y2} {
    lassign [top_point $name $x1 $y1] a b
    lassign [top_point $name $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

proc port_of {name port} {
    global placed labels
    set cell [lindex [dict get $placed $name] 0]
    return [dict get $labels $cell $port]
}

proc box_of {name} {
    global placed extent
    set cell [lindex [dict get $placed $name] 0]
    return [top_rect $name {*}[dict get $extent $cell]]
}

proc draw {layer x1 y1 x2 y2} {
    paint_rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# a rectangle given in an instance's coordinates
proc local {name layer x1 y1 x2 y2} {
    draw $layer {*}[top_rect $name $x1 $y1 $x2 $y2]
}

# Via1 with Metal2 0.05 um past the cut on every side, because the wires
# that end on it would leave no end cap (M2.c1)
proc via1_pad {x y} {
    via1_at $x $y
    paint_rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc local_via1 {name x y} {
    via1_pad {*}[top_point $name $x $y]
}

proc level {layer} {
    if {![regexp {^metal(\d)$} $layer -> number]} { error "ldo: no metal level in '$layer'" }
    return $number
}

# RISERS
# Every net but vout and vsense has one Metal4 trunk in the channel between
# the rows. A port reaches it on a Metal5 riser from a via stack beside its
# cell; the riser list is checked for clashes before anything is drawn on it.
set risers {}
set wide_nets {vin vss}

proc net_width {net} {
    global wide_nets
    return [expr {$net in $wide_nets ? 1.0 : 0.6}]
}

# a via stack from LAYER up to Metal5 at a point of an instance, and the
# riser that starts there
proc riser_at {name net layer x y} {
    global risers
    lassign [top_point $name $x $y] tx ty
    set half [expr {$net in $::wide_nets ? 0.3 : 0.15}]
    set from [level $layer]
    if {$from < 5} {
        via_stack [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$ty + $half}] $from 5
    }
    lappend risers [list $net $tx $ty]
}

# a port on a cell edge, carried straight out by LENGTH on its own layer
proc escape {name port side length} {
    lassign [port_of $name $port] layer x1 y1 x2 y2
    switch $side {
        left   { set wire [list [expr {$x1 - $length}] $y1 $x1 $y2]; set end [list [expr {$x1 - $length + 0.25}] [expr {($y1 + $y2) / 2.0}]] }
        right  { set wire [list $x2 $y1 [expr {$x2 + $length}] $y2]; set end [list [expr {$x2 + $length - 0.25}] [expr {($y1 + $y2) / 2.0}]] }
        up     { set wire [list $x1 $y2 $x2 [expr {$y2 + $length}]]; set end [list [expr {($x1 + $x2) / 2.0}] [expr {$y2 + $length - 0.25}]] }
        down   { set wire [list $x1 [expr {$y1 - $length}] $x2 $y1]; set end [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - $length + 0.25}]] }
    }
    local $name $layer {*}$wire
    return [list $layer {*}$end]
}

proc escape_riser {name port net side length} {
    riser_at $name $net {*}[escape $name $port $side $length]
}

# a Metal1 stub out of the substrate ring on one side of an instance's box,
# at POSITION along that side in the cell's coordinates
proc ring_riser {name side position length} {
    global placed extent
    set cell [lindex [dict get $placed $name] 0]
    lassign [dict get $extent $cell] x1 y1 x2 y2
    switch $side {
        left   { local $name metal1 [expr {$x1 - $length}] [expr {$position - 0.5}] [expr {$x1 + 0.5}] [expr {$position + 0.5}]; set end [list [expr {$x1 - $length + 0.5}] $position] }
        top    { local $name metal1 [expr {$position - 0.5}] [expr {$y2 - 0.5}] [expr {$position + 0.5}] [expr {$y2 + $length}]; set end [list $position [expr {$y2 + $length - 0.5}]] }
        bottom { local $name metal1 [expr {$position - 0.5}] [expr {$y1 - $length}] [expr {$position + 0.5}] [expr {$y1 + 0.5}]; set end [list $position [expr {$y1 - $length + 0.5}]] }
    }
    riser_at $name vss metal1 {*}$end
}

# a port inside a cell, on Metal1: Via1 on it and a Metal2 wire out to X Y,
# which runs in x first when HORIZONTAL is set
proc inner_riser {name port net x y {horizontal 0}} {
    lassign [port_of $name $port] - x1 y1 x2 y2
    set px [expr {($x1 + $x2) / 2.0}]
    set py [expr {($y1 + $y2) / 2.0}]
    local_via1 $name $px $py
    if {$horizontal} {
        local $name metal2 $px [expr {$py - 0.25}] $x [expr {$py + 0.25}]
    } else {
        local $name metal2 [expr {$px - 0.25}] $py [expr {$px + 0.25}] $y
    }
    riser_at $name $net metal2 $x $y
}

# the well-tie ring of a cell, which is vin: Via1 on it at Y and Metal2 out to X
proc well_riser {name ring_x y x} {
    local_via1 $name $ring_x $y
    local $name metal2 $x [expr {$y - 0.3}] $ring_x [expr {$y + 0.3}]
    riser_at $name vin metal2 $x $y
}

# A capacitor array's ports sit on its lower left tile. The top plate leaves
# on TopMetal1 and drops to Metal5 through TopVia1 outside the ring, and the
# bottom plate leaves on Metal5. DIRECTION is down or left in the cell.
proc cap_risers {name top_net bottom_net direction} {
    global placed extent
    set cell [lindex [dict get $placed $name] 0]
    lassign [dict get $extent $cell] x1 y1
    if {$direction eq "down"} {
        set end [expr {$y1 - 3.4}]
        local $name metal6 2.0 10.0 6.0 $end
        local $name via5 3.5 [expr {$end + 0.6}] 4.5 [expr {$end + 1.6}]
        local $name metal5 3.3 [expr {$end + 0.4}] 4.7 [expr {$end + 1.8}]
        riser_at $name $top_net metal5 4.0 [expr {$end + 1.1}]
        local $name metal5 12.0 0.0 16.0 [expr {$end + 0.4}]
        riser_at $name $bottom_net metal5 14.0 [expr {$end + 0.9}]
    } else {
        set end [expr {$x1 - 6.4}]
        local $name metal6 10.0 12.0 $end 16.0
        local $name via5 [expr {$end + 0.5}] 13.5 [expr {$end + 1.5}] 14.5
        local $name metal5 [expr {$end + 0.3}] 13.3 [expr {$end + 1.7}] 14.7
        riser_at $name $top_net metal5 [expr {$end + 1.0}] 14.0
        local $name metal5 0.0 2.0 [expr {$end - 3.5}] 6.0
        riser_at $name $bottom_net metal5 [expr {$end - 3.0}] 4.0
    }
}

# FLOORPLAN
# The pass array stands at the right edge with vout along the bottom and vin
# along the top. Left of it, beyond the gate bus, the core is in two rows
# with the trunk channel between them, and the Miller array fills the left
# edge of the block.
set row_y 14.0             ;# room under the lower row for the vout strap
set gap 16.0               ;# between neighbours in a row
set gate_channel 20.0      ;# buffer to pass array

set cc_box [dict get $extent ldo_cc]
set cc_width [expr {[lindex $cc_box 2] - [lindex $cc_box 0]}]
place cc ldo_cc 0 $row_y sideways

set x [expr {$cc_width + 22.0}]
set lower_x $x
foreach {name cell flip} {rfilter ldo_rfilter "" bias ldo_bias "" amp ldo_amp "" divider ldo_divider sideways buffer ldo_buffer sideways} {
    place $name $cell $x $row_y $flip
    lassign [dict get $extent $cell] x1 - x2 -
    set x [expr {$x + $x2 - $x1 + $gap}]
}
set buffer_right [lindex [box_of buffer] 2]
set pass_x [expr {$buffer_right + $gate_channel}]
place pass ldo_pass $pass_x 0
lassign [box_of pass] - - block_x2 block_y2

# LOWER ROW PORTS
cap_risers cc lag vin left
ring_riser cc left 30.0 13.4

inner_riser rfilter a pa 1.65 -5.75
inner_riser rfilter b pa_slow 18.45 24.75
ring_riser rfilter top 8.0 3.0

escape_riser bias pcas pcas left 1.6
escape_riser bias ncas ncas left 3.1
escape_riser bias nb nb left 4.6
escape_riser bias ibias ibias left 6.1
well_riser bias -1.0 15.0 -12.8
ring_riser bias left 22.0 10.3

escape_riser amp vin vin up 2.0
escape_riser amp ibias ibias up 2.0
escape_riser amp pcas pcas up 2.0
escape_riser amp nb nb down 2.3
escape_riser amp ncas ncas down 2.3
escape_riser amp fb fb left 2.3
escape_riser amp vref vref right 2.3
escape_riser amp amp_out amp_out right 4.1
ring_riser amp left 40.0 4.8

inner_riser divider tap fb 17.75 24.25
ring_riser divider top 30.0 3.0

escape_riser buffer vin vin up 2.1
escape_riser buffer pa_slow pa_slow up 2.1
escape_riser buffer amp_out amp_out left 2.45
escape_riser buffer ibias ibias left 4.45
escape_riser buffer ncas ncas down 2.45
escape_riser buffer nb nb down 2.45
escape_riser buffer cascode_gate cascode_gate down 4.45

# GATE BUS
# Metal2 and Metal3 in parallel, 3 um wide, from the buffer's gate port down
# the gate channel to the pass array's gate at its lower left corner.
lassign [port_of pass gate] - gx1 gy1 gx2 gy2
lassign [top_rect pass $gx1 $gy1 $gx2 $gy2] pass_gate_x1 pass_gate_y1 pass_gate_x2 pass_gate_y2
lassign [port_of buffer gate] - bx1 by1 bx2 by2
lassign [top_rect buffer $bx1 $by1 $bx2 $by2] buffer_gate_x1 buffer_gate_y1 buffer_gate_x2 buffer_gate_y2
set bus_x1 [expr {$pass_x - 6.0}]
set bus_x2 [expr {$pass_x - 3.0}]
set bus_y1 [expr {$pass_gate_y1 - 1.5}]
set bus_y2 $buffer_gate_y2
foreach layer {metal2 metal3} {
    draw $layer $bus_x1 $bus_y1 $bus_x2 $bus_y2
    draw $layer $buffer_gate_x2 $buffer_gate_y1 $bus_x1 $buffer_gate_y2
}
draw metal2 $bus_x2 $bus_y1 $pass_gate_x2 [expr {$pass_gate_y2 + 1.5}]
draw via2 [expr {$bus_x1 + 0.3}] [expr {$bus_y1 + 0.3}] [expr {$bus_x2 - 0.3}] [expr {$bus_y2 - 0.3}]
draw via2 [expr {$buffer_gate_x2 + 0.3}] [expr {$buffer_gate_y1 + 0.3}] [expr {$bus_x1 - 0.3}] [expr {$buffer_gate_y2 - 0.3}]
set gate_riser_x [expr {($bus_x1 + $bus_x2) / 2.0}]
set gate_riser_y [expr {$bus_y2 - 1.0}]
via_stack [expr {$gate_riser_x - 0.15}] [expr {$gate_riser_y - 0.15}] [expr {$gate_riser_x + 0.15}] [expr {$gate_riser_y + 0.15}] 3 5
lappend risers [list gate $gate_riser_x $gate_riser_y]

# VSS ACROSS THE GATE CHANNEL
# The buffer's substrate ring faces the pass array's, and a Metal1 bridge
# above the gate bus joins them.
lassign [port_of pass vss] - sx1 sy1 sx2 sy2
lassign [top_rect pass $sx1 $sy1 $sx2 $sy2] pass_ring_x1 - pass_ring_x2 -
set bridge_y [expr {$row_y + 96.0}]
draw metal1 [expr {$buffer_right - 1.0}] $bridge_y $pass_ring_x2 [expr {$bridge_y + 2.0}]

# VOUT AND VSENSE
# vsense leaves the divider's top terminal on its own Metal2 track straight
# down to the bottom edge. The vout strap starts 3.5 um to its right and runs
# under the buffer into the pass array's vout spine.
lassign [port_of divider top] - tx1 ty1 tx2 ty2
set sense_x [lindex [top_point divider [expr {($tx1 + $tx2) / 2.0}] 0] 0]
lassign [top_point divider 0 [expr {($ty1 + $ty2) / 2.0}]] - sense_y
via1_pad $sense_x $sense_y
draw metal2 [expr {$sense_x - 0.25}] 0 [expr {$sense_x + 0.25}] $sense_y
set vout_x1 [expr {$sense_x + 3.5}]
set vout_x2 [expr {$pass_x + 8.0}]
set strap_height 8.0
draw metal7 $vout_x1 0 $vout_x2 $strap_height
draw metal6 $vout_x1 0 [expr {$pass_x - 1.0}] $strap_height
draw via6 [expr {$vout_x1 + 0.5}] 0.5 [expr {$pass_x - 1.5}] [expr {$strap_height - 0.5}]

# the keeper diode's source in the buffer, down to the strap
lassign [escape buffer vout down [expr {$row_y - 3.0}]] - ex ey
lassign [top_point buffer $ex $ey] keeper_x keeper_y
set keeper_y [expr {$strap_height / 2.0}]
draw metal3 [expr {$keeper_x - 0.6}] [expr {$keeper_y - 0.6}] [expr {$keeper_x + 0.6}] $row_y
draw metal4 [expr {$keeper_x - 0.8}] [expr {$keeper_y - 0.8}] [expr {$keeper_x + 0.8}] [expr {$keeper_y + 0.8}]
draw via3 [expr {$keeper_x - 0.5}] [expr {$keeper_y - 0.5}] [expr {$keeper_x + 0.5}] [expr {$keeper_y + 0.5}]
draw metal5 [expr {$keeper_x - 1.2}] [expr {$keeper_y - 1.2}] [expr {$keeper_x + 1.2}] [expr {$keeper_y + 1.2}]
draw via4 [expr {$keeper_x - 0.5}] [expr {$keeper_y - 0.5}] [expr {$keeper_x + 0.5}] [expr {$keeper_y + 0.5}]
draw via5 [expr {$keeper_x - 0.5}] [expr {$keeper_y - 0.5}] [expr {$keeper_x + 0.5}] [expr {$keeper_y + 0.5}]

# TRUNKS
set channel_y [expr {$row_y + [lindex [dict get $extent ldo_buffer] 3] - [lindex [dict get $extent ldo_buffer] 1] + 4.0}]
set trunk_nets {vss nb ncas pcas ibias vref fb amp_out lag gate pa pa_slow cascode_gate vin}
set trunk_width [dict create]
set trunk_y [dict create]
set y $channel_y
foreach net $trunk_nets {
    set width [expr {$net in $wide_nets ? 1.6 : 0.6}]
    dict set trunk_width $net $width
    dict set trunk_y $net [expr {$y + $width / 2.0}]
    set y [expr {$y + $width + 1.0}]
}
set upper_y [expr {$y + 4.5}]

# UPPER ROW PORTS
# These cells hang from the channel and their ports leave downward or to the
# side, clear of the riser of every lower port.
set x [expr {$lower_x + 4.4}]
foreach {name cell} {rz ldo_rz cff ldo_cff cfilter ldo_cfilter cbypass ldo_cbypass adapt ldo_adapt} {
    if {$name eq "adapt"} { set x [expr {$buffer_right - 2.5 - [lindex [dict get $extent $cell] 2] + [lindex [dict get $extent $cell] 0]}] }
    place $name $cell $x $upper_y
    lassign [dict get $extent $cell] x1 - x2 -
    set x [expr {$x + $x2 - $x1 + 14.0}]
}

inner_riser rz a amp_out 1.65 -9.25
inner_riser rz b lag -7.75 [expr {(21.5 + 21.94) / 2.0}] 1
well_riser rz -1.5 35.0 -10.05
ring_riser rz bottom 33.0 2.6

cap_risers cff gate vin down
ring_riser cff bottom 36.0 3.0
cap_risers cfilter pa_slow vin down
ring_riser cfilter bottom 36.0 3.0
cap_risers cbypass cascode_gate vin down
ring_riser cbypass bottom 36.0 3.0

lassign [port_of adapt gate] - ax1 ay1 ax2 ay2
local adapt metal2 $ax1 [expr {$ay1 - 2.5}] $ax2 $ay1
riser_at adapt gate metal2 [expr {($ax1 + $ax2) / 2.0}] [expr {$ay1 - 2.25}]
escape_riser adapt pa pa right 1.6
well_riser adapt -1.0 30.0 -8.05
ring_riser adapt left 10.0 6.1

# VIN AT THE PASS ARRAY
# vin climbs the gate channel on TopMetal1 and TopMetal2 to the pass array's
# vin spine.
set vin_x1 [expr {$pass_x - 13.0}]
set vin_x2 [expr {$vin_x1 + 4.8}]
set vin_y [dict get $trunk_y vin]
set vin_mid [expr {($vin_x1 + $vin_x2) / 2.0}]
lappend risers [list vin $vin_mid $vin_y]
draw metal5 [expr {$vin_mid - 1.2}] [expr {$vin_y - 1.2}] [expr {$vin_mid + 1.2}] [expr {$vin_y + 1.2}]
draw via5 [expr {$vin_mid - 0.5}] [expr {$vin_y - 0.5}] [expr {$vin_mid + 0.5}] [expr {$vin_y + 0.5}]
lassign [port_of pass vin] - - py1 - py2
lassign [top_rect pass 0 $py1 0 $py2] - spine_y1 - spine_y2
draw metal6 $vin_x1 [expr {$vin_y - 2.0}] $vin_x2 $block_y2
draw metal7 $vin_x1 [expr {$vin_y - 2.0}] $vin_x2 $block_y2
draw via6 [expr {$vin_x1 + 0.5}] [expr {$vin_y + 1.8}] [expr {$vin_x2 - 0.5}] [expr {$spine_y1 - 0.5}]
draw metal7 $vin_x1 $spine_y1 [expr {$pass_x + 8.0}] $spine_y2

# CLASHES
# Two risers of different nets clash when they come closer than 0.5 um over
# a common span of y, each running from its stack to its own trunk.
proc riser_span {riser} {
    global trunk_y
    lassign $riser net x y
    set end [dict get $trunk_y $net]
    return [list [expr {min($y, $end) - 0.5}] [expr {max($y, $end) + 0.5}]]
}
set clashes {}
for {set i 0} {$i < [llength $risers]} {incr i} {
    lassign [lindex $risers $i] net_a xa
    lassign [riser_span [lindex $risers $i]] a1 a2
    for {set j [expr {$i + 1}]} {$j < [llength $risers]} {incr j} {
        lassign [lindex $risers $j] net_b xb
        if {$net_a eq $net_b} { continue }
        lassign [riser_span [lindex $risers $j]] b1 b2
        set reach [expr {([net_width $net_a] + [net_width $net_b]) / 2.0 + 0.5}]
        if {abs($xa - $xb) < $reach && $a1 < $b2 && $b1 < $a2} {
            lappend clashes [format "%s at x %.2f and %s at x %.2f" $net_a $xa $net_b $xb]
        }
    }
}
if {[llength $clashes]} { tiler_stop ldo "risers clash: [join $clashes {, }]" }

# RISERS AND TRUNKS
set pin_x 0.0
set reach [dict create]
foreach riser $risers {
    lassign $riser net x y
    set width [net_width $net]
    set half [expr {$width / 2.0}]
    set ty [dict get $trunk_y $net]
    set trunk_half [expr {[dict get $trunk_width $net] / 2.0}]
    if {$y < $ty} {
        draw metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$ty + $trunk_half}]
    } else {
        draw metal5 [expr {$x - $half}] [expr {$ty - $trunk_half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set cut [expr {min($half, $trunk_half) - 0.1}]
    draw via4 [expr {$x - $cut}] [expr {$ty - $cut}] [expr {$x + $cut}] [expr {$ty + $cut}]
    dict lappend reach $net $x
}
foreach net {vref ibias} { dict lappend reach $net $pin_x }
foreach net $trunk_nets {
    set xs [dict get $reach $net]
    set half [expr {[dict get $trunk_width $net] / 2.0}]
    set ty [dict get $trunk_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    if {$net in {vref ibias}} { set x1 $pin_x }
    draw metal4 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
}
draw metal4 [expr {$vin_mid - 1.2}] [expr {$vin_y - 1.2}] [expr {$vin_mid + 1.2}] [expr {$vin_y + 1.2}]

# VSS STRAPS
# vss returns to its pin on two TopMetal2 straps that meet only at the pin.
# The quiet strap lies over the Metal4 trunk and drops to it at every vss
# riser, so it carries the divider, amplifier, bias and capacitor rings. The
# buffer strap takes the gate buffer's ring and, over the bridge, the pass
# array's. The buffer's follower current returns through its cascode and
# clamp switch, and on a shared trunk its drop sat under the divider's bottom.
# Both straps are wider than 5 um and run side by side for some 470 um, so
# the slot between them is held at 5 um (TM2.bR).
proc vss_stack {x y from {half 0.5}} {
    via_stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $from 5 [expr {$from == 4 ? 0.3 : 0.5}]
    draw via5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw metal6 [expr {$x - $half - 1.1}] [expr {$y - $half - 1.1}] [expr {$x + $half + 1.1}] [expr {$y + $half + 1.1}]
    draw via6 [expr {$x - $half - 0.5}] [expr {$y - $half - 0.5}] [expr {$x + $half + 0.5}] [expr {$y + $half + 0.5}]
}

set vss_y [dict get $trunk_y vss]
set quiet_y1 [expr {$vss_y - 5.0}]
set quiet_y2 [expr {$vss_y + 5.0}]
set return_y1 [expr {$quiet_y1 - 20.0}]
set return_y2 [expr {$quiet_y1 - 5.0}]

# quiet strap
set quiet_xs [lmap riser [lsearch -all -inline -exact -index 0 $risers vss] {lindex $riser 1}]
foreach x $quiet_xs { vss_stack $x $vss_y 4 }
draw metal7 $pin_x $quiet_y1 [expr {[tcl::mathfunc::max {*}$quiet_xs] + 2.0}] $quiet_y2

# buffer strap
# Metal1 stubs leave both long sides of the buffer's ring and climb to a
# TopMetal2 bar on each side. On the gate channel side they keep clear of
# the gate bus and of the amp_out and ibias escapes, and one more stack
# stands on the bridge.
set buffer_x1 [lindex [box_of buffer] 0]
set left_bar_x [expr {$buffer_x1 - 7.5}]
set right_bar_x [expr {$pass_x - 11.5}]
foreach {x side ys} [list $left_bar_x left [list 30.0 55.0 80.0 [expr {$return_y1 + 2.0}]] $right_bar_x right {25.0 40.0 50.0 95.0}] {
    foreach y $ys {
        if {$side eq "left"} {
            draw metal1 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$buffer_x1 + 0.5}] [expr {$y + 1.5}]
        } else {
            draw metal1 [expr {$buffer_right - 0.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
        }
        vss_stack $x $y 1 1.0
    }
    draw metal7 [expr {$x - 4.0}] 20.0 [expr {$x + 4.0}] $return_y2
}
vss_stack $right_bar_x [expr {$bridge_y + 1.0}] 1 1.0
draw metal7 $pin_x $return_y1 [expr {$right_bar_x + 4.0}] $return_y2

# star point
# The vss label sits on this piece in the slot between the straps, so the
# extracted port node is where the two returns meet. The piece is 20 um wide
# because at 10 um, with the 5 um slot, Magic's resistance extraction of the
# block took twice as long (17 min against 9 min on one core).
draw metal7 $pin_x $return_y1 [expr {$pin_x + 20.0}] $quiet_y2

# PORTS
set index 0
foreach {name layer rect} [list \
    vin metal7 [list $vin_x1 [expr {$block_y2 - 1.0}] $vin_x2 $block_y2] \
    vss metal7 [list $pin_x $return_y2 [expr {$pin_x + 1.0}] $quiet_y1] \
    vout metal7 [list $vout_x1 0 [expr {$vout_x1 + 4.0}] 1.0] \
    vsense metal2 [list [expr {$sense_x - 0.25}] 0 [expr {$sense_x + 0.25}] 0.5] \
    vref metal4 [list $pin_x [expr {[dict get $trunk_y vref] - 0.3}] [expr {$pin_x + 1.0}] [expr {[dict get $trunk_y vref] + 0.3}]] \
    ibias metal4 [list $pin_x [expr {[dict get $trunk_y ibias] - 0.3}] [expr {$pin_x + 1.0}] [expr {[dict get $trunk_y ibias] + 0.3}]]] {
    port_label $name $layer {*}$rect [incr index]
}

# Magic renames the cell to the path that it is saved under, so the GDS is
# written first to keep the plain cell name in it.
gds write [file join $out_dir ldo]
save [file join $out_dir ldo]

lassign [drawn_extent] x1 y1 x2 y2
set width [expr {$x2 - $x1}]
set height [expr {$y2 - $y1}]
puts [format "ldo: %d sub-blocks, %d risers on %d trunks, %.2f x %.2f um, %.0f um2" \
    [llength $blocks] [llength $risers] [llength $trunk_nets] $width $height [expr {$width * $height}]]
quit -noprompt
