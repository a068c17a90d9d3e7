namespace eval kilda::tc {
    # the sweep that the temperature_coefficient row asks for, in C
    variable low -40.0
    variable high 85.0
    variable step 5.0
    variable nominal 25.0
    # The deck echoes six significant digits, so a figure of 1450.7465
    # prints as 1450.75: the tolerance is relative above 100 ppm/C.
    variable tolerance 0.001   ;# ppm/C
    variable relative 1e-5
}

# the recomputed figure against the deck's printed one: 1 when they agree
proc kilda::tc::agrees {hand deck} {
    variable tolerance
    variable relative
    return [expr {abs($hand - $deck) <= max($tolerance, $relative * abs($hand))}]
}

proc kilda::tc::read_file {path {what "sweep file"}} {
    if {![file readable $path]} { error "no $what $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames:
# the header HEADER, then one line of numbers a point, as many as the
# header's names. Lines starting with # are notes. WHAT names the file in the
# message when it is missing. Returns {row numbers words} triples; the tc, startup
# and noise post steps read their files through it.
proc kilda::tc::table {path what header} {
    set text [read_file $path $what]

    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set rows {}
    set seen 0
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {!$seen} {
            if {$words ne $header} { error "$path: line $row is '$line', not the header '$header'" }
            set seen 1
            continue
        }
        if {[llength $words] != [llength $header]} { error "$path: line $row is garbled: '$line'" }
        foreach word $words {
            if {![regexp $number $word]} { error "$path: line $row is garbled: '$line'" }
        }
        lappend rows [list $row [lmap word $words { expr {double($word)} }] $words]
    }
    if {!$seen} { error "$path has no header '$header'" }
    return $rows
}

# The temperature sweep of the tc bench: {temp vref} pairs
proc kilda::tc::sweep {path} {
    set points {}
    foreach entry [table $path "sweep file" {temp-sweep v(vref)}] {
        lassign [lindex $entry 1] temp vref
        foreach point $points {
            if {abs([lindex $point 0] - $temp) < 1e-6} { error "$path: [lindex $entry 2 0] C is swept twice" }
        }
        lappend points [list $temp $vref]
    }
    if {[llength $points] < 2} { error "$path holds [llength $points] points, fewer than two" }
    return $points
}

# Box method: the spread of vref over the sweep, over vref at the nominal
# temperature and the span of the sweep, in ppm/C
proc kilda::tc::box {points} {
    variable nominal
    if {[llength $points] < 2} { error "a sweep of [llength $points] points has no span" }
    set reference ""
    lassign [lindex $points 0] first
    set coldest $first
    set hottest $first
    set least ""
    set greatest ""
    foreach point $points {
        lassign $point temp vref
        if {abs($temp - $nominal) < 1e-6} { set reference $vref }
        if {$temp < $coldest} { set coldest $temp }
        if {$temp > $hottest} { set hottest $temp }
        if {$least eq "" || $vref < $least} { set least $vref }
        if {$greatest eq "" || $vref > $greatest} { set greatest $vref }
    }
    if {$reference eq ""} { error [format "the sweep has no point at %g C" $nominal] }
    if {$reference <= 0} { error [format "vref at %g C is %g V" $nominal $reference] }
    set span [expr {$hottest - $coldest}]
    set tc [expr {($greatest - $least) / ($reference * $span) * 1e6}]
    return [dict create tc_ppm $tc least_v $least greatest_v $greatest nominal_v $reference coldest_c $coldest hottest_c $hottest]
}

# what keeps the sweep from the row's range and step, one line each
proc kilda::tc::coverage {points} {
    variable low
    variable high
    variable step
    set temps [lsort -real [lmap point $points { lindex $point 0 }]]
    set findings {}
    if {[lindex $temps 0] > $low + 1e-6} { lappend findings [format "the sweep starts at %g C, above %g C" [lindex $temps 0] $low] }
    if {[lindex $temps end] < $high - 1e-6} { lappend findings [format "the sweep ends at %g C, below %g C" [lindex $temps end] $high] }
    for {set i 1} {$i < [llength $temps]} {incr i} {
        set gap [expr {[lindex $temps $i] - [lindex $temps $i-1]}]
        if {$gap > $step + 1e-6} { lappend findings [format "a step of %g C from %g C, over %g C" $gap [lindex $temps $i-1] $step] }
    }
    return $findings
}

# the deck's own figure: the one tc_ppm line of its log
proc kilda::tc::deck_figure {log} {
    if {![file readable $log]} { error "no ngspice log $log" }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line {^tc_ppm\s*=\s*(.*)$} $text]
    if {[llength $values] == 0} { error "$log has no tc_ppm line" }
    if {[llength $values] > 2} { error "$log has [expr {[llength $values] / 2}] tc_ppm lines" }
    set value [string trim [lindex $values 1]]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} { error "$log: garbled tc_ppm '$value'" }
    return $value
}

# The post step of the tc bench: the box TC recomputed from DIR/tc_sweep.txt
# and held to the deck's tc_ppm in DIR/run.log. Returns the lines to print.
proc kilda::tc::post {dir} {
    set path [file join $dir tc_sweep.txt]
    set points [sweep $path]
    set findings [coverage $points]
    if {[llength $findings] > 0} { error "$path: [join $findings {; }]" }
    set box [box $points]
    set deck [deck_figure [file join $dir run.log]]
    set hand [dict get $box tc_ppm]
    set line [format "tc: box method over %g C to %g C from %s (%d points): vref %.6f V to %.6f V, %.6f V at 25 C, %.4f ppm/C" \
        [dict get $box coldest_c] [dict get $box hottest_c] [file tail $path] [llength $points] \
        [dict get $box least_v] [dict get $box greatest_v] [dict get $box nominal_v] $hand]
    if {![agrees $hand $deck]} {
        error "$line, but the deck printed tc_ppm $deck"
    }
    return [list "$line, as the deck printed"]
}
