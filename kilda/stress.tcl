# The rating is the one the process specification gives for the thick-oxide
# devices (SG13G2 process specification, sections 2.4 and 2.5: VGS at most
# 3.3 V at 27 C, for L_G of 0.5 um and more (HV PMOS) and 0.6 um and more
# (HV NMOS); section 1: thick oxide for a 3.3 V supply). The specification
# gives no separate VDS maximum below breakdown, so |VDS| is held to the same
# 3.3 V, as are |VGD| and |VGB|, which stand across the same gate oxide.
namespace eval kilda::stress {
    variable rating 3.3
    variable models {sg13_hv_pmos sg13_hv_nmos}
    variable min_length {sg13_hv_pmos 0.5e-6 sg13_hv_nmos 0.6e-6}   ;# metres
    # VDB and VSB are not held, since their limit is junction breakdown and not the oxide rating.
    variable kinds {vds vgs vgd vgb}

    # npn13G2 limits (SG13G2 process specification, section 3.1): BVEBO is
    # 1.0 V and BVCBO 3.8 V at least. BVCEO is 1.4 V at least, and the
    # project holds |VCE| to 1.0 V below it. VCB and VEB are signed, the
    # junction reverse biased when positive.
    variable hbt_model npn13g2
    variable hbt_limits {vce 1.0 vcb 3.8 veb 1.0}

    # the device groups that every run of a cell must hold
    variable groups {ldo {other pass} bandgap {other hbt}}
}

# figure prefix, pending key suffix, kinds and label of each device group
proc kilda::stress::group {name} {
    variable kinds
    variable hbt_limits
    switch -- $name {
        other { return [list "" "" $kinds ""] }
        pass { return [list pass_ :pass $kinds "pass device "] }
        hbt { return [list "" :hbt [dict keys $hbt_limits] "npn13G2 "] }
    }
    error "unknown device group $name"
}

# how a figure is named in a line: |VDS|, |VCE|, VCB
proc kilda::stress::label {kind} {
    set name [string toupper $kind]
    if {$kind in {vcb veb}} { return $name }
    return "|$name|"
}

proc kilda::stress::read_file {path} {
    if {![file readable $path]} { error "no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE lines with continuations joined, comments dropped and "l = 1u" as "l=1u"
proc kilda::stress::lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        regsub -all {\s*=\s*} $line = line
        if {[string index $line 0] eq "+" && [llength $out] > 0} {
            lset out end "[lindex $out end] [string trim [string range $line 1 end]]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# subcircuits of a netlist: name -> {ports {...} body {lines}}
proc kilda::stress::subckts {text} {
    set result {}
    set current ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} { break }
                lappend ports $word
            }
            dict set result $current [dict create ports $ports body {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            dict with result $current { lappend body $words }
        }
    }
    return $result
}

# the nets of an instance line and its cell or model, the last word before the parameters
proc kilda::stress::instance_words {words} {
    set nets {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} { break }
        lappend nets $word
    }
    return [list [lrange $nets 0 end-1] [lindex $nets end]]
}

# hv MOS devices and npn13G2 of subcircuit TOP, flattened, as
# {path d g s b role} and {path c b e bn hbt}, with nets named as ngspice
# names them inside instance PREFIX and the top's ports mapped through
# PORTMAP (port -> outside net)
proc kilda::stress::devices {text top prefix portmap} {
    set cells [subckts $text]
    if {![dict exists $cells $top]} { error "the netlist has no subcircuit $top" }
    set names {}
    foreach port [dict get $cells $top ports] { dict set names $port [string tolower $port] }
    set found {}
    walk $cells $top $prefix "" $portmap $names found
    if {[llength $found] == 0} { error "subcircuit $top holds no hv MOS device or npn13G2" }
    return $found
}

