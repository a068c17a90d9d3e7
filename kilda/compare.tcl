# Predictions of the sizer against the benches. For now one figure: the
# undershoot of the 1 mA to 50 mA load step at ss_hot with 1 uF, which the
# sizer predicts from the loop delay and the gate slew (kilda/equations.tcl)
# and the loadstep bench measures.
namespace eval kilda::compare {
    variable factor 2.0
}

# a figure printed as "NAME = NUMBER" in a run log; fails when it is missing,
# printed twice or not a number
proc kilda::compare::read_text {path what} {
    if {![file readable $path]} { error "no $what $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc kilda::compare::printed {path name} {
    set values {}
    foreach line [split [read_text $path "run log"] \n] {
        if {[regexp "^$name = (.*)\$" $line -> value]} { lappend values [string trim $value] }
    }
    if {[llength $values] == 0} { error "$path prints no $name" }
    if {[llength $values] > 1} { error "$path prints $name [llength $values] times" }
    set value [lindex $values 0]
    if {![string is double -strict $value]} { error "$path: $name is '$value', not a number" }
    return $value
}

# predicted against simulated: {ratio R within 0|1}, where the ratio is the
# larger over the smaller, so a miss in either sense counts
proc kilda::compare::ratio {predicted simulated {limit ""}} {
    variable factor
    if {$limit eq ""} { set limit $factor }
    foreach value [list $predicted $simulated] {
        if {![finite $value] || $value <= 0} { error "'$value' is not a positive figure" }
    }
    set ratio [expr {max($predicted, $simulated) / min($predicted, $simulated)}]
    return [dict create ratio $ratio within [expr {$ratio <= $limit}]]
}

# The undershoot comparison. KEY is its row in signoff/pending; a miss beyond
# the factor is open when listed there, and a failure when not; a listed row
# that is met fails too, so that the list stays true.
proc kilda::compare::undershoot {sizes log pending_text} {
    set key compare:undershoot:ss_hot_1u
    if {![dict exists $sizes target light_a]} { error "the sizes hold no target(light_a)" }
    set point "ss_hot,[format %g [dict get $sizes target light_a]],1e-06,undershoot_mv"
    if {![dict exists $sizes predict $point]} { error "the sizes hold no predict($point)" }
    set predicted [dict get $sizes predict $point]
    set simulated [printed $log undershoot_mv]
    set result [ratio $predicted $simulated]
    set listed [regexp -line "^$key\\s" $pending_text]
    set text [format "undershoot at ss_hot, 1 uF: predicted %.1f mV, loadstep bench %.1f mV, ratio %.2f" \
        $predicted $simulated [dict get $result ratio]]
    if {[dict get $result within] && !$listed} {
        return [list ok "$text, within a factor of 2"]
    } elseif {[dict get $result within]} {
        return [list fail "$text, within a factor of 2 but listed as $key: remove the row"]
    } elseif {$listed} {
        return [list open "$text, beyond a factor of 2 (listed as $key)"]
    }
    return [list fail "$text, beyond a factor of 2 and not listed as $key"]
}

# PREDICTIONS AGAINST THE SPECIFICATION TABLE
# Rows of signoff's spec/values.csv and the prediction each is held to. A
# factor of 2 is 6.0 dB in gain and rejection, a ratio of 2 in frequency, and
# for a margin near 50 degrees, 25 degrees; every tolerance sits inside that.
namespace eval kilda::compare {
    variable figures {
        loop_gain    gain_db    db     3.0
        ugf_3m       ugf_hz     ratio  1.5
        phase_margin pm_deg     deg    15.0
        psrr_1m      psrr1m_db  db     3.0
    }
    variable corners {tt ss_hot ff_cold}
    # The band about each tolerance inside which a point is undecided. Two
    # signoff runs of the same layout extract slightly different netlists
    # (8,253 and 8,256 wire resistors), and their figures differed by up to
    # 0.06 dB (rejection at 1 MHz), 0.07 degrees and a ratio of 1.0004 (issue
    # 15). A point this close to its tolerance must be listed in pending, and
    # is open there, in either sense.
    variable edge_band {db 0.1 deg 0.2 ratio 0.01}
}

# a finite number: NaN and infinity pass Tcl's string is double
proc kilda::compare::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# a value with an SI prefix, as signoff writes loads and capacitors
proc kilda::compare::si {text} {
    if {![regexp {^([-+0-9.eE]+)([fpnumkMG]?)$} $text -> number prefix] || ![string is double -strict $number]} {
        error "'$text' is not a number with an SI prefix"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 G 1e9} $prefix]
    return [expr {$number * $scale}]
}

