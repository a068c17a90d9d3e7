namespace eval kilda::hbt {
    variable corners {
        typ hbt_typ
        wcs hbt_wcs
        bcs hbt_bcs
    }
    variable temperatures {}
    for {set temp -40} {$temp <= 85} {incr temp 5} { lappend temperatures $temp }
    unset temp
    variable current_low 1e-9
    variable decades 4
    variable per_decade 10
    variable columns {temp_c ic_a vbe_v r_ohm ib_a}
    variable vbe_valid {0.65 0.96}                     ;# model card, npn13G2
    variable table_dir [file join [file dirname [file dirname [file normalize [info script]]]] tests cases hbt]
    variable loaded [dict create]
}

proc kilda::hbt::section {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner', the tables know [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
}

proc kilda::hbt::currents {} {
    variable current_low
    variable decades
    variable per_decade
    set result {}
    for {set step 0} {$step <= $decades * $per_decade} {incr step} {
        lappend result [expr {$current_low * 10.0 ** (double($step) / $per_decade)}]
    }
    return $result
}

# CONTROL SCRIPT

# The base is driven from the collector by a unity buffer, so the collector
# carries exactly the source current at VCB = 0 and the buffer supplies the
# base current. The AC run at 1 Hz gives dVBE/dIC at the same point.
proc kilda::hbt::deck {corner} {
    variable temperatures
    variable current_low
    variable decades
    variable per_decade

    set section [section $corner]
    set lines {}
    lappend lines "VBE of npn13G2 Nx=1 as a diode against collector current, $section"
    lappend lines ".lib cornerHBT.lib $section"
    lappend lines "icollector 0 c dc $current_low ac 1"
    lappend lines "ebase b 0 c 0 1"
    lappend lines "xq c b 0 0 npn13G2 Nx=1"
    lappend lines ".control" "set num_threads=1"

    # With the default reltol, VBE at 1 nA moved by up to 60 uV when the
    # operating point started from a .nodeset instead of from zero.
    lappend lines "option reltol=1e-5"

    # the loop variable must not be called temp, because ngspice would take
    # each string it holds as the temp option and refuse it
    lappend lines "foreach celsius $temperatures"
    lappend lines "  option temp = \$celsius"
    lappend lines "  let step = 0"
    lappend lines "  while step <= [expr {$decades * $per_decade}]"
    lappend lines "    let ic = $current_low * 10^(step / $per_decade)"
    lappend lines "    alter icollector dc = \$&ic"
    lappend lines "    op"
    lappend lines "    set point = \"\$celsius \$&ic \$&v(c) \$&i(ebase)\""
    lappend lines "    ac lin 1 1 1"
    lappend lines "    let r = real(v(c))"
    lappend lines "    echo \"row \$point \$&r\""
    lappend lines "    destroy all"
    lappend lines "    let step = step + 1"
    lappend lines "  end"
    lappend lines "end"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# RUN

proc kilda::hbt::simulate {corner work_dir} {
    set deck [kilda::gmid::prepare $work_dir hbt_$corner.sp [deck $corner]]
    set here [pwd]
    cd $work_dir
    # ngspice's notes on stderr (gmin stepping) would split the rows, so
    # they go to a file of their own
    set status [catch {exec ngspice -b [file tail $deck] 2> hbt_$corner.err} output]
    cd $here
    set channel [open [file join $work_dir hbt_$corner.err] r]
    set messages [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck: [string range $output$messages end-400 end]"
    }
    if {[regexp -line {^Error.*$} $messages line]} {
        error "ngspice reported on $deck: $line"
    }
    return $output
}

proc kilda::hbt::finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {abs($value) < 1e300}} result]} { return 0 }
    return $result
}

# ngspice prints the buffer's current, which flows out of the base, so its
# sign is turned. A failed operating point leaves a field empty, which makes
# the row unreadable. ngspice answers a temp option it can't use with no
# more than a message, so every row is held to the temperature that ngspice
# printed for the analysis before it.
proc kilda::hbt::rows {output} {
    set rows {}
    set analysis ""
    foreach line [split $output \n] {
        regexp {^Doing analysis at TEMP = (\S+) } $line -> analysis
        if {![string match "row *" $line]} { continue }
        if {[llength $line] != 6} { error "unreadable ngspice row: $line" }
        lassign $line - temp ic vbe buffer r
        foreach value [list $temp $ic $vbe $buffer $r] {
            if {![finite $value]} { error "unreadable ngspice row: $line" }
        }
        if {![finite $analysis] || abs($analysis - $temp) > 1e-6} {
            error "ngspice ran the row at [expr {$analysis eq "" ? "an unknown temperature" : "$analysis C"}], not $temp C: $line"
        }
        set ib [expr {-$buffer}]
        if {$ic <= 0 || $vbe <= 0 || $r <= 0 || $ib <= 0} { error "a value at or below zero in row: $line" }
        lappend rows [list $temp $ic $vbe $r $ib]
    }
    return $rows
}

