# Run from the project root: KILDA_CELL=ldo_rz magic -dnull -noconsole -rcfile RC layout/resistor_string.tcl
# KILDA_CELL is ldo_rz, ldo_rfilter or ldo_divider. KILDA_SIZES and
# KILDA_LAYOUT override the sizes file and the output folder.

source [file join [pwd] layout lib.tcl]
lassign [tiler_paths] sizes_file out_dir

# LEAF AS DRAWN
set leaf_w_um 0.5
set leaf_l_um 20
set pitch_x 1.40
set pitch_y 22.0
set head_width 0.50
set heads {bottom {-0.50 -0.06} top {20.06 20.50}}
set leaf_y0 -0.50          ;# lower edge of the leaf's bounding box

# STRAPS
set rail {-1.40 -0.90}     ;# vss rail under the first row
set jumper_half 0.18       ;# Metal2 from a row end to the next row
set ring_margin 1.0        ;# array to the inner edge of the n-well tie ring
set substrate_gap 1.0      ;# array to the inner edge of the substrate ring
set well_gap 1.8           ;# n-well to the substrate ring, as in the pass array
set strap_half 0.25        ;# Metal2 from the vss rail to the substrate ring

# CELLS
set cells {
    ldo_rz {ports {a b well vss} count {comp rz_units} well 1}
    ldo_rfilter {ports {a b vss} count {adapt filter_units} well 0}
    ldo_divider {ports {top tap vss} well 0}
}

if {[catch {
    set cell [tiler_cell $cells "string cell"]
    if {[file exists $sizes_file] && !([file isfile $sizes_file] && [file readable $sizes_file])} {
        error "sizes file $sizes_file is not a readable file"
    }
    set sizes [kilda::sizes::load $sizes_file]

    # Each end of a row carries `ends` dummies. The divider's dummies are
    # split between its two ends, an odd count rounding up to a whole pair.
    if {$cell eq "ldo_divider"} {
        set top_units [tiler_count $sizes $sizes_file divider top_units]
        set bottom_units [tiler_count $sizes $sizes_file divider bottom_units]
        set dummies [tiler_count $sizes $sizes_file divider dummies 2]
        set units [expr {$top_units + $bottom_units}]
        set ends [expr {($dummies + 1) / 2}]
    } else {
        set units [tiler_count $sizes $sizes_file {*}[dict get $cells $cell count]]
        set ends 1
    }
    tiler_leaf $sizes $sizes_file divider w_um $leaf_w_um rppd_unit
    tiler_leaf $sizes $sizes_file divider l_um $leaf_l_um rppd_unit
    check_rings $cell [rings_of $cell] [dict get $cells $cell well]
} message]} {
    tiler_stop resistor_string $message
}
set ports [dict get $cells $cell ports]
set well [dict get $cells $cell well]

# FOLD
# The fold whose outline is nearest square is kept, fewer rows on a tie. A
# fold that would leave its last row empty is skipped.
set rows 1
set best Inf
for {set count 1} {$count <= $units} {incr count} {
    set per_row [expr {($units + $count - 1) / $count}]
    if {($count - 1) * $per_row >= $units} { continue }
    set width [expr {($per_row + 2 * $ends - 1) * $pitch_x + $head_width}]
    set skew [expr {abs(log($width / ($count * $pitch_y)))}]
    if {$skew < $best - 1e-9} {
        set best $skew
        set rows $count
    }
}
set per_row [expr {($units + $rows - 1) / $rows}]
set last_row_units [expr {$units - ($rows - 1) * $per_row}]
set columns [expr {$per_row + 2 * $ends}]
set right [expr {($columns - 1) * $pitch_x + $head_width}]
set array_top [expr {($rows - 1) * $pitch_y + [lindex [dict get $heads top] 1]}]

# GEOMETRY
proc head {column row side} {
    global pitch_x pitch_y head_width heads
    lassign [dict get $heads $side] y1 y2
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    return [list $x [expr {$y + $y1}] [expr {$x + $head_width}] [expr {$y + $y2}]]
}

# Metal1 across the heads of two columns of one row
proc link {column1 column2 row side} {
    lassign [head [expr {min($column1, $column2)}] $row $side] x1 y1
    lassign [head [expr {max($column1, $column2)}] $row $side] - - x2 y2
    paint_rect metal1 $x1 $y1 $x2 $y2
    return [list metal1 $x1 $y1 $x2 $y2]
}

# Rows run left to right and back. Every row starts at its first unit's
# bottom head, and a unit leaves by its top head when its place in the row
# is even.
proc unit_place {index} {
    global per_row ends
    set row [expr {$index / $per_row}]
    set k [expr {$index % $per_row}]
    set column [expr {$row % 2 ? $ends + $per_row - 1 - $k : $ends + $k}]
    return [list $column $row [expr {$k % 2 ? "bottom" : "top"}]]
}

proc step {row} { return [expr {$row % 2 ? -1 : 1}] }

file mkdir $out_dir
addpath layout/leaf
load $cell
snap internal
box 0 0 0 0

# UNITS
for {set index 0} {$index < $units} {incr index} {
    lassign [unit_place $index] column row
    place_cell rppd_unit [expr {$column * $pitch_x}] [expr {$row * $pitch_y + $leaf_y0}]
}

