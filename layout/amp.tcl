# Run from the project root: magic -dnull -noconsole -rcfile RC layout/amp.tcl
# KILDA_SIZES and KILDA_LAYOUT override the sizes file and the output folder.

source [file join [pwd] layout lib.tcl]
source [file join [pwd] layout mos.tcl]
lassign [tiler_paths] sizes_file out_dir

set pair_cell ldo_input_pair
set pair_ports {fb vref fold_fb fold_ref tail vss}

# The input pair is read from the output folder first, then from build/layout.
proc pair_file {out_dir cell} {
    foreach folder [list $out_dir build/layout] {
        set path [file join $folder $cell.mag]
        if {[file readable $path]} { return $path }
    }
    error "$cell is not built, make build/layout/$cell.mag first"
}

# the paint extent and the port rectangles of a .mag, in um of its own origin
proc mag_outline {path ports} {
    lassign [mag_text $path] text scale
    # the checkpoint section is the extent grown for Magic's own checks
    regsub {<< checkpaint >>\n(rect [^\n]*\n)*} $text {} paint
    set extent {}
    foreach {- x1 y1 x2 y2} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $paint] {
        set rect [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        if {$extent eq {}} {
            set extent $rect
        } else {
            lassign $extent a b c d
            lassign $rect e f g h
            set extent [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
        }
    }
    set labels [dict create]
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set labels $name [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]]
    }
    foreach port $ports {
        if {![dict exists $labels $port]} { error "$path has no port $port" }
    }
    return [list $extent $labels]
}

# SIZES AND RINGS
if {[catch {
    set sizes [kilda::sizes::load $sizes_file]
    set tail_units [tiler_count $sizes $sizes_file amp tail_units]
    set sink_units [tiler_count $sizes $sizes_file amp sink_units]
    set mirror_units [tiler_count $sizes $sizes_file amp mirror_units]
    set ncas_w [tiler_size $sizes $sizes_file amp ncas_w_um]
    set pcas_w [tiler_size $sizes $sizes_file amp pcas_w_um]
    set cascode_l [tiler_size $sizes $sizes_file amp cascode_l_um]
    set unit_p [tiler_size $sizes $sizes_file bias unit_p_um]
    set unit_n [tiler_size $sizes $sizes_file bias unit_n_um]
    set unit_l [tiler_size $sizes $sizes_file bias l_um]
    check_rings ldo_amp [rings_of ldo_amp] 1
    set pair_path [pair_file $out_dir $pair_cell]
    lassign [mag_outline $pair_path $pair_ports] pair_extent pair_labels
} message]} {
    tiler_stop amp $message
}

# The cell is opened before the search path gains the output folder, so an
# ldo_amp.mag left there by an earlier run is never read back in.
file mkdir $out_dir
load ldo_amp
addpath [file dirname $pair_path]
snap internal
box 0 0 0 0

# INPUT PAIR
# The pair's lower left corner is the origin of this cell.
lassign $pair_extent own_x1 own_y1 own_x2 own_y2
place_cell $pair_cell 0 0
set px2 [expr {$own_x2 - $own_x1}]
set py2 [expr {$own_y2 - $own_y1}]
proc pair_port {name} {
    global pair_labels own_x1 own_y1
    lassign [dict get $pair_labels $name] - x1 y1 x2 y2
    return [list [expr {$x1 - $own_x1}] [expr {$y1 - $own_y1}] [expr {$x2 - $own_x1}] [expr {$y2 - $own_y1}]]
}

# PLAN
set track 0.5              ;# width of every Metal2 track and channel wire
set row_gap 4.0            ;# tail row to the mirror row
set well_gap 2.6           ;# substrate tie to the outer edge of the well-tie ring

set p_pitch [dict get [mos::outline pmos $unit_p $unit_l] width]
set n_pitch [dict get [mos::outline nmos $unit_n $unit_l] width]

# a span of y centred in a rectangle's height
proc centre_y {rect half} {
    lassign $rect - y1 - y2
    set middle [expr {($y1 + $y2) / 2.0}]
    return [list [expr {$middle - $half}] [expr {$middle + $half}]]
}

# the middle of a one-finger unit's gate, in x
proc gate_x {unit} {
    lassign [dict get $unit g] x1 - x2 -
    return [expr {($x1 + $x2) / 2.0}]
}

