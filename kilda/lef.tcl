namespace eval kilda::lef {
    variable metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
}

# Returns what is wrong with the LEF TEXT of MACRO, as a list of sentences,
# against PINS (name, direction and use, three to a pin). Every pin must be
# there with at least one rectangle on a metal, no other pin may be, and the
# obstruction on every metal must span the whole SIZE.
proc kilda::lef::faults {text macro pins} {
    variable metals
    set faults {}
    if {![regexp {^VERSION \S+ ;\n} $text]} { lappend faults "it does not begin with VERSION" }
    set start [string first "\nMACRO $macro\n" $text]
    set end [string first "\nEND $macro\n" $text]
    if {$start < 0 || $end < $start} { return [lappend faults "it holds no MACRO $macro"] }
    set body [string range $text $start $end]

    if {![regexp -line {^  CLASS BLOCK ;$} $body]} { lappend faults "$macro is not CLASS BLOCK" }
    set box {}
    if {[regexp -line {^  SIZE (\S+) BY (\S+) ;$} $body -> width height]
            && [string is double -strict $width] && [string is double -strict $height] && $width > 0 && $height > 0} {
        set origin {0 0}
        regexp -line {^  ORIGIN (\S+) (\S+) ;$} $body -> ox oy
        if {[info exists ox]} { set origin [list $ox $oy] }
        lassign $origin ox oy
        set box [list [expr {0.0 - $ox}] [expr {0.0 - $oy}] [expr {$width - $ox}] [expr {$height - $oy}]]
    } else {
        lappend faults "$macro has no SIZE"
    }

    # PINS AND OBSTRUCTION
    set found [dict create]
    set obstruction [dict create]
    set section ""
    set layer ""
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set section pin
                set pin [lindex $words 1]
                dict set found $pin {direction "" use "" shapes 0}
            }
            OBS { set section obs }
            END {
                if {($section eq "pin" && [lindex $words 1] eq $pin) || ($section eq "obs" && [llength $words] == 1)} {
                    set section ""
                    set layer ""
                }
            }
            DIRECTION - USE {
                if {$section eq "pin"} { dict set found $pin [string tolower [lindex $words 0]] [lindex $words 1] }
            }
            LAYER { set layer [lindex $words 1] }
            RECT {
                lassign [lrange $words 1 end] x1 y1 x2 y2 semicolon
                if {[llength $words] != 6 || $semicolon ne ";" || ![string is double -strict $x1] || ![string is double -strict $y1]
                        || ![string is double -strict $x2] || ![string is double -strict $y2]} {
                    lappend faults "unreadable line '[string trim $line]'"
                } elseif {$section eq "pin" && $layer in $metals} {
                    dict with found $pin { incr shapes }
                } elseif {$section eq "obs"} {
                    if {[dict exists $obstruction $layer]} {
                        lassign [dict get $obstruction $layer] a b c d
                        lassign [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]] x1 y1 x2 y2
                    }
                    dict set obstruction $layer [list $x1 $y1 $x2 $y2]
                }
            }
        }
    }

    set asked {}
    foreach {name direction use} $pins {
        lappend asked $name
        if {![dict exists $found $name]} {
            lappend faults "no PIN $name"
            continue
        }
        set want [list [string toupper $direction] [string toupper $use]]
        set have [lmap key {direction use} {
            expr {[dict get $found $name $key] eq "" ? "none" : [dict get $found $name $key]}
        }]
        if {$have ne $want} { lappend faults "PIN $name is DIRECTION [lindex $have 0], USE [lindex $have 1], not [join $want {, }]" }
        if {[dict get $found $name shapes] == 0} { lappend faults "PIN $name has no rectangle on a metal" }
    }
    foreach name [dict keys $found] {
        if {$name ni $asked} { lappend faults "PIN $name is no port of $macro" }
    }
    if {[llength $box]} {
        set wanted [lmap value $box {format %.3f $value}]
        foreach metal $metals {
            if {![dict exists $obstruction $metal]} {
                lappend faults "no OBS on $metal"
            } elseif {[set spans [lmap value [dict get $obstruction $metal] {format %.3f $value}]] ne $wanted} {
                lappend faults "the OBS on $metal spans $spans, not the whole cell, $wanted"
            }
        }
    }
    return $faults
}
