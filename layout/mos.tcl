namespace eval mos {
    # ratings and kit limits, in um
    variable least_length {pmos 0.5 nmos 0.6}
    variable least_finger 0.30
    variable grid 0.005

    # finger geometry
    variable column 0.38           ;# source or drain column between two gates
    variable contact_inset 0.11    ;# column edge to contact, Cnt.f on both sides
    variable contact_end 0.07      ;# diffusion end to contact
    variable metal_inset 0.04      ;# column edge to its 0.3 um Metal1
    variable gate_end 0.22         ;# poly past the far end of the diffusion

    # gate contact row, below the diffusion
    variable gate_bar {-0.60 -0.24}
    variable gate_contact {-0.50 -0.34}

    # straps and margins
    variable source_gap 0.50       ;# diffusion top to the source strap
    variable drain_gap 0.90        ;# diffusion bottom to the drain strap
    variable strap 0.60
    variable side_margin 0.62      ;# NW.c1 and NW.d1
    variable end_margin 0.30
}

proc mos::snap {value} {
    variable grid
    return [expr {double([format %.3f [expr {round($value / $grid) * $grid}]])}]
}

# one rectangle in device coordinates, turned upside down inside the box
# when the device is flipped
proc mos::paint {layer x1 y1 x2 y2} {
    upvar 1 origin origin
    lassign $origin x0 y0 low high flip
    if {$flip} {
        set top [expr {$y0 + $high - $y1}]
        set y1 [expr {$y0 + $high - $y2}]
        set y2 $top
    } else {
        set y1 [expr {$y0 + $y1 - $low}]
        set y2 [expr {$y0 + $y2 - $low}]
    }
    set rect [lmap value [list [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2] {snap $value}]
    paint_rect $layer {*}$rect
    return $rect
}

# Lengths read from a sizes file, refused below the rating of their type:
# TRIPLES is type, the size's name and its length, repeated.
proc mos_rated {sizes_file args} {
    foreach {type key length} $args {
        set least [dict get $mos::least_length $type]
        if {$length < $least} {
            error "sizes file $sizes_file: $key = $length um is below the $type rating of $least um"
        }
    }
}

proc mos_device {type w_um l_um fingers x y args} {
    namespace upvar mos least_length least_length least_finger least_finger \
        column column contact_inset contact_inset contact_end contact_end \
        metal_inset metal_inset gate_end gate_end gate_bar gate_bar \
        gate_contact gate_contact source_gap source_gap drain_gap drain_gap \
        side_margin side_margin end_margin end_margin

    # REFUSALS
    if {![dict exists $least_length $type]} {
        error "mos_device: unknown type '$type', only pmos or nmos"
    }
    foreach {name value} [list W $w_um L $l_um X $x Y $y] {
        if {![string is double -strict $value]} {
            error "mos_device: $name must be a number, not '$value'"
        }
    }
    set least [dict get $least_length $type]
    if {$l_um < $least - 1e-9} {
        error "mos_device: L = $l_um um is below the $type rating of $least um"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "mos_device: fingers must be a whole number of at least 1, not '$fingers'"
    }
    set options [dict create -strap $mos::strap -upsidedown 0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "mos_device: unknown option '$key', only [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set strap [dict get $options -strap]
    if {![string is double -strict $strap] || $strap < 0.3} {
        error "mos_device: -strap must be at least 0.3 um, not '$strap'"
    }
    set strap [mos::snap $strap]
    set finger [mos::snap [expr {double($w_um) / $fingers}]]
    if {$finger < $least_finger - 1e-9} {
        error "mos_device: finger width [format %.3f [expr {double($w_um) / $fingers}]] um is below the kit's $least_finger um"
    }
    set length [mos::snap $l_um]

    # OUTLINE
    # Device y runs from the drain strap's margin (low) to the source strap's
    # margin (high), with the diffusion's lower edge at 0.
    set finger_pitch [expr {$column + $length}]
    set diffusion [expr {$fingers * $finger_pitch + $column}]
    set source_strap [list [expr {$finger + $source_gap}] [expr {$finger + $source_gap + $strap}]]
    set drain_strap [list [expr {-$drain_gap - $strap}] [expr {-$drain_gap}]]
    set low [expr {[lindex $drain_strap 0] - $end_margin}]
    set high [expr {[lindex $source_strap 1] + $end_margin}]
    set origin [list [expr {$x + $side_margin}] $y $low $high [string is true [dict get $options -upsidedown]]]
    set width [mos::snap [expr {$diffusion + 2 * $side_margin}]]
    set box [lmap value [list $x $y [expr {$x + $width}] [expr {$y + $high - $low}]] {mos::snap $value}]

    if {$type eq "pmos"} {
        set gate hvpmos
        set diff hvpdiff
        set diffc hvpdiffc
    } else {
        set gate hvnmos
        set diff hvndiff
        set diffc hvndiffc
    }

    # WELL AND DIFFUSION
    if {$type eq "pmos"} {
        mos::paint nwell -$side_margin $low [expr {$diffusion + $side_margin}] $high
    }
    mos::paint $diff 0 0 $diffusion $finger

    # GATES
    lassign $gate_bar bar_low bar_high
    lassign $gate_contact contact_low contact_high
    for {set i 0} {$i < $fingers} {incr i} {
        set left [expr {$i * $finger_pitch + $column}]
        set right [expr {$left + $length}]
        mos::paint $gate $left 0 $right $finger
        mos::paint poly $left $finger $right [expr {$finger + $gate_end}]
        mos::paint poly $left $bar_low $right 0
        mos::paint polycont [expr {$left + 0.07}] $contact_low [expr {$right - 0.07}] $contact_high
    }
    set first_gate $column
    set last_gate [expr {$fingers * $finger_pitch}]
    set g [mos::paint metal1 $first_gate $bar_low $last_gate $bar_high]

    # COLUMNS
    # Even columns are sources and rise to the Metal1 strap above the
    # gates' far ends. Odd columns are drains and drop through Via1 to a
    # Metal2 strap beyond the gate bar, crossing it on Metal2.
    set via_height [expr {$finger >= 0.72 ? 0.72 : 0.30}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set left [expr {$k * $finger_pitch}]
        set metal_left [expr {$left + $metal_inset}]
        set metal_right [expr {$metal_left + 0.30}]
        mos::paint $diffc [expr {$left + $contact_inset}] $contact_end \
            [expr {$left + $contact_inset + 0.16}] [expr {$finger - $contact_end}]
        if {$k % 2 == 0} {
            mos::paint metal1 $metal_left 0 $metal_right [lindex $source_strap 0]
            lappend sources $metal_left $metal_right
        } else {
            mos::paint metal1 $metal_left 0 $metal_right $finger
            mos::paint metal2 $metal_left [lindex $drain_strap 1] $metal_right 0
            mos::paint via1 $metal_left 0 $metal_right $via_height
            lappend drains $metal_left $metal_right
        }
    }

    # STRAPS
    set s [mos::paint metal1 [lindex $sources 0] [lindex $source_strap 0] [lindex $sources end] [lindex $source_strap 1]]
    set d [mos::paint metal2 [lindex $drains 0] [lindex $drain_strap 0] [lindex $drains end] [lindex $drain_strap 1]]

    return [dict create box $box pitch $width \
        d $d g $g s $s layers {d metal2 g metal1 s metal1} \
        finger_um $finger w_um [mos::snap [expr {$finger * $fingers}]] l_um $length]
}

# DUMMIES AND DIODES
# A dummy is a device whose gate, drain and source are one net. The first
# source column drops to the gate bar, every drain column rises to the source
# strap, and the strap is widened over all columns.
proc mos_dummy {type w_um l_um fingers x y args} {
    namespace upvar mos column column metal_inset metal_inset gate_bar gate_bar \
        source_gap source_gap drain_gap drain_gap end_margin end_margin strap default_strap
    set device [mos_device $type $w_um $l_um $fingers $x $y {*}$args]
    set options [dict merge [dict create -strap $default_strap -upsidedown 0] $args]
    set strap [mos::snap [dict get $options -strap]]
    set finger [dict get $device finger_um]
    set low [expr {-$drain_gap - $strap - $end_margin}]
    set high [expr {$finger + $source_gap + $strap + $end_margin}]
    set origin [list [expr {$x + $mos::side_margin}] $y $low $high [string is true [dict get $options -upsidedown]]]

    set pitch [expr {$column + [dict get $device l_um]}]
    set last [expr {$fingers * $pitch}]
    set strap_low [expr {$finger + $source_gap}]
    mos::paint metal1 $metal_inset [lindex $gate_bar 0] $column 0
    for {set k 1} {$k <= $fingers} {incr k 2} {
        set left [expr {$k * $pitch + $metal_inset}]
        mos::paint metal1 $left $finger [expr {$left + 0.30}] $strap_low
    }
    mos::paint metal1 $metal_inset $strap_low [expr {$last + $metal_inset + 0.30}] [expr {$strap_low + $strap}]
    return $device
}

# Joins the gate and drain of a placed device with a Metal1 stub from the
# left end of the gate bar to the drain strap, which is widened to meet it.
proc mos_diode {device} {
    lassign [dict get $device g] gx1 gy1 gx2 gy2
    lassign [dict get $device d] dx1 dy1 dx2 dy2
    set stub [expr {$gx1 + 0.30}]
    paint_rect metal2 $gx1 $dy1 $dx2 $dy2
    paint_rect metal1 $gx1 [expr {min($gy1, $dy1)}] $stub [expr {max($gy2, $dy2)}]
    via1_at [expr {$gx1 + 0.15}] [expr {($dy1 + $dy2) / 2.0}]
}

# A row of single-finger units at the device pitch with a dummy at each end.
# Returns the units' device dicts, left to right, and the row's box.
proc mos_row {type w_um l_um units x y args} {
    set dummy [mos_dummy $type $w_um $l_um 1 $x $y {*}$args]
    set pitch [dict get $dummy pitch]
    set devices {}
    for {set i 1} {$i <= $units} {incr i} {
        lappend devices [mos_device $type $w_um $l_um 1 [expr {$x + $i * $pitch}] $y {*}$args]
    }
    set last [mos_dummy $type $w_um $l_um 1 [expr {$x + ($units + 1) * $pitch}] $y {*}$args]
    lassign [dict get $dummy box] x1 y1
    lassign [dict get $last box] - - x2 y2
    return [dict create units $devices box [list $x1 $y1 $x2 $y2] pitch $pitch]
}

# Joins gate, source and drain of a device on Metal1 between its gate bar and
# the diffusion, which is how a dummy is shorted. The bar sits 0.24 um from
# the diffusion on whichever side the device was drawn.
proc mos_tie {device} {
    namespace upvar mos side_margin side_margin metal_inset metal_inset
    lassign [dict get $device box] x1 - x2 -
    lassign [dict get $device g] - g1 - g2
    lassign [dict get $device s] - s1 - -
    set inset [expr {$side_margin + $metal_inset}]
    if {$s1 > $g2} {
        paint_rect metal1 [expr {$x1 + $inset}] $g1 [expr {$x2 - $inset}] [expr {$g2 + 0.24}]
    } else {
        paint_rect metal1 [expr {$x1 + $inset}] [expr {$g1 - 0.24}] [expr {$x2 - $inset}] $g2
    }
}

# A row of one-finger units side by side from X Y, one for each entry of
# KINDS. An entry "dummy" is tied by mos_tie. Returns the units in order,
# each the dict of mos_device with its kind added.
proc mos_kinds_row {type w_um l_um x y kinds args} {
    set units {}
    foreach kind $kinds {
        set unit [mos_device $type $w_um $l_um 1 $x $y {*}$args]
        dict set unit kind $kind
        if {$kind eq "dummy"} { mos_tie $unit }
        lappend units $unit
        set x [expr {$x + [dict get $unit pitch]}]
    }
    return $units
}

# the width and height of the box that mos_device would draw
proc mos::outline {type w_um l_um {fingers 1} {strap 0.60}} {
    variable column
    variable source_gap
    variable drain_gap
    variable side_margin
    variable end_margin
    set finger [snap [expr {double($w_um) / $fingers}]]
    set diffusion [expr {$fingers * ($column + [snap $l_um]) + $column}]
    set strap [snap $strap]
    set height [expr {$finger + $source_gap + $drain_gap + 2 * ($strap + $end_margin)}]
    return [dict create width [snap [expr {$diffusion + 2 * $side_margin}]] height [snap $height]]
}

# DEVICE GEOMETRY
# the finger count, whether the device is upside down, and the y of the
# diffusion edge on the gate bar's side
proc mos::shape {device} {
    variable column
    variable side_margin
    lassign [dict get $device box] x1 y1 x2 y2
    set pitch [expr {$column + [dict get $device l_um]}]
    set fingers [expr {int(round(($x2 - $x1 - 2 * $side_margin - $column) / $pitch))}]
    lassign [dict get $device g] gx1 gy1 gx2 gy2
    set flip [expr {[lindex [dict get $device d] 1] > $gy1}]
    set edge [expr {$flip ? $gy1 - 0.24 : $gy2 + 0.24}]
    return [list $fingers $flip $edge]
}

# Metal1 of column K (0 is the first source), x1 x2
proc mos::column_x {device k} {
    variable column
    variable side_margin
    variable metal_inset
    set left [expr {[lindex [dict get $device box] 0] + $side_margin + $k * ($column + [dict get $device l_um])}]
    return [list [snap [expr {$left + $metal_inset}]] [snap [expr {$left + $metal_inset + 0.30}]]]
}

# a y span from the diffusion edge LOW um into the bar side to HIGH um into
# the diffusion, in layout y
proc mos::span {device low high} {
    lassign [shape $device] fingers flip edge
    if {$flip} {
        return [list [snap [expr {$edge - $high}]] [snap [expr {$edge + $low}]]]
    }
    return [list [snap [expr {$edge - $low}]] [snap [expr {$edge + $high}]]]
}

# GATE PAD
# A Metal1 pad at one end of the gate bar, grown toward the drain strap,
# where a via stack can land clear of the drain columns. Returns the
# rectangle for the cuts. The right end is free only when the last column is
# a source, so an odd finger count is refused there.
proc mos_gate_pad {device {side left}} {
    lassign [mos::shape $device] fingers flip edge
    lassign [dict get $device g] gx1 gy1 gx2 gy2
    if {$side eq "left"} {
        set x [list [expr {$gx1 - 1.0}] [expr {$gx1 + 0.3}] [expr {$gx1 - 0.94}] [expr {$gx1 + 0.2}]]
    } elseif {$side eq "right"} {
        if {$fingers % 2} { error "mos_gate_pad: the right end of $fingers fingers is a drain" }
        set x [list [expr {$gx2 - 0.3}] [expr {$gx2 + 1.0}] [expr {$gx2 - 0.2}] [expr {$gx2 + 0.94}]]
    } else {
        error "mos_gate_pad: side must be left or right, not '$side'"
    }
    lassign $x pad_x1 pad_x2 cut_x1 cut_x2
    if {$flip} {
        paint_rect metal1 $pad_x1 $gy1 $pad_x2 [expr {$gy2 + 0.42}]
        return [list $cut_x1 [expr {$gy1 + 0.06}] $cut_x2 [expr {$gy2 + 0.36}]]
    }
    paint_rect metal1 $pad_x1 [expr {$gy1 - 0.42}] $pad_x2 $gy2
    return [list $cut_x1 [expr {$gy1 - 0.36}] $cut_x2 [expr {$gy2 - 0.06}]]
}

# TIES
# Gate to every drain column, on Metal1 between the bar and the diffusion.
proc mos_diode_columns {device} {
    lassign [mos::shape $device] fingers
    lassign [mos::span $device 0.60 0.0] y1 y2
    for {set k 1} {$k <= $fingers} {incr k 2} {
        lassign [mos::column_x $device $k] x1 x2
        paint_rect metal1 [expr {$x1 - 0.1}] $y1 $x2 $y2
    }
}

# Gate, sources and drains on one net, as for a dummy.
proc mos_short {device} {
    lassign [mos::shape $device] fingers
    lassign [mos::span $device 0.60 0.0] y1 y2
    lassign [mos::column_x $device 0] x1
    lassign [mos::column_x $device $fingers] - x2
    paint_rect metal1 $x1 $y1 $x2 $y2
}

# UNIT ROWS
# UNITS fingers of one unit each, with a shorted one-unit dummy at each end.
# The three source straps are joined into one rail, the net of the dummies.
proc mos_unit_row {type unit_w l_um units x y args} {
    set devices {}
    set left [mos_device $type $unit_w $l_um 1 $x $y {*}$args]
    set x [lindex [dict get $left box] 2]
    set main [mos_device $type [expr {$unit_w * $units}] $l_um $units $x $y {*}$args]
    set x [lindex [dict get $main box] 2]
    set right [mos_device $type $unit_w $l_um 1 $x $y {*}$args]
    foreach dummy [list $left $right] { mos_short $dummy }
    lassign [dict get $left s] rail_x1 rail_y1
    lassign [dict get $right s] - - rail_x2 rail_y2
    paint_rect metal1 $rail_x1 $rail_y1 $rail_x2 $rail_y2
    lassign [dict get $left box] x1 y1
    lassign [dict get $right box] - - x2 y2
    set y2 [expr {max($y2, [lindex [dict get $main box] 3])}]
    return [dict create device $main dummies [list $left $right] \
        box [list $x1 $y1 $x2 $y2] rail [list $rail_x1 $rail_y1 $rail_x2 $rail_y2]]
}

# STACKS
# COUNT one-finger devices in series, side by side, each drain joined to the
# next source on Metal1. With -diodes 1 each gate is tied to its own drain,
# otherwise the gate bars are joined into one.
proc mos_stack {type w_um l_um count x y args} {
    set options [dict create -diodes 0 -strap $mos::strap -upsidedown 0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "mos_stack: unknown option '$key', only [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "mos_stack: count must be a whole number of at least 1, not '$count'"
    }
    set diodes [string is true [dict get $options -diodes]]
    set devices {}
    for {set i 0} {$i < $count} {incr i} {
        set device [mos_device $type $w_um $l_um 1 $x $y \
            -strap [dict get $options -strap] -upsidedown [dict get $options -upsidedown]]
        if {$diodes} { mos_diode_columns $device }
        if {$i > 0} {
            set before [lindex $devices end]
            lassign [mos::column_x $before 1] x1
            lassign [mos::column_x $device 0] - x2
            lassign [mos::span $device 0.0 0.3] y1 y2
            paint_rect metal1 $x1 $y1 $x2 $y2
            if {!$diodes} {
                lassign [dict get $before g] - gy1 gx1
                lassign [dict get $device g] gx2 - - gy2
                paint_rect metal1 $gx1 $gy1 $gx2 $gy2
            }
        }
        lappend devices $device
        set x [lindex [dict get $device box] 2]
    }
    lassign [dict get [lindex $devices 0] box] x1 y1
    lassign [dict get [lindex $devices end] box] - - x2 y2
    return [dict create devices $devices box [list $x1 $y1 $x2 $y2]]
}
