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

test garbled-file {a garbled specification is an error naming the file} -body {
    kilda::spec::load $cases/garbled.toml
} -returnCodes error -match glob -result {specification tests/cases/spec/garbled.toml could not be read: *}

test unknown-kit {a kit the sizer has no tables for is an error} -body {
    kilda::spec::load $cases/nokit.toml
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test corner-off-table {a corner at a temperature without tables is an error naming it} -body {
    kilda::spec::load $cases/wrong_temp.toml
} -returnCodes error -match glob -result {*corner ss_cold is at -40 C, the ss tables are at 85 C}

test no-corner {a specification without corners is an error} -body {
    kilda::spec::load $cases/no_corner.toml
} -returnCodes error -match glob -result {*has no corner}

# ROWS
test limit-read {a row's limit is read as a number} -body {
    kilda::spec::limit [kilda::spec::load signoff/ldo.limits.toml] phase_margin min
} -result 45.0

test limit-not-number {a limit that is not a number is an error naming the row} -body {
    kilda::spec::limit [kilda::spec::load $cases/bad_rows.toml] quiescent max
} -returnCodes error -result {specification row quiescent has max 'fifty', not a number}

test limit-missing {a row without the limit asked for is an error} -body {
    kilda::spec::limit [kilda::spec::load $cases/bad_rows.toml] loop_gain min
} -returnCodes error -result {specification row loop_gain has no min}

test row-missing {a row that is not there is an error} -body {
    kilda::spec::limit [kilda::spec::load $cases/bad_rows.toml] psrr_10k min
} -returnCodes error -result {specification has no row psrr_10k}

test at-values {at values with SI suffixes become numbers} -body {
    kilda::spec::at [kilda::spec::load signoff/ldo.limits.toml] loop_gain cout
} -result {1e-6 4.7e-6}

test at-garbled {an at value that is not a number is an error naming the row} -body {
    kilda::spec::at [kilda::spec::load $cases/bad_rows.toml] quiescent iload
} -returnCodes error -result {specification row quiescent: iload '1x' is not a number}

test number-plain {a plain number and a suffixed one} -body {
    list [kilda::spec::number 0] [kilda::spec::number 50m] [kilda::spec::number 4.7u]
} -result {0.0 0.05 4.7e-6}

cleanupTests
