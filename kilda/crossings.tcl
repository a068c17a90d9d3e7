# The binding rows at the crossing corners, judged from one signoff sim run
# and written as a table for doc/.
namespace eval kilda::crossings {}

# CORNERS AND ROWS
# The crossing corners are outside the gm/ID tables' temperatures, so their
# file is read as plain TOML and not through kilda::spec::load.
proc kilda::crossings::corners {path} {
    set data [kilda::spec::read $path]
    if {![dict exists $data corner] || ![llength [dict get $data corner]]} { error "$path has no corner" }
    set corners {}
    foreach corner [dict get $data corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { error "$path: a corner has no $key" }
        }
        lappend corners $corner
    }
    return $corners
}

# a corner's resistor and capacitor corners, typ where the corner names none
proc kilda::crossings::passives {corner} {
    lmap key {res cap} { expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"} }
}

# the binding rows of BENCHES: no stretch, no samples, and a limit
proc kilda::crossings::binding {spec benches} {
    set rows {}
    foreach row [dict get $spec spec] {
        if {[dict exists $row stretch] && [dict get $row stretch]} { continue }
        if {[dict exists $row samples]} { continue }
        if {![dict exists $row min] && ![dict exists $row max]} { continue }
        if {[lindex [split [dict get $row figure] .] 0] ni $benches} { continue }
        lappend rows $row
    }
    if {![llength $rows]} { error "no binding row runs on [join $benches {, }]" }
    return $rows
}

# distance inside the row's limits; negative when a limit is missed
proc kilda::crossings::margin {row value} {
    set margins {}
    if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
    return [tcl::mathfunc::min {*}$margins]
}

proc kilda::crossings::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set parts {}
    if {[dict exists $row min]} { lappend parts "min [dict get $row min]$unit" }
    if {[dict exists $row max]} { lappend parts "max [dict get $row max]$unit" }
    return [join $parts ", "]
}

proc kilda::crossings::listed {pending_text} {
    set listed {}
    foreach line [split $pending_text \n] {
        if {[regexp {^(crossing:\S+)\s} "$line " -> key]} { lappend listed $key }
    }
    return $listed
}

# JUDGE
# VALUES is the list of kilda::compare::values. Returns a dict: cells, keyed
# by ROW,CORNER, each {value where points verdict}; netlists; miss, open and
# stale {lines}.
proc kilda::crossings::judge {values spec corners benches pending_text} {
    set listed [listed $pending_text]
    set rows [binding $spec $benches]
    set result [dict create cells {} netlists {} miss {} open {} stale {}]
    foreach row $rows {
        set name [dict get $row name]
        foreach corner $corners {
            set worst ""
            set count 0
            foreach entry $values {
                if {[dict get $entry row] ne $name} { continue }
                set where [dict get $entry where]
                if {[lindex $where 0] ne $corner} { continue }
                if {[string match "*sample*" $where]} { error "row $name at $where is a mismatch sample, and the crossings run none" }
                incr count
                set value [dict get $entry value]
                if {$worst eq "" || [margin $row $value] < [margin $row [lindex $worst 0]]} {
                    set worst [list $value [lrange $where 1 end]]
                }
                if {[dict get $entry netlist] ni [dict get $result netlists]} { dict lappend result netlists [dict get $entry netlist] }
            }
            if {!$count} { error "row $name has no value at $corner" }
            lassign $worst value where
            set key crossing:$corner:$name
            set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
            set line "$key: $value$unit at [join $where { }] against [limit_text $row]"
            if {[margin $row $value] >= 0} {
                set verdict met
                if {$key in $listed} { dict lappend result stale $line }
            } elseif {$key in $listed} {
                set verdict "missed, listed"
                dict lappend result open $line
            } else {
                set verdict MISSED
                dict lappend result miss $line
            }
            dict set result cells $name,$corner [dict create value $value where $where points $count verdict $verdict]
        }
    }
    return $result
}

# TABLE
proc kilda::crossings::table {result spec corners benches source run} {
    set names [lmap corner $corners { dict get $corner name }]
    set netlists [dict get $result netlists]
    set on [expr {$netlists eq {schematic} ? "the schematic" : $netlists eq {layout} ? "the extracted block" : "netlists [join $netlists {, }]"}]
    set lines [list ".. generated by make crossings (bin/kilda crossings) from $source, do not edit" ""]
    lappend lines "Binding rows at the crossing corners" [string repeat = 36] ""
    set listing [expr {[llength $benches] > 1 ? "[join [lrange $benches 0 end-1] {, }] and [lindex $benches end] benches" : "$benches bench"}]
    lappend lines "The $listing ran at the corners below on $on, at the points" \
        "of their own rows. Run: $run." ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - corner" "     - process" "     - vin" "     - temperature" "     - res, cap"
    foreach corner $corners {
        set passives [lsort -unique [passives $corner]]
        lappend lines "   * - [dict get $corner name]" "     - [dict get $corner process]" "     - [dict get $corner vdd] V" \
            "     - [dict get $corner temp] C" "     - [join $passives {, }]"
    }
    lappend lines "" "Each cell holds the row's worst figure at that corner, its point and" \
        "whether it meets the row." "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - row" "     - limit"
    foreach name $names { lappend lines "     - $name" }
    set seen {}
    dict for {cell entry} [dict get $result cells] {
        lassign [split $cell ,] row
        if {$row in $seen} { continue }
        lappend seen $row
        set definition [kilda::spec::row $spec $row]
        set unit [expr {[dict exists $definition unit] ? " [dict get $definition unit]" : ""}]
        lappend lines "   * - $row" "     - [kilda::crossings::limit_text $definition]"
        foreach name $names {
            set entry [dict get $result cells $row,$name]
            set where [dict get $entry where]
            lappend lines "     - [format %.5g [dict get $entry value]]$unit ([join $where {, }]), [dict get $entry verdict]"
        }
    }
    set missed [expr {[llength [dict get $result miss]] + [llength [dict get $result open]]}]
    lappend lines "" "[llength $seen] rows at [llength $names] corners, $missed [expr {$missed == 1 ? "miss" : "misses"}]\
        ([llength [dict get $result open]] listed in signoff/pending)."
    return [join $lines \n]\n
}