# NAMES maps the ports of cell NAME to their nets as named in the top
# subcircuit, which decide the role; RELATIVE is the instance path below the top
proc kilda::stress::walk {cells name prefix relative portmap names found_var} {
    variable models
    variable hbt_model
    upvar $found_var found
    foreach words [dict get $cells $name body] {
        set instance [string tolower [lindex $words 0]]
        if {![string match x* $instance]} { continue }
        lassign [instance_words $words] nets model
        set outside {}
        set local {}
        foreach net $nets {
            if {[dict exists $portmap $net]} {
                lappend outside [dict get $portmap $net]
                lappend local [dict get $names $net]
            } elseif {$net eq "0"} {
                lappend outside 0
                lappend local 0
            } else {
                lappend outside [string tolower $prefix.$net]
                lappend local [string tolower [expr {$relative eq "" ? $net : "$relative.$net"}]]
            }
        }
        set path $prefix.$instance
        if {[string tolower $model] in $models} {
            if {[llength $outside] != 4} { error "device $instance has [llength $outside] nets, not 4" }
            lappend found [list $path {*}$outside [role $local]]
        } elseif {[string tolower $model] eq $hbt_model} {
            if {[llength $outside] != 4} { error "npn13G2 $instance has [llength $outside] nets, not 4" }
            lappend found [list $path {*}$outside hbt]
        } elseif {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $outside]} { error "instance $instance of $model has [llength $outside] nets for [llength $ports] ports" }
            set map {}
            set map_names {}
            foreach port $ports net $outside local_net $local {
                dict set map $port $net
                dict set map_names $port $local_net
            }
            walk $cells $model $path [expr {$relative eq "" ? $instance : "$relative.$instance"}] $map $map_names found
        }
    }
}

# pass for the pass device, its gate on net gate and its drain and source on
# vin and vout; the pieces of an extracted net (gate__3) count as the net
proc kilda::stress::role {nets} {
    lassign [lmap net $nets { regsub {__.*$} $net "" }] d g s
    if {$g eq "gate" && [lsort [list $d $s]] eq {vin vout}} { return pass }
    return other
}

# the cell of the deck's instance xdut
proc kilda::stress::cell_of {deck} {
    foreach line [lines $deck] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] xdut] && [llength $words] > 2} { return [lindex $words end] }
    }
    error "the deck has no instance xdut"
}

# the outside nets of instance INSTANCE of TOP in a deck
proc kilda::stress::instance_nets {deck instance top ports} {
    foreach line [lines $deck] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $instance] && [lindex $words end] eq $top} {
            set nets [lrange $words 1 end-1]
            if {[llength $nets] != [llength $ports]} { error "$instance has [llength $nets] nets for the [llength $ports] ports of $top" }
            set map {}
            foreach port $ports net $nets { dict set map $port [string tolower $net] }
            return $map
        }
    }
    error "the deck has no instance $instance of $top"
}

# a binary ngspice raw file of real vectors: {names {...} count N points N
# data BYTES start OFFSET}, the values left in the file's bytes from OFFSET
# on, since a transient of the whole bandgap holds over 2,000 vectors and
# only the devices' nets are read
proc kilda::stress::raw {path} {
    if {![file readable $path]} { error "no raw file $path" }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set marker [string first "Binary:\n" $data]
    if {$marker < 0} { error "$path is not a binary raw file" }
    set header [string range $data 0 [expr {$marker - 1}]]
    if {![regexp {No\. Variables:\s*(\d+)} $header -> count] || ![regexp {No\. Points:\s*(\d+)} $header -> points]} {
        error "$path has no variable or point count"
    }
    if {[string first "Flags: real" $header] < 0} { error "$path is not a real raw file (transient, dc or op)" }
    set names {}
    set block [lindex [regexp -inline {Variables:\n(.*)$} $header] 1]
    foreach line [split $block \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> index name]} { lappend names [string tolower $name] }
    }
    if {[llength $names] != $count} { error "$path lists [llength $names] variables, not $count" }
    set start [expr {$marker + 8}]
    set length [expr {[string length $data] - $start}]
    if {$length < $count * $points * 8} { error "$path is cut short: $length bytes for $points points" }
    return [dict create names $names count $count points $points data $data start $start]
}

