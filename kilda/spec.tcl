package require json

namespace eval kilda::spec {
    # gm/ID tables exist for these processes at these temperatures only
    variable tables {tt 25 ss 85 ff -40}
    variable kits {ihp-sg13g2}
    # benches that run with no load element at 0 A; every other bench needs a load
    variable unloaded {dc}
    # the keys of an at list that the benches take
    variable at_keys {iload cout}
    # rows the sizer predicts at the points of the loop_gain row
    variable on_loop_points {phase_margin psrr_10k psrr_1m undershoot}
    # rows the sizer reads, with the limit side each must carry
    variable needed {
        vout min vout max loop_gain min phase_margin min psrr_10k min psrr_1m min
        undershoot max quiescent max
    }
}

# READ THE SPECIFICATION
# TOML goes through Python's tomllib and comes back as JSON, so the project
# keeps no TOML parser of its own.
proc kilda::spec::read {path} {
    if {![file exists $path]} { error "specification $path does not exist" }
    if {[file isdirectory $path]} { error "specification $path is a folder, not a file" }
    set script {
import json, sys, tomllib
try:
    with open(sys.argv[1], "rb") as handle:
        data = tomllib.load(handle)
except (OSError, tomllib.TOMLDecodeError) as problem:
    sys.stderr.write(str(problem) + "\n")
    sys.exit(1)
json.dump(data, sys.stdout)
}
    if {[catch {exec python3 -c $script $path} text]} {
        set first [lindex [split [string trim $text] \n] 0]
        error "specification $path could not be read: $first"
    }
    if {[catch {json::json2dict $text} spec]} {
        error "specification $path could not be read: $spec"
    }
    return $spec
}

proc kilda::spec::load {path} {
    set spec [read $path]
    check $spec $path
    return $spec
}

# a corner's name, process, supply and temperature, shared with the
# bandgap's sizer; returns the corner's name
proc kilda::spec::check_corner {corner number path} {
    if {![dict exists $corner name]} { error "specification $path: corner $number has no name" }
    set name [dict get $corner name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} { error "specification $path: corner $name has no $key" }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "specification $path: corner $name has $key '[dict get $corner $key]', not a number"
        }
    }
    if {[dict get $corner vdd] <= 0} { error "specification $path: corner $name has vdd [dict get $corner vdd], not above zero" }
    return $name
}

# Every value the sizer and the benches use is checked here, before the
# first operating point is computed.
proc kilda::spec::check {spec path} {
    variable kits
    variable tables
    variable needed
    variable on_loop_points
    if {![dict size $spec]} { error "specification $path is empty: it holds no kit, corner or row" }
    if {![dict exists $spec kit]} { error "specification $path names no kit" }
    set kit [dict get $spec kit]
    if {$kit ni $kits} { error "specification $path: unknown kit '$kit', the sizer has tables for [join $kits {, }] only" }
    if {![dict exists $spec corner] || ![llength [dict get $spec corner]]} {
        error "specification $path has no corner"
    }
    set number 0
    foreach corner [dict get $spec corner] {
        incr number
        set name [kilda::spec::check_corner $corner $number $path]
        set process [dict get $corner process]
        if {![dict exists $tables $process]} { error "specification $path: corner $name has unknown process '$process'" }
        if {[dict get $corner temp] != [dict get $tables $process]} {
            error "specification $path: corner $name is at [dict get $corner temp] C, the $process tables are at [dict get $tables $process] C"
        }
    }
    if {![dict exists $spec spec] || ![llength [dict get $spec spec]]} { error "specification $path has no rows" }
    foreach row [dict get $spec spec] {
        check_row $row $path
    }
    foreach {name side} $needed {
        if {[catch {limit $spec $name $side} message]} { error "specification $path: [regsub {^specification } $message {}]" }
    }
    foreach name $on_loop_points {
        set row [row $spec $name]
        if {![dict exists $row at]} { continue }
        foreach key {iload cout} {
            if {![dict exists $row at $key]} { continue }
            set points [at $spec loop_gain $key]
            foreach text [dict get $row at $key] {
                if {[lsearch -real $points [number $text]] < 0} {
                    error "specification $path: row $name has $key $text, but the sizer predicts only at the $key values of the loop_gain row"
                }
            }
        }
    }
    if {[catch {targets $spec} message]} { error "specification $path: [regsub {^specification } $message {}]" }
}

