package require tcltest
namespace import ::tcltest::*
foreach name {spec stress compare points crossings sizer join} { source [file join [pwd] kilda $name.tcl] }

set cases tests/cases/join
set spec [kilda::spec::load signoff/ldo.limits.toml]

proc text {path} {
    set channel [open $path r]
    set result [read $channel]
    close $channel
    return $result
}

proc joined {bench} { kilda::join::deck [text benches/$bench.sp] [text benches/bandgap_op.sp] }

proc judge {name {pending pending_none.txt}} {
    global cases spec
    kilda::join::judge [kilda::join::points [text $cases/$name]] $spec {tt ss_hot} [text $cases/$pending]
}

proc cell {result name corner side} {
    lassign [dict get $result cells $name,$corner $side] value - conditions
    list $value $conditions
}

proc kilda {args} {
    set status [catch {exec tclsh bin/kilda {*}$args 2>@1} output options]
    if {$status} { set status [lindex [dict get $options -errorcode] 2] }
    return [list $status $output]
}

proc join_table {points pending table} {
    global cases
    kilda join --corners tt,ss_hot $cases/$points signoff/ldo.limits.toml $cases/$pending $table "commit 0000000, a test"
}

# DECKS
test deck-sources {the ideal vref and ibias sources give way to the bandgap with its ammeters} -body {
    set lines [split [joined loop] \n]
    list [lsearch -regexp $lines {^vref }] [lsearch -regexp $lines {^ib }] \
        [lsearch -inline -regexp $lines {^xbandgap }] [lsearch -inline -regexp $lines {^xdut }] \
        [lsearch -all -inline -regexp $lines {^v(bandgap|ibias)_meter }]
} -result {-1 -1 {xbandgap bandgap_vin 0 vref bandgap_ibias bandgap} {xdut vin 0 vout sense vref ibias ldo} {{vbandgap_meter vin bandgap_vin dc 0} {vibias_meter ibias bandgap_ibias dc 0}}}

test deck-keeps-lines {every other line of each LDO deck is kept, in order} -body {
    set lost {}
    foreach bench {loop psrr dc} {
        set joined [split [joined $bench] \n]
        set at 0
        foreach line [lrange [split [text benches/$bench.sp] \n] 1 end] {
            if {[regexp {^(vref |ib |\.options |\* )} $line] || $line eq ""} { continue }
            set found [lsearch -exact -start $at $joined $line]
            if {$found < 0} { lappend lost "$bench: $line" } else { set at $found }
        }
    }
    set lost
} -result {}