# "ss_hot cout=1u iload=50m" -> {corner ss_hot cout 1e-06 iload 0.05}
proc kilda::compare::where {text} {
    set words [regexp -all -inline {\S+} $text]
    if {[llength $words] == 0} { error "empty condition" }
    set result [dict create corner [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} { error "garbled condition '$text'" }
        dict set result $name [si $value]
    }
    return $result
}

# signoff's spec/values.csv: a list of {row where value unit netlist};
# lines that start with # are comments
proc kilda::compare::values {path} {
    set lines {}
    foreach line [split [read_text $path "values file"] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        lappend lines $line
    }
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path has no header row,where,value,unit,netlist" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "$path: garbled line '$line'" }
        lassign $fields row where value unit netlist
        if {![finite $value]} { error "$path: value '$value' of $row at $where is not a number" }
        lappend rows [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    if {[llength $rows] == 0} { error "$path holds no values" }
    return $rows
}

# the key of a prediction in the sizes: corner, load, C_out as the sizer writes them
proc kilda::compare::predict_key {corner iload cout figure} {
    return "$corner,[format %g $iload],[format %g $cout],$figure"
}

# one comparison: {within 0|1 edge 0|1 measure M}; the measure is the
# difference or the ratio, and edge is set when it lies within the edge band
# of the tolerance, on either side
proc kilda::compare::judge {kind limit predicted simulated} {
    variable edge_band
    foreach value [list $predicted $simulated] {
        if {![finite $value]} { error "'$value' is not a number" }
    }
    switch -- $kind {
        db - deg {
            set measure [expr {$simulated - $predicted}]
            set band [dict get $edge_band $kind]
            set edge [expr {abs(abs($measure) - $limit) <= $band}]
            return [dict create measure $measure within [expr {abs($measure) <= $limit}] edge $edge]
        }
        ratio {
            set result [ratio $predicted $simulated $limit]
            set measure [dict get $result ratio]
            set band [dict get $edge_band ratio]
            set edge [expr {$measure >= $limit / (1.0 + $band) && $measure <= $limit * (1.0 + $band)}]
            return [dict create measure $measure within [dict get $result within] edge $edge]
        }
    }
    error "unknown kind of comparison '$kind'"
}

# The table: every row of the figures above at every point that both the
# sizes and the values hold. Returns a list of
# {figure corner iload cout predicted simulated measure within key edge}.
proc kilda::compare::table {sizes rows} {
    variable figures
    variable corners
    if {![dict exists $sizes predict]} { error "the sizes hold no predictions" }
    set predictions [dict get $sizes predict]
    set table {}
    foreach {row figure kind limit} $figures {
        set seen {}
        foreach entry $rows {
            if {[dict get $entry row] ne $row} { continue }
            set at [where [dict get $entry where]]
            if {![dict exists $at iload] || ![dict exists $at cout]} { error "$row at [dict get $entry where] has no load or C_out" }
            set corner [dict get $at corner]
            set key [predict_key $corner [dict get $at iload] [dict get $at cout] $figure]
            if {![dict exists $predictions $key]} { error "the sizes hold no prediction $key for $row" }
            set predicted [dict get $predictions $key]
            set simulated [dict get $entry value]
            set result [judge $kind $limit $predicted $simulated]
            set name [format "compare:%s:%s_cout_%s_iload_%s" $figure $corner [lindex [regexp -inline {cout=(\S+)} [dict get $entry where]] 1] [lindex [regexp -inline {iload=(\S+)} [dict get $entry where]] 1]]
            lappend table [list $figure $corner [dict get $at iload] [dict get $at cout] $predicted $simulated \
                [dict get $result measure] [dict get $result within] $name [dict get $result edge]]
            lappend seen $corner
        }
        foreach corner $corners {
            if {$corner ni $seen} { error "no $row value at corner $corner" }
        }
    }
    return $table
}

# lines of the printed table and the verdict against PENDING:
# {lines {...} fail {...} open {...}}
proc kilda::compare::report {table pending_text} {
    variable figures
    set names [lmap {row figure kind limit} $figures {set figure}]
    set listed {}
    foreach line [split $pending_text \n] {
        if {[regexp {^(compare:(\w+):\S+)} $line -> key figure] && $figure in $names} { lappend listed $key }
    }
    set lines [list [format "%-10s %-8s %6s %6s %11s %11s %9s  %s" figure corner mA uF predicted bench diff verdict]]
    set fail {}
    set open {}
    set seen {}
    foreach entry $table {
        lassign $entry figure corner iload cout predicted simulated measure within key edge
        if {$edge eq ""} { error "table entry without its edge flag: $entry" }
        set kind [lindex $figures [expr {[lsearch -exact $figures $figure] + 1}]]
        if {$kind eq ""} { error "unknown figure $figure" }
        set shown [expr {$kind eq "ratio" ? [format "x%.2f" $measure] : [format "%+.1f" $measure]}]
        set is_listed [expr {$key in $listed}]
        if {$is_listed} { lappend seen $key }
        if {$edge && $is_listed} {
            set verdict "AT EDGE (listed)"
            lappend open $key
        } elseif {$edge} {
            set verdict "AT EDGE"
            lappend fail "$key: predicted $predicted, bench $simulated, within the run-to-run spread of the tolerance, not listed in pending"
        } elseif {$within && !$is_listed} {
            set verdict within
        } elseif {$within} {
            set verdict "within, but listed"
            lappend fail "$key: within the tolerance but listed in pending: remove the row"
        } elseif {$is_listed} {
            set verdict "MISS (listed)"
            lappend open $key
        } else {
            set verdict MISS
            lappend fail "$key: predicted $predicted, bench $simulated, not listed in pending"
        }
        lappend lines [format "%-10s %-8s %6g %6g %11.4g %11.4g %9s  %s" $figure $corner [expr {$iload * 1e3}] [expr {$cout * 1e6}] \
            $predicted $simulated $shown $verdict]
    }
    foreach key $listed {
        if {$key ni $seen} { lappend fail "$key: listed in pending, but the table has no such point" }
    }
    return [dict create lines $lines fail $fail open $open]
}

# REDUCERS
# The worst of a set of results {corner iload cout value}: the least for a
# margin or a rejection. Every corner of CORNERS must be present; equal values
# keep the first in the order given.
proc kilda::compare::worst {results {wanted ""}} {
    variable corners
    if {$wanted eq ""} { set wanted $corners }
    if {[llength $results] == 0} { error "no results to reduce" }
    set best ""
    set present {}
    foreach result $results {
        if {[llength $result] != 4} { error "garbled result '$result'" }
        lassign $result corner iload cout value
        if {![finite $value]} { error "value '$value' at $corner is not a number" }
        lappend present $corner
        if {$best eq "" || $value < [lindex $best 3]} { set best $result }
    }
    foreach corner $wanted {
        if {$corner ni $present} { error "no result at corner $corner" }
    }
    return $best
}

proc kilda::compare::worst_of {table figure {source simulated}} {
    set results {}
    foreach entry $table {
        lassign $entry name corner iload cout predicted simulated
        if {$name ne $figure} { continue }
        lappend results [list $corner $iload $cout [expr {$source eq "simulated" ? $simulated : $predicted}]]
    }
    return [worst $results]
}

# QUIESCENT CURRENT AGAINST THE DC BENCH
namespace eval kilda::compare {
    # The model that took every mirror ratio as exact read 6 % low at
    # ff_cold, 1 mA; 2 % holds the one that reads each copy at its own VDS.
    variable quiescent_tolerance 0.02
}

# the sizer's quiescent current at CORNER and LOAD (in A) against the iq_ua
# that the dc bench printed in LOG: {ok|fail TEXT}
proc kilda::compare::quiescent {sizes log corner load} {
    variable quiescent_tolerance
    if {![string is double -strict $load] || $load < 0} { error "load '$load' is not a current of zero or more" }
    if {![dict exists $sizes predict]} { error "the sizes hold no predictions" }
    set point "$corner, [format %g [expr {$load * 1e3}]] mA"
    set values {}
    dict for {key value} [dict get $sizes predict] {
        lassign [split $key ,] at_corner at_load - figure
        if {$figure eq "iq_ua" && $at_corner eq $corner && [string is double -strict $at_load] && abs($at_load - $load) <= 1e-12} {
            lappend values $value
        }
    }
    if {![llength $values]} { error "the sizes hold no quiescent prediction at $point" }
    if {[llength [lsort -unique $values]] > 1} { error "the sizes hold unequal quiescent predictions at $point: [join [lsort -unique $values] {, }]" }
    set predicted [lindex $values 0]
    set simulated [printed $log iq_ua]
    foreach value [list $predicted $simulated] {
        if {![finite $value] || $value <= 0} { error "quiescent current '$value' at $point is not a positive number" }
    }
    set deviation [expr {$predicted / $simulated - 1.0}]
    set limit [format %g [expr {$quiescent_tolerance * 100.0}]]
    set text [format "quiescent current at %s: predicted %.2f uA, dc bench %.2f uA, %+.2f %%" $point $predicted $simulated [expr {$deviation * 100.0}]]
    if {abs($deviation) <= $quiescent_tolerance} { return [list ok "$text, within $limit %"] }
    return [list fail "$text, beyond $limit %"]
}

# THE BANDGAP'S PREDICTIONS AGAINST ITS BENCHES
# Rows of the bandgap's spec/values.csv, the prediction each is held to and
# the tolerance. vref within 1 %, so a 2 % error is caught; the box TC, near
# zero, by a difference of 10 ppm/C, which a slope of the wrong sign or twice
# its size exceeds at the corners where it is 15 ppm/C or more; the currents
# by ratio.
namespace eval kilda::compare {
    variable bandgap_figures {
        vref                    vref_v   percent 1.0
        temperature_coefficient tc_ppm   ppm     10.0
        supply_current          iq_ua    ratio   1.25
        bias_current            ibias_ua ratio   1.1
    }
    variable bandgap_corners {tt ss_hot ff_cold}
}

# one bandgap comparison: {measure M within 0|1}
proc kilda::compare::bandgap_judge {kind limit predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![finite $value]} { error "'$value' is not a number" }
    }
    switch -- $kind {
        percent {
            if {$predicted <= 0} { error "'$predicted' is not a positive figure" }
            set measure [expr {($simulated / $predicted - 1.0) * 100.0}]
            return [dict create measure $measure within [expr {abs($measure) <= $limit}]]
        }
        ppm {
            set measure [expr {$simulated - $predicted}]
            return [dict create measure $measure within [expr {abs($measure) <= $limit}]]
        }
        ratio {
            set result [ratio $predicted $simulated $limit]
            return [dict create measure [dict get $result ratio] within [dict get $result within]]
        }
    }
    error "unknown kind of comparison '$kind'"
}

