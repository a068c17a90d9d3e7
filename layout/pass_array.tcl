# Run from the project root: magic -dnull -noconsole -rcfile RC layout/pass_array.tcl
# KILDA_SIZES and KILDA_LAYOUT override the sizes file and the output folder.

source [file join [pwd] layout lib.tcl]
lassign [tiler_paths] sizes_file out_dir

# LEAF AS DRAWN
set finger_pitch 0.88      ;# one gate and one shared source or drain column
set leaf_width 1.26
set leaf_w_um 200
set leaf_l_um 0.50
set column_width [expr {$leaf_width - $finger_pitch}]
set leaf_x0 -0.62          ;# lower left of the leaf's bounding box
set leaf_y0 -1.10
set bands {vin 42 50 vout 52 60 vin 140 148 vout 150 158}

# N-tap columns between groups keep every P+ point within 20 um of a tie (LU.a)
set group_fingers 32
set tie_gap 1.00           ;# source column edge to the next group

if {[catch {
    set sizes [kilda::sizes::load $sizes_file]
    set fingers [kilda::sizes::pass_fingers $sizes $sizes_file]
    lassign [kilda::sizes::pass_finger_size $sizes $sizes_file] w_um l_um
    if {$w_um != $leaf_w_um || $l_um != $leaf_l_um} {
        error "sizes file $sizes_file asks for W=$w_um L=$l_um but the leaf is drawn at W=$leaf_w_um L=$leaf_l_um"
    }
    check_rings ldo_pass [rings_of ldo_pass] 1
} message]} {
    puts stderr "pass_array: $message"
    exit 1
}

file mkdir $out_dir
addpath layout/leaf
load ldo_pass
snap internal
box 0 0 0 0

# FINGERS
# Odd fingers of a group are mirrored so that neighbours share a source or
# drain column. Each group starts with a source column.
set x 0.0
set ties {}
for {set i 0} {$i < $fingers} {incr i} {
    set k [expr {$i % $group_fingers}]
    if {$k == 0 && $i > 0} {
        lappend ties $x
        set x [expr {$x + $column_width + $tie_gap}]
    }
    if {$k == 0} { set group_x $x }
    box position [um [expr {$group_x + $finger_pitch * $k + $leaf_x0}]] [um $leaf_y0]
    getcell pass_finger
    if {$k % 2} { sideways }
    set x [expr {$group_x + $finger_pitch * ($k + 1)}]
}
set right [expr {$x + $column_width}]

# N-TAP COLUMNS
foreach tie $ties {
    set edge [expr {$tie + $column_width}]
    paint_rect hvntap [expr {$edge + 0.30}] 0 [expr {$edge + 0.70}] 201.0
    paint_rect hvntapc [expr {$edge + 0.42}] 0.07 [expr {$edge + 0.58}] 200.93
    paint_rect metal1 [expr {$edge + 0.35}] 0.07 [expr {$edge + 0.65}] 201.0
    paint_rect hvntap $edge 200.60 [expr {$edge + $tie_gap}] 201.0
}

# BRIDGES ACROSS THE TIE COLUMNS
paint_rect metal1 0 -1.10 $right -0.30
foreach {band y1 y2} $bands {
    paint_rect metal6 -0.44 $y1 [expr {$right + 0.44}] $y2
}

# GATE BUS
paint_rect via1 0.10 -0.95 [expr {$right - 0.10}] -0.45
paint_rect metal2 -6.0 -1.00 $right -0.40

# N-WELL TIE RING
well_tie_ring -2.0 -3.0 [expr {$right + 2.0}] 203.0
paint_rect metal1 -2.0 200.60 [expr {$right + 2.0}] 203.0

# SUBSTRATE GUARD RING
substrate_ring -5.5 -7.0 [expr {$right + 5.5}] 207.0

# TOP METAL STRIPES
# TopMetal2 stripes stay at 5 um, under the wide-line threshold of TM2.
set stripe_width 5.0
set stripe_pitch 7.5
set stripes [expr {int(($right + $stripe_pitch - $stripe_width) / $stripe_pitch)}]
set span [expr {$stripes * $stripe_pitch - ($stripe_pitch - $stripe_width)}]
set x0 [expr {($right - $span) / 2.0}]
for {set j 0} {$j < $stripes} {incr j} {
    set x1 [expr {$x0 + $j * $stripe_pitch}]
    set x2 [expr {$x1 + $stripe_width}]
    set net [expr {$j % 2 ? "vin" : "vout"}]
    if {$net eq "vin"} {
        paint_rect metal7 $x1 40 $x2 217
    } else {
        paint_rect metal7 $x1 -16 $x2 160
    }
    foreach {band y1 y2} $bands {
        if {$band eq $net} { paint_rect via6 $x1 $y1 $x2 $y2 }
    }
}
paint_rect metal7 0 209 $right 217
paint_rect metal7 0 -16 $right -8

# PORTS
port_label vin metal7 0 209 $right 217 1
port_label gate metal2 -6.0 -1.00 -5.6 -0.40 2
port_label vout metal7 0 -16 $right -8 3
port_label vss metal1 -5.5 -7.0 -4.5 207.0 4

save [file join $out_dir ldo_pass]
puts "pass_array: $fingers fingers in [expr {[llength $ties] + 1}] groups, [format %.2f $right] um wide, $stripes TopMetal2 stripes"
quit -noprompt