test deck-nodesets {the bandgap's nodesets follow the LDO's, renamed to its instance} -body {
    set text [joined psrr]
    list [regexp {\+ v\(ibias\)=\{vdd-ns_ibias_drop\}\n\n\* the bandgap's guesses[^\n]*\n\.nodeset v\(xbandgap\.vbg\)=0\.8 } $text] \
        [regexp -all {xbandgap\.} $text] [regexp {xdut\.(vbg|pgate|o1)\M} $text]
} -result {1 11 0}

test deck-options {the LDO's options less klu, with the bandgap's} -body {
    set lines [split [joined dc] \n]
    list [lsearch -all -inline -regexp $lines {^\.options }] [lsearch -regexp $lines {KLU for speed}]
} -result {{{.options pivrel=1e-2 rshunt=1e15 reltol=1e-6 noopiter}} -1}

test options-merge {the LDO's options without klu, the bandgap's added, a shared key at the bandgap's value} -body {
    list [kilda::join::options {klu pivrel=1e-2 rshunt=1e15} {rshunt=1e14 reltol=1e-6 noopiter}] \
        [kilda::join::options {noopiter reltol=1e-4} {reltol=1e-6 noopiter}]
} -result {{.options pivrel=1e-2 rshunt=1e14 reltol=1e-6 noopiter} {.options noopiter reltol=1e-6}}

test deck-op-figures {the bandgap's figures follow an op, added where the deck starts with ac} -body {
    lmap bench {loop psrr dc} {
        set lines [split [joined $bench] \n]
        set op [lsearch -exact $lines op]
        set analysis [lsearch -start [lsearch -exact $lines .control] -regexp $lines {^(op|ac|dc|tran|noise)\M}]
        list [expr {$op == $analysis}] [lindex $lines [expr {$op + 4}]] [llength [lsearch -all -exact $lines op]]
    }
} -result {{1 {echo "vref_v = $&reference"} 1} {1 {echo "vref_v = $&reference"} 1} {1 {echo "vref_v = $&reference"} 1}}

test deck-reference-rejection {the psrr deck also measures vin to vref} -body {
    set lines [split [joined psrr] \n]
    set at [lsearch -regexp $lines {^let rejection = }]
    lrange $lines [expr {$at + 1}] [expr {$at + 3}]
} -result {{let vref_rejection = -db(v(vref))} {meas ac vref_psrr10k_db find vref_rejection at=1e4} {meas ac vref_psrr1m_db find vref_rejection at=1e6}}

test deck-title {the title names the join} -body {
    lindex [split [joined dc] \n] 0
} -result {KILDA ldo fed by the bandgap, operating point, quiescent and ground current from measured currents}

test gain-deck {the gain deck moves ac 1 from vin to vref} -body {
    set lines [split [kilda::join::gain_deck [text benches/psrr.sp]] \n]
    list [lsearch -inline -regexp $lines {^vin }] [lsearch -inline -regexp $lines {^vref }] \
        [lsearch -inline -regexp $lines {^meas }] [llength [lsearch -all -regexp $lines {^ac }]]
} -result {{vin vin 0 dc {vdd}} {vref vref 0 dc {vref_dc} ac 1} {meas ac vref_gain10k_db find gain at=1e4} 1}

test gain-deck-joined {joined, the ac source sits in series with the bandgap's output} -body {
    set lines [split [kilda::join::deck [kilda::join::gain_deck [text benches/psrr.sp]] [text benches/bandgap_op.sp]] \n]
    list [lsearch -inline -regexp $lines {^vref_ac }] [lsearch -inline -regexp $lines {^xbandgap }] [lsearch -regexp $lines {^let vref_rejection}]
} -result {{vref_ac vref bandgap_vref dc 0 ac 1} {xbandgap bandgap_vin 0 bandgap_vref bandgap_ibias bandgap} -1}

# DECKS THAT DO NOT FIT
test deck-no-vref {an LDO deck without its vref source fails} -body {
    kilda::join::deck [regsub -line {^vref .*$} [text benches/loop.sp] ""] [text benches/bandgap_op.sp]
} -returnCodes error -result {0 lines of the vref source, one expected}

test deck-two-vref {an LDO deck with two vref sources fails} -body {
    kilda::join::deck [regsub -line {^(vref .*)$} [text benches/loop.sp] "\\1\n\\1"] [text benches/bandgap_op.sp]
} -returnCodes error -result {2 lines of the vref source, one expected}

test deck-no-ibias {an LDO deck without its ibias source fails} -body {
    kilda::join::deck [regsub -line {^ib .*$} [text benches/dc.sp] ""] [text benches/bandgap_op.sp]
} -returnCodes error -result {0 lines of the ibias source, one expected}

test deck-other-title {a deck that is not the LDO's fails} -body {
    kilda::join::deck [text benches/bandgap_op.sp] [text benches/bandgap_op.sp]
} -returnCodes error -match glob -result {title line 'KILDA bandgap operating point*' is not an LDO deck's}

test deck-no-rejection {a deck with ac on vin and no rejection vector fails} -body {
    kilda::join::deck [regsub -line {^let rejection = .*$} [text benches/psrr.sp] ""] [text benches/bandgap_op.sp]
} -returnCodes error -result {0 lines of the rejection vector, one expected}

test deck-no-analysis {a deck with no analysis in its .control block fails} -body {
    kilda::join::deck [regsub -line {^op$} [text benches/dc.sp] ""] [text benches/bandgap_op.sp]
} -returnCodes error -result {no analysis in the .control block}

test bandgap-no-nodeset {a bandgap deck without .nodeset fails} -body {
    kilda::join::deck [text benches/loop.sp] [regsub -line {^\.nodeset } [text benches/bandgap_op.sp] "* "]
} -returnCodes error -result {0 lines of the bandgap deck's .nodeset, one expected}

test bandgap-nodeset-other {a bandgap .nodeset that names no net of xdut fails} -body {
    kilda::join::deck [text benches/loop.sp] [string map {xdut. xother.} [text benches/bandgap_op.sp]]
} -returnCodes error -result {the bandgap deck's .nodeset names no net of xdut}

test bandgap-no-options {a bandgap deck without .options fails} -body {
    kilda::join::deck [text benches/loop.sp] [regsub -line {^\.options .*$} [text benches/bandgap_op.sp] ""]
} -returnCodes error -result {0 lines of the bandgap deck's .options, one expected}

test gain-deck-no-ac {the gain deck needs ac 1 on vin} -body {
    kilda::join::gain_deck [text benches/loop.sp]
} -returnCodes error -result {0 lines of the vin source with ac 1, one expected}

test command-deck-missing {join-deck of a missing deck exits 1} -body {
    kilda join-deck benches/none.sp benches/bandgap_op.sp build/tests/join/none.sp
} -match glob -result {1 {kilda join-deck: benches/none.sp: no deck benches/none.sp*}}

# WORST FIGURES
test worst-min {the worst of a min row is its least value, in both orders} -body {
    lmap name {met.txt high_first.txt} { cell [judge $name] psrr_10k tt joined }
} -result {{63 {cout=1u iload=50m}} {63 {cout=1u iload=50m}}}

test worst-max {the worst of the quiescent row is its greatest on the row's loads, in both orders} -body {
    lmap name {met.txt high_first.txt} { cell [judge $name] quiescent ss_hot joined }
} -result {{43 iload=1m} {43 iload=1m}}

test worst-gain {the worst vref gain is the greatest, in both orders} -body {
    lmap name {met.txt high_first.txt} { cell [judge $name] vref_gain tt ideal }
} -result {{7.2 {cout=1u iload=50m}} {7.2 {cout=1u iload=50m}}}

test worst-two-sided {the worst vout is the value nearest a limit, in both orders} -body {
    lmap name {met.txt high_first.txt} { cell [judge $name] vout tt ideal }
} -result {{1.1998 iload=50m} {1.1998 iload=50m}}

test off-row-points {points off a row's loads are not judged} -body {
    set result [judge off_row.txt]
    list [cell $result vout tt joined] [cell $result quiescent tt joined] [dict get $result miss]
} -result {{1.1998 iload=50m} {43 iload=1m} {}}

test worst-over-corners {the joined worst over the corners} -body {
    dict get [judge met.txt] worst phase_margin
} -result {54 tt {cout=1u iload=50m}}

# LIMITS
test at-limits {values exactly at the limits meet their rows} -body {
    dict get [judge at_limits.txt] miss
} -result {}

test past-min {a joined value just under min is missed} -body {
    dict get [judge past_min.txt] miss
} -result {{join:psrr_10k: 59.99 dB at ss_hot cout=1u iload=50m against min 60 dB}}

test past-max {a joined value just over max is missed} -body {
    dict get [judge past_max.txt] miss
} -result {{join:quiescent: 50.01 uA at tt iload=1m against max 50 uA}}

test vout-low-high {vout just outside either limit is missed} -body {
    lmap name {vout_low.txt vout_high.txt} { dict get [judge $name] miss }
} -result {{{join:vout: 1.1639 V at ss_hot iload=50m against min 1.164 V, max 1.236 V}} {{join:vout: 1.2361 V at ss_hot iload=1m against min 1.164 V, max 1.236 V}}}

test ideal-miss {a miss with ideal sources alone is no join: row} -body {
    set result [judge ideal_miss.txt]
    list [dict get $result miss] [cell $result psrr_10k tt ideal]
} -result {{} {59 {cout=1u iload=50m}}}

# PENDING ROWS
test listed-miss {a listed miss is open} -body {
    set result [judge past_min.txt pending_listed.txt]
    list [dict get $result miss] [dict get $result open]
} -result {{} {{join:psrr_10k: 59.99 dB at ss_hot cout=1u iload=50m against min 60 dB}}}

test listed-met {a listed row that is met is stale} -body {
    dict get [judge met.txt pending_listed.txt] stale
} -result {{join:psrr_10k: 63 dB at tt cout=1u iload=50m against min 60 dB}}

# BAD INPUT
test missing-file {a missing points file fails} -body {
    kilda::join::read_text $cases/none.txt "points file"
} -returnCodes error -result {no points file tests/cases/join/none.txt}

test garbled {a point line without figures fails} -body {
    judge garbled.txt
} -returnCodes error -match glob -result {garbled point line: join_loop tt cout=1u iload=50m simulation did not finish}

test not-number {a figure that is not a number fails} -body {
    judge not_number.txt
} -returnCodes error -result {psrr10k_db of join_psrr at tt cout=1u iload=50m is 'nan', not one number}

test range {a figure printed as a range fails} -body {
    judge range.txt
} -returnCodes error -result {vout_v of join_dc at tt iload=50m is '1.1998..1.2', not one number}

test no-joined {a point run with ideal sources alone fails} -body {
    judge no_joined.txt
} -returnCodes error -result {psrr ran at ss_hot cout=1u iload=1m, join_psrr did not}

test duplicate {a point printed twice fails} -body {
    judge duplicate.txt
} -returnCodes error -result {two point lines of loop at tt cout=1u iload=1m}

test zero-state {a joined op with vref far from 0.6 V fails} -body {
    judge zero_state.txt
} -returnCodes error -result {join_dc at ss_hot iload=0.0: vref -0.030682 V lies outside 0.54 V to 0.66 V, so the bandgap's op is another state}

test no-vref {a joined point without vref_v fails} -body {
    judge no_vref.txt
} -returnCodes error -result {join_loop at tt cout=1u iload=1m printed no vref_v}

test missing-corner {a corner without points fails} -body {
    judge no_ss_hot.txt
} -returnCodes error -result {loop has no point of loop_gain at ss_hot}

test empty {a file without point lines fails} -body {
    judge empty.txt
} -returnCodes error -match glob -result {no point line of loop, *}

# TABLE AND COMMAND
test table-first-line {the table says on its first line that it is generated, and names the run} -setup {
    file delete -force build/tests/join
} -body {
    lassign [join_table met.txt pending_none.txt build/tests/join/met.rst] status output
    set text [text build/tests/join/met.rst]
    list $status [lindex [split $text \n] 0] [regexp {Run: commit 0000000, a test\.} $text] [regexp -all {\n     - met\n} $text] \
        [regexp {\n   \* - tt\n     - 1 mA\n     - 0\.6000 V\n     - 2\.000 uA\n     - 2\.800 uA\n     - 40\.20 uA\n     - 43\.00 uA\n     - 40\.00 uA\n} $text]
} -result {0 {.. generated by make join-study (bin/kilda join) from tests/cases/join/met.txt, do not edit} 1 12 1}

test table-point {a point reads load first, in mA and uF} -body {
    list [kilda::join::where {cout=4.7u iload=50m}] [kilda::join::where iload=0.0]
} -result {{50 mA, 4.7 uF} {0 mA}}

test command-miss {an unlisted miss exits 1 and still writes the table} -setup {
    file delete -force build/tests/join
} -body {
    lassign [join_table past_min.txt pending_none.txt build/tests/join/miss.rst] status output
    list $status [lindex [split $output \n] 0] [file exists build/tests/join/miss.rst]
} -result {1 {MISSED join:psrr_10k: 59.99 dB at ss_hot cout=1u iload=50m against min 60 dB} 1}

test command-listed {a listed miss exits 0} -body {
    lindex [join_table past_min.txt pending_listed.txt build/tests/join/listed.rst] 0
} -result 0

test command-garbled {a garbled points file exits 1 and writes no table} -setup {
    file delete -force build/tests/join
} -body {
    lassign [join_table garbled.txt pending_none.txt build/tests/join/garbled.rst] status output
    list $status [string match "kilda join: garbled point line*" $output] [file exists build/tests/join/garbled.rst]
} -result {1 1 0}

test command-unknown-corner {a corner the specification lacks fails} -body {
    kilda join --corners tt,nocorner $cases/met.txt signoff/ldo.limits.toml $cases/pending_none.txt build/tests/join/x.rst run
} -match glob -result {1 {kilda join: signoff/ldo.limits.toml has no corner nocorner*}}

test command-corners-no-list {--corners without a list is refused} -body {
    kilda join $cases/met.txt signoff/ldo.limits.toml $cases/pending_none.txt build/tests/join/x.rst run --corners
} -match glob -result {2 {kilda join: --corners needs a list*}}

test command-unknown-option {an option join does not take is refused} -body {
    kilda join --benches dc $cases/met.txt signoff/ldo.limits.toml $cases/pending_none.txt build/tests/join/x.rst run
} -match glob -result {2 {kilda join: unknown option '--benches'*}}

test command-missing-pending {a missing pending list fails} -body {
    lindex [join_table met.txt none.txt build/tests/join/x.rst] 0
} -result 1

cleanupTests