# the gate bar's via stack up to Metal3, and the rectangle of its pad
proc gate_stack {unit} {
    set x [gate_x $unit]
    lassign [centre_y [dict get $unit g] 0.15] y1 y2
    via_stack [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 1 3
    return [list [expr {$x - 0.2}] [expr {$y1 - 0.05}] [expr {$x + 0.2}] [expr {$y2 + 0.05}]]
}

# a Metal3 stub from a strap of a unit to a Metal2 track, with Via2 at both
# ends; a Metal1 strap gets a stack of Via1 and Via2
proc stub_to_track {rect layer track_span} {
    lassign $rect x1 - x2 -
    lassign [centre_y $rect 0.15] y1 y2
    if {$layer eq "metal1"} {
        via_stack $x1 $y1 $x2 $y2 1 3
    } else {
        via_stack $x1 $y1 $x2 $y2 2 3
    }
    lassign $track_span t1 t2
    paint_rect metal3 $x1 [expr {min($y1, $t1)}] $x2 [expr {max($y2, $t2)}]
    set middle [expr {($t1 + $t2) / 2.0}]
    paint_rect via2 $x1 [expr {$middle - 0.15}] $x2 [expr {$middle + 0.15}]
}

proc hspan {layer x1 x2 span} {
    paint_rect $layer [expr {min($x1, $x2)}] [lindex $span 0] [expr {max($x1, $x2)}] [lindex $span 1]
}

proc vspan {layer y1 y2 span} {
    paint_rect $layer [lindex $span 0] [expr {min($y1, $y2)}] [lindex $span 1] [expr {max($y1, $y2)}]
}

proc around {x half} { return [list [expr {$x - $half}] [expr {$x + $half}]] }

proc real_units {row} { lmap unit $row { if {[dict get $unit kind] eq "dummy"} continue; set unit } }

# joins a strap of every unit of ROW on LAYER across the row
proc join_row {row terminal layer} {
    lassign [dict get [lindex $row 0] $terminal] x1 y1 - y2
    lassign [dict get [lindex $row end] $terminal] - - x2 -
    paint_rect $layer $x1 $y1 $x2 $y2
}

# CHANNEL
# fold_ref, mirror_in and amp_out run on Metal3 right of the pair, the well
# and the NMOS rows, whichever reaches furthest.
set tail_x 3.0
set sink_x 8.0
set ncas_pitch [dict get [mos::outline nmos $ncas_w $cascode_l] width]
set well_right [expr {$tail_x + (2 * $mirror_units + $tail_units + 4) * $p_pitch + $row_gap + 2.2}]
set ncas_right [expr {$sink_x + (2 * $sink_units + 2) * $n_pitch + 2 * $ncas_pitch + 3.0}]
set channel_x [expr {max($px2, $well_right, $ncas_right) + 1.0}]
set channel [dict create]
foreach net {fold_ref mirror_in amp_out} {
    dict set channel $net [list $channel_x [expr {$channel_x + $track}]]
    set channel_x [expr {$channel_x + 2 * $track + 0.5}]
}

# PMOS IN THE VIN WELL
# pcas pair on its drain tracks, the mirror's drain tracks above it, then the
# mirror row with the tail row beside it under the top of the well ring.
set well_y1 [expr {$py2 + $well_gap}]
set content_y [expr {$well_y1 + 1.5}]
set pcas_tracks [dict create amp_out [list $content_y [expr {$content_y + $track}]] \
    mirror_in [list [expr {$content_y + 1.0}] [expr {$content_y + 1.0 + $track}]]]
set pcas_y [expr {$content_y + 2.0}]
set pcas_height [dict get [mos::outline pmos $pcas_w $cascode_l] height]
set pcas_top [expr {$pcas_y + $pcas_height}]
set mirror_tracks [dict create top_ref [list [expr {$pcas_top + 0.5}] [expr {$pcas_top + 0.5 + $track}]] \
    top_fb [list [expr {$pcas_top + 1.5}] [expr {$pcas_top + 1.5 + $track}]]]
set row_y [expr {$pcas_top + 2.5}]

set tail_kinds [concat dummy [lrepeat $tail_units tail] dummy]
set tail_row [mos_kinds_row pmos $unit_p $unit_l $tail_x $row_y $tail_kinds]
set mirror_x [expr {$tail_x + [llength $tail_kinds] * $p_pitch + $row_gap}]
set mirror_kinds [concat dummy [lrepeat $mirror_units fb ref] dummy]
set mirror_row [mos_kinds_row pmos $unit_p $unit_l $mirror_x $row_y $mirror_kinds]
set mirror_right [lindex [dict get [lindex $mirror_row end] box] 2]
set row_top [lindex [dict get [lindex $tail_row 0] box] 3]

set pcas_pitch [dict get [mos::outline pmos $pcas_w $cascode_l] width]
set pcas_x [expr {($mirror_x + $mirror_right) / 2.0 - $pcas_pitch - 0.5}]
set pcas [dict create]
foreach side {fb ref} {
    dict set pcas $side [mos_device pmos $pcas_w $cascode_l 1 $pcas_x $pcas_y]
    set pcas_x [expr {$pcas_x + $pcas_pitch + 1.0}]
}

set well [list [expr {$tail_x - 1.5}] $well_y1 [expr {$mirror_right + 1.5}] [expr {$row_top + 1.5}]]
lassign $well - - - well_y2
well_tie_ring {*}$well

# vin: sources of both rows up to the top of the ring
foreach row [list $tail_row $mirror_row] {
    lassign [dict get [lindex $row 0] s] x1 y1
    lassign [dict get [lindex $row end] s] - - x2
    paint_rect metal1 $x1 $y1 $x2 [expr {$well_y2 - 0.5}]
}

# tail: drains joined, then down to the pair's tail strap
set tail_units_drawn [real_units $tail_row]
join_row $tail_units_drawn d metal2
join_row $tail_units_drawn g metal1
lassign [dict get [lindex $tail_units_drawn 0] d] x1 y1
lassign [dict get [lindex $tail_units_drawn end] d] - - x2
set drop [around [expr {($x1 + $x2) / 2.0}] $track]
lassign [pair_port tail] tx1 - tx2 -
set tail_port [list $tx1 $tx2]
set jog [list [expr {$py2 + 0.6}] [expr {$py2 + 0.6 + 2 * $track}]]
vspan metal2 $y1 [lindex $jog 0] $drop
hspan metal2 [lindex $drop 0] [lindex $tail_port 1] $jog
vspan metal2 [lindex $jog 1] [expr {$py2 - 0.5}] $tail_port

# ibias: tail gates up to the top edge
set ibias_pad [gate_stack [lindex $tail_units_drawn [expr {[llength $tail_units_drawn] / 2}]]]
set ibias_x [around [expr {([lindex $ibias_pad 0] + [lindex $ibias_pad 2]) / 2.0}] 0.2]

# mirror: gates joined, drains to top_fb and top_ref
set mirror_units_drawn [real_units $mirror_row]
join_row $mirror_units_drawn g metal1
foreach unit $mirror_units_drawn {
    stub_to_track [dict get $unit d] metal2 [dict get $mirror_tracks top_[dict get $unit kind]]
}
set mirror_pad [gate_stack [lindex $mirror_units_drawn end]]

# pcas: sources up to the mirror's tracks, drains down to their own
foreach side {fb ref} output {mirror_in amp_out} {
    set device [dict get $pcas $side]
    stub_to_track [dict get $device s] metal1 [dict get $mirror_tracks top_$side]
    stub_to_track [dict get $device d] metal2 [dict get $pcas_tracks $output]
}
foreach side {fb ref} {
    lassign [dict get $pcas $side s] x1 - x2 -
    set xs [list $x1 $x2]
    foreach unit $mirror_units_drawn {
        if {[dict get $unit kind] ne $side} { continue }
        lassign [dict get $unit d] x1 - x2 -
        lappend xs $x1 $x2
    }
    hspan metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $mirror_tracks top_$side]
}
paint_rect metal1 {*}[lrange [dict get $pcas fb g] 0 1] {*}[lrange [dict get $pcas ref g] 2 3]
set pcas_pad [gate_stack [dict get $pcas fb]]
set pcas_port_x [around [expr {$mirror_x - $row_gap / 2.0}] 0.2]