proc kilda::hbt::table_path {dir corner} {
    return [file join $dir npn13G2.$corner.tsv]
}

proc kilda::hbt::write_table {corner rows dir} {
    variable temperatures
    variable columns
    variable vbe_valid

    set grid [currents]
    set wanted [expr {[llength $temperatures] * [llength $grid]}]
    if {[llength $rows] != $wanted} {
        error "ngspice gave [llength $rows] rows at $corner, not $wanted"
    }
    set index 0
    foreach temp $temperatures {
        foreach ic $grid {
            lassign [lindex $rows $index] row_temp row_ic
            if {$row_temp != $temp || abs($row_ic / $ic - 1) > 1e-5} {
                error "ngspice row [expr {$index + 1}] at $corner is at $row_temp C, $row_ic A, not $temp C, $ic A"
            }
            incr index
        }
    }

    lassign $vbe_valid low high
    set below 0
    set above 0
    foreach row $rows {
        set vbe [lindex $row 2]
        if {$vbe < $low} { incr below }
        if {$vbe > $high} { incr above }
    }

    file mkdir $dir
    set path [table_path $dir $corner]
    set channel [open $path w]
    puts $channel "# generated by 'bin/kilda hbt' (kilda/hbt.tcl), npn13G2 Nx=1 as a diode at [section $corner], do not edit"
    puts $channel "# $below of $wanted rows lie below VBE = $low V and $above above $high V, outside the range the model card states as valid (its forward Gummel measurement spans 0.3 to 1.04 V)"
    puts $channel "# units: C, A, V, ohm, A; r_ohm is dVBE/dIC from a 1 Hz AC run, ib_a the base current at VCB = 0"
    puts $channel [join $columns \t]
    set index 0
    foreach temp $temperatures {
        foreach ic $grid {
            lassign [lindex $rows $index] - - vbe r ib
            puts $channel [join [list $temp [format %.6g $ic] [format %.6f $vbe] [format %.6g $r] [format %.5g $ib]] \t]
            incr index
        }
    }
    close $channel
    return $path
}

proc kilda::hbt::build {dir work_dir corner} {
    section $corner
    set output [simulate $corner [file join $work_dir $corner]]
    return [write_table $corner [rows $output] $dir]
}

# LOOKUP

# A table is a dict of its temperatures, its currents and one curve per
# temperature, each a list of {ic vbe r ib} in rising current.
proc kilda::hbt::load_table {path} {
    variable columns
    if {![file exists $path]} { error "HBT table $path does not exist" }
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
            if {![finite $value]} { error "$path:$number: '$value' is not a number" }
        }
        lassign $fields temp ic vbe r ib
        if {$ic <= 0 || $r <= 0 || $ib <= 0} { error "$path:$number: ic_a, r_ohm and ib_a must be above zero" }
        dict lappend curves [expr {double($temp)}] [list $ic $vbe $r $ib]
    }
    if {!$header_seen || ![dict size $curves]} { error "HBT table $path has no rows" }

    set temperatures [lsort -real [dict keys $curves]]
    set first [dict get $curves [lindex $temperatures 0]]
    set grid [lmap row $first { lindex $row 0 }]
    if {[llength $temperatures] < 2 || [llength $grid] < 2} {
        error "HBT table $path needs two temperatures and two currents at least"
    }
    foreach temp $temperatures {
        set curve [dict get $curves $temp]
        if {[lmap row $curve { lindex $row 0 }] ne $grid} {
            error "HBT table $path: the currents at $temp C differ from those at [lindex $temperatures 0] C"
        }
        for {set i 1} {$i < [llength $curve]} {incr i} {
            lassign [lindex $curve [expr {$i - 1}]] ic_a vbe_a
            lassign [lindex $curve $i] ic_b vbe_b
            if {$ic_b <= $ic_a || $vbe_b <= $vbe_a} {
                error "HBT table $path: IC and VBE do not both rise from $ic_a A to $ic_b A at $temp C"
            }
        }
    }
    return [dict create temperatures $temperatures currents $grid curves $curves]
}

