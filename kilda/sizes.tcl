namespace eval kilda::sizes {}

# READ A SIZES FILE

# The file is plain Tcl setting elements of arrays (pass(fingers) and so on).
# It is evaluated in a safe interpreter so that a sizes file can set values
# and nothing else.
proc kilda::sizes::load {path {what "sizes file"}} {
    if {![file exists $path]} {
        error "$what $path does not exist"
    }
    if {[file isdirectory $path]} {
        error "$what $path could not be read: it is a folder"
    }
    if {[catch {open $path r} channel]} {
        error "$what $path could not be read: $channel"
    }
    set status [catch {read $channel} text]
    close $channel
    if {$status} {
        error "$what $path could not be read: $text"
    }

    set child [interp create -safe]
    set builtin [$child eval {info vars}]
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "$what $path could not be read: $message"
    }
    set sizes [dict create]
    foreach name [$child eval {info vars}] {
        if {$name in $builtin} { continue }
        if {[$child eval [list array exists $name]]} {
            foreach {key value} [$child eval [list array get $name]] {
                dict set sizes $name $key $value
            }
        }
    }
    interp delete $child
    return $sizes
}

proc kilda::sizes::get {sizes block key path} {
    if {![dict exists $sizes $block $key]} {
        error "sizes file $path has no ${block}($key)"
    }
    return [dict get $sizes $block $key]
}

# PASS DEVICE

proc kilda::sizes::pass_fingers {sizes path} {
    set fingers [get $sizes pass fingers $path]
    if {![string is integer -strict $fingers]} {
        error "sizes file $path: pass(fingers) must be a whole number, not '$fingers'"
    }
    if {$fingers < 1} {
        error "sizes file $path: pass(fingers) must be at least 1, not $fingers"
    }
    return [expr {int($fingers)}]
}

proc kilda::sizes::pass_finger_size {sizes path} {
    set width [get $sizes pass w_um $path]
    set length [get $sizes pass l_um $path]
    foreach {name value} [list w_um $width l_um $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sizes file $path: pass($name) must be a positive number, not '$value'"
        }
    }
    return [list $width $length]
}
