package require tcltest
namespace import ::tcltest::*

set built build/layout
set out build/tests/tiler_ldo
file mkdir $out

set blocks {ldo_pass ldo_bias ldo_adapt ldo_amp ldo_buffer ldo_cc ldo_cff ldo_cfilter ldo_cbypass ldo_rz ldo_rfilter ldo_divider}

proc magic_run {sizes folder} {
    global env
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(KILDA_SIZES) $sizes
    set env(KILDA_LAYOUT) $folder
    set env(PDK) ihp-sg13g2
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc layout/ldo.tcl < /dev/null 2>@1
    } output options]
    unset env(KILDA_SIZES) env(KILDA_LAYOUT)
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

# A fresh folder NAME with copies of the built sub-blocks, less those in
# LEAVE_OUT, and the top cell run into it. The sub-blocks come from
# 'make views'.
proc assemble {sizes name {leave_out {}}} {
    global out built blocks
    file delete -force $out/$name
    file mkdir $out/$name
    foreach cell [concat $blocks ldo_input_pair] {
        if {$cell in $leave_out} { continue }
        if {![file exists $built/$cell.mag]} { error "$built/$cell.mag is missing, run make views first" }
        file copy $built/$cell.mag $out/$name/
    }
    return [magic_run $sizes $out/$name]
}

proc refusal {result} {
    lassign $result code output
    return [list $code [regexp -all -line {^ldo: } $output] [lindex [regexp -inline {ldo: [^\n]*} $output] 0]]
}

proc layout_text {name} {
    global out
    set channel [open $out/$name/ldo.mag r]
    set text [read $channel]
    close $channel
    return $text
}

# REFUSALS
foreach {name file leave_out message} {
    missing-file tests/cases/sizes/ldo_nothing_here.tcl {} "does not exist"
    garbled tests/cases/sizes/amp_garbled.tcl {} "could not be read"
    no-divider design/ldo.sizes.tcl ldo_divider "ldo_divider is not built"
    no-pass design/ldo.sizes.tcl ldo_pass "ldo_pass is not built"
} {
    test ldo-$name "the top cell refuses in one line" -body {
        lassign [refusal [assemble $file $name $leave_out]] code lines line
        list $code $lines [string match "*$message*" $line]
    } -result {1 1 1}
    test ldo-$name-writes-nothing "no layout is left after a refusal" -body {
        list [file exists $out/$name/ldo.mag] [file exists $out/$name/ldo.gds]
    } -result {0 0}
}

# GOOD RUN
test ldo-good {the design's sizes give the top cell and its size} -body {
    lassign [assemble design/ldo.sizes.tcl good] code output
    list $code [regexp {ldo: 12 sub-blocks, \d+ risers on \d+ trunks, [\d.]+ x [\d.]+ um, \d+ um2} $output] \
        [file exists $out/good/ldo.gds]
} -result {0 1 1}

test ldo-instances {every sub-block is placed once} -body {
    set text [layout_text good]
    lmap cell $blocks { regexp -all -line "^use $cell " $text }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test ldo-no-devices {the top cell draws no device of its own} -body {
    regexp -line {^<< (hvpmos|hvnmos|mimcap|ppolyres) >>$} [layout_text good]
} -result 0

test ldo-ports {the six ports are labelled in the schematic's order} -body {
    set names {}
    foreach {line name} [regexp -all -inline -line {^rlabel \S+ [-\d ]+ (\S+)$} [layout_text good]] {
        lappend names $name
    }
    set order [lmap {line index} [regexp -all -inline -line {^port (\d+) } [layout_text good]] { set index }]
    list $names $order
} -result {{vin vss vout vsense vref ibias} {1 2 3 4 5 6}}

# The pin table of doc/layout.rst: one row a port, with its direction, its
# use, and the layer of the label that the top cell carries.
proc pin_table {} {
    set channel [open doc/layout.rst r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines "   * - pin"]
    if {$start < 0} { error "doc/layout.rst has no pin table" }
    set rows {}
    foreach line [lrange $lines $start end] {
        if {[regexp {^   \* - (.*)$} $line -> text]} {
            lappend rows [list $text]
        } elseif {[regexp {^     - (.*)$} $line -> text]} {
            lset rows end [concat [lindex $rows end] [list $text]]
        } elseif {[regexp {^       (\S.*)$} $line -> text]} {
            set row [lindex $rows end]
            lset rows end end "[lindex $row end] $text"
        } elseif {[string trim $line] ne ""} {
            break
        }
    }
    return [lrange $rows 1 end]
}

test ldo-pin-table {the pin table gives every port a direction, a use and the layer of its label} -body {
    set layers {metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5 metal6 TopMetal1 metal7 TopMetal2}
    set labelled {}
    foreach {line layer name} [regexp -all -inline -line {^rlabel (\S+) [-\d ]+ (\S+)$} [layout_text good]] {
        dict set labelled $name [dict get $layers $layer]
    }
    set wrong {}
    foreach row [pin_table] {
        lassign $row pin direction use layer
        if {[llength $row] != 5 || $direction ni {supply ground input output} || $use eq ""} { lappend wrong "$pin: row '$row'" }
        if {![dict exists $labelled $pin]} { lappend wrong "$pin: no label" } elseif {[dict get $labelled $pin] ne $layer} {
            lappend wrong "$pin: table $layer, label [dict get $labelled $pin]"
        }
    }
    list [lmap row [pin_table] { lindex $row 0 }] $wrong
} -result {{vin vss vout vsense vref ibias} {}}

cleanupTests