proc kilda::hbt::table {corner} {
    variable table_dir
    variable loaded
    section $corner
    set path [table_path $table_dir $corner]
    if {![dict exists $loaded $path]} { dict set loaded $path [load_table $path] }
    return [dict get $loaded $path]
}

# The curve at a temperature, each column linear in temperature between the
# table's two nearest.
proc kilda::hbt::curve {corner temp} {
    set table [table $corner]
    set temperatures [dict get $table temperatures]
    set low [lindex $temperatures 0]
    set high [lindex $temperatures end]
    if {![finite $temp]} { error "temperature '$temp' is not a number" }
    if {$temp < $low - 1e-9 || $temp > $high + 1e-9} {
        error "temperature $temp C is outside the $corner table, [format %g $low] to [format %g $high] C"
    }
    for {set i 0} {$i < [llength $temperatures] - 2} {incr i} {
        if {$temp <= [lindex $temperatures $i+1]} { break }
    }
    set ta [lindex $temperatures $i]
    set tb [lindex $temperatures $i+1]
    set t [expr {double($temp - $ta) / ($tb - $ta)}]
    set curve {}
    foreach a [dict get $table curves $ta] b [dict get $table curves $tb] {
        lappend curve [lmap x $a y $b { expr {$x + $t * ($y - $x)} }]
    }
    return $curve
}

# Between two currents VBE is linear in log(IC), r and IB are linear in log
# against log(IC).
proc kilda::hbt::between {a b t} {
    lassign $a ic_a vbe_a r_a ib_a
    lassign $b ic_b vbe_b r_b ib_b
    return [dict create \
        ic_a [expr {exp(log($ic_a) + $t * (log($ic_b) - log($ic_a)))}] \
        vbe_v [expr {$vbe_a + $t * ($vbe_b - $vbe_a)}] \
        r_ohm [expr {exp(log($r_a) + $t * (log($r_b) - log($r_a)))}] \
        ib_a [expr {exp(log($ib_a) + $t * (log($ib_b) - log($ib_a)))}]]
}

# vbe_v, r_ohm and ib_a of one unit at a collector current
proc kilda::hbt::point {corner temp ic} {
    set curve [curve $corner $temp]
    set low [lindex $curve 0 0]
    set high [lindex $curve end 0]
    if {![finite $ic]} { error "IC '$ic' is not a number" }
    if {$ic < $low * (1 - 1e-9) || $ic > $high * (1 + 1e-9)} {
        error "IC $ic A is outside the $corner table, [format %g $low] to [format %g $high] A"
    }
    for {set i 0} {$i < [llength $curve] - 2} {incr i} {
        if {$ic <= [lindex $curve $i+1 0]} { break }
    }
    set a [lindex $curve $i]
    set b [lindex $curve $i+1]
    set t [expr {(log($ic) - log([lindex $a 0])) / (log([lindex $b 0]) - log([lindex $a 0]))}]
    return [between $a $b $t]
}

# VBE of one unit at a collector current. M units in parallel that share a
# current I are read at I/M. A diode fed with I carries IC = I - IB, which
# point gives as ib_a.
proc kilda::hbt::vbe {corner temp ic} {
    return [dict get [point $corner $temp $ic] vbe_v]
}

# The inverse of vbe, exact on the same interpolation
proc kilda::hbt::ic {corner temp vbe} {
    set curve [curve $corner $temp]
    set low [lindex $curve 0 1]
    set high [lindex $curve end 1]
    if {![finite $vbe]} { error "VBE '$vbe' is not a number" }
    if {$vbe < $low - 1e-12 || $vbe > $high + 1e-12} {
        error "VBE $vbe V is outside the $corner table at $temp C, [format %.6f $low] to [format %.6f $high] V"
    }
    for {set i 0} {$i < [llength $curve] - 2} {incr i} {
        if {$vbe <= [lindex $curve $i+1 1]} { break }
    }
    set a [lindex $curve $i]
    set b [lindex $curve $i+1]
    set t [expr {($vbe - [lindex $a 1]) / ([lindex $b 1] - [lindex $a 1])}]
    return [dict get [between $a $b $t] ic_a]
}
