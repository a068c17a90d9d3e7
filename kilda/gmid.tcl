namespace eval kilda::gmid {
    # corner: model section and temperature
    variable corners {
        tt {section mos_tt temp 25}
        ss {section mos_ss temp 85}
        ff {section mos_ff temp -40}
    }
    # device: polarity and lengths in um, from the kit minimum to 4 um
    variable devices {
        sg13_hv_pmos {polarity -1 lengths {0.40 0.50 0.60 0.80 1.00 1.50 2.00 4.00}}
        sg13_hv_nmos {polarity 1 lengths {0.45 0.50 0.60 0.80 1.00 1.50 2.00 4.00}}
    }
    variable vds_values {0.3 1.2 2.4}
    variable vgs_step 0.05
    variable vgs_max 3.3
    variable width_um 10
    variable columns {l_um vds vgs gm_id id_w gm_gds cgg_w cgs_w cgd_w}
}

# CONTROL SCRIPT

# One deck per corner holds both devices. Each length pair is set by
# alterparam and reset, so the model library is read once per corner.
proc kilda::gmid::deck {corner} {
    variable corners
    variable devices
    variable vds_values
    variable vgs_step
    variable vgs_max
    variable width_um

    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner', the tables know [join [dict keys $corners] {, }]"
    }
    set section [dict get $corners $corner section]
    set temp [dict get $corners $corner temp]
    set pmos_lengths [dict get $devices sg13_hv_pmos lengths]
    set nmos_lengths [dict get $devices sg13_hv_nmos lengths]

    set lines {}
    lappend lines "gm/ID tables of sg13_hv_pmos and sg13_hv_nmos, $corner, $temp C"
    lappend lines ".lib cornerMOShv.lib $section"
    lappend lines ".temp $temp"
    lappend lines ".param lenp=[lindex $pmos_lengths 0]u lenn=[lindex $nmos_lengths 0]u"
    lappend lines "vgp gp 0 0" "vdp dp 0 0"
    lappend lines "xp dp gp 0 0 sg13_hv_pmos w=${width_um}u l={lenp} ng=1"
    lappend lines "vgn gn 0 0" "vdn dn 0 0"
    lappend lines "xn dn gn 0 0 sg13_hv_nmos w=${width_um}u l={lenn} ng=1"
    lappend lines ".control" "set num_threads=1" "option numdgt=8"
    set steps [expr {int(round($vgs_max / $vgs_step))}]
    foreach lp $pmos_lengths ln $nmos_lengths {
        lappend lines "alterparam lenp=${lp}u" "alterparam lenn=${ln}u" "reset"
        foreach vds $vds_values {
            lappend lines "alter vdp dc = -$vds" "alter vdn dc = $vds"
            lappend lines "let step = 0"
            lappend lines "while step <= $steps"
            lappend lines "  let vgs = step * $vgs_step"
            lappend lines "  alter vgp dc = -vgs"
            lappend lines "  alter vgn dc = vgs"
            lappend lines "  op"
            foreach {device l name} [list sg13_hv_pmos $lp xp sg13_hv_nmos $ln xn] {
                set op "@n.$name.n$device"
                lappend lines "  echo \"row $device $l $vds \$&vgs \$&${op}\[ids\] \$&${op}\[gm\] \$&${op}\[gds\] \$&${op}\[cgg\] \$&${op}\[cgs\] \$&${op}\[cgd\] \$&${op}\[cgsol\] \$&${op}\[cgdol\]\""
            }
            lappend lines "  let step = step + 1"
            lappend lines "end"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# RUN

# a deck written into WORK_DIR with the kit's .spiceinit beside it, and
# PDK set for ngspice; returns the deck's path (also for kilda::hbt)
proc kilda::gmid::prepare {work_dir name text} {
    global env
    file mkdir $work_dir
    set deck [file join $work_dir $name]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} { error "the kit's .spiceinit is missing at $init" }
    file copy -force $init [file join $work_dir .spiceinit]
    set env(PDK) ihp-sg13g2
    return $deck
}

proc kilda::gmid::simulate {corner work_dir} {
    set deck [prepare $work_dir gmid_$corner.sp [deck $corner]]
    set here [pwd]
    cd $work_dir
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: [string range $output end-400 end]"
    }
    return $output
}