# the values of the columns COLUMNS (indices, in any order) at point P of RAW
proc kilda::stress::row {raw columns p} {
    set offset [expr {[dict get $raw start] + $p * [dict get $raw count] * 8}]
    set format ""
    set names {}
    set i 0
    foreach column $columns {
        append format "@[expr {$offset + $column * 8}]q "
        lappend names value$i
        incr i
    }
    binary scan [dict get $raw data] $format {*}$names
    return [lmap name $names { set $name }]
}

# the largest figure of each kind over the run, each as {value device at}:
# |VDS|, |VGS|, |VGD| and |VGB| of the pass device (pass_vds ...) and of
# the other MOS devices (vds ...), and |VCE|, VCB and VEB of the npn13G2
# (vce ...). AT is the time or swept value of the point, or "" in an
# operating point.
proc kilda::stress::maxima {raw devices} {
    set names [dict get $raw names]
    set count [dict get $raw count]
    set points [dict get $raw points]
    set column {}
    set i 0
    foreach name $names {
        if {[regexp {^v\((.*)\)$} $name -> net]} { dict set column $net $i }
        incr i
    }
    if {$points == 0} { error "the raw file holds no points" }
    set scale [lindex $names 0]
    if {$scale eq "time" || [string match *-sweep $scale]} {
        set scale_column 0
    } elseif {$points == 1} {
        set scale_column ""
    } else {
        error "the raw file holds $points points and no time or sweep vector"
    }

    # columns of the four nets, with ground as one more column after the
    # last; devices on the same four nets (the pass fingers, the HBT units
    # of one branch) are measured once
    set measured {}
    foreach device $devices {
        lassign $device path d g s b role
        set columns {}
        foreach net [list $d $g $s $b] {
            if {$net eq "0"} {
                lappend columns $count
            } elseif {[dict exists $column $net]} {
                lappend columns [dict get $column $net]
            } else {
                error "the raw file has no voltage of net $net of $path"
            }
        }
        lassign [group $role] prefix - kinds
        if {![dict exists $measured "$role $columns"]} { dict set measured "$role $columns" [list $path $prefix $role {*}$columns] }
        foreach kind $kinds {
            set top($prefix$kind) -Inf
            set where($prefix$kind) {}
        }
    }

    # only the columns in use are read, renumbered in the order of USED, with
    # ground after them
    set used {}
    foreach device [dict values $measured] {
        foreach column [lrange $device 3 end] {
            if {$column != $count && $column ni $used} { lappend used $column }
        }
    }
    if {$scale_column ne "" && $scale_column ni $used} { lappend used $scale_column }
    set place [dict create $count [llength $used]]
    set i 0
    foreach column $used {
        dict set place $column $i
        incr i
    }
    set measured [lmap device [dict values $measured] {
        list {*}[lrange $device 0 2] {*}[lmap column [lrange $device 3 end] { dict get $place $column }]
    }]
    set at_column [expr {$scale_column eq "" ? "" : [dict get $place $scale_column]}]

    for {set p 0} {$p < $points} {incr p} {
        set row [row $raw $used $p]
        lappend row 0.0
        set at [expr {$at_column eq "" ? "" : [lindex $row $at_column]}]
        foreach device $measured {
            lassign $device path prefix role d g s b
            set vd [lindex $row $d]
            set vg [lindex $row $g]
            set vs [lindex $row $s]
            set vb [lindex $row $b]
            if {$role eq "hbt"} {
                # collector, base, emitter and substrate in the places of d, g, s and b
                set pairs [list vce [expr {abs($vd - $vs)}] vcb [expr {$vd - $vg}] veb [expr {$vs - $vg}]]
            } else {
                set pairs [list vds [expr {abs($vd - $vs)}] vgs [expr {abs($vg - $vs)}] vgd [expr {abs($vg - $vd)}] vgb [expr {abs($vg - $vb)}]]
            }
            foreach {kind value} $pairs {
                if {$value > $top($prefix$kind)} {
                    set top($prefix$kind) $value
                    set where($prefix$kind) [list $path $at]
                }
            }
        }
    }
    set best {}
    foreach figure [lsort [array names top]] { dict set best $figure [list $top($figure) {*}$where($figure)] }
    return $best
}

