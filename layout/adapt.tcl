# Run from the project root: magic -dnull -noconsole -rcfile RC layout/adapt.tcl
# KILDA_SIZES, KILDA_LAYOUT and KILDA_RINGS override the sizes file, the
# output folder and the ring table.

source [file join [pwd] layout lib.tcl]
source [file join [pwd] layout mos.tcl]
lassign [tiler_paths] sizes_file out_dir

set sense_fingers 2        ;# as in the schematic

# SIZES AND RINGS
if {[catch {
    set sizes [kilda::sizes::load $sizes_file]
    set units [tiler_count $sizes $sizes_file adapt units]
    set sense_w [tiler_size $sizes $sizes_file adapt sense_w_um]
    set sense_l [tiler_size $sizes $sizes_file adapt sense_l_um]
    set unit_p [tiler_size $sizes $sizes_file bias unit_p_um]
    set unit_n [tiler_size $sizes $sizes_file bias unit_n_um]
    set unit_l [tiler_size $sizes $sizes_file bias l_um]
    mos_rated $sizes_file pmos adapt(sense_l_um) $sense_l pmos bias(l_um) $unit_l nmos bias(l_um) $unit_l
    if {$sense_w / $sense_fingers < $mos::least_finger} {
        error "sizes file $sizes_file: adapt(sense_w_um) = $sense_w um gives fingers below the kit's $mos::least_finger um"
    }
    check_rings ldo_adapt [rings_of ldo_adapt] 1
} message]} {
    tiler_stop adapt $message
}

file mkdir $out_dir
load ldo_adapt
snap internal
box 0 0 0 0

# PLAN
# The sense device stands in its own well at the left, its 35 um fingers
# between the two long sides of the tie ring. To its right the two NMOS rows
# face each other across a channel with the ns and pa tracks, and the pa
# diode row sits in a second well above them.
set ring_gap 1.5           ;# device box to the outer edge of its tie ring
set well_gap 2.0           ;# n-well edge to the substrate ring or the next well
set track_width 0.5
set sense_y 4.0
set rows_x 10.0
set tracks {ns 5.2 pa 6.2}
set upper_y 7.5            ;# upper NMOS row, drains facing down
set pa_track 13.7          ;# pa under the diode row, over its ring
set pmos_y 15.2

# SENSE
set sense [mos_device pmos $sense_w $sense_l $sense_fingers 0 $sense_y]
lassign [dict get $sense box] - - sense_right sense_top
set sense_well [list -$ring_gap [expr {$sense_y - $ring_gap}] [expr {$sense_right + $ring_gap}] [expr {$sense_top + $ring_gap}]]

# NMOS ROWS
# Each column holds one unit of either side, ABBA above BAAB, so the two
# sides share their centroid. sense_diode is A and pa_sink is B.
set lower [mos_row nmos $unit_n $unit_l $units $rows_x 0 -upsidedown 1]
set upper [mos_row nmos $unit_n $unit_l $units $rows_x $upper_y]
lassign [dict get $lower box] rows_left - rows_right
set sides [dict create upper {} lower {}]
for {set i 0} {$i < $units} {incr i} {
    set side [expr {$i % 4 == 0 || $i % 4 == 3 ? "a" : "b"}]
    dict lappend sides upper $side
    dict lappend sides lower [expr {$side eq "a" ? "b" : "a"}]
}

# PA DIODE ROW
set diode_row [mos_row pmos $unit_p $unit_l $units $rows_x $pmos_y]
lassign [dict get $diode_row box] - - diode_right diode_top
set diode_well [list [expr {$rows_x - $ring_gap}] [expr {$pmos_y - $ring_gap}] [expr {$diode_right + $ring_gap}] [expr {$diode_top + $ring_gap}]]

# GATES
foreach row [list $lower $upper $diode_row] {
    set row [dict get $row units]
    lassign [dict get [lindex $row 0] g] x1 y1
    lassign [dict get [lindex $row end] g] - - x2 y2
    paint_rect metal1 $x1 $y1 $x2 $y2
}
foreach device [dict get $diode_row units] { mos_diode $device }

# RINGS
lassign $sense_well sense_x1 sense_y1 sense_x2 sense_y2
lassign $diode_well diode_x1 diode_y1 diode_x2 diode_y2
set edge [expr {0.7 + $well_gap + 1.0}]
set cell [list [expr {$sense_x1 - $edge}] -$ring_gap [expr {max($diode_x2 + $edge, $rows_right + $ring_gap)}] \
    [expr {max($sense_y2, $diode_y2) + $edge}]]
lassign $cell cell_x1 cell_y1 cell_x2 cell_y2
well_tie_ring {*}$sense_well
well_tie_ring {*}$diode_well
substrate_ring {*}$cell