foreach side {fb ref} output {mirror_in amp_out} {
    lassign [dict get $pcas $side d] x1
    hspan metal2 $x1 [lindex [dict get $channel $output] 1] [dict get $pcas_tracks $output]
}

# NMOS BELOW THE PAIR
# The drain tracks of the n-cascodes lie between the pair and the rows, the
# fold tracks below the rows.
set ncas_tracks [dict create mirror_in [list -1.0 [expr {-1.0 + $track}]] amp_out [list -2.0 [expr {-2.0 + $track}]]]
set nrow_top -2.5
set sink_height [dict get [mos::outline nmos $unit_n $unit_l] height]
set ncas_height [dict get [mos::outline nmos $ncas_w $cascode_l] height]
set nrow_bottom [expr {$nrow_top - max($sink_height, $ncas_height)}]
set fold_tracks [dict create fb [list [expr {$nrow_bottom - 1.0}] [expr {$nrow_bottom - 1.0 + $track}]] \
    ref [list [expr {$nrow_bottom - 2.0}] [expr {$nrow_bottom - 2.0 + $track}]]]

set sink_kinds [concat dummy [lrepeat $sink_units fb ref] dummy]
set sink_row [mos_kinds_row nmos $unit_n $unit_l $sink_x [expr {$nrow_top - $sink_height}] $sink_kinds]
set sink_right [lindex [dict get [lindex $sink_row end] box] 2]
set ncas_x [expr {$sink_right + 2.0}]
set ncas [dict create]
foreach side {fb ref} {
    dict set ncas $side [mos_device nmos $ncas_w $cascode_l 1 $ncas_x [expr {$nrow_top - $ncas_height}] -upsidedown 1]
    set ncas_x [expr {$ncas_x + $ncas_pitch + 1.0}]
}

