# Set BLOCK(KEY) to VALUE in a copy of GOOD written to OUT, or drop it when no
# VALUE is given. The key must be set in GOOD, so that a misspelt key cannot
# pass for a case the tiler refuses.
proc sizes_variant {good out block key args} {
    if {[llength $args] > 1} {
        error "wrong # args: should be \"sizes_variant good out block key ?value?\""
    }
    if {![file isfile $good]} {
        error "good sizes file $good does not exist"
    }
    set channel [open $good r]
    set lines [split [read $channel] \n]
    close $channel

    set name ${block}($key)
    set changed {}
    set found 0
    foreach line $lines {
        if {[catch {lrange $line 0 1} head] || $head ne [list set $name]} {
            lappend changed $line
            continue
        }
        incr found
        if {[llength $args]} {
            lappend changed [list set $name [lindex $args 0]]
        }
    }
    if {!$found} {
        error "good sizes file $good sets no $name"
    }

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel [join $changed \n]
    close $channel
    return $out
}

# An empty CHANGE names a case kept as a file beside GOOD, and otherwise
# CHANGE is {BLOCK KEY ?VALUE?} and the case is written as FILE into FOLDER.
proc sizes_case {good folder file change} {
    if {![llength $change]} {
        return [file join [file dirname $good] $file]
    }
    return [sizes_variant $good [file join $folder $file] {*}$change]
}
