package require tcltest
namespace import ::tcltest::*
source [file join [pwd] kilda points.tcl]

set cases tests/cases/points

# POINT COUNT
test points-exact {two loop points printed, two asked for} -body {
    kilda::points::check $cases/two_loop.txt loop 2
} -result 2

test points-one-short {two printed, three asked for, fails} -body {
    kilda::points::check $cases/two_loop.txt loop 3
} -returnCodes error -match glob -result {*2 points of loop printed, 3 asked for}

test points-one-over {two printed, one asked for, fails} -body {
    kilda::points::check $cases/two_loop.txt loop 1
} -returnCodes error -match glob -result {*2 points of loop printed, 1 asked for}

test points-other-bench {lines of another bench are not counted} -body {
    kilda::points::check $cases/two_loop.txt psrr 2
} -returnCodes error -match glob -result {*0 points of psrr printed, 2 asked for}

test points-figures {each point keeps its conditions and figures} -body {
    lindex [kilda::points::parse [read [open $cases/two_loop.txt]] loop] 1
} -result {loop ss_hot {cout=1u iload=50m} {gain_db 73.057 ugf_hz 8.6143e+05 phase_ugf -48.979 pm_deg 131.02}}

test points-range {a figure printed as a range of two numbers is a number} -body {
    lindex [kilda::points::parse [lindex [split [read [open $cases/ranges.txt]] \n] 0] startup] 0 3
} -result {top 1.2006..1.201 settle 2.5521e-05 startup_us 25.521 startup_overshoot_mv 0.956}

test points-bad-range {a range with a garbled end fails} -body {
    kilda::points::check $cases/ranges.txt startup 2
} -returnCodes error -match glob -result {no number in 'top=1.1962..x'*}

# BAD INPUT
test points-no-number {a figure without a number fails} -body {
    kilda::points::check $cases/no_number.txt loop 2
} -returnCodes error -match glob -result {no number in 'ugf_hz=failed'*}

test points-garbled {a point line without figures fails} -body {
    kilda::points::check $cases/garbled.txt loop 2
} -returnCodes error -match glob -result {garbled point line*}

test points-missing-file {a missing output file fails} -body {
    kilda::points::check $cases/none.txt loop 2
} -returnCodes error -match glob -result {no output file*}

test points-bad-count {a count that is not a positive integer fails} -body {
    kilda::points::check $cases/two_loop.txt loop 1.5
} -returnCodes error -match glob -result {*not a positive integer}

# ROW VERDICTS
test rows-met {a met row and a missed one, as signoff sim prints them} -body {
    kilda::points::rows $cases/rows_met.txt {vout quiescent}
} -result {quiescent missed vout met}

test rows-both-orders {a row missed at one point and met at another is missed, in either order} -body {
    kilda::points::rows $cases/rows_twice.txt {vout phase_margin}
} -result {vout missed phase_margin missed}

test rows-absent {a row with no line is an error} -body {
    kilda::points::rows $cases/rows_met.txt {loop_gain}
} -returnCodes error -match glob -result {*no verdict for row loop_gain}

test rows-garbled {a row line in another form is an error} -body {
    kilda::points::rows $cases/rows_garbled.txt {vout}
} -returnCodes error -match glob -result {*unread row line: row vout, passed somehow*}

test rows-no-file {a missing output file is an error} -body {
    kilda::points::rows $cases/absent.txt {vout}
} -returnCodes error -match glob -result {no output file *}

cleanupTests
