# bin/kilda datasheet defines run, the outputs (loop_gain_svg), the datablocks
# ($loop, one index a curve) and the arrays of titles, colours and dashes

array palette[4] = ["#1f5f9e", "#c0392b", "#2e8b57", "#7d3c98"]
array dash_types[2] = [1, 2]

set terminal svg size 640,360 enhanced font "Helvetica,11" linewidth 1.2 background "white"
set grid lc rgb "#d8d8d8"
set border 3
set tics nomirror
set key font ",9" spacing 0.9 noenhanced
set lmargin 10
set rmargin 3

# LOOP GAIN AND PHASE
set logscale x
set format x "10^{%L}"
set xrange [1:1e9]
set xlabel "frequency (Hz)"

set output loop_gain_svg
set title sprintf("Loop gain at tt, %s", run) font ",10" noenhanced
set ylabel "loop gain (dB)"
set ytics 40
set key top right
plot for [i=1:|loop_titles|] $loop index (i - 1) using 1:2 with lines \
    lc rgb palette[loop_colours[i]] dt dash_types[loop_dashes[i]] title loop_titles[i]

set output loop_phase_svg
set title sprintf("Loop phase at tt, %s", run) font ",10" noenhanced
set ylabel "phase (deg)"
set ytics 90
set key bottom left
plot for [i=1:|loop_titles|] $loop index (i - 1) using 1:3 with lines \
    lc rgb palette[loop_colours[i]] dt dash_types[loop_dashes[i]] title loop_titles[i]

# REJECTION
set output psrr_svg
set title sprintf("Rejection from vin to vout at tt, %s", run) font ",10" noenhanced
set ylabel "rejection (dB)"
set ytics 20
set key bottom left
plot for [i=1:|psrr_titles|] $psrr index (i - 1) using 1:2 with lines \
    lc rgb palette[psrr_colours[i]] dt dash_types[psrr_dashes[i]] title psrr_titles[i]

# LOAD STEP
set output loadstep_svg
set title sprintf("Load step, %s", run) font ",10" noenhanced
unset logscale x
set format x "%g"
set xrange [0:*]
set xtics 10
set xlabel "time (us)"
set ylabel "vout (V)"
set format y "%.3f"
set ytics autofreq
set key bottom right
plot for [i=1:|loadstep_titles|] $loadstep index (i - 1) using ($1 * 1e6):2 with lines \
    lc rgb palette[loadstep_colours[i]] dt dash_types[loadstep_dashes[i]] title loadstep_titles[i]
unset output