# every point of the bandgap's rows at the compared corners:
# {figure corner temp predicted simulated measure within key}
proc kilda::compare::bandgap_table {sizes rows} {
    variable bandgap_figures
    variable bandgap_corners
    if {![dict exists $sizes predict]} { error "the sizes hold no predictions" }
    set predictions [dict get $sizes predict]
    set table {}
    foreach {row figure kind limit} $bandgap_figures {
        set seen {}
        foreach entry $rows {
            if {[dict get $entry row] ne $row} { continue }
            set at [where [dict get $entry where]]
            set corner [dict get $at corner]
            if {$corner ni $bandgap_corners} { continue }
            if {[dict exists $at temp]} {
                set temp [format %g [dict get $at temp]]
                set key "$corner,$temp,$figure"
                set name "compare:bandgap:$figure:${corner}_temp_$temp"
            } elseif {$figure eq "tc_ppm"} {
                set temp -
                set key "$corner,$figure"
                set name "compare:bandgap:$figure:$corner"
            } else {
                error "$row at [dict get $entry where] has no temperature"
            }
            if {![dict exists $predictions $key]} { error "the sizes hold no prediction $key for $row" }
            set predicted [dict get $predictions $key]
            set simulated [dict get $entry value]
            set result [bandgap_judge $kind $limit $predicted $simulated]
            lappend table [list $figure $corner $temp $predicted $simulated [dict get $result measure] [dict get $result within] $name]
            lappend seen $corner
        }
        foreach corner $bandgap_corners {
            if {$corner ni $seen} { error "no $row value at corner $corner" }
        }
    }
    return $table
}