# Rows are converted to |ID|/W, gm/ID and so on. PSP reports cgg, cgs and cgd
# without the overlap capacitances, so cgsol and cgdol are added back. A line
# that starts with "row" but can't be read stops the build rather than leaving
# a gap.
proc kilda::gmid::rows {output} {
    variable width_um
    set rows {}
    foreach line [split $output \n] {
        if {![string match "row *" $line]} { continue }
        if {[llength $line] != 13} { error "unreadable ngspice row: $line" }
        lassign $line - device l vds vgs ids gm gds cgg cgs cgd cgsol cgdol
        foreach value [list $l $vds $vgs $ids $gm $gds $cgg $cgs $cgd $cgsol $cgdol] {
            if {![string is double -strict $value]} { error "unreadable ngspice row: $line" }
        }
        set id [expr {abs($ids)}]
        if {$id <= 0 || $gds <= 0} { error "zero current or conductance in row: $line" }
        set width [expr {$width_um * 1e-6}]
        dict lappend rows $device [list $l $vds $vgs \
            [expr {$gm / $id}] [expr {$id / $width}] [expr {$gm / $gds}] \
            [expr {($cgg + $cgsol + $cgdol) / $width}] [expr {($cgs + $cgsol) / $width}] \
            [expr {($cgd + $cgdol) / $width}]]
    }
    return $rows
}

proc kilda::gmid::table_path {dir device corner} {
    return [file join $dir $device.$corner.tsv]
}

proc kilda::gmid::write_tables {corner rows dir} {
    variable devices
    variable columns
    variable vds_values
    variable vgs_step
    variable vgs_max
    set expected [expr {[llength $vds_values] * (int(round($vgs_max / $vgs_step)) + 1)}]
    file mkdir $dir
    foreach device [dict keys $devices] {
        if {![dict exists $rows $device]} { error "ngspice gave no rows for $device at $corner" }
        set device_rows [dict get $rows $device]
        set wanted [expr {$expected * [llength [dict get $devices $device lengths]]}]
        if {[llength $device_rows] != $wanted} {
            error "ngspice gave [llength $device_rows] rows for $device at $corner, not $wanted"
        }
        set channel [open [table_path $dir $device $corner] w]
        puts $channel "# generated by 'bin/kilda gmid' (kilda/gmid.tcl), $device at $corner, do not edit"
        puts $channel "# units: um, V, 1/V, A/m, F/m"
        puts $channel [join $columns \t]
        foreach row $device_rows {
            lassign $row l vds vgs gm_id id_w gm_gds cgg cgs cgd
            puts $channel [join [list [format %.2f $l] [format %.2f $vds] [format %.2f $vgs] \
                [format %.5g $gm_id] [format %.5g $id_w] [format %.5g $gm_gds] \
                [format %.5g $cgg] [format %.5g $cgs] [format %.5g $cgd]] \t]
        }
        close $channel
    }
}

proc kilda::gmid::build {dir work_dir {corners_wanted {}}} {
    variable corners
    if {![llength $corners_wanted]} { set corners_wanted [dict keys $corners] }
    foreach corner $corners_wanted {
        set output [simulate $corner [file join $work_dir $corner]]
        write_tables $corner [rows $output] $dir
    }
}

# LOOKUP

proc kilda::gmid::load_table {path} {
    variable columns
    if {![file exists $path]} { error "gm/ID table $path does not exist" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set curves [dict create]
    set header_seen 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [split $line \t]
        if {!$header_seen} {
            if {$fields ne $columns} { error "$path:$number: header is not '[join $columns { }]'" }
            set header_seen 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: row has [llength $fields] fields, not [llength $columns]"
        }
        foreach value $fields {
            if {![string is double -strict $value]} { error "$path:$number: '$value' is not a number" }
        }
        lassign $fields l vds
        dict lappend curves [list $l $vds] [lrange $fields 2 end]
    }
    if {!$header_seen || ![dict size $curves]} { error "gm/ID table $path has no rows" }
    return $curves
}

# Interpolates one curve (fixed L and VDS) at a gm/ID. Only the part from the
# gm/ID peak up to the largest VGS is used, where gm/ID falls with VGS.
proc kilda::gmid::curve_at {curve gm_id} {
    set peak 0
    for {set i 1} {$i < [llength $curve]} {incr i} {
        if {[lindex $curve $i 1] > [lindex $curve $peak 1]} { set peak $i }
    }
    set high [lindex $curve $peak 1]
    set low [lindex $curve end 1]
    if {$gm_id > $high || $gm_id < $low} {
        error "gm/ID $gm_id is outside the table's $low to $high"
    }
    for {set i $peak} {$i < [llength $curve] - 1} {incr i} {
        set a [lindex $curve $i]
        set b [lindex $curve [expr {$i + 1}]]
        set ga [lindex $a 1]
        set gb [lindex $b 1]
        if {$gm_id <= $ga && $gm_id >= $gb} {
            set t [expr {$ga == $gb ? 0.0 : double($ga - $gm_id) / ($ga - $gb)}]
            set result {}
            foreach name {vgs gm_id id_w gm_gds cgg_w cgs_w cgd_w} va $a vb $b {
                if {$name eq "id_w"} {
                    dict set result $name [expr {exp(log($va) + $t * (log($vb) - log($va)))}]
                } else {
                    dict set result $name [expr {$va + $t * ($vb - $va)}]
                }
            }
            return $result
        }
    }
    error "gm/ID $gm_id is not reached monotonically in the table"
}

