# Run from the project root: magic -dnull -noconsole -rcfile RC layout/input_pair.tcl
# KILDA_SIZES and KILDA_LAYOUT override the sizes file and the output folder.

source [file join [pwd] layout lib.tcl]
lassign [tiler_paths] sizes_file out_dir

# LEAF AS DRAWN
set leaf_w_um 10
set leaf_l_um 2
set pitch 4.44
set leaf_x0 -0.72          ;# lower left of the leaf's bounding box
set leaf_y0 -0.80
set leaf_height 11.52
set diffusion_width 3.0    ;# source edge to drain edge
set diffusion_height 10.0

# ROWS AND TRACKS
# The bottom row is upside down, so its gates face the top row's gates
# across a channel that holds the two gate tracks.
set top_y 13.40            ;# origin of the top row's units
set bottom_y 10.00         ;# origin of the bottom row's units, which point down
set gate_tracks {vref {10.90 11.50} fb {11.90 12.50}}
set gate_pad {-0.60 -0.24}

# Metal2 tracks over the devices, in the unit's own y
set row_tracks {near {1.0 2.0} middle {4.5 5.5} outer {8.0 9.0}}

if {[catch {
    set sizes [kilda::sizes::load $sizes_file]
    set units [tiler_count $sizes $sizes_file amp input_units 4]
    if {$units % 4} {
        error "sizes file $sizes_file: amp(input_units) must be a multiple of four, not $units"
    }
    tiler_leaf $sizes $sizes_file amp input_unit_w_um $leaf_w_um input_unit
    tiler_leaf $sizes $sizes_file amp input_l_um $leaf_l_um input_unit
    check_rings ldo_input_pair [rings_of ldo_input_pair] 1
} message]} {
    tiler_stop input_pair $message
}

file mkdir $out_dir
addpath layout/leaf
load ldo_input_pair
snap internal
box 0 0 0 0

# ROW PLAN
# Every group of four is ABBA on top and BAAB below, and the last two units
# of a group are sideways, so each side has as many units facing either way.
# The array is then unchanged by a half turn that swaps A and B, and the
# routing below keeps that symmetry.
set columns [expr {$units + 2}]
set right [expr {($columns - 1) * $pitch + $diffusion_width}]
set top_edge [expr {$top_y + $diffusion_height}]
set row_left $leaf_x0
set row_right [expr {$right - $leaf_x0}]

set rows [dict create]
foreach row {top bottom} pattern {{a b b a} {b a a b}} {
    dict set rows $row {}
    for {set column 0} {$column < $columns} {incr column} {
        if {$column == 0 || $column == $columns - 1} {
            set kind dummy
            set sideways [expr {$column > 0}]
        } else {
            set k [expr {($column - 1) % 4}]
            set kind [lindex $pattern $k]
            set sideways [expr {$k >= 2}]
        }
        dict lappend rows $row [list [expr {$column * $pitch}] $kind $sideways]
    }
}

# TRACK PLAN
# The drain tracks swap places between the rows, so the two fold nets have
# the same neighbours and the same vertical run.
set track_of {
    top {fold_fb near tail middle fold_ref outer}
    bottom {fold_ref near tail middle fold_fb outer}
}
set drain_of {a fold_fb b fold_ref}
set gate_of {a fb b vref}
set fold_x [dict create fold_fb {-2.20 -1.40} fold_ref [list [expr {$right + 1.40}] [expr {$right + 2.20}]]]

# outer edges of the well-tie ring and the substrate ring
set well [list -4.0 -2.52 [expr {$right + 4.0}] [expr {$top_edge + 2.52}]]
set substrate [list -7.5 -6.02 [expr {$right + 7.5}] [expr {$top_edge + 6.02}]]
lassign $well well_x1 well_y1 well_x2 well_y2
lassign $substrate cell_x1 cell_y1 cell_x2 cell_y2

# a span of a unit's own y, as layout y
proc row_span {row y1 y2} {
    global top_y bottom_y
    if {$row eq "top"} {
        return [list [expr {$top_y + $y1}] [expr {$top_y + $y2}]]
    }
    return [list [expr {$bottom_y - $y2}] [expr {$bottom_y - $y1}]]
}

proc track {row net} {
    global track_of row_tracks
    return [row_span $row {*}[dict get $row_tracks [dict get $track_of $row $net]]]
}

proc paint_span {layer x1 x2 span} {
    paint_rect $layer $x1 [lindex $span 0] $x2 [lindex $span 1]
}