proc kilda::spec::check_row {row path} {
    variable unloaded
    variable at_keys
    if {![dict exists $row name] || [dict get $row name] eq ""} { error "specification $path: a row has no name" }
    set name [dict get $row name]
    if {![dict exists $row figure]} { error "specification $path: row $name has no figure" }
    foreach side {min max} {
        if {[dict exists $row $side] && ![string is double -strict [dict get $row $side]]} {
            error "specification $path: row $name has $side '[dict get $row $side]', not a number"
        }
    }
    if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] > [dict get $row max]} {
        error "specification $path: row $name has min [dict get $row min] above max [dict get $row max]"
    }
    if {[dict exists $row samples]} {
        set samples [dict get $row samples]
        if {![string is integer -strict $samples] || $samples < 1} {
            error "specification $path: row $name has samples '$samples', not a whole number above zero"
        }
    }
    if {![dict exists $row at]} { return }
    set bench [lindex [split [dict get $row figure] .] 0]
    dict for {key values} [dict get $row at] {
        if {$key ni $at_keys} { error "specification $path: row $name has at key '$key', not [join $at_keys { or }]" }
        foreach text $values {
            if {[catch {number $text} value]} { error "specification $path: row $name has $key '$text', not a number" }
            if {$value < 0} { error "specification $path: row $name has $key $text, below zero" }
            if {$value == 0 && ($key eq "cout" || $bench ni $unloaded)} {
                error "specification $path: row $name has $key $text, and the $bench bench needs one above zero"
            }
        }
    }
}

# ROWS
proc kilda::spec::row {spec name} {
    foreach row [dict get $spec spec] {
        if {[dict exists $row name] && [dict get $row name] eq $name} { return $row }
    }
    error "specification has no row $name"
}

# the row's min or max, which must be there and be a number
proc kilda::spec::limit {spec name side} {
    set row [row $spec $name]
    if {![dict exists $row $side]} { error "specification row $name has no $side" }
    set value [dict get $row $side]
    if {![string is double -strict $value]} { error "specification row $name has $side '$value', not a number" }
    return [expr {double($value)}]
}

# a value written with an SI suffix, such as 4.7u or 50m
proc kilda::spec::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {[string is double -strict $text]} { return [expr {double($text)}] }
    if {[regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(f|p|n|u|m|k|meg)$} $text -> mantissa suffix]
        && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scale $suffix]}]
    }
    error "'$text' is not a number"
}

# the values of one key of a row's at table, as numbers
proc kilda::spec::at {spec name key} {
    set row [row $spec $name]
    if {![dict exists $row at $key]} { error "specification row $name has no $key in at" }
    set values {}
    foreach text [dict get $row at $key] {
        if {[catch {number $text} value]} { error "specification row $name: $key $value" }
        lappend values $value
    }
    return $values
}

proc kilda::spec::corners {spec} { return [dict get $spec corner] }

# TARGETS
# vout is the middle of the vout row. The loads are every iload of every
# row, the light load the least above zero and the heavy load the greatest;
# the load step runs between the two. C_out is the loop row's list.
proc kilda::spec::targets {spec} {
    set low [limit $spec vout min]
    set high [limit $spec vout max]
    set vout [expr {($low + $high) / 2.0}]
    if {$vout <= 0} { error "row vout centres on [format %g $vout] V, not above zero" }
    set loads {}
    foreach row [dict get $spec spec] {
        if {[dict exists $row at iload]} { lappend loads {*}[at $spec [dict get $row name] iload] }
    }
    set flowing [lsort -real -unique [lmap load $loads { expr {$load > 0 ? $load : [continue]} }]]
    if {[llength $flowing] < 2} { error "rows give [llength $flowing] load above zero, and the load step needs two" }
    set couts [lsort -real -unique [at $spec loop_gain cout]]
    set supplies [lsort -real [lmap corner [corners $spec] { dict get $corner vdd }]]
    return [dict create vout_v $vout vout_min_v $low vout_max_v $high \
        loads_a [lsort -real -unique $loads] light_a [lindex $flowing 0] heavy_a [lindex $flowing end] \
        step_a [expr {[lindex $flowing end] - [lindex $flowing 0]}] couts_f $couts \
        vin_min_v [lindex $supplies 0] vin_max_v [lindex $supplies end]]
}