# the post step of a bench: reads run.sp, cells.spice and stress.raw (or
# stress0, stress1 ...) in DIR and returns the lines to print
proc kilda::stress::post {dir} {
    variable groups
    set deck [read_file [file join $dir run.sp]]
    set netlist [read_file [file join $dir cells.spice]]
    set cells [subckts $netlist]
    set cell [cell_of $deck]
    if {![dict exists $cells $cell]} { error "[file join $dir cells.spice] has no subcircuit $cell" }
    if {![dict exists $groups $cell]} { error "no device groups are known for cell $cell" }
    set portmap [instance_nets $deck xdut $cell [dict get $cells $cell ports]]
    set devices [devices $netlist $cell xdut $portmap]
    set count [dict create pass 0 other 0 hbt 0]
    foreach device $devices { dict incr count [lindex $device end] }
    set required [dict get $groups $cell]
    foreach name $required {
        if {[dict get $count $name] > 0} { continue }
        switch -- $name {
            pass { error "subcircuit $cell has no pass device (gate on net gate, drain and source on vin and vout)" }
            other { error "subcircuit $cell has no hv MOS device[expr {"pass" in $required ? " besides the pass device" : ""}]" }
            hbt { error "subcircuit $cell has no npn13G2" }
        }
    }

    # one raw file for each analysis of the deck: stress.raw, or stress0, stress1 ...
    set files [lsort -dictionary [glob -nocomplain -directory $dir stress.raw {stress[0-9]*}]]
    if {[llength $files] == 0} { error "no stress.raw or stressN in $dir" }
    set best {}
    set scales {}
    foreach file $files {
        set data [raw $file]
        dict set scales [file tail $file] [lindex [dict get $data names] 0]
        dict for {figure record} [maxima $data $devices] {
            if {![dict exists $best $figure] || [lindex $record 0] > [lindex [dict get $best $figure] 0]} {
                dict set best $figure [list {*}$record [file tail $file]]
            }
        }
    }
    # a raw file holds every vector of its run, tens of MB; the figures are kept
    file delete {*}$files

    set lines {}
    foreach name {other pass hbt} {
        if {[dict get $count $name] == 0} { continue }
        lassign [group $name] prefix - kinds
        switch -- $name {
            other { set text [format "%d devices besides the pass device" [dict get $count other]] }
            pass { set text [format "pass device, %d fingers" [dict get $count pass]] }
            hbt { set text [format "%d npn13G2" [dict get $count hbt]] }
        }
        if {$name eq "other" && "pass" ni $required} { set text [format "%d hv MOS devices" [dict get $count other]] }
        foreach kind $kinds {
            lassign [dict get $best $prefix$kind] value device at file
            set scale [dict get $scales $file]
            if {$at eq ""} {
                set point "in the operating point"
            } elseif {$scale eq "time"} {
                set point [format "at %.2f us" [expr {$at * 1e6}]]
            } elseif {$scale eq "temp-sweep"} {
                set point [format "at %g C" $at]
            } else {
                set point [format "at %s %g" $scale $at]
            }
            lappend lines [format "%s%s_max_v = %.4f" $prefix $kind $value]
            lappend lines [format "stress: largest %s %.3f V on %s %s in %s, %s" [label $kind] $value $device $point $file $text]
        }
    }
    return $lines
}

# GATE LENGTH
# A length in metres from l=, plain (4.5e-07) or with a SPICE scale (0.45u).
proc kilda::stress::metres {word} {
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([fpnum]?)$} $word -> mantissa exponent scale]} {
        error "l=$word is not a length"
    }
    set value [expr {double("$mantissa$exponent") * [dict get $scales [string tolower $scale]]}]
    # a bare 0.45 (a netlist written with a scale option) reads as metres
    if {$value <= 0 || $value > 1e-3} { error "l=$word is not a gate length" }
    return $value
}