# SUPPLY RAILS
# The sense strap rises to its ring, and the two wells' rings are bridged
# on Metal1 for vin. The lower NMOS row's sources join the bottom of the
# substrate ring, the upper row's run to its right side.
lassign [dict get $sense s] x1 y1 x2
paint_rect metal1 $x1 $y1 $x2 [expr {$sense_y2 - 1.0}]
paint_rect metal1 $sense_x2 [expr {$diode_y1 + 0.3}] $diode_x1 [expr {$diode_y1 + 1.3}]
set first [lindex [dict get $diode_row units] 0]
paint_rect metal1 [expr {$diode_x1 + 1.0}] [lindex [dict get $first s] 1] [expr {$diode_x2 - 1.0}] [expr {$diode_y2 - 1.0}]
set first [lindex [dict get $lower units] 0]
paint_rect metal1 [expr {$cell_x1 + 1.0}] [expr {$cell_y1 + 1.0}] [expr {$cell_x2 - 1.0}] [lindex [dict get $first s] 3]
set first [lindex [dict get $upper units] 0]
lassign [dict get $first s] - y1 - y2
paint_rect metal1 $rows_left $y1 [expr {$cell_x2 - 1.0}] $y2

# DRAIN TRACKS
# Upper row stubs drop from the drain column and lower row stubs rise from
# the drain strap, widened 0.7 um left of it, so that a column's two stubs
# never meet.
proc stub {x1 x2 y1 y2 low} {
    global track_width
    set high [expr {$low + $track_width}]
    paint_rect metal2 $x1 [expr {min($low, $y1)}] $x2 [expr {max($high, $y2)}]
    via2_at [expr {($x1 + $x2) / 2.0}] [expr {($low + $high) / 2.0}]
}

set reach [dict create ns {} pa {}]
foreach row {upper lower} {
    foreach device [dict get [set $row] units] side [dict get $sides $row] {
        set net [expr {$side eq "a" ? "ns" : "pa"}]
        lassign [dict get $device d] x1 y1 x2 y2
        if {$side eq "a"} { mos_diode $device }
        if {$row eq "lower"} {
            lassign [dict get $device g] gx1
            paint_rect metal2 $gx1 $y1 $x2 $y2
            set x1 [expr {$gx1 + 0.70}]
            set x2 [expr {$x1 + 0.30}]
        }
        stub $x1 $x2 $y1 $y2 [dict get $tracks $net]
        dict lappend reach $net $x1 $x2
    }
}
foreach device [dict get $diode_row units] {
    lassign [dict get $device d] x1 y1 x2 y2
    stub $x1 $x2 $y1 $y2 $pa_track
    dict lappend reach pa_diode $x1 $x2
}

# sense drain onto ns
lassign [dict get $sense d] x1 y1 x2 y2
stub $x1 $x2 $y1 $y2 [dict get $tracks ns]
dict lappend reach ns $x1 $x2

# ns across, pa to the right edge and up to the diode row's track
set ns_low [dict get $tracks ns]
paint_rect metal3 [tcl::mathfunc::min {*}[dict get $reach ns]] $ns_low \
    [tcl::mathfunc::max {*}[dict get $reach ns]] [expr {$ns_low + $track_width}]
set pa_low [dict get $tracks pa]
paint_rect metal3 [tcl::mathfunc::min {*}[dict get $reach pa]] $pa_low $cell_x2 [expr {$pa_low + $track_width}]
set riser [expr {$rows_right + 0.5}]
paint_rect metal3 [tcl::mathfunc::min {*}[dict get $reach pa_diode]] $pa_track $riser [expr {$pa_track + $track_width}]
paint_rect metal3 [expr {$riser - $track_width}] $pa_low $riser [expr {$pa_track + $track_width}]

# SENSE GATE
# The gate bar is carried left of the first source column and down on
# Metal2 to the bottom edge.
lassign [dict get $sense g] gx1 gy1 gx2 gy2
paint_rect metal1 0.0 $gy1 $gx1 $gy2
paint_rect metal2 0.0 $cell_y1 0.30 $gy2
via1_at 0.15 [expr {($gy1 + $gy2) / 2.0}]

# PORTS
set index 1
port_label vin metal1 $sense_x1 $sense_y1 [expr {$sense_x1 + 1.0}] $sense_y2 $index
port_label vss metal1 $cell_x1 $cell_y1 [expr {$cell_x1 + 1.0}] $cell_y2 [incr index]
port_label gate metal2 0.0 $cell_y1 0.30 [expr {$cell_y1 + 0.5}] [incr index]
port_label pa metal3 [expr {$cell_x2 - 0.5}] $pa_low $cell_x2 [expr {$pa_low + $track_width}] [incr index]

save [file join $out_dir ldo_adapt]
set pmos_count [expr {$units + 3}]
set nmos_count [expr {2 * ($units + 2)}]
puts "adapt: $units units a side, $pmos_count PMOS and $nmos_count NMOS with dummies,\
 [format %.2f [expr {$cell_x2 - $cell_x1}]] x [format %.2f [expr {$cell_y2 - $cell_y1}]] um"
quit -noprompt
