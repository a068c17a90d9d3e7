package require json

namespace eval kilda::spec {
    # gm/ID tables exist for these processes at these temperatures only
    variable tables {tt 25 ss 85 ff -40}
    variable kits {ihp-sg13g2}
}

# READ THE SPECIFICATION
# TOML goes through Python's tomllib and comes back as JSON, so the project
# keeps no TOML parser of its own.
proc kilda::spec::load {path} {
    if {![file exists $path]} { error "specification $path does not exist" }
    set script {
import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    json.dump(tomllib.load(handle), sys.stdout)
}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        set first [lindex [split [string trim $text] \n] end]
        error "specification $path could not be read: $first"
    }
    if {[catch {json::json2dict $text} spec]} {
        error "specification $path could not be read: $spec"
    }
    check $spec $path
    return $spec
}

proc kilda::spec::check {spec path} {
    variable kits
    variable tables
    if {![dict exists $spec kit]} { error "specification $path names no kit" }
    set kit [dict get $spec kit]
    if {$kit ni $kits} { error "specification $path: unknown kit '$kit', the sizer has tables for [join $kits {, }] only" }
    if {![dict exists $spec corner] || ![llength [dict get $spec corner]]} {
        error "specification $path has no corner"
    }
    foreach corner [dict get $spec corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { error "specification $path: a corner has no $key" }
        }
        set name [dict get $corner name]
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "specification $path: corner $name has $key '[dict get $corner $key]', not a number"
            }
        }
        set process [dict get $corner process]
        if {![dict exists $tables $process]} { error "specification $path: corner $name has unknown process '$process'" }
        if {[dict get $corner temp] != [dict get $tables $process]} {
            error "specification $path: corner $name is at [dict get $corner temp] C, the $process tables are at [dict get $tables $process] C"
        }
    }
    if {![dict exists $spec spec]} { error "specification $path has no rows" }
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
