# Run from the project root: KILDA_CELL=ldo_cc magic -dnull -noconsole -rcfile RC layout/cap_array.tcl
# KILDA_SIZES and KILDA_LAYOUT override the sizes file and the output folder.

source [file join [pwd] layout lib.tcl]
lassign [tiler_paths] sizes_file out_dir

# ARRAYS AND THEIR COUNTS
set arrays {
    ldo_cc {comp cc_tiles}
    ldo_cff {ff tiles}
    ldo_cfilter {adapt filter_tiles}
    ldo_cbypass {clamp cascode_bypass_tiles}
}

# LEAF AS DRAWN
set leaf_side 20           ;# MIM side, also comp(tile_um)
set pitch 21.8             ;# 0.6 um between neighbouring Metal5 plates
set plate_low -0.6         ;# Metal5 bottom plate, from the MIM's lower left
set plate_high 20.6
set top_low 0.5            ;# TopMetal1 top plate
set top_high 19.5

# The straps carry only charging current (40 pF at 1 V/us is 40 uA), so their
# width is set by resistance, far above what electromigration asks.
set strap_width 5.0

set ring_gap 1.0           ;# plates to the inner edge of the substrate ring

if {[catch {
    set cell [tiler_cell $arrays "capacitor array"]
    lassign [dict get $arrays $cell] block key
    set sizes [kilda::sizes::load $sizes_file]
    set tiles [tiler_count $sizes $sizes_file $block $key]
    tiler_leaf $sizes $sizes_file comp tile_um $leaf_side cmim_unit
    check_rings $cell [rings_of $cell] 0
} message]} {
    tiler_stop cap_array [join [split $message \n] " "]
}

set columns [expr {int(ceil(sqrt($tiles)))}]
set rows [expr {($tiles + $columns - 1) / $columns}]

file mkdir $out_dir
addpath layout/leaf
load $cell
snap internal
box 0 0 0 0

# TILES
# Filled row by row from the lower left, so only the top row can be short.
for {set i 0} {$i < $tiles} {incr i} {
    set x [expr {($i % $columns) * $pitch + $plate_low}]
    set y [expr {($i / $columns) * $pitch + $plate_low}]
    box position [um $x] [um $y]
    getcell cmim_unit
}

# STRAPS
grid_straps metal5 $tiles $columns $pitch $plate_low $plate_high $strap_width
grid_straps metal6 $tiles $columns $pitch $top_low $top_high $strap_width

# SUBSTRATE GUARD RING
lassign [substrate_ring_around $ring_gap] x1 y1 x2 y2

# PORTS
# top and bottom sit on the lower left tile, over the leaf's own pins.
paint_rect metal6 $top_low $top_low $top_high $top_high
paint_rect metal5 $plate_low $plate_low $plate_high -0.2
port_label top metal6 $top_low $top_low $top_high $top_high 1
port_label bottom metal5 $plate_low $plate_low $plate_high -0.2 2
port_label vss metal1 $x1 $y1 [expr {$x1 + 1.0}] $y2 3

save [file join $out_dir $cell]
puts "cap_array: $cell, $tiles tiles in $columns columns by $rows rows, [format {%.2f x %.2f} [expr {$x2 - $x1}] [expr {$y2 - $y1}]] um"
quit -noprompt