proc kilda::gmid::bracket {values x what} {
    set values [lsort -real -unique $values]
    if {$x < [lindex $values 0] - 1e-9 || $x > [lindex $values end] + 1e-9} {
        error "$what $x is outside the table's [lindex $values 0] to [lindex $values end]"
    }
    for {set i 0} {$i < [llength $values] - 1} {incr i} {
        set a [lindex $values $i]
        set b [lindex $values [expr {$i + 1}]]
        if {$x <= $b + 1e-9} {
            return [list $a $b [expr {double($x - $a) / ($b - $a)}]]
        }
    }
    return [list [lindex $values end] [lindex $values end] 0.0]
}

proc kilda::gmid::blend {first second t} {
    set result {}
    dict for {name va} $first {
        set vb [dict get $second $name]
        if {$name eq "id_w"} {
            dict set result $name [expr {exp(log($va) + $t * (log($vb) - log($va)))}]
        } else {
            dict set result $name [expr {$va + $t * ($vb - $va)}]
        }
    }
    return $result
}

# Returns vgs, id_w, gm_gds, cgg_w, cgs_w and cgd_w at (L, VDS, gm/ID),
# interpolated between the table's lengths and drain voltages.
proc kilda::gmid::lookup {curves l_um vds gm_id} {
    set lengths {}
    set drains {}
    foreach key [dict keys $curves] {
        lappend lengths [lindex $key 0]
        lappend drains [lindex $key 1]
    }
    lassign [bracket $lengths $l_um "L"] l1 l2 tl
    lassign [bracket $drains $vds "VDS"] v1 v2 tv
    foreach l [list $l1 $l2] {
        foreach v [list $v1 $v2] {
            set key [list [format %.2f $l] [format %.2f $v]]
            if {![dict exists $curves $key]} { error "the table has no curve at L=$l VDS=$v" }
            set at($l,$v) [curve_at [dict get $curves $key] $gm_id]
        }
    }
    set low [blend $at($l1,$v1) $at($l1,$v2) $tv]
    set high [blend $at($l2,$v1) $at($l2,$v2) $tv]
    return [blend $low $high $tl]
}

# Interpolates one curve at a VGS or at an ID/W, both of which rise along the
# curve. ID/W is interpolated in log, the other columns linearly.
proc kilda::gmid::curve_by {curve column value} {
    set position [lsearch -exact {vgs gm_id id_w} $column]
    if {$column ni {vgs id_w}} { error "a curve can be read by vgs or id_w, not '$column'" }
    set logscale [expr {$column eq "id_w"}]
    if {$logscale && $value <= 0} { error "ID/W must be above zero, not $value" }
    set first [lindex $curve 0 $position]
    set last [lindex $curve end $position]
    if {$value < $first || $value > $last} {
        error "$column $value is outside the table's $first to $last"
    }
    for {set i 0} {$i < [llength $curve] - 1} {incr i} {
        set a [lindex $curve $i]
        set b [lindex $curve [expr {$i + 1}]]
        set va [lindex $a $position]
        set vb [lindex $b $position]
        if {$value >= $va && $value <= $vb} {
            if {$va == $vb} {
                set t 0.0
            } elseif {$logscale} {
                set t [expr {(log($value) - log($va)) / (log($vb) - log($va))}]
            } else {
                set t [expr {double($value - $va) / ($vb - $va)}]
            }
            set result {}
            foreach name {vgs gm_id id_w gm_gds cgg_w cgs_w cgd_w} x $a y $b {
                if {$name eq "id_w"} {
                    dict set result $name [expr {exp(log($x) + $t * (log($y) - log($x)))}]
                } else {
                    dict set result $name [expr {$x + $t * ($y - $x)}]
                }
            }
            return $result
        }
    }
    error "$column $value is not reached monotonically in the table"
}

# Same as lookup, at a VGS or an ID/W in place of a gm/ID.
proc kilda::gmid::lookup_by {curves l_um vds column value} {
    set lengths {}
    set drains {}
    foreach key [dict keys $curves] {
        lappend lengths [lindex $key 0]
        lappend drains [lindex $key 1]
    }
    lassign [bracket $lengths $l_um "L"] l1 l2 tl
    lassign [bracket $drains $vds "VDS"] v1 v2 tv
    foreach l [list $l1 $l2] {
        foreach v [list $v1 $v2] {
            set key [list [format %.2f $l] [format %.2f $v]]
            if {![dict exists $curves $key]} { error "the table has no curve at L=$l VDS=$v" }
            set at($l,$v) [curve_by [dict get $curves $key] $column $value]
        }
    }
    set low [blend $at($l1,$v1) $at($l1,$v2) $tv]
    set high [blend $at($l2,$v1) $at($l2,$v2) $tv]
    return [blend $low $high $tl]
}
