# The LDO fed by the bandgap's schematic: its decks written from the LDO's
# own, and the joined figures judged beside those with ideal sources.
namespace eval kilda::join {
    variable instance xbandgap
    # the LDO's benches, each run as it is and joined
    variable benches {loop psrr dc vref_gain}
    # figures tabled beside the binding rows, with the side that is worse
    variable extra {vref_gain vref_gain.vref_gain10k_db dB greatest}
    # vref of a joined point, in V: outside 10 % of the ideal source's 0.6 V
    # the bandgap's op ended at another state, its zero-current one, say
    variable started {0.54 0.66}
}

# DECKS
proc kilda::join::read_text {path what} {
    if {![file readable $path]} { error "no $what $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# indices of the lines that match PATTERN, which must be exactly one
proc kilda::join::one {lines pattern what} {
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} { error "[llength $found] lines of $what, one expected" }
    return [lindex $found 0]
}

# the first .nodeset statement with its continuation lines, as {first last}
proc kilda::join::statement {lines first} {
    set last $first
    while {$last + 1 < [llength $lines] && [string match "+*" [lindex $lines [expr {$last + 1}]]]} { incr last }
    return [list $first $last]
}

# The bandgap deck's nodeset lines, renamed to the joined instance, and its
# .options words.
proc kilda::join::bandgap_parts {text} {
    variable instance
    set lines [split $text \n]
    set first [one $lines {^\.nodeset } "the bandgap deck's .nodeset"]
    lassign [statement $lines $first] first last
    set nodesets [lrange $lines $first $last]
    if {![string match "*xdut.*" [join $nodesets]]} { error "the bandgap deck's .nodeset names no net of xdut" }
    set nodesets [lmap line $nodesets { string map [list xdut. $instance.] $line }]
    set index [one $lines {^\.options } "the bandgap deck's .options"]
    if {[string match "+*" [lindex $lines [expr {$index + 1}]]]} { error "the bandgap deck's .options runs over two lines" }
    return [list $nodesets [lrange [regexp -all -inline {\S+} [lindex $lines $index]] 1 end]]
}

# The LDO's options without klu, with the bandgap's added; a key that both
# set takes the bandgap's value.
proc kilda::join::options {ldo bandgap} {
    set words {}
    set keys {}
    foreach word [concat [lsearch -all -inline -not -exact $ldo klu] $bandgap] {
        set key [lindex [split $word =] 0]
        set at [lsearch -exact $keys $key]
        if {$at >= 0} {
            lset words $at $word
        } else {
            lappend keys $key
            lappend words $word
        }
    }
    return ".options [join $words]"
}

# The LDO deck TEXT with the bandgap's schematic in place of its vref and
# ibias sources. An ac source on vref stays, in series with the bandgap's
# output, so the gain from vref to vout is measured at the joined point.
proc kilda::join::deck {text bandgap_text} {
    variable instance
    lassign [bandgap_parts $bandgap_text] nodesets bandgap_options
    set lines [split [string trimright $text \n] \n]

    # title
    set title [lindex $lines 0]
    if {![regexp {^KILDA ldo (.+)$} $title -> rest]} { error "title line '$title' is not an LDO deck's" }
    lset lines 0 "KILDA ldo fed by the bandgap, $rest"
    one $lines {^vin vin 0 } "the vin source"
    set rejection [expr {[lsearch -regexp $lines {^vin vin 0 .* ac 1$}] >= 0}]

    # reference and bias sources
    set vref_at [one $lines {^vref vref 0 dc \{vref_dc\}( ac 1)?$} "the vref source"]
    set ib_at [one $lines {^ib ibias 0 dc \{ibias_dc\}$} "the ibias source"]
    set swept [string match "* ac 1" [lindex $lines $vref_at]]
    set output [expr {$swept ? "bandgap_vref" : "vref"}]
    set block [list "* the bandgap's schematic in place of the ideal sources, with ammeters on its" \
        "* supply and bias pins" "vbandgap_meter vin bandgap_vin dc 0" "vibias_meter ibias bandgap_ibias dc 0"]
    if {$swept} { lappend block "vref_ac vref bandgap_vref dc 0 ac 1" }
    lappend block "$instance bandgap_vin 0 $output bandgap_ibias bandgap"
    set lines [lreplace $lines $ib_at $ib_at]
    if {$ib_at < $vref_at} { incr vref_at -1 }
    set lines [lreplace $lines $vref_at $vref_at {*}$block]

    # nodesets
    lassign [statement $lines [one $lines {^\.nodeset } "the .nodeset"]] first last
    set lines [linsert $lines [expr {$last + 1}] "" "* the bandgap's guesses (benches/bandgap_op.sp), away from its zero-current state" {*}$nodesets]

    # solver
    set at [one $lines {^\.options } ".options"]
    set top $at
    while {$top > 0 && [string match "\\**" [lindex $lines [expr {$top - 1}]]]} { incr top -1 }
    set lines [lreplace $lines $top $at \
        "* The sparse solver and the bandgap's settings (benches/bandgap_op.sp), because" \
        "* KLU ends at non-physical points on its core. The LDO's pivrel stays: on the" \
        "* extracted block at ff_cold, 0 mA and 1 mA, the bandgap's settings alone left" \
        "* the op to the transient fallback, which ended at vref = -1 mV at 0 mA." \
        [options [lrange [regexp -all -inline {\S+} [lindex $lines $at]] 1 end] $bandgap_options]]

    # the reference's own figures
    if {$rejection} {
        set at [one $lines {^let rejection = } "the rejection vector"]
        set lines [linsert $lines [expr {$at + 1}] "let vref_rejection = -db(v(vref))" \
            "meas ac vref_psrr10k_db find vref_rejection at=1e4" "meas ac vref_psrr1m_db find vref_rejection at=1e6"]
    }
    # The bandgap's figures from an op ahead of the first analysis, one put
    # there if the deck has none: a vref far from 0.6 V shows an op that
    # ended at another state of the bandgap, which kilda::join::points refuses.
    set control [one $lines {^\.control$} ".control"]
    set first [lsearch -start $control -regexp $lines {^(op|ac|dc|tran|noise)\M}]
    if {$first < 0} { error "no analysis in the .control block" }
    if {[lindex $lines $first] ne "op"} { set lines [linsert $lines $first "op"] }
    set lines [linsert $lines [expr {$first + 1}] \
        "let bandgap_current = i(vbandgap_meter) * 1e6" "let bias_current = i(vibias_meter) * 1e6" "let reference = v(vref)" \
        {echo "vref_v = $&reference"} {echo "ibias_ua = $&bias_current"} {echo "bandgap_ua = $&bandgap_current"}]
    return [join $lines \n]\n
}

# The psrr deck TEXT turned into the closed-loop gain from vref to vout: ac 1
# moves from vin to the ideal vref source, and one ac run measures the gain.
proc kilda::join::gain_deck {text} {
    set lines [split [string trimright $text \n] \n]
    if {![string match "KILDA ldo *" [lindex $lines 0]]} { error "title line '[lindex $lines 0]' is not an LDO deck's" }
    lset lines 0 "KILDA ldo closed-loop gain from vref to vout, ac 1 on the ideal vref source"
    set at [one $lines {^vin vin 0 dc \{vdd\} ac 1$} "the vin source with ac 1"]
    lset lines $at "vin vin 0 dc {vdd}"
    set at [one $lines {^vref vref 0 dc \{vref_dc\}$} "the vref source"]
    lset lines $at "vref vref 0 dc {vref_dc} ac 1"
    set first [one $lines {^\.control$} ".control"]
    set last [one $lines {^\.endc$} ".endc"]
    if {$last < $first} { error ".endc comes before .control" }
    return [join [lreplace $lines $first $last \
        ".control" "set num_threads=1" "ac dec 20 1 1e9" "let gain = db(v(vout) / v(vref))" \
        "meas ac vref_gain10k_db find gain at=1e4" "meas ac vref_gain_peak_db max gain from=1 to=1e6" ".endc"] \n]\n
}

# JUDGE
# The point lines of signoff sim for the benches, each bench's run as it is
# and joined, as a dict keyed by BENCH,CORNER,CONDITIONS of figure dicts.
proc kilda::join::points {text} {
    variable benches
    variable started
    set names [concat $benches [lmap bench $benches { string cat join_ $bench }]]
    set result {}
    foreach point [kilda::points::parse $text $names] {
        lassign $point bench corner conditions figures
        set key $bench,$corner,$conditions
        if {[dict exists $result $key]} { error "two point lines of $bench at $corner $conditions" }
        dict for {name value} $figures {
            if {![kilda::compare::finite $value]} { error "$name of $bench at $corner $conditions is '$value', not one number" }
        }
        if {[string match join_* $bench]} {
            if {![dict exists $figures vref_v]} { error "$bench at $corner $conditions printed no vref_v" }
            lassign $started low high
            set vref [dict get $figures vref_v]
            if {$vref < $low || $vref > $high} {
                error "$bench at $corner $conditions: vref $vref V lies outside $low V to $high V, so the bandgap's op is another state"
            }
        }
        dict set result $key $figures
    }
    if {![dict size $result]} { error "no point line of [join $names {, }]" }
    return $result
}

# whether CONDITIONS ("cout=1u iload=1m") lie on the row's at lists
proc kilda::join::on_row {row conditions} {
    if {![dict exists $row at]} { return 1 }
    set values {}
    foreach pair $conditions {
        lassign [split $pair =] key value
        dict set values $key [kilda::spec::number $value]
    }
    dict for {key list} [dict get $row at] {
        if {![dict exists $values $key]} { return 0 }
        set wanted [lmap item $list { kilda::spec::number $item }]
        if {[lsearch -exact -real $wanted [dict get $values $key]] < 0} { return 0 }
    }
    return 1
}

proc kilda::join::listed {pending_text} {
    set listed {}
    foreach line [split $pending_text \n] {
        if {[regexp {^(join:\S+)\s} "$line " -> key]} { lappend listed $key }
    }
    return $listed
}

# margin of VALUE: the row's, or for a figure without limits the value
# itself with the worse side first
proc kilda::join::worse {figure a b} {
    if {[dict exists $figure row]} {
        return [expr {[kilda::crossings::margin [dict get $figure row] $a] < [kilda::crossings::margin [dict get $figure row] $b]}]
    }
    return [expr {[dict get $figure side] eq "greatest" ? $a > $b : $a < $b}]
}

# The figures tabled: the binding rows of loop, psrr and dc, then the extra
# ones. Each is a dict {name bench figure unit row? side?}.
proc kilda::join::figures {spec} {
    variable extra
    set figures {}
    foreach row [kilda::crossings::binding $spec {loop psrr dc}] {
        lassign [split [dict get $row figure] .] bench name
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        lappend figures [dict create name [dict get $row name] bench $bench figure $name unit $unit row $row]
    }
    foreach {name figure unit side} $extra {
        lassign [split $figure .] bench figure
        lappend figures [dict create name $name bench $bench figure $figure unit $unit side $side]
    }
    return $figures
}

# Returns a dict: cells keyed by NAME,CORNER, each {ideal joined}, every
# value a {value corner conditions}; worst keyed by NAME, the joined worst
# over every corner; miss, open and stale {lines}.
proc kilda::join::judge {points spec corners pending_text} {
    set listed [listed $pending_text]
    set result [dict create cells {} worst {} miss {} open {} stale {}]

    # every point run one way must be run the other
    dict for {key figures} $points {
        lassign [split $key ,] bench corner conditions
        set other [expr {[string match join_* $bench] ? [string range $bench 5 end] : "join_$bench"}]
        if {![dict exists $points $other,$corner,$conditions]} { error "$bench ran at $corner $conditions, $other did not" }
    }

    foreach figure [figures $spec] {
        set name [dict get $figure name]
        set all {}
        foreach corner $corners {
            set cell {}
            foreach side {ideal joined} bench [list [dict get $figure bench] join_[dict get $figure bench]] {
                set worst ""
                dict for {key figures} $points {
                    lassign [split $key ,] point_bench point_corner conditions
                    if {$point_bench ne $bench || $point_corner ne $corner} { continue }
                    if {[dict exists $figure row] && ![on_row [dict get $figure row] $conditions]} { continue }
                    if {![dict exists $figures [dict get $figure figure]]} { error "$bench at $corner $conditions printed no [dict get $figure figure]" }
                    set value [dict get $figures [dict get $figure figure]]
                    if {$worst eq "" || [worse $figure $value [lindex $worst 0]]} { set worst [list $value $corner $conditions] }
                }
                if {$worst eq ""} { error "$bench has no point of $name at $corner" }
                dict set cell $side $worst
            }
            dict set result cells $name,$corner $cell
            if {$all eq "" || [worse $figure [lindex [dict get $cell joined] 0] [lindex $all 0]]} { set all [dict get $cell joined] }
        }
        dict set result worst $name $all
        if {![dict exists $figure row]} { continue }

        set row [dict get $figure row]
        lassign $all value corner conditions
        set key join:$name
        set unit [expr {[dict get $figure unit] ne "" ? " [dict get $figure unit]" : ""}]
        set line "$key: $value$unit at $corner $conditions against [kilda::crossings::limit_text $row]"
        if {[kilda::crossings::margin $row $value] >= 0} {
            if {$key in $listed} { dict lappend result stale $line }
        } elseif {$key in $listed} {
            dict lappend result open $line
        } else {
            dict lappend result miss $line
        }
    }
    return $result
}

# TABLE
proc kilda::join::where {conditions} {
    set words {}
    foreach pair [lsort -decreasing $conditions] {
        lassign [split $pair =] key value
        set number [kilda::spec::number $value]
        switch -- $key {
            iload { lappend words "[format %g [expr {$number * 1e3}]] mA" }
            cout { lappend words "[format %g [expr {$number * 1e6}]] uF" }
            default { lappend words $pair }
        }
    }
    return [join $words {, }]
}

proc kilda::join::table {result points spec corners source run} {
    set lines [list ".. generated by make join-study (bin/kilda join) from $source, do not edit" ""]
    lappend lines "Run: $run." ""

    # worst figures
    lappend lines "Each cell holds the worst figure at that corner over the points run, and" \
        "its point. The vref gain has no row, and its worst is its greatest." "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - row" "     - limit" "     - corner" "     - ideal sources" "     - bandgap" "     - change" "     - verdict, bandgap"
    foreach figure [figures $spec] {
        set name [dict get $figure name]
        set unit [expr {[dict get $figure unit] ne "" ? " [dict get $figure unit]" : ""}]
        set limit [expr {[dict exists $figure row] ? [kilda::crossings::limit_text [dict get $figure row]] : "none"}]
        foreach corner $corners {
            set cell [dict get $result cells $name,$corner]
            lassign [dict get $cell ideal] ideal - ideal_at
            lassign [dict get $cell joined] joined - joined_at
            set verdict "no row"
            if {[dict exists $figure row]} {
                set verdict [expr {[kilda::crossings::margin [dict get $figure row] $joined] >= 0 ? "met" : "missed"}]
            }
            lappend lines "   * - $name" "     - $limit" "     - $corner" \
                "     - [format %.5g $ideal]$unit ([where $ideal_at])" "     - [format %.5g $joined]$unit ([where $joined_at])" \
                "     - [format %+.3g [expr {$joined - $ideal}]]$unit" "     - $verdict"
        }
    }

    # rejection and gain at every point
    lappend lines "" "The rejection and the gain from vref to vout at every point run, with the" \
        "bandgap's own rejection at vref (its vin to vref at 10 kHz and 1 MHz, loaded by" \
        "the LDO's input pair)." "" ".. list-table::" "   :header-rows: 1" "" \
        "   * - corner" "     - point" "     - psrr_10k, ideal" "     - psrr_10k, bandgap" "     - psrr_1m, ideal" \
        "     - psrr_1m, bandgap" "     - vref gain, ideal" "     - vref gain, bandgap" "     - vref rejection, 10 kHz" "     - vref rejection, 1 MHz"
    foreach corner $corners {
        foreach key [lsort [dict keys $points psrr,$corner,*]] {
            set conditions [lindex [split $key ,] 2]
            set values {}
            foreach {bench figure} {psrr psrr10k_db join_psrr psrr10k_db psrr psrr1m_db join_psrr psrr1m_db
                vref_gain vref_gain10k_db join_vref_gain vref_gain10k_db join_psrr vref_psrr10k_db join_psrr vref_psrr1m_db} {
                if {![dict exists $points $bench,$corner,$conditions $figure]} { error "$bench at $corner $conditions printed no $figure" }
                lappend values "[format %.2f [dict get $points $bench,$corner,$conditions $figure]] dB"
            }
            lappend lines "   * - $corner" "     - [where $conditions]"
            foreach value $values { lappend lines "     - $value" }
        }
    }

    # the joined operating point
    lappend lines "" "The joined operating point (dc bench): the vin current less the load, split" \
        "into the LDO's part and the bandgap's, beside the LDO's own with ideal sources." "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - corner" "     - load" "     - vref" "     - ibias" "     - bandgap" "     - LDO" "     - joint sum" "     - LDO, ideal sources"
    foreach corner $corners {
        foreach key [lsort -command kilda::join::by_load [dict keys $points join_dc,$corner,*]] {
            set conditions [lindex [split $key ,] 2]
            set values {}
            foreach {bench figure} {join_dc vref_v join_dc ibias_ua join_dc bandgap_ua join_dc iq_ua dc iq_ua} {
                if {![dict exists $points $bench,$corner,$conditions $figure]} { error "$bench at $corner $conditions printed no $figure" }
            }
            set joined [dict get $points join_dc,$corner,$conditions]
            set values [list [format "%.4f V" [dict get $joined vref_v]] [format "%.3f uA" [dict get $joined ibias_ua]] \
                [format "%.3f uA" [dict get $joined bandgap_ua]] [format "%.2f uA" [expr {[dict get $joined iq_ua] - [dict get $joined bandgap_ua]}]] \
                [format "%.2f uA" [dict get $joined iq_ua]] [format "%.2f uA" [dict get $points dc,$corner,$conditions iq_ua]]]
            lappend lines "   * - $corner" "     - [where $conditions]"
            foreach value $values { lappend lines "     - $value" }
        }
    }

    set missed [expr {[llength [dict get $result miss]] + [llength [dict get $result open]]}]
    lappend lines "" "$missed [expr {$missed == 1 ? "row" : "rows"}] missed with the bandgap\
        ([llength [dict get $result open]] listed in signoff/pending)."
    return [join $lines \n]\n
}

proc kilda::join::by_load {a b} {
    set load {key {
        regexp {iload=(\S+)} [lindex [split $key ,] 2] -> value
        kilda::spec::number $value
    }}
    return [expr {[apply $load $a] < [apply $load $b] ? -1 : [apply $load $a] > [apply $load $b]}]
}