# vss: sources of the sinks up to the pair's substrate ring
lassign [dict get [lindex $sink_row 0] s] x1 y1
lassign [dict get [lindex $sink_row end] s] - - x2
paint_rect metal1 $x1 $y1 $x2 0.5

set sink_units_drawn [real_units $sink_row]
join_row $sink_units_drawn g metal1
foreach unit $sink_units_drawn {
    stub_to_track [dict get $unit d] metal2 [dict get $fold_tracks [dict get $unit kind]]
}
set nb_pad [gate_stack [lindex $sink_units_drawn [expr {[llength $sink_units_drawn] / 2}]]]

foreach side {fb ref} output {mirror_in amp_out} {
    set device [dict get $ncas $side]
    stub_to_track [dict get $device s] metal1 [dict get $fold_tracks $side]
    stub_to_track [dict get $device d] metal2 [dict get $ncas_tracks $output]
    lassign [dict get $device d] x1
    hspan metal2 $x1 [lindex [dict get $channel $output] 1] [dict get $ncas_tracks $output]
}
paint_rect metal1 {*}[lrange [dict get $ncas fb g] 0 1] {*}[lrange [dict get $ncas ref g] 2 3]
set ncas_pad [gate_stack [dict get $ncas fb]]

# fold tracks, from the pair's fold_fb at the left and the channel at the right
lassign [pair_port fold_fb] fx1 - fx2 -
set fold_fb_x [list $fx1 $fx2]
hspan metal2 $fx1 [lindex [dict get [dict get $ncas fb] s] 2] [dict get $fold_tracks fb]
vspan metal3 0.5 [lindex [dict get $fold_tracks fb] 0] $fold_fb_x
set middle [expr {([lindex [dict get $fold_tracks fb] 0] + [lindex [dict get $fold_tracks fb] 1]) / 2.0}]
paint_rect via2 [expr {$fx1 + 0.1}] [expr {$middle - 0.15}] [expr {$fx2 - 0.1}] [expr {$middle + 0.15}]
set first_ref [lindex [lmap unit $sink_units_drawn { if {[dict get $unit kind] ne "ref"} continue; set unit }] 0]
hspan metal2 [lindex [dict get $first_ref d] 0] [lindex [dict get $channel fold_ref] 1] [dict get $fold_tracks ref]

# CHANNEL WIRES
lassign [pair_port fold_ref] rx1 - rx2 -
set over [list [expr {$py2 - 0.5}] [expr {$py2 + 0.5}]]
vspan metal3 [expr {$py2 - 0.5}] [lindex $over 1] [list $rx1 $rx2]
hspan metal3 $rx1 [lindex [dict get $channel fold_ref] 1] $over
set ref_track [dict get $fold_tracks ref]
vspan metal3 [lindex $over 1] [lindex $ref_track 0] [dict get $channel fold_ref]