# the findings on the hv MOS devices of a netlist that are drawn shorter than
# their rating or whose length can't be read, one line for each cell, model
# and finding; none when every device is rated
proc kilda::stress::gate_lengths {text} {
    variable models
    variable min_length
    set groups {}
    set unparsed {}
    set cell ""
    set devices 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            continue
        }
        if {$first eq ".ends"} {
            set cell ""
            continue
        }
        if {[string index $first 0] eq "."} { continue }
        lassign [instance_words $words] nets model
        set model [string tolower $model]
        if {![string match x* $first] || $model ni $models} {
            foreach name $models {
                if {[lsearch -exact [string tolower $words] $name] >= 0} { lappend unparsed "unparsed line naming $name: [string range $line 0 79]" }
            }
            continue
        }
        incr devices
        set lengths [lmap word [lrange $words [llength $nets]+2 end] {
            if {![regexp -nocase {^l=(.*)$} $word -> value]} { continue }
            set value
        }]
        if {[llength $lengths] == 0} {
            set finding "$model with no l="
        } elseif {[llength $lengths] > 1} {
            set finding "$model with l= given [llength $lengths] times"
        } elseif {[catch {metres [lindex $lengths 0]} length]} {
            set finding "$model with $length"
        } elseif {$length < [dict get $min_length $model] * (1 - 1e-9)} {
            set finding [format "%s with L %.3f um, under its rated %.2f um" $model [expr {$length * 1e6}] [expr {[dict get $min_length $model] * 1e6}]]
        } else {
            continue
        }
        dict lappend groups [list $cell $finding] [lindex $words 0]
    }

    set findings $unparsed
    dict for {group instances} $groups {
        lassign $group cell finding
        if {[llength $instances] <= 6} {
            set named [join $instances ", "]
        } else {
            set named "[lindex $instances 0], [lindex $instances 1], ... [lindex $instances end] ([llength $instances] devices)"
        }
        lappend findings "$named in [expr {$cell eq "" ? "the top level" : $cell}]: $finding"
    }
    if {$devices == 0} { lappend findings "no hv MOS device" }
    return $findings
}

# THE CHECK
# the figures of a post log: figure (vds, pass_vds ...) -> value
proc kilda::stress::figures {log} {
    set figures {}
    foreach line [split [read_file $log] \n] {
        if {![regexp {^((?:pass_)?v(?:ds|gs|gd|gb)|v(?:ce|cb|eb))_max_v\s*=\s*(.*)$} $line -> figure value]} { continue }
        set value [string trim $value]
        # only the signed VCB and VEB may be negative
        set sign [expr {$figure in {vcb veb} ? "-?" : ""}]
        if {![regexp "^$sign\(\\d+\\.?\\d*|\\.\\d+\)(\[eE\]\[-+\]?\\d+)?\$" $value]} { error "$log: garbled line '$line'" }
        if {[dict exists $figures $figure]} { error "$log: ${figure}_max_v printed twice" }
        dict set figures $figure $value
    }
    return $figures
}

