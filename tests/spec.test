package require tcltest
namespace import ::tcltest::*
source [file join [pwd] kilda spec.tcl]

set cases tests/cases/spec

# READING
test read-locked-copy {the project's specification reads, with its three corners} -body {
    set spec [kilda::spec::load signoff/ldo.limits.toml]
    lmap corner [kilda::spec::corners $spec] { dict get $corner name }
} -result {tt ss_hot ff_cold}

test missing-file {a missing specification is an error} -body {
    kilda::spec::load $cases/absent.toml
} -returnCodes error -match glob -result {specification * does not exist}

test garbled-file {a garbled specification is an error naming the file, with tomllib's line and column} -body {
    kilda::spec::load $cases/garbled.toml
} -returnCodes error -result {specification tests/cases/spec/garbled.toml could not be read: Expected ']]' at the end of an array declaration (at line 3, column 9)}

test syntax-error-place {a stray word after a limit keeps its line and column} -body {
    kilda::spec::load $cases/syntax.toml
} -returnCodes error -match glob -result {*could not be read: * (at line 35, column 10)}

test unknown-kit {a kit the sizer has no tables for is an error} -body {
    kilda::spec::load $cases/nokit.toml
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test corner-off-table {a corner at a temperature without tables is an error naming it} -body {
    kilda::spec::load $cases/wrong_temp.toml
} -returnCodes error -match glob -result {*corner ss_cold is at -40 C, the ss tables are at 85 C}

test no-corner {a specification without corners is an error} -body {
    kilda::spec::load $cases/no_corner.toml
} -returnCodes error -match glob -result {*has no corner}

test corner-no-temp {a corner without temp is named} -body {
    kilda::spec::load $cases/no_temp.limits.toml
} -returnCodes error -result {specification tests/cases/spec/no_temp.limits.toml: corner ss_hot has no temp}

test folder-as-spec {a folder given as the specification is named as one} -body {
    kilda::spec::load $cases
} -returnCodes error -result {specification tests/cases/spec is a folder, not a file}

test empty-spec {an empty specification is called empty} -body {
    kilda::spec::load $cases/empty.toml
} -returnCodes error -result {specification tests/cases/spec/empty.toml is empty: it holds no kit, corner or row}

# ROWS
test limit-read {a row's limit is read as a number} -body {
    kilda::spec::limit [kilda::spec::load signoff/ldo.limits.toml] phase_margin min
} -result 45.0

test limit-not-number {a limit that is not a number is an error naming the row} -body {
    kilda::spec::limit [kilda::spec::read $cases/bad_rows.toml] quiescent max
} -returnCodes error -result {specification row quiescent has max 'fifty', not a number}

test limit-missing {a row without the limit asked for is an error} -body {
    kilda::spec::limit [kilda::spec::read $cases/bad_rows.toml] loop_gain min
} -returnCodes error -result {specification row loop_gain has no min}

test row-missing {a row that is not there is an error} -body {
    kilda::spec::limit [kilda::spec::read $cases/bad_rows.toml] psrr_10k min
} -returnCodes error -result {specification has no row psrr_10k}

test at-values {at values with SI suffixes become numbers} -body {
    kilda::spec::at [kilda::spec::load signoff/ldo.limits.toml] loop_gain cout
} -result {1e-6 4.7e-6}

test at-garbled {an at value that is not a number is an error naming the row} -body {
    kilda::spec::at [kilda::spec::read $cases/bad_rows.toml] quiescent iload
} -returnCodes error -result {specification row quiescent: iload '1x' is not a number}

# REFUSED AT LOAD, BEFORE ANY SIZING
test load-small {the small specification reads} -body {
    llength [dict get [kilda::spec::load $cases/small.toml] spec]
} -result 7

test load-limit-word {a limit of "seventy" is refused naming the row} -body {
    kilda::spec::load $cases/seventy.toml
} -returnCodes error -result {specification tests/cases/spec/seventy.toml: row loop_gain has min 'seventy', not a number}

test load-negative-load {a negative load is refused naming the row} -body {
    kilda::spec::load $cases/negative_load.toml
} -returnCodes error -result {specification tests/cases/spec/negative_load.toml: row quiescent has iload -1m, below zero}

test load-zero-loop-load {no load in a loop row is refused, since the loop bench needs one} -body {
    kilda::spec::load $cases/zero_loop_load.toml
} -returnCodes error -result {specification tests/cases/spec/zero_loop_load.toml: row loop_gain has iload 0, and the loop bench needs one above zero}

test load-word-load {a load that is not a number is refused naming the row} -body {
    kilda::spec::load $cases/word_load.toml
} -returnCodes error -result {specification tests/cases/spec/word_load.toml: row quiescent has iload 'two', not a number}

test load-zero-cout {no output capacitor is refused naming the row} -body {
    kilda::spec::load $cases/zero_cout.toml
} -returnCodes error -result {specification tests/cases/spec/zero_cout.toml: row loop_gain has cout 0, and the loop bench needs one above zero}

test load-vout-crossed {a vout row whose min is above its max is refused} -body {
    kilda::spec::load $cases/vout_crossed.toml
} -returnCodes error -result {specification tests/cases/spec/vout_crossed.toml: row vout has min 1.03 above max 0.97}

test load-vout-open {a vout row with no max gives no middle and is refused} -body {
    kilda::spec::load $cases/no_vout_max.toml
} -returnCodes error -result {specification tests/cases/spec/no_vout_max.toml: row vout has no max}

test load-one-load {a single load above zero leaves no load step and is refused} -body {
    kilda::spec::load $cases/one_load.toml
} -returnCodes error -result {specification tests/cases/spec/one_load.toml: rows give 1 load above zero, and the load step needs two}

test load-at-key-misspelt {cuot for cout in an at list is refused naming the row and the key} -body {
    kilda::spec::load $cases/cuot.limits.toml
} -returnCodes error -result {specification tests/cases/spec/cuot.limits.toml: row phase_margin has at key 'cuot', not iload or cout}

test load-cout-off-loop {a C_out that the loop_gain row lacks is refused, since the sizer predicts only there} -body {
    kilda::spec::load $cases/cout_off_loop.limits.toml
} -returnCodes error -result {specification tests/cases/spec/cout_off_loop.limits.toml: row psrr_1m has cout 2.2u, but the sizer predicts only at the cout values of the loop_gain row}

# TARGETS
test targets-vout-middle {vout is the middle of the vout row} -body {
    dict get [kilda::spec::targets [kilda::spec::load $cases/small.toml]] vout_v
} -result 1.0

test targets-loads {light and heavy loads and the step, from the rows' loads, zero left out} -body {
    set target [kilda::spec::targets [kilda::spec::load $cases/small.toml]]
    list [dict get $target light_a] [dict get $target heavy_a] [format %g [dict get $target step_a]] [dict get $target loads_a]
} -result {0.001 0.05 0.049 {0.0 0.001 0.002 0.05}}

test targets-both-orders {the least and greatest load and C_out are found in either order} -body {
    set forward [kilda::spec::targets [kilda::spec::load $cases/small.toml]]
    set reversed [kilda::spec::targets [kilda::spec::load $cases/loads_reversed.toml]]
    list [string equal $forward $reversed] [dict get $forward couts_f]
} -result {1 {1e-6 4.7e-6}}

test targets-supply {the vin range from the corners} -body {
    set target [kilda::spec::targets [kilda::spec::load $cases/small.toml]]
    list [dict get $target vin_min_v] [dict get $target vin_max_v]
} -result {3.0 3.3}

test targets-project {the project's specification centres on 1.2 V, the second one on 1.8 V} -body {
    list [dict get [kilda::spec::targets [kilda::spec::load signoff/ldo.limits.toml]] vout_v] \
        [format %.4g [dict get [kilda::spec::targets [kilda::spec::load $cases/ldo_1v8.limits.toml]] vout_v]]
} -result {1.2 1.8}

test number-plain {a plain number and a suffixed one} -body {
    list [kilda::spec::number 0] [kilda::spec::number 50m] [kilda::spec::number 4.7u]
} -result {0.0 0.05 4.7e-6}

cleanupTests
