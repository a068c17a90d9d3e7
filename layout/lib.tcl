# Procs shared by the tilers, sourced inside Magic from the project root.

source [file join [pwd] kilda sizes.tcl]

# DRAWING
proc um {value} { return [format %.3fum $value] }

proc paint_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ring {layer x1 y1 x2 y2 width} {
    paint_rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint_rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint_rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint_rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# a leaf with its bounding box's lower left at x y, then flipped in place
# (sideways, upsidedown) about the centre of that box
proc place_leaf {cell x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    foreach flip $args { $flip }
}

# a cell with its origin at x y
proc place_cell {cell x y} {
    box position [um $x] [um $y]
    getcell $cell
}

# one Via1 cut, with Metal1 and Metal2 over it, centred on a point
proc via1_at {x y} {
    set half 0.13
    paint_rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one Via2 cut, with Metal2 and Metal3 over it, centred on a point
proc via2_at {x y} {
    set half 0.13
    paint_rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# GUARD RINGS
# The box is the outer edge of the 1 um tie ring. The n-well covers the box
# and 0.7 um more, so every device inside sits in one well.
proc well_tie_ring {x1 y1 x2 y2} {
    paint_rect nwell [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
    ring hvntap $x1 $y1 $x2 $y2 1.0
    ring hvntapc [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}] 0.3
    ring metal1 $x1 $y1 $x2 $y2 1.0
}

proc substrate_ring {x1 y1 x2 y2} {
    ring hvptap $x1 $y1 $x2 $y2 1.0
    ring hvptapc [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}] 0.3
    ring metal1 $x1 $y1 $x2 $y2 1.0
}

# a substrate ring GAP clear of everything drawn so far, returning its outer
# edge as x1 y1 x2 y2
proc substrate_ring_around {gap} {
    lassign [drawn_extent] x1 y1 x2 y2
    set reach [expr {$gap + 1.0}]
    set outer [list [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]]
    substrate_ring {*}$outer
    return $outer
}

# the text of a .mag and the um of one of its units
proc mag_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> up down]} {
        set scale [expr {0.01 * $up / $down}]
    }
    return [list $text $scale]
}

# RING TABLE
# signoff/guard_rings.txt names the rings each cell must have; KILDA_RINGS
# overrides its path.
proc ring_table {} {
    global env
    set path signoff/guard_rings.txt
    if {[info exists env(KILDA_RINGS)]} { set path $env(KILDA_RINGS) }
    if {![file readable $path] || ![file isfile $path]} { error "ring table $path can't be read" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} { continue }
        set cell [lindex $line 0]
        set kinds [lrange $line 1 end]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell] || ![llength $kinds]} {
            error "ring table $path line $number: '$line' is not a cell and its rings"
        }
        foreach kind $kinds {
            if {$kind ni {well substrate}} { error "ring table $path line $number: unknown ring '$kind' for $cell" }
        }
        if {[dict exists $table $cell]} { error "ring table $path line $number: $cell is listed twice" }
        dict set table $cell [lsort -unique $kinds]
    }
    return $table
}

proc rings_of {cell} {
    set table [ring_table]
    if {![dict exists $table $cell]} { error "ring table lists no rings for $cell" }
    return [dict get $table $cell]
}

# the bounding box of the edit cell as drawn so far, in um
proc drawn_extent {} {
    units microns
    select top cell
    set values [box values]
    select clear
    return $values
}

# KINDS are the rings the table lists for CELL. A cell with an n-well needs a
# well ring and every cell a substrate ring. A well ring on a cell without an
# n-well is refused too, because it would leave a floating well.
proc check_rings {cell kinds well} {
    if {$well && "well" ni $kinds} { error "ring table lists no well ring for $cell, which has an n-well" }
    if {"substrate" ni $kinds} { error "ring table lists no substrate ring for $cell" }
    if {!$well && "well" in $kinds} { error "ring table lists a well ring for $cell, which has no n-well" }
    return $kinds
}