# DUMMIES
# The end columns stand in every row. A short last row is filled out with
# dummies up to its end column, so the array stays rectangular.
set dummy_count 0
set end_columns {}
for {set column 0} {$column < $ends} {incr column} {
    lappend end_columns $column [expr {$columns - 1 - $column}]
}
for {set row 0} {$row < $rows} {incr row} {
    foreach column $end_columns {
        place_cell rppd_dummy [expr {$column * $pitch_x}] [expr {$row * $pitch_y + $leaf_y0}]
        incr dummy_count
    }
}
set last_row [expr {$rows - 1}]
set fill_columns {}
for {set k $last_row_units} {$k < $per_row} {incr k} {
    set column [expr {$last_row % 2 ? $ends + $per_row - 1 - $k : $ends + $k}]
    place_cell rppd_dummy [expr {$column * $pitch_x}] [expr {$last_row * $pitch_y + $leaf_y0}]
    lappend fill_columns $column
    incr dummy_count
}

# SERIES LINKS
# A row that leaves by a bottom head turns through a Metal2 jumper over its
# last unit, because the head that faces the next row is already linked.
set links {}
for {set index 0} {$index < $units - 1} {incr index} {
    lassign [unit_place $index] column row side
    if {[lindex [unit_place [expr {$index + 1}]] 1] == $row} {
        lappend links [link $column [expr {$column + [step $row]}] $row $side]
        continue
    }
    set x [expr {$column * $pitch_x + $head_width / 2.0}]
    if {$side eq "top"} {
        lassign [head $column $row top] x1 y1 x2
        set y2 [lindex [head $column [expr {$row + 1}] bottom] 3]
        paint_rect metal1 $x1 $y1 $x2 $y2
        lappend links [list metal1 $x1 $y1 $x2 $y2]
    } else {
        lassign [head $column $row bottom] - y1 - y2
        set lower [expr {($y1 + $y2) / 2.0}]
        set upper [expr {$lower + $pitch_y}]
        via1_at $x $lower
        via1_at $x $upper
        set jumper [list metal2 [expr {$x - $jumper_half}] [expr {$lower - $jumper_half}] \
            [expr {$x + $jumper_half}] [expr {$upper + $jumper_half}]]
        paint_rect {*}$jumper
        lappend links $jumper
    }
}

# DUMMY TIES
# Dummies of one end column are joined across the row gaps and run down to
# the vss rail. A fill dummy links to its neighbour towards the end column.
foreach column $end_columns {
    set x [expr {$column * $pitch_x}]
    paint_rect metal1 $x [lindex $rail 0] [expr {$x + $head_width}] [lindex [head 0 0 bottom] 1]
    for {set row 0} {$row < $last_row} {incr row} {
        paint_rect metal1 $x [lindex [head 0 $row top] 3] [expr {$x + $head_width}] [lindex [head 0 [expr {$row + 1}] bottom] 1]
    }
}
foreach column $fill_columns {
    link $column [expr {$column + [step $last_row]}] $last_row bottom
}
paint_rect metal1 0 [lindex $rail 0] $right [lindex $rail 1]

# STRING ENDS
# The divider's last unit ends on the dummy beside it, which is vss.
lassign [unit_place 0] column row
set first [concat metal1 [head $column $row bottom]]
lassign [unit_place [expr {$units - 1}]] column row side
set last [concat metal1 [head $column $row $side]]
if {$cell eq "ldo_divider"} {
    link $column [expr {$column + [step $row]}] $row $side
}

# N-WELL AND TIE RING
if {$well} {
    set ring [list [expr {-$ring_margin - 1.0}] [expr {[lindex $rail 0] - $ring_margin - 1.0}] \
        [expr {$right + $ring_margin + 1.0}] [expr {$array_top + $ring_margin + 1.0}]]
    well_tie_ring {*}$ring
}

# SUBSTRATE GUARD RING
# A Metal2 strap joins the vss rail to the ring, crossing R_z's well ring.
set outline [substrate_ring_around [expr {$well ? $well_gap : $substrate_gap}]]
set strap_x [expr {$right / 2.0}]
set rail_y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
set ring_y [expr {[lindex $outline 1] + 0.5}]
paint_rect metal2 [expr {$strap_x - $strap_half}] [expr {$ring_y - $strap_half}] [expr {$strap_x + $strap_half}] [expr {$rail_y + $strap_half}]
via1_at $strap_x $rail_y
via1_at $strap_x $ring_y

# PORTS
set vss [list metal1 0 [lindex $rail 0] $right [lindex $rail 1]]
switch -- $cell {
    ldo_rz {
        lassign $ring x1 y1 x2 y2
        set shapes [list $first $last [list metal1 $x1 $y1 [expr {$x1 + 1.0}] $y2] $vss]
    }
    ldo_rfilter { set shapes [list $first $last $vss] }
    ldo_divider { set shapes [list $first [lindex $links [expr {$top_units - 1}]] $vss] }
}
set index 0
foreach name $ports shape $shapes {
    port_label $name {*}$shape [incr index]
}

# Magic renames the cell to the path that it is saved under, so the GDS is
# written first to keep the plain cell name in it.
gds write [file join $out_dir $cell]
save [file join $out_dir $cell]

proc counted {count one many} { return "$count [expr {$count == 1 ? $one : $many}]" }
lassign $outline x1 y1 x2 y2
puts [format "resistor_string: %s, %s and %s in %s, %.2f x %.2f um" $cell [counted $units unit units] \
    [counted $dummy_count dummy dummies] [counted $rows row rows] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
quit -noprompt