# a via of HEIGHT centred on a span, 0.2 um for one row of cuts and 0.62 um
# for two
proc via_across {layer x1 x2 span height} {
    set middle [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    set half [expr {$height / 2.0}]
    paint_rect $layer $x1 [expr {$middle - $half}] $x2 [expr {$middle + $half}]
}

# UNITS
foreach row {top bottom} {
    foreach unit [dict get $rows $row] {
        lassign $unit x kind sideways
        set flips {}
        if {$row eq "bottom"} { lappend flips upsidedown }
        if {$sideways} { lappend flips sideways }
        if {$row eq "top"} {
            set y [expr {$top_y + $leaf_y0}]
        } else {
            set y [expr {$bottom_y - ($leaf_y0 + $leaf_height)}]
        }
        place_leaf input_unit [expr {$x + $leaf_x0}] $y {*}$flips
    }
}

# DRAIN AND SOURCE TRACKS
# Tail runs across the well-tie ring and drops onto it at both ends. Each
# fold track starts at its own vertical and stops at the far end of the row.
foreach row {top bottom} {
    set span [track $row tail]
    paint_span metal2 $well_x1 $well_x2 $span
    via_across via1 [expr {$well_x1 + 0.19}] [expr {$well_x1 + 0.81}] $span 0.62
    via_across via1 [expr {$well_x2 - 0.81}] [expr {$well_x2 - 0.19}] $span 0.62
    paint_span metal2 [lindex [dict get $fold_x fold_fb] 0] $row_right [track $row fold_fb]
    paint_span metal2 $row_left [lindex [dict get $fold_x fold_ref] 1] [track $row fold_ref]
}

# two cuts from a 0.3 um source or drain strip to a track
foreach row {top bottom} {
    foreach unit [dict get $rows $row] {
        lassign $unit x kind sideways
        set source [expr {$sideways ? $x + 2.60 : $x + 0.10}]
        set drain [expr {$sideways ? $x + 0.10 : $x + 2.60}]
        via_across via1 [expr {$source + 0.05}] [expr {$source + 0.25}] [track $row tail] 0.62
        if {$kind ne "dummy"} {
            via_across via1 [expr {$drain + 0.05}] [expr {$drain + 0.25}] [track $row [dict get $drain_of $kind]] 0.62
        }
    }
}

# DUMMIES
# Gate, source and drain of a dummy are joined on Metal1 beside the gate
# pad, and reach tail through the source's via.
foreach row {top bottom} {
    foreach unit [dict get $rows $row] {
        lassign $unit x kind sideways
        if {$kind ne "dummy"} { continue }
        paint_span metal1 [expr {$x + 0.10}] [expr {$x + 2.90}] [row_span $row [lindex $gate_pad 0] 0.0]
    }
}

# GATE TRACKS
# Top row stubs drop from the left half of the gate pad and bottom row stubs
# rise from the right half, so the stubs of one column never meet. A unit
# beside its own track has a short stub and the other a long one, and each
# side has as many of both.
paint_span metal2 $cell_x1 $row_right [dict get $gate_tracks fb]
paint_span metal2 $row_left $cell_x2 [dict get $gate_tracks vref]
foreach row {top bottom} {
    set pad [row_span $row {*}$gate_pad]
    foreach unit [dict get $rows $row] {
        lassign $unit x kind sideways
        if {$kind eq "dummy"} { continue }
        set span [dict get $gate_tracks [dict get $gate_of $kind]]
        if {$row eq "top"} {
            set stub [expr {$x + 0.50}]
            set reach [list [lindex $span 0] [lindex $pad 1]]
        } else {
            set stub [expr {$x + 1.70}]
            set reach [list [lindex $pad 0] [lindex $span 1]]
        }
        paint_span metal1 $stub [expr {$stub + 0.80}] $reach
        via_across via1 [expr {$stub + 0.09}] [expr {$stub + 0.71}] $span 0.20
    }
}

# FOLD VERTICALS
# fold_fb leaves by the lower edge and fold_ref by the upper one, the half
# turn of each other.
lassign [dict get $fold_x fold_fb] x1 x2
paint_rect metal3 $x1 $cell_y1 $x2 [lindex [track top fold_fb] 1]
lassign [dict get $fold_x fold_ref] x1 x2
paint_rect metal3 $x1 [lindex [track bottom fold_ref] 0] $x2 $cell_y2
foreach net {fold_fb fold_ref} {
    lassign [dict get $fold_x $net] x1 x2
    foreach row {top bottom} {
        via_across via2 [expr {$x1 + 0.09}] [expr {$x2 - 0.09}] [track $row $net] 0.62
    }
}

# N-WELL TIE RING ON TAIL
well_tie_ring {*}$well

# SUBSTRATE GUARD RING
substrate_ring {*}$substrate

# TAIL STRAPS
# Only the upper strap is labelled. The lower one keeps the fold tracks'
# fringe to tail and vss the same on both sides.
set centre [expr {$right / 2.0}]
paint_rect metal2 [expr {$centre - 0.50}] [expr {$well_y2 - 1.0}] [expr {$centre + 0.50}] $cell_y2
via_across via1 [expr {$centre - 0.31}] [expr {$centre + 0.31}] [list [expr {$well_y2 - 1.0}] $well_y2] 0.62
paint_rect metal2 [expr {$centre - 0.50}] $cell_y1 [expr {$centre + 0.50}] [expr {$well_y1 + 1.0}]
via_across via1 [expr {$centre - 0.31}] [expr {$centre + 0.31}] [list $well_y1 [expr {$well_y1 + 1.0}]] 0.62

# PORTS
set fb [dict get $gate_tracks fb]
set vref [dict get $gate_tracks vref]
port_label fb metal2 $cell_x1 [lindex $fb 0] [expr {$cell_x1 + 0.5}] [lindex $fb 1] 1
port_label vref metal2 [expr {$cell_x2 - 0.5}] [lindex $vref 0] $cell_x2 [lindex $vref 1] 2
lassign [dict get $fold_x fold_fb] x1 x2
port_label fold_fb metal3 $x1 $cell_y1 $x2 [expr {$cell_y1 + 0.5}] 3
lassign [dict get $fold_x fold_ref] x1 x2
port_label fold_ref metal3 $x1 [expr {$cell_y2 - 0.5}] $x2 $cell_y2 4
port_label tail metal2 [expr {$centre - 0.50}] [expr {$cell_y2 - 0.5}] [expr {$centre + 0.50}] $cell_y2 5
port_label vss metal1 $cell_x1 $cell_y1 [expr {$cell_x1 + 1.0}] $cell_y2 6

save [file join $out_dir ldo_input_pair]
set width [expr {$cell_x2 - $cell_x1}]
set height [expr {$cell_y2 - $cell_y1}]
puts "input_pair: $units units a side, 2 rows of $columns, [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
