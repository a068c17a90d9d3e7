# Run from the project root: magic -dnull -noconsole -rcfile RC layout/bias.tcl
# KILDA_SIZES, KILDA_LAYOUT and KILDA_RINGS override the sizes file, the
# output folder and the ring table.

source [file join [pwd] layout lib.tcl]
source [file join [pwd] layout mos.tcl]
lassign [tiler_paths] sizes_file out_dir

# SIZES AND RINGS
if {[catch {
    set sizes [kilda::sizes::load $sizes_file]
    set reference_units [tiler_count $sizes $sizes_file bias reference_units]
    set unit_p [tiler_size $sizes $sizes_file bias unit_p_um]
    set unit_n [tiler_size $sizes $sizes_file bias unit_n_um]
    set unit_l [tiler_size $sizes $sizes_file bias l_um]
    set ncas_w [tiler_size $sizes $sizes_file amp ncas_diode_w_um]
    set pcas_w [tiler_size $sizes $sizes_file amp pcas_diode_w_um]
    set cascode_l [tiler_size $sizes $sizes_file amp bias_cascode_l_um]
    mos_rated $sizes_file pmos bias(l_um) $unit_l nmos bias(l_um) $unit_l \
        pmos amp(bias_cascode_l_um) $cascode_l nmos amp(bias_cascode_l_um) $cascode_l
    check_rings ldo_bias [rings_of ldo_bias] 1
} message]} {
    tiler_stop bias $message
}

file mkdir $out_dir
load ldo_bias
snap internal
box 0 0 0 0

# PLAN
# The PMOS row sits in the well with its drains facing down, the NMOS row
# below it upside down with its drains facing up. Drains meet on Metal3
# tracks in the channel between the rows, one track a net.
set ring_gap 1.5           ;# device box to the outer edge of its tie ring
set well_gap 2.0           ;# n-well edge to the substrate ring
set nmos_x 2.0             ;# keeps NMOS drain stubs off the PMOS ones
set track_width 0.5
set tracks {ibias 8.2 nb 7.2 ncas 6.2 pcas 5.2}
set pmos_y 11.0

# PMOS MIRROR
# nb_source, the reference units and ncas_source, so both copies sit beside
# the reference
set units [expr {$reference_units + 2}]
set row [mos_row pmos $unit_p $unit_l $units 0 $pmos_y]
set mirror [dict get $row units]
set nb_source [lindex $mirror 0]
set ncas_source [lindex $mirror end]
set references [lrange $mirror 1 end-1]
lassign [dict get $row box] - - row_right row_top
set pcas_diode [mos_device pmos $pcas_w $cascode_l 1 $row_right $pmos_y]
set pmos_right [lindex [dict get $pcas_diode box] 2]

foreach device $references { mos_diode $device }
mos_diode $pcas_diode
lassign [dict get [lindex $mirror 0] g] x1 y1
lassign [dict get [lindex $mirror end] g] - - x2 y2
paint_rect metal1 $x1 $y1 $x2 $y2

# NMOS MIRROR
set row [mos_row nmos $unit_n $unit_l 2 $nmos_x 0 -upsidedown 1]
lassign [dict get $row units] nb_diode pcas_sink
lassign [dict get $row box] - - row_right
set ncas_diode [mos_device nmos $ncas_w $cascode_l 1 $row_right 0 -upsidedown 1]
mos_diode $nb_diode
mos_diode $ncas_diode
lassign [dict get $nb_diode g] x1 y1
lassign [dict get $pcas_sink g] - - x2 y2
paint_rect metal1 $x1 $y1 $x2 $y2

# RINGS
set well [list -$ring_gap [expr {$pmos_y - $ring_gap}] [expr {$pmos_right + $ring_gap}] [expr {$row_top + $ring_gap}]]
lassign $well well_x1 well_y1 well_x2 well_y2
set edge [expr {0.7 + $well_gap + 1.0}]
set cell [list [expr {$well_x1 - $edge}] -$ring_gap [expr {$well_x2 + $edge}] [expr {$well_y2 + $edge}]]
lassign $cell cell_x1 cell_y1 cell_x2 cell_y2
well_tie_ring {*}$well
substrate_ring {*}$cell

# SUPPLY RAILS
# vin joins every PMOS source strap to the top of the well-tie ring, vss every
# NMOS source strap to the bottom of the substrate ring.
set rail_low [lindex [dict get $nb_source s] 1]
paint_rect metal1 [expr {$well_x1 + 1.0}] $rail_low [expr {$well_x2 - 1.0}] [expr {$well_y2 - 1.0}]
lassign [dict get $pcas_diode s] x1 y1 x2
paint_rect metal1 $x1 $y1 $x2 $rail_low
set rail_high [lindex [dict get $nb_diode s] 3]
paint_rect metal1 [expr {$cell_x1 + 1.0}] [expr {$cell_y1 + 1.0}] [expr {$cell_x2 - 1.0}] $rail_high

# DRAIN TRACKS
# Every drain strap drops or rises on Metal2 to its net's track.
set ends [dict create]
proc drop {net device} {
    global tracks track_width ends
    set low [dict get $tracks $net]
    set high [expr {$low + $track_width}]
    lassign [dict get $device d] x1 y1 x2 y2
    paint_rect metal2 $x1 [expr {min($low, $y1)}] $x2 [expr {max($high, $y2)}]
    via2_at [expr {($x1 + $x2) / 2.0}] [expr {($low + $high) / 2.0}]
    dict lappend ends $net $x2
}
foreach device $references { drop ibias $device }
drop nb $nb_source
drop nb $nb_diode
drop ncas $ncas_source
drop ncas $ncas_diode
drop pcas $pcas_sink
drop pcas $pcas_diode
dict for {net low} $tracks {
    paint_rect metal3 $cell_x1 $low [tcl::mathfunc::max {*}[dict get $ends $net]] [expr {$low + $track_width}]
}

# PORTS
set index 1
port_label vin metal1 $well_x1 $well_y1 [expr {$well_x1 + 1.0}] $well_y2 $index
port_label vss metal1 $cell_x1 $cell_y1 [expr {$cell_x1 + 1.0}] $cell_y2 [incr index]
foreach net {ibias nb ncas pcas} {
    set low [dict get $tracks $net]
    port_label $net metal3 $cell_x1 $low [expr {$cell_x1 + 0.5}] [expr {$low + $track_width}] [incr index]
}

save [file join $out_dir ldo_bias]
set pmos_count [expr {$units + 3}]
set nmos_count 5
puts "bias: $reference_units reference units, $pmos_count PMOS and $nmos_count NMOS with dummies,\
 [format %.2f [expr {$cell_x2 - $cell_x1}]] x [format %.2f [expr {$cell_y2 - $cell_y1}]] um"
quit -noprompt
