namespace eval kilda::noise {
    # the band of the noise row, in Hz
    variable low 10.0
    variable high 100e3
    # ngspice integrates each generator on its own and sums, and we
    # integrate the total density, so the two differ by about 2e-4 at tt
    variable relative 1e-3
}

proc kilda::noise::read_file {path} {
    return [kilda::tc::read_file $path "noise spectrum"]
}

# The spectrum of the noise bench, in Hz and V/sqrt(Hz): {frequency density}
# pairs in ascending frequency
proc kilda::noise::spectrum {path} {
    set points {}
    foreach entry [kilda::tc::table $path "noise spectrum" {frequency onoise_spectrum}] {
        lassign $entry row values words
        lassign $values frequency density
        if {$frequency <= 0} { error "$path: line $row has a frequency of [lindex $words 0] Hz" }
        if {$density <= 0} { error "$path: line $row has a noise density of [lindex $words 1] V/sqrt(Hz), not above zero" }
        if {[llength $points] > 0 && $frequency <= [lindex $points end 0]} { error "$path: line $row is not above the frequency before it" }
        lappend points [list $frequency $density]
    }
    if {[llength $points] < 2} { error "$path holds [llength $points] points, fewer than two" }
    return $points
}

# The rms noise in V over the spectrum, with the density squared taken as a
# power of frequency between neighbouring points, as ngspice does
proc kilda::noise::integral {points} {
    if {[llength $points] < 2} { error "a spectrum of [llength $points] points has no span" }
    set total 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first f1 v1
        lassign $second f2 v2
        set s1 [expr {$v1 * $v1}]
        set s2 [expr {$v2 * $v2}]
        set ratio [expr {$f2 / $f1}]
        set exponent [expr {log($s2 / $s1) / log($ratio)}]
        if {abs($exponent + 1.0) < 1e-9} {
            set total [expr {$total + $s1 * $f1 * log($ratio)}]
        } else {
            set total [expr {$total + $s1 * $f1 / ($exponent + 1.0) * (pow($ratio, $exponent + 1.0) - 1.0)}]
        }
    }
    return [expr {sqrt($total)}]
}

# what keeps the spectrum from the row's band, one line each
proc kilda::noise::coverage {points} {
    variable low
    variable high
    set findings {}
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {abs($first - $low) > 1e-6 * $low} { lappend findings [format "the spectrum starts at %g Hz, not %g Hz" $first $low] }
    if {abs($last - $high) > 1e-6 * $high} { lappend findings [format "the spectrum ends at %g Hz, not %g Hz" $last $high] }
    return $findings
}

# the deck's own figure: the one noise_uvrms line of its log
proc kilda::noise::deck_figure {log} {
    if {![file readable $log]} { error "no ngspice log $log" }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line {^noise_uvrms\s*=\s*(.*)$} $text]
    if {[llength $values] == 0} { error "$log has no noise_uvrms line" }
    if {[llength $values] > 2} { error "$log has [expr {[llength $values] / 2}] noise_uvrms lines" }
    set value [string trim [lindex $values 1]]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} { error "$log: garbled noise_uvrms '$value'" }
    return $value
}

# 1 when the figure integrated here and the deck's agree, in both orders
proc kilda::noise::agrees {hand deck} {
    variable relative
    return [expr {abs($hand - $deck) <= $relative * max(abs($hand), abs($deck))}]
}

# The post step of the noise bench: the spectrum in DIR/noise_spectrum.txt
# integrated again and held to the deck's noise_uvrms in DIR/run.log.
# Returns the lines to print.
proc kilda::noise::post {dir} {
    set path [file join $dir noise_spectrum.txt]
    set points [spectrum $path]
    set findings [coverage $points]
    if {[llength $findings] > 0} { error "$path: [join $findings {; }]" }
    set hand [expr {[integral $points] * 1e6}]
    set deck [deck_figure [file join $dir run.log]]
    set line [format "noise: %.4f uV rms over %g Hz to %g Hz from %s (%d points)" \
        $hand [lindex $points 0 0] [lindex $points end 0] [file tail $path] [llength $points]]
    if {![agrees $hand $deck]} { error "$line, but the deck printed noise_uvrms $deck" }
    return [list "$line, as the deck printed"]
}