# the printed table and its verdict against PENDING: {lines fail open}
proc kilda::compare::bandgap_report {table pending_text} {
    variable bandgap_figures
    set kinds [dict create]
    foreach {row figure kind limit} $bandgap_figures { dict set kinds $figure $kind }
    set listed {}
    foreach line [split $pending_text \n] {
        if {[regexp {^(compare:bandgap:\S+)} $line -> key]} { lappend listed $key }
    }
    set lines [list [format "%-9s %-8s %5s %11s %11s %9s  %s" figure corner temp predicted bench diff verdict]]
    set fail {}
    set open {}
    set seen {}
    foreach entry $table {
        lassign $entry figure corner temp predicted simulated measure within key
        if {![dict exists $kinds $figure]} { error "unknown figure $figure" }
        switch -- [dict get $kinds $figure] {
            percent { set shown [format "%+.2f %%" $measure] }
            ppm { set shown [format "%+.1f" $measure] }
            ratio { set shown [format "x%.3f" $measure] }
        }
        set is_listed [expr {$key in $listed}]
        if {$is_listed} { lappend seen $key }
        if {$within && !$is_listed} {
            set verdict within
        } elseif {$within} {
            set verdict "within, but listed"
            lappend fail "$key: within the tolerance but listed in pending: remove the row"
        } elseif {$is_listed} {
            set verdict "MISS (listed)"
            lappend open $key
        } else {
            set verdict MISS
            lappend fail "$key: predicted $predicted, bench $simulated, not listed in pending"
        }
        lappend lines [format "%-9s %-8s %5s %11.5g %11.5g %9s  %s" $figure $corner $temp $predicted $simulated $shown $verdict]
    }
    foreach key $listed {
        if {$key ni $seen} { lappend fail "$key: listed in pending, but the table has no such point" }
    }
    return [dict create lines $lines fail $fail open $open]
}
