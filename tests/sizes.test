package require tcltest
namespace import ::tcltest::*
source [file join [pwd] kilda sizes.tcl]

set cases tests/cases/sizes

test load-project-sizes {the project's sizes file reads} -body {
    set sizes [kilda::sizes::load design/ldo.sizes.tcl]
    kilda::sizes::pass_fingers $sizes design/ldo.sizes.tcl
} -result 280

test load-missing-file {a missing sizes file is refused} -body {
    kilda::sizes::load $cases/nothing_here.tcl
} -returnCodes error -result "sizes file $cases/nothing_here.tcl does not exist"

test load-garbled-file {a garbled sizes file is refused} -body {
    kilda::sizes::load $cases/garbled.tcl
} -returnCodes error -match glob -result "sizes file $cases/garbled.tcl could not be read: *"

test load-runs-nothing-else {a sizes file can't run commands outside its interpreter} -body {
    set path [makeFile {exec true} runs_exec.tcl]
    kilda::sizes::load $path
} -returnCodes error -match glob -result "*could not be read: *exec*" -cleanup {
    removeFile runs_exec.tcl
}

foreach {name file message} {
    fingers-missing no_fingers.tcl "has no pass(fingers)"
    fingers-zero zero.tcl "pass(fingers) must be at least 1, not 0"
    fingers-negative negative.tcl "pass(fingers) must be at least 1, not -4"
    fingers-fraction fraction.tcl "pass(fingers) must be a whole number, not '2.5'"
    fingers-word word.tcl "pass(fingers) must be a whole number, not 'many'"
} {
    test $name "refuses $file" -body {
        set sizes [kilda::sizes::load $cases/$file]
        kilda::sizes::pass_fingers $sizes $cases/$file
    } -returnCodes error -match glob -result "*$message"
}

test fingers-one {one finger is the least count taken} -body {
    set path [makeFile "set pass(fingers) 1" one.tcl]
    kilda::sizes::pass_fingers [kilda::sizes::load $path] $path
} -result 1 -cleanup { removeFile one.tcl }

test finger-size-refuses-zero {a zero length is refused} -body {
    set path [makeFile "set pass(w_um) 200\nset pass(l_um) 0" zero_length.tcl]
    kilda::sizes::pass_finger_size [kilda::sizes::load $path] $path
} -returnCodes error -match glob -result "*pass(l_um) must be a positive number, not '0'" -cleanup {
    removeFile zero_length.tcl
}

cleanupTests
