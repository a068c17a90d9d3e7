package require tcltest
namespace import ::tcltest::*

# A missing PYTHON_EXE fails every test below rather than skipping it.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
set out build/tests/gds
file delete -force $out
file mkdir $out

proc python {args} {
    global python
    if {$python eq ""} { return [list 1 "PYTHON_EXE is not set"] }
    set status [catch { exec $python {*}$args 2>@1 } output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

proc step {args} { return [python layout/gds.py {*}$args] }

# one line on stderr, led by the step's name
proc refusal {result} {
    lassign $result code output
    return [list $code [llength [split [string trim $output] \n]] [string match "gds: *" $output]]
}

test gds-python {PYTHON_EXE names a Python with the klayout module} -body {
    python -c "import klayout.db"
} -result {0 {}}

test gds-cases {the generator writes the test GDS} -body {
    lassign [python tests/cases/gds/cases.py $out] code output
    list $code [lsort [lmap path [glob -nocomplain -directory $out *.gds] { file tail $path }]]
} -result {0 {cut_short.gds garbled.gds no_body.gds no_cell.gds one_bare.gds placed.gds}}

# MARKING
test gds-placed {every body of placed units and of the top itself comes out marked} -body {
    lassign [step $out/placed.gds $out/placed_marked.gds] code output
    list $code [string match "*EXTBlock over 4 rppd bodies of string, drawn in 2 cells" $output]
} -result {0 1}

test gds-placed-check {the marked GDS passes the check alone} -body {
    lassign [step --check $out/placed_marked.gds] code output
    list $code [string match "*4 rppd bodies of string, all inside EXTBlock" $output]
} -result {0 1}

test gds-once-per-cell {each cell holds one EXTBlock shape for its own bodies, none for placed copies} -body {
    python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layer = layout.layer(111, 0)
print(" ".join(f"{cell.name}={cell.shapes(layer).size()}" for cell in sorted(layout.each_cell(), key=lambda cell: cell.name)))
} $out/placed_marked.gds
} -result {0 {string=1 unit=1}}

# REFUSALS
test gds-check-bare {the check fails on a GDS with one body unmarked} -body {
    lassign [step --check $out/one_bare.gds] code output
    list {*}[refusal [list $code $output]] [string match "*1 rppd body of pair not inside EXTBlock*" $output]
} -result {1 1 1 1}

foreach {name file message} {
    missing nothing_here.gds "cannot be read"
    garbled garbled.gds "not a GDS file"
    cut-short cut_short.gds "not a readable GDS file"
    no-cell no_cell.gds "no top cell"
    no-body no_body.gds "no rppd body"
} {
    test gds-$name "the step fails on $file" -body {
        lassign [step $out/$file $out/$name.out.gds] code output
        list {*}[refusal [list $code $output]] [string match "*$message*" $output] [file exists $out/$name.out.gds]
    } -result {1 1 1 1 0}

    test gds-$name-check "the check fails on $file" -body {
        lassign [step --check $out/$file] code output
        list {*}[refusal [list $code $output]] [string match "*$message*" $output]
    } -result {1 1 1 1}
}

test gds-usage {the step needs an input and an output} -body {
    refusal [step $out/placed.gds]
} -result {1 1 1}

cleanupTests
