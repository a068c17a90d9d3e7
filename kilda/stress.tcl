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

# hv MOS devices of subcircuit TOP, flattened, as {path d g s b role}, with
# nets named as ngspice names them inside instance PREFIX and the top's ports
# mapped through PORTMAP (port -> outside net)
proc kilda::stress::devices {text top prefix portmap} {
    set cells [subckts $text]
    if {![dict exists $cells $top]} { error "the netlist has no subcircuit $top" }
    set names {}
    foreach port [dict get $cells $top ports] { dict set names $port [string tolower $port] }
    set found {}
    walk $cells $top $prefix "" $portmap $names found
    if {[llength $found] == 0} { error "subcircuit $top holds no hv MOS device" }
    return $found
}

# NAMES maps the ports of cell NAME to their nets as named in the top
# subcircuit, which decide the role; RELATIVE is the instance path below the top
proc kilda::stress::walk {cells name prefix relative portmap names found_var} {
    variable models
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

# a binary ngspice raw file of real vectors: {names {...} columns {...}}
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
    if {[string first "Flags: real" $header] < 0} { error "$path is not a real (transient) raw file" }
    set names {}
    set block [lindex [regexp -inline {Variables:\n(.*)$} $header] 1]
    foreach line [split $block \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> index name]} { lappend names [string tolower $name] }
    }
    if {[llength $names] != $count} { error "$path lists [llength $names] variables, not $count" }
    set body [string range $data [expr {$marker + 8}] end]
    if {[string length $body] < $count * $points * 8} { error "$path is cut short: [string length $body] bytes for $points points" }
    binary scan $body q[expr {$count * $points}] values
    return [dict create names $names count $count points $points values $values]
}

# the largest |VDS|, |VGS|, |VGD| and |VGB| over the run, of the pass device
# (figures pass_vds ...) and of the other devices (vds ...), each as
# {value device time}
proc kilda::stress::maxima {raw devices} {
    variable kinds
    set names [dict get $raw names]
    set count [dict get $raw count]
    set points [dict get $raw points]
    set values [dict get $raw values]
    set column {}
    set i 0
    foreach name $names {
        if {[regexp {^v\((.*)\)$} $name -> net]} { dict set column $net $i }
        incr i
    }
    set time_column [lsearch -exact $names time]
    if {$time_column < 0} { error "the raw file has no time vector" }
    if {$points == 0} { error "the raw file holds no points" }

    # columns of d, g, s and b, with ground as one more column after the
    # last; devices on the same four nets (the pass fingers) are measured once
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
        set prefix [expr {$role eq "pass" ? "pass_" : ""}]
        if {![dict exists $measured "$prefix $columns"]} { dict set measured "$prefix $columns" [list $path $prefix {*}$columns] }
        foreach kind $kinds {
            set top($prefix$kind) -1.0
            set where($prefix$kind) {}
        }
    }

    set measured [dict values $measured]
    for {set p 0} {$p < $points} {incr p} {
        set row [lrange $values [expr {$p * $count}] [expr {($p + 1) * $count - 1}]]
        lappend row 0.0
        set t [lindex $row $time_column]
        foreach device $measured {
            lassign $device path prefix d g s b
            set vd [lindex $row $d]
            set vg [lindex $row $g]
            set vs [lindex $row $s]
            set vb [lindex $row $b]
            foreach kind $kinds value [list [expr {abs($vd - $vs)}] [expr {abs($vg - $vs)}] [expr {abs($vg - $vd)}] [expr {abs($vg - $vb)}]] {
                if {$value > $top($prefix$kind)} {
                    set top($prefix$kind) $value
                    set where($prefix$kind) [list $path $t]
                }
            }
        }
    }
    set best {}
    foreach figure [lsort [array names top]] { dict set best $figure [list $top($figure) {*}$where($figure)] }
    return $best
}