proc channel_via {net span} {
    global channel
    lassign [dict get $channel $net] x1 x2
    set middle [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    paint_rect via2 [expr {$x1 + 0.1}] [expr {$middle - 0.15}] [expr {$x2 - 0.1}] [expr {$middle + 0.15}]
}
channel_via fold_ref $ref_track

set mirror_gate [list [lindex $mirror_pad 1] [lindex $mirror_pad 3]]
vspan metal3 [lindex [dict get $ncas_tracks mirror_in] 0] [lindex $mirror_gate 1] [dict get $channel mirror_in]
hspan metal3 [lindex $mirror_pad 0] [lindex [dict get $channel mirror_in] 1] $mirror_gate
channel_via mirror_in [dict get $ncas_tracks mirror_in]
channel_via mirror_in [dict get $pcas_tracks mirror_in]

vspan metal3 [lindex [dict get $ncas_tracks amp_out] 0] [lindex [dict get $pcas_tracks amp_out] 1] [dict get $channel amp_out]
channel_via amp_out [dict get $ncas_tracks amp_out]
channel_via amp_out [dict get $pcas_tracks amp_out]

# OUTER SUBSTRATE RING
set cell_x1 -2.5
set cell_y1 [expr {[lindex [dict get $fold_tracks ref] 0] - 2.0}]
set cell_x2 [expr {[lindex [dict get $channel amp_out] 1] + 2.5}]
set cell_y2 [expr {$well_y2 + $well_gap + 1.0}]
substrate_ring $cell_x1 $cell_y1 $cell_x2 $cell_y2
foreach x [list $cell_x1 $px2] {
    paint_rect metal1 $x 2.0 [expr {$x == $cell_x1 ? 0.5 : $cell_x2 - 0.5}] 3.0
}

# PORTS
vspan metal3 [lindex $pcas_pad 1] $cell_y2 $pcas_port_x
hspan metal3 [lindex $pcas_port_x 0] [lindex $pcas_pad 2] [list [lindex $pcas_pad 1] [lindex $pcas_pad 3]]
vspan metal3 [lindex $ibias_pad 1] $cell_y2 $ibias_x
set nb_x [around [expr {([lindex $nb_pad 0] + [lindex $nb_pad 2]) / 2.0}] 0.2]
vspan metal3 $cell_y1 [lindex $nb_pad 3] $nb_x
set ncas_port_x [around [expr {([lindex $ncas_pad 0] + [lindex $ncas_pad 2]) / 2.0}] 0.2]
vspan metal3 $cell_y1 [lindex $ncas_pad 3] $ncas_port_x

set vin_x [around [expr {$tail_x + 1.0}] 0.5]
vspan metal2 [expr {$well_y2 - 1.0}] $cell_y2 $vin_x
paint_rect via1 [expr {[lindex $vin_x 0] + 0.19}] [expr {$well_y2 - 0.81}] [expr {[lindex $vin_x 1] - 0.19}] [expr {$well_y2 - 0.19}]

lassign [pair_port fb] - fy1 - fy2
paint_rect metal2 $cell_x1 $fy1 0.5 $fy2
lassign [pair_port vref] - vy1 - vy2
paint_rect metal2 [expr {$px2 - 0.5}] $vy1 $cell_x2 $vy2
set out_span [dict get $pcas_tracks amp_out]
hspan metal3 [lindex [dict get $channel amp_out] 0] $cell_x2 $out_span

set index 0
foreach {name layer rect} [list \
    vin metal2 [list [lindex $vin_x 0] [expr {$cell_y2 - 0.5}] [lindex $vin_x 1] $cell_y2] \
    vss metal1 [list $cell_x1 $cell_y1 [expr {$cell_x1 + 1.0}] $cell_y2] \
    ibias metal3 [list [lindex $ibias_x 0] [expr {$cell_y2 - 0.5}] [lindex $ibias_x 1] $cell_y2] \
    fb metal2 [list $cell_x1 $fy1 [expr {$cell_x1 + 0.5}] $fy2] \
    vref metal2 [list [expr {$cell_x2 - 0.5}] $vy1 $cell_x2 $vy2] \
    nb metal3 [list [lindex $nb_x 0] $cell_y1 [lindex $nb_x 1] [expr {$cell_y1 + 0.5}]] \
    ncas metal3 [list [lindex $ncas_port_x 0] $cell_y1 [lindex $ncas_port_x 1] [expr {$cell_y1 + 0.5}]] \
    pcas metal3 [list [lindex $pcas_port_x 0] [expr {$cell_y2 - 0.5}] [lindex $pcas_port_x 1] $cell_y2] \
    amp_out metal3 [list [expr {$cell_x2 - 0.5}] [lindex $out_span 0] $cell_x2 [lindex $out_span 1]]] {
    port_label $name $layer {*}$rect [incr index]
}

save [file join $out_dir ldo_amp]
set devices [expr {[llength $tail_row] + [llength $mirror_row] + [llength $sink_row] + 4}]
set dummies [expr {$devices - $tail_units - 2 * $sink_units - 2 * $mirror_units - 4}]
set width [expr {$cell_x2 - $cell_x1}]
set height [expr {$cell_y2 - $cell_y1}]
puts "amp: $tail_units tail, 2 x $sink_units sink and 2 x $mirror_units mirror units, 4 cascodes, $dummies dummies, [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
