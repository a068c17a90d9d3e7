# Device stress of the hv MOS devices in a transient run: the largest |VDS|
# and |VGS| over time, from the node voltages that the deck writes to a
# binary raw file, and a check of those figures against the kit's rating.
#
# The rating is the one the process specification gives for the thick-oxide
# devices (SG13G2 process specification, sections 2.4 and 2.5: VGS at most
# 3.3 V at 27 C; section 1: thick oxide for a 3.3 V supply). The specification
# gives no separate VDS maximum below breakdown, so |VDS| is held to the same
# 3.3 V.
namespace eval kilda::stress {
    variable rating 3.3
    variable models {sg13_hv_pmos sg13_hv_nmos}
}

proc kilda::stress::read_file {path} {
    if {![file readable $path]} { error "no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE lines with continuations joined and comments dropped
proc kilda::stress::lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+" && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range $line 1 end]"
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

# hv MOS devices of subcircuit TOP, flattened, as {path d g s}, with nets
# named as ngspice names them inside instance PREFIX and the top's ports
# mapped through PORTMAP (port -> outside net)
proc kilda::stress::devices {text top prefix portmap} {
    variable models
    set cells [subckts $text]
    if {![dict exists $cells $top]} { error "the netlist has no subcircuit $top" }
    set found {}
    kilda::stress::walk $cells $top $prefix $portmap found
    if {[llength $found] == 0} { error "subcircuit $top holds no hv MOS device" }
    return $found
}

proc kilda::stress::walk {cells name prefix portmap found_var} {
    variable models
    upvar $found_var found
    set ports [dict get $cells $name ports]
    foreach words [dict get $cells $name body] {
        set instance [lindex $words 0]
        if {![string match -nocase x* $instance]} { continue }
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend nets $word
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach net $nets {
            if {[dict exists $portmap $net]} {
                lappend mapped [dict get $portmap $net]
            } elseif {$net eq "0"} {
                lappend mapped 0
            } else {
                lappend mapped $prefix.$net
            }
        }
        set path $prefix.[string tolower $instance]
        if {$model in $models} {
            if {[llength $mapped] != 4} { error "device $instance has [llength $mapped] nets, not 4" }
            lappend found [list $path {*}[lrange $mapped 0 2]]
        } elseif {[dict exists $cells $model]} {
            set inner [dict get $cells $model ports]
            if {[llength $inner] != [llength $mapped]} { error "instance $instance of $model has [llength $mapped] nets for [llength $inner] ports" }
            set map {}
            foreach port $inner net $mapped { dict set map $port $net }
            walk $cells $model $path $map found
        }
    }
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

# the largest |VDS| and |VGS| over the run:
# {vds {value device time} vgs {value device time}}
proc kilda::stress::maxima {raw devices} {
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
    # devices on the same three nets (the pass fingers) are measured once
    set unique {}
    foreach device $devices {
        lassign $device path d g s
        foreach net [list $d $g $s] {
            if {$net ne "0" && ![dict exists $column $net]} { error "the raw file has no voltage of net $net of $path" }
        }
        if {![dict exists $unique "$d $g $s"]} { dict set unique "$d $g $s" $device }
    }
    set devices [dict values $unique]
    if {$points == 0} { error "the raw file holds no points" }
    set best [dict create vds [list -1.0 "" 0.0] vgs [list -1.0 "" 0.0]]
    for {set p 0} {$p < $points} {incr p} {
        set base [expr {$p * $count}]
        set t [lindex $values [expr {$base + $time_column}]]
        foreach device $devices {
            lassign $device path d g s
            set v {}
            foreach key {d g s} net [list $d $g $s] {
                dict set v $key [expr {$net eq "0" ? 0.0 : [lindex $values [expr {$base + [dict get $column $net]}]]}]
            }
            set vds [expr {abs([dict get $v d] - [dict get $v s])}]
            set vgs [expr {abs([dict get $v g] - [dict get $v s])}]
            if {$vds > [lindex [dict get $best vds] 0]} { dict set best vds [list $vds $path $t] }
            if {$vgs > [lindex [dict get $best vgs] 0]} { dict set best vgs [list $vgs $path $t] }
        }
    }
    return $best
}

# the post step of a transient bench: reads run.sp, cells.spice and
# stress.raw in DIR and returns the lines to print
proc kilda::stress::post {dir} {
    set deck [read_file [file join $dir run.sp]]
    set netlist [read_file [file join $dir cells.spice]]
    set cells [subckts $netlist]
    if {![dict exists $cells ldo]} { error "[file join $dir cells.spice] has no subcircuit ldo" }
    set portmap [instance_nets $deck xdut ldo [dict get $cells ldo ports]]
    set devices [devices $netlist ldo xdut $portmap]
    # one raw file for each transient of the deck: stress.raw, or stress0, stress1 ...
    set files [lsort -dictionary [glob -nocomplain -directory $dir stress.raw {stress[0-9]*}]]
    if {[llength $files] == 0} { error "no stress.raw or stressN in $dir" }
    set best {}
    foreach file $files {
        set one [maxima [raw $file] $devices]
        foreach kind {vds vgs} {
            if {![dict exists $best $kind] || [lindex [dict get $one $kind] 0] > [lindex [dict get $best $kind] 0]} {
                dict set best $kind [list {*}[dict get $one $kind] [file tail $file]]
            }
        }
    }
    # a raw file holds every vector of its run, tens of MB; the figures are kept
    file delete {*}$files
    set lines {}
    foreach kind {vds vgs} {
        lassign [dict get $best $kind] value device t file
        lappend lines [format "%s_max_v = %.4f" $kind $value]
        lappend lines [format "stress: largest |%s| %.3f V on %s at %.2f us in %s, %d devices" [string toupper $kind] $value $device [expr {$t * 1e6}] $file [llength $devices]]
    }
    return $lines
}

# THE CHECK
# Reads the post-step logs of a signoff output folder,
# DIR/spec/BENCH/POINT/post.log for each transient bench, and holds every vds_max_v and vgs_max_v to the
# rating. Returns {ok {...} open {...} fail {...}}: a point over the rating
# whose key stress:BENCH:POINT is listed in PENDING is open; one not listed,
# a listed one that is not over, a run folder with no post.log or no
# figures, and a bench with no runs fail.
proc kilda::stress::check {dir benches pending_text {limit ""}} {
    variable rating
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
    foreach bench $benches {
        set points [lsort [glob -nocomplain -type d -directory [file join $dir spec $bench] *]]
        if {[llength $points] == 0} {
            dict lappend result fail "stress:$bench: no runs in [file join $dir spec $bench]"
            continue
        }
        foreach folder $points {
            set point [file tail $folder]
            set key stress:$bench:$point
            set log [file join $folder post.log]
            if {![file exists $log]} {
                dict lappend result fail "$key: no post.log, the run or its post step did not finish"
                continue
            }
            set figures {}
            foreach line [split [read_file $log] \n] {
                if {[regexp {^(vds|vgs)_max_v = (\S+)$} $line -> kind value]} {
                    if {![string is double -strict $value]} { error "$log: garbled line '$line'" }
                    dict set figures $kind $value
                }
            }
            if {![dict exists $figures vds] || ![dict exists $figures vgs]} {
                dict lappend result fail "$key: no vds_max_v or vgs_max_v in $log"
                continue
            }
            set vds [dict get $figures vds]
            set vgs [dict get $figures vgs]
            set text [format "%s: |VDS| %.3f V, |VGS| %.3f V, rating %.2f V" $key $vds $vgs $limit]
            set over [expr {$vds > $limit || $vgs > $limit}]
            set is_listed [expr {$key in $listed}]
            if {$is_listed} { lappend seen $key }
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
    foreach key $listed {
        if {$key ni $seen} { dict lappend result fail "$key: listed in pending, but no such run" }
    }
    return $result
}