# ARGUMENTS AND REFUSALS
# KILDA_SIZES and KILDA_LAYOUT override the sizes file and the output folder.
proc tiler_paths {} {
    global env
    set sizes design/ldo.sizes.tcl
    if {[info exists env(KILDA_SIZES)]} { set sizes $env(KILDA_SIZES) }
    set out build/layout
    if {[info exists env(KILDA_LAYOUT)]} { set out $env(KILDA_LAYOUT) }
    return [list $sizes $out]
}

proc tiler_stop {tiler message} {
    puts stderr "$tiler: $message"
    exit 1
}

# the cell that KILDA_CELL names, one of the keys of TABLE
proc tiler_cell {table what} {
    global env
    if {![info exists env(KILDA_CELL)] || $env(KILDA_CELL) eq ""} {
        error "KILDA_CELL is not set, it must name one of [join [dict keys $table] {, }]"
    }
    set cell $env(KILDA_CELL)
    if {![dict exists $table $cell]} {
        error "no $what '$cell', only [join [dict keys $table] {, }]"
    }
    return $cell
}

# a count of the sizes, a whole number of at least LEAST
proc tiler_count {sizes path block key {least 1}} {
    set value [kilda::sizes::get $sizes $block $key $path]
    if {![string is integer -strict $value]} {
        error "sizes file $path: ${block}($key) must be a whole number, not '$value'"
    }
    if {$value < $least} {
        error "sizes file $path: ${block}($key) must be at least $least, not $value"
    }
    return [expr {int($value)}]
}

# a size of the sizes, a positive number
proc tiler_size {sizes path block key} {
    set value [kilda::sizes::get $sizes $block $key $path]
    if {![string is double -strict $value] || $value <= 0} {
        error "sizes file $path: ${block}($key) must be a positive number, not '$value'"
    }
    return $value
}

# a size of the sizes that the leaf fixes, as drawn
proc tiler_leaf {sizes path block key drawn leaf} {
    set value [kilda::sizes::get $sizes $block $key $path]
    if {![string is double -strict $value] || abs($value - $drawn) > 1e-6} {
        error "sizes file $path asks for ${block}($key) = $value but $leaf is drawn at $drawn"
    }
    return $value
}

# STRAPS
# Joins each tile of a grid to its right and upper neighbours. The grid holds
# COUNT tiles at PITCH, filled row by row, COLUMNS to a row. LOW and HIGH bound
# the metal to be joined within one tile, and every strap is WIDTH wide on the
# tile's centre line and spans only the gap between two tiles' metal.
proc grid_straps {layer count columns pitch low high width} {
    set middle [expr {($low + $high) / 2.0}]
    set half [expr {$width / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i % $columns) * $pitch}]
        set y [expr {($i / $columns) * $pitch}]
        if {$i % $columns < $columns - 1 && $i + 1 < $count} {
            paint_rect $layer [expr {$x + $high}] [expr {$y + $middle - $half}] \
                [expr {$x + $pitch + $low}] [expr {$y + $middle + $half}]
        }
        if {$i + $columns < $count} {
            paint_rect $layer [expr {$x + $middle - $half}] [expr {$y + $high}] \
                [expr {$x + $middle + $half}] [expr {$y + $pitch + $low}]
        }
    }
}

# VIA STACKS
# Cuts from metal FROM up to metal TO over one rectangle, with a pad on every
# metal of the stack MARGIN beyond the cuts. 0.05 um covers the one-sided
# enclosure of every cut and the minimum area of a 0.3 um square; the gate
# buffer's stacks take 0.06 um for the end-of-line enclosure.
proc via_stack {x1 y1 x2 y2 from to {margin 0.05}} {
    if {$from >= $to} { error "via_stack: metal$from is not below metal$to" }
    for {set level $from} {$level <= $to} {incr level} {
        paint_rect metal$level [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    for {set level $from} {$level < $to} {incr level} {
        paint_rect via$level $x1 $y1 $x2 $y2
    }
}

proc via_stack_between {low high x1 y1 x2 y2} { via_stack $x1 $y1 $x2 $y2 $low $high 0.06 }