# the post step of a transient bench: reads run.sp, cells.spice and
# stress.raw in DIR and returns the lines to print
proc kilda::stress::post {dir} {
    variable kinds
    set deck [read_file [file join $dir run.sp]]
    set netlist [read_file [file join $dir cells.spice]]
    set cells [subckts $netlist]
    if {![dict exists $cells ldo]} { error "[file join $dir cells.spice] has no subcircuit ldo" }
    set portmap [instance_nets $deck xdut ldo [dict get $cells ldo ports]]
    set devices [devices $netlist ldo xdut $portmap]
    set count [dict create pass 0 other 0]
    foreach device $devices { dict incr count [lindex $device end] }
    if {[dict get $count pass] == 0} { error "subcircuit ldo has no pass device (gate on net gate, drain and source on vin and vout)" }
    if {[dict get $count other] == 0} { error "subcircuit ldo has no hv MOS device besides the pass device" }

    # one raw file for each transient of the deck: stress.raw, or stress0, stress1 ...
    set files [lsort -dictionary [glob -nocomplain -directory $dir stress.raw {stress[0-9]*}]]
    if {[llength $files] == 0} { error "no stress.raw or stressN in $dir" }
    set best {}
    foreach file $files {
        dict for {figure record} [maxima [raw $file] $devices] {
            if {![dict exists $best $figure] || [lindex $record 0] > [lindex [dict get $best $figure] 0]} {
                dict set best $figure [list {*}$record [file tail $file]]
            }
        }
    }
    # a raw file holds every vector of its run, tens of MB; the figures are kept
    file delete {*}$files

    set lines {}
    foreach prefix {"" pass_} role {other pass} {
        foreach kind $kinds {
            lassign [dict get $best $prefix$kind] value device t file
            lappend lines [format "%s%s_max_v = %.4f" $prefix $kind $value]
            if {$role eq "pass"} {
                set group [format "pass device, %d fingers" [dict get $count pass]]
            } else {
                set group [format "%d devices besides the pass device" [dict get $count other]]
            }
            lappend lines [format "stress: largest |%s| %.3f V on %s at %.2f us in %s, %s" [string toupper $kind] $value $device [expr {$t * 1e6}] $file $group]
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
        if {![regexp {^((?:pass_)?v(?:ds|gs|gd|gb))_max_v\s*=\s*(.*)$} $line -> figure value]} { continue }
        set value [string trim $value]
        if {![regexp {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} { error "$log: garbled line '$line'" }
        if {[dict exists $figures $figure]} { error "$log: ${figure}_max_v printed twice" }
        dict set figures $figure $value
    }
    return $figures
}

# Reads DIR/spec/BENCH/POINT/post.log and cells.spice for each transient
# bench. The figures of the other devices go under the key stress:BENCH:POINT
# and those of the pass device under stress:BENCH:POINT:pass; a key over the
# rating is open when PENDING lists it and fails when not, and a listed key
# within the rating or with no run fails. A device shorter than its rated L
# fails, and no pending row covers it. Returns {ok {...} open {...} fail {...}}.
proc kilda::stress::check {dir benches pending_text {limit ""}} {
    variable rating
    variable kinds
    if {$limit eq ""} { set limit $rating }
    if {![string is double -strict $limit] || $limit <= 0} { error "rating '$limit' is not a positive number" }
    set listed {}
    # rows of the benches checked here; other stress: rows (stress:gate_length)
    # are the project's own notes
    foreach line [split $pending_text \n] {
        if {[regexp {^(stress:([^:\s]+):\S+)} $line -> key bench] && $bench in $benches} { lappend listed $key }
    }
    set result [dict create ok {} open {} fail {}]
    set seen {}
    set netlists {}
    foreach bench $benches {
        set points [lsort [glob -nocomplain -type d -directory [file join $dir spec $bench] *]]
        if {[llength $points] == 0} {
            dict lappend result fail "stress:$bench: no runs in [file join $dir spec $bench]"
            continue
        }
        foreach folder $points {
            set run stress:$bench:[file tail $folder]
            set netlist [file join $folder cells.spice]
            if {[file exists $netlist]} {
                dict lappend netlists [read_file $netlist] $run
            } else {
                dict lappend result fail "$run: no cells.spice, so the gate lengths of the run are not known"
            }
            set log [file join $folder post.log]
            if {![file exists $log]} {
                dict lappend result fail "$run: no post.log, the run or its post step did not finish"
                continue
            }
            set figures [figures $log]

            foreach prefix {"" pass_} suffix {"" :pass} label {"" "pass device "} {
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
                    lappend parts [format "|%s| %.3f V" [string toupper $kind] $value]
                    if {$value > $limit} { set over 1 }
                }
                if {[llength $missing] > 0} {
                    dict lappend result fail "$key: no [join $missing {, }] in $log"
                    continue
                }
                set text [format "%s: %s%s, rating %.2f V" $key $label [join $parts ", "] $limit]
                if {$over && $is_listed} {
                    dict lappend result open "$text, over the rating (listed)"
                } elseif {$over} {
                    dict lappend result fail "$text, over the rating"
                } elseif {$is_listed} {
                    dict lappend result fail "$text, listed in pending but within the rating: remove the row"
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