# Reads DIR/spec/BENCH/POINT/post.log, run.sp and cells.spice for each
# bench. The figures of the hv MOS devices go under the key
# stress:BENCH:POINT, those of the pass device under stress:BENCH:POINT:pass
# and those of the npn13G2 under stress:BENCH:POINT:hbt; the cell that run.sp
# instances as xdut decides which groups a run must hold. A key over its
# limit is open when PENDING lists it and fails when not, and a listed key
# within its limits or with no run fails. A device shorter than its rated L
# fails, and no pending row covers it. LIMIT replaces the MOS rating. With
# BLOCK every key starts stress:BLOCK: in place of stress:, since the LDO
# and the bandgap both have a startup bench and their rows must not meet.
# Returns {ok {...} open {...} fail {...}}.
proc kilda::stress::check {dir benches pending_text {limit ""} {block ""}} {
    variable rating
    variable groups
    variable hbt_limits
    if {$limit eq ""} { set limit $rating }
    if {![string is double -strict $limit] || $limit <= 0} { error "rating '$limit' is not a positive number" }
    set head [expr {$block eq "" ? "stress" : "stress:$block"}]
    set listed {}
    # rows of the benches checked here; other stress: rows (stress:gate_length)
    # are the project's own notes
    foreach line [split $pending_text \n] {
        if {[string first "$head:" $line] != 0} { continue }
        set rest [string range $line [string length "$head:"] end]
        if {[regexp {^(([^:\s]+):\S+)} $rest -> key bench] && $bench in $benches} { lappend listed $head:$key }
    }
    set result [dict create ok {} open {} fail {}]
    set seen {}
    set netlists {}
    foreach bench $benches {
        set points [lsort [glob -nocomplain -type d -directory [file join $dir spec $bench] *]]
        if {[llength $points] == 0} {
            dict lappend result fail "$head:$bench: no runs in [file join $dir spec $bench]"
            continue
        }
        foreach folder $points {
            set run $head:$bench:[file tail $folder]
            set netlist [file join $folder cells.spice]
            if {[file exists $netlist]} {
                dict lappend netlists [read_file $netlist] $run
            } else {
                dict lappend result fail "$run: no cells.spice, so the gate lengths of the run are not known"
            }
            set deck [file join $folder run.sp]
            if {![file exists $deck]} {
                dict lappend result fail "$run: no run.sp, so the cell of the run is not known"
                continue
            }
            if {[catch {cell_of [read_file $deck]} cell]} {
                dict lappend result fail "$run: $cell"
                continue
            }
            if {![dict exists $groups $cell]} {
                dict lappend result fail "$run: no device groups are known for cell $cell"
                continue
            }
            set log [file join $folder post.log]
            if {![file exists $log]} {
                dict lappend result fail "$run: no post.log, the run or its post step did not finish"
                continue
            }
            set figures [figures $log]

            foreach name [dict get $groups $cell] {
                lassign [group $name] prefix suffix kinds label
                set key $run$suffix
                set is_listed [expr {$key in $listed}]
                if {$is_listed} { lappend seen $key }
                set missing {}
                set parts {}
                set over 0
                foreach kind $kinds {
                    if {![dict exists $figures $prefix$kind]} {
                        lappend missing $prefix${kind}_max_v
                        continue
                    }
                    set value [dict get $figures $prefix$kind]
                    set most [expr {$name eq "hbt" ? [dict get $hbt_limits $kind] : $limit}]
                    if {$name eq "hbt"} {
                        lappend parts [format "%s %.3f V of %.2f V" [label $kind] $value $most]
                    } else {
                        lappend parts [format "%s %.3f V" [label $kind] $value]
                    }
                    if {$value > $most} { set over 1 }
                }
                if {[llength $missing] > 0} {
                    dict lappend result fail "$key: no [join $missing {, }] in $log"
                    continue
                }
                if {$name eq "hbt"} {
                    set text [format "%s: %s%s" $key $label [join $parts ", "]]
                    set bound limit
                } else {
                    set text [format "%s: %s%s, rating %.2f V" $key $label [join $parts ", "] $limit]
                    set bound rating
                }
                if {$over && $is_listed} {
                    dict lappend result open "$text, over the $bound (listed)"
                } elseif {$over} {
                    dict lappend result fail "$text, over the $bound"
                } elseif {$is_listed} {
                    dict lappend result fail "$text, listed in pending but within the $bound: remove the row"
                } else {
                    dict lappend result ok $text
                }
            }
        }
    }
    foreach key $listed {
        if {$key ni $seen} { dict lappend result fail "$key: listed in pending, but no such run" }
    }

    # runs of one netlist are judged once
    dict for {text runs} $netlists {
        set where [lindex $runs 0]
        if {[llength $runs] > 1} { append where " and [expr {[llength $runs] - 1}] more runs of the same cells.spice" }
        set findings [gate_lengths $text]
        foreach finding $findings { dict lappend result fail "$where: gate length: $finding" }
        if {[llength $findings] == 0} { dict lappend result ok "$where: gate length of every hv MOS device at or above its rating" }
    }
    return $result
}
