package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] sizes_variant.tcl]

set good tests/cases/sizes/input_pair_four.tcl
set out build/tests/sizes_variant
file delete -force $out
file mkdir $out

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CHANGES
test variant-set {a value replaces that line and leaves the others} -body {
    read_file [sizes_variant $good $out/set.tcl amp input_units 6.5]
} -result "set amp(input_units) 6.5\nset amp(input_unit_w_um) 10\nset amp(input_l_um) 2\n"

test variant-drop {no value drops the line} -body {
    read_file [sizes_variant $good $out/drop.tcl amp input_l_um]
} -result "set amp(input_units) 4\nset amp(input_unit_w_um) 10\n"

test variant-word {a word is written as a plain value} -body {
    read_file [sizes_variant $good $out/word.tcl amp input_unit_w_um wide]
} -result "set amp(input_units) 4\nset amp(input_unit_w_um) wide\nset amp(input_l_um) 2\n"

test variant-good-unchanged {the good file is left as it was} -body {
    read_file $good
} -result "set amp(input_units) 4\nset amp(input_unit_w_um) 10\nset amp(input_l_um) 2\n"

# REFUSALS
test variant-missing-good {a missing good file is refused} -body {
    sizes_variant tests/cases/sizes/nothing_here.tcl $out/missing.tcl amp input_units 4
} -returnCodes error -result "good sizes file tests/cases/sizes/nothing_here.tcl does not exist"

test variant-missing-good-writes-nothing {nothing is written for a missing good file} -body {
    file exists $out/missing.tcl
} -result 0

test variant-unknown-key {a key the good file does not set is refused} -body {
    sizes_variant $good $out/unknown.tcl amp input_unit 4
} -returnCodes error -result "good sizes file $good sets no amp(input_unit)"

test variant-unknown-block {a key in another block is refused} -body {
    sizes_variant $good $out/unknown.tcl bias input_units
} -returnCodes error -result "good sizes file $good sets no bias(input_units)"

test variant-unknown-key-writes-nothing {nothing is written for an unknown key} -body {
    file exists $out/unknown.tcl
} -result 0

test variant-extra-value {more than one value is refused} -body {
    sizes_variant $good $out/extra.tcl amp input_units 4 8
} -returnCodes error -match glob -result "wrong # args*"

# CASES
test case-kept {a case with no change is the file beside the good one} -body {
    sizes_case $good $out input_pair_garbled.tcl {}
} -result tests/cases/sizes/input_pair_garbled.tcl

test case-changed {a case with a change is written into the folder} -body {
    set path [sizes_case $good $out/cases input_pair_zero.tcl {amp input_units 0}]
    list $path [lindex [split [read_file $path] \n] 0]
} -result [list $out/cases/input_pair_zero.tcl "set amp(input_units) 0"]

cleanupTests
