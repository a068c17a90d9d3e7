package require tcltest
namespace import ::tcltest::*
foreach name {spec nodeset tc noise} { source [file join [pwd] kilda $name.tcl] }

set cases tests/cases/bandgap
set work build/tests/bandgap_noise
file delete -force $work
file mkdir $work

set row_max [kilda::spec::limit [kilda::spec::read signoff/bandgap.limits.toml] noise max]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the committed tt spectrum with each line passed through SCRIPT (a body of
# lmap over line), as DIR/noise_spectrum.txt, with a run log of the deck's FIGURE
proc run_dir {name {figure 488.611} {script {set line}}} {
    global work cases
    set dir $work/$name
    file delete -force $dir
    file mkdir $dir
    set lines [split [kilda::noise::read_file $cases/noise_tt_spectrum.txt] \n]
    write $dir/noise_spectrum.txt [join [lmap line $lines $script] \n]
    if {$figure ne ""} { write $dir/run.log "Circuit: * run at tt, 3.3 v, 25 c\nnoise_uvrms = $figure\n" }
    return $dir
}

# INTEGRAL BY HAND
# 10 Hz to 1 kHz falls as 1/f in power: 1.56e-6^2 * 10 * ln(100) = 1.120714e-10 V^2;
# 1 kHz to 100 kHz is flat: 1.56e-7^2 * 99000 = 2.409264e-9 V^2;
# sqrt(2.521335e-9) = 50.2129 uV
test noise-integral-short {the short spectrum gives 50.2129 uV, just past the row's max} -body {
    set uv [expr {[kilda::noise::integral [kilda::noise::spectrum $cases/noise_short.txt]] * 1e6}]
    list [format %.4f $uv] [expr {$uv > $row_max}]
} -result {50.2129 1}

test noise-integral-tt {the committed tt spectrum integrates to ngspice's own onoise_total of 488.611 uV} -body {
    set uv [expr {[kilda::noise::integral [kilda::noise::spectrum $cases/noise_tt_spectrum.txt]] * 1e6}]
    list [format %.2f $uv] [kilda::noise::agrees $uv 488.611]
} -result {488.72 1}

test noise-integral-one-point {a single point has no span} -body {
    kilda::noise::integral {{10 1e-6}}
} -returnCodes error -result {a spectrum of 1 points has no span}

# THE SPECTRUM FILE
test noise-spectrum-tt {the committed spectrum reads as 81 points from 10 Hz to 100 kHz} -body {
    set points [kilda::noise::spectrum $cases/noise_tt_spectrum.txt]
    list [llength $points] [lindex $points 0 0] [lindex $points end 0]
} -result {81 10.0 100000.0}

test noise-spectrum-missing {a missing spectrum fails} -body {
    kilda::noise::spectrum $work/none.txt
} -returnCodes error -result {no noise spectrum build/tests/bandgap_noise/none.txt}

test noise-spectrum-garbled {a garbled value fails, naming its line} -body {
    set dir [run_dir garbled 488.611 {string map {2.511502712065e-06 2.5115o2712065e-06} $line}]
    kilda::noise::spectrum $dir/noise_spectrum.txt
} -returnCodes error -match glob -result {*line 3 is garbled: '1.122018454302e+01  2.5115o2712065e-06'}

test noise-spectrum-nan {a nan density fails} -body {
    set dir [run_dir nan 488.611 {string map {2.511502712065e-06 nan} $line}]
    kilda::noise::spectrum $dir/noise_spectrum.txt
} -returnCodes error -match glob -result {*line 3 is garbled*}

test noise-spectrum-negative {a negative density fails} -body {
    set dir [run_dir negative 488.611 {string map {2.511502712065e-06 -2.511502712065e-06} $line}]
    kilda::noise::spectrum $dir/noise_spectrum.txt
} -returnCodes error -match glob -result {*line 3 has a noise density of -2.511502712065e-06 V/sqrt(Hz), not above zero}

test noise-spectrum-zero {a zero density fails} -body {
    set dir [run_dir zero 488.611 {string map {2.511502712065e-06 0.0} $line}]
    kilda::noise::spectrum $dir/noise_spectrum.txt
} -returnCodes error -match glob -result {*line 3 has a noise density of 0.0 V/sqrt(Hz), not above zero}

test noise-spectrum-descending {a frequency below the one before it fails} -body {
    set dir [run_dir descending 488.611 {string map {1.122018454302e+01 9.0e+00} $line}]
    kilda::noise::spectrum $dir/noise_spectrum.txt
} -returnCodes error -match glob -result {*line 3 is not above the frequency before it}

test noise-spectrum-no-header {a spectrum without the header fails} -body {
    set dir [run_dir noheader 488.611 {expr {[string match *frequency* $line] ? "" : $line}}]
    kilda::noise::spectrum $dir/noise_spectrum.txt
} -returnCodes error -match glob -result {*line 2 is '1.000000000000e+01  2.667874278125e-06', not the header 'frequency onoise_spectrum'}

test noise-spectrum-header-only {a header alone fails} -body {
    write $work/header_only.txt " frequency           onoise_spectrum    \n"
    kilda::noise::spectrum $work/header_only.txt
} -returnCodes error -result {build/tests/bandgap_noise/header_only.txt holds 0 points, fewer than two}

# THE POST STEP
test noise-post-tt {the integral agrees with the deck's 488.611 uV} -body {
    kilda::noise::post [run_dir post]
} -result {{noise: 488.7247 uV rms over 10 Hz to 100000 Hz from noise_spectrum.txt (81 points), as the deck printed}}

test noise-post-disagrees {a deck figure 0.2 % above the integral fails} -body {
    kilda::noise::post [run_dir disagrees 489.70]
} -returnCodes error -match glob -result {*488.7247 uV rms *, but the deck printed noise_uvrms 489.70}

test noise-agrees-orders {0.1 % apart agrees and 0.12 % does not, in both orders} -body {
    list [kilda::noise::agrees 500.0 500.5] [kilda::noise::agrees 500.5 500.0] \
        [kilda::noise::agrees 500.0 500.6] [kilda::noise::agrees 500.6 500.0]
} -result {1 1 0 0}

test noise-post-no-log {a run without its log fails} -body {
    kilda::noise::post [run_dir nolog ""]
} -returnCodes error -match glob -result {no ngspice log */nolog/run.log}

test noise-post-garbled-figure {a garbled deck figure fails} -body {
    kilda::noise::post [run_dir badfigure 48x.611]
} -returnCodes error -match glob -result {*garbled noise_uvrms '48x.611'}

test noise-post-narrow {a spectrum that starts at 100 Hz fails} -body {
    kilda::noise::post [run_dir from100 488.611 {expr {[scan $line %g frequency] == 1 && $frequency < 99 ? "" : $line}}]
} -returnCodes error -match glob -result {*/from100/noise_spectrum.txt: the spectrum starts at 100 Hz, not 10 Hz}

test noise-post-no-spectrum {a run without its spectrum fails} -body {
    set dir [run_dir nospectrum]
    file delete $dir/noise_spectrum.txt
    kilda::noise::post $dir
} -returnCodes error -match glob -result {no noise spectrum */nospectrum/noise_spectrum.txt}

# THE COMMAND
proc kilda {args} {
    set status [catch {exec tclsh bin/kilda {*}$args 2>@1} output options]
    if {$status} { set status [lindex [dict get $options -errorcode] 2] }
    return [list $status $output]
}

test noise-command {bin/kilda noise runs the nodeset guard, then the post step} -body {
    lassign [kilda noise [run_dir command]] status output
    list $status [llength [split $output \n]] [string match "*as the deck printed" $output]
} -result {0 2 1}

test noise-command-no-spectrum {bin/kilda noise exits 1 without a spectrum} -body {
    set dir [run_dir command_nospectrum]
    file delete $dir/noise_spectrum.txt
    kilda noise $dir
} -match glob -result {1 {nodeset-guard: *kilda noise: no noise spectrum */command_nospectrum/noise_spectrum.txt*}}

cleanupTests
