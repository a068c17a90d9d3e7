# Run from the project root: tclsh tests/run.tcl [FILE.test ...]
# Each test file runs in its own tclsh. A failing test whose name is listed in
# signoff/pending as test:FILE:NAME is counted as a listed miss and does not
# fail the run, and a listed test that passes fails it.

proc pending_tests {} {
    set listed [dict create]
    if {![file exists signoff/pending]} { return $listed }
    set channel [open signoff/pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^test:([^:\s]+):(\S+)\s} "$line " -> file name]} {
            dict set listed $file:$name 1
        }
    }
    close $channel
    return $listed
}

set files $argv
if {![llength $files]} { set files [lsort [glob -nocomplain tests/*.test]] }
if {![llength $files]} {
    puts "no test files found under tests/"
    exit 1
}

set listed [pending_tests]
set passed 0
set failed 0
set misses 0
set broken {}

foreach path $files {
    set file [file rootname [file tail $path]]
    catch {exec [info nameofexecutable] $path -verbose pe 2>@1} output
    set file_failed 0
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr seen
            if {[dict exists $listed $file:$name]} {
                puts "LISTED BUT PASSED $file:$name (remove it from signoff/pending)"
                incr file_failed
            } else {
                incr passed
            }
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            incr seen
            if {[dict exists $listed $file:$name]} {
                puts "listed miss $file:$name"
                incr misses
            } else {
                puts "FAILED $file:$name"
                incr file_failed
            }
        }
    }

    # a file that stops early or skips a test has no clean summary line
    if {![regexp {Total\s+(\d+)\s+Passed\s+\d+\s+Skipped\s+(\d+)\s+Failed\s+\d+} $output -> total skipped]} {
        puts "FAILED $file: the file did not finish"
        incr file_failed
    } elseif {$skipped > 0} {
        puts "FAILED $file: $skipped tests skipped"
        incr file_failed
    } elseif {$total != $seen} {
        puts "FAILED $file: $total tests counted, $seen reported"
        incr file_failed
    }
    if {!$seen} {
        puts "FAILED $file: no test ran"
        incr file_failed
    }
    if {$file_failed} { puts $output }
    incr failed $file_failed
}

puts "$passed passed, $failed failed[expr {$misses ? ", $misses listed misses" : ""}]"
exit [expr {$failed ? 1 : 0}]
