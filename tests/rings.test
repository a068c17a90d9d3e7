package require tcltest
namespace import ::tcltest::*

# layout/lib.tcl is run inside Magic; its ring-table procs need only Tcl
source [file join [pwd] layout lib.tcl]
set cases tests/cases/rings

proc table_of {path} {
    set ::env(KILDA_RINGS) $path
    set status [catch {ring_table} result]
    unset ::env(KILDA_RINGS)
    if {$status} { error $result }
    return $result
}

proc config_cells {} {
    set channel [open signoff/ldo.toml r]
    set text [read $channel]
    close $channel
    regexp -line {^cells = \[(.*)\]$} $text -> list
    return [lsearch -all -inline -not [string map {\" "" , " "} $list] ldo]
}

# THE PROJECT'S TABLE
test rings-every-cell {the table lists exactly the laid-out cells of signoff/ldo.toml, the unplaced top aside} -body {
    set table [ring_table]
    set missing {}
    foreach cell [config_cells] {
        if {![dict exists $table $cell]} { lappend missing $cell }
    }
    set extra {}
    foreach cell [dict keys $table] {
        if {$cell ni [config_cells]} { lappend extra $cell }
    }
    list [expr {[llength [config_cells]] > 0}] $missing $extra
} -result {1 {} {}}

test rings-input-pair {the input pair needs both its rings} -body {
    rings_of ldo_input_pair
} -result {substrate well}

test rings-every-substrate {every sub-block sits in a substrate ring} -body {
    set without {}
    dict for {cell kinds} [ring_table] {
        if {"substrate" ni $kinds} { lappend without $cell }
    }
    set without
} -result {}

# READING
test rings-good {a table with comments and kinds in either order} -body {
    table_of $cases/good.txt
} -result {ldo_a {substrate well} ldo_b substrate}

test rings-unlisted {a cell the table does not list is an error} -body {
    rings_of ldo_nothing
} -returnCodes error -result {ring table lists no rings for ldo_nothing}

test rings-no-kinds {a cell with no rings is an error naming the line} -body {
    table_of $cases/no_kinds.txt
} -returnCodes error -result {ring table tests/cases/rings/no_kinds.txt line 2: 'ldo_b' is not a cell and its rings}

test rings-unknown-kind {a ring kind other than well or substrate is an error} -body {
    table_of $cases/unknown_kind.txt
} -returnCodes error -result {ring table tests/cases/rings/unknown_kind.txt line 1: unknown ring 'moat' for ldo_a}

test rings-twice {a cell listed twice is an error} -body {
    table_of $cases/twice.txt
} -returnCodes error -result {ring table tests/cases/rings/twice.txt line 2: ldo_a is listed twice}

test rings-missing-file {a missing table is an error} -body {
    table_of $cases/absent.txt
} -returnCodes error -result {ring table tests/cases/rings/absent.txt can't be read}

cleanupTests
