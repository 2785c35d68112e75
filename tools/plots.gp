# Datasheet plots from the sweep runs: gnuplot -e "runs='build/datasheet'; out='doc/plots'" tools/plots.gp

if (!exists("runs")) runs = "build/datasheet"
if (!exists("out")) out = "doc/plots"

corners = "tt ss ff"
corner_text = "tt 1.8 V 27 C, ss 1.62 V 0 C R and C high, ff 1.98 V 85 C R and C low"
source_text = "the macro extracted as one cell (C only)"
run_file(bench, corner, name) = sprintf("%s/%s/spec/%s/%s/%s", runs, bench, bench, corner, name)

set terminal pngcairo size 800,520 font "DejaVu Sans,10" noenhanced
set grid
set key top right box opaque
set style line 1 lc rgb "#1f4e9a" lw 2
set style line 2 lc rgb "#c0392b" lw 2
set style line 3 lc rgb "#1e8449" lw 2
set style line 4 lc rgb "#555555" lw 1.5 dt 2

# Loop-gain Bode, magnitude over phase. The phase is unwrapped along each table, since atan2
# folds it back to +180 degrees once the loop passes -180.
set output out."/loopgain_bode.png"
set multiplot layout 2,1 title "Differential loop gain after trim (loopgain bench)\n".source_text."\n".corner_text
set logscale x
set format x "%.0s%c"
set xrange [100:1e10]
set ylabel "|T| (dB)"
set yrange [-60:80]
set lmargin 10
plot for [index=1:3] run_file("loopgain", word(corners, index), "loop_trimmed.txt") \
    skip 1 using 1:(20*log10(sqrt($2**2 + $3**2))) with lines ls index title word(corners, index), \
    0 with lines ls 4 notitle
unwrap(raw) = (step = raw - previous, previous = raw, phase = phase + step - 360*floor((step + 180)/360), phase)
set ylabel "phase of T (deg)"
set xlabel "frequency (Hz)"
set yrange [-270:30]
set ytics 45
plot for [index=1:3] run_file("loopgain", word(corners, index), "loop_trimmed.txt") \
    skip 1 using 1:(column(0) == 0 ? (previous = atan2($3, $2)*180/pi, phase = previous) : unwrap(atan2($3, $2)*180/pi)) \
    with lines ls index title word(corners, index), \
    -180 with lines ls 4 notitle
unset multiplot
unset ytics
set ytics auto
unset xlabel

# ITEST against trim code
set output out."/trim_itest.png"
unset logscale x
set format x "%g"
set title "ITEST against trim code at 27 C and 1.8 V, each corner's process and resistors (trimsweep bench)\nthe macro extracted as one cell, ITEST held at 0.9 V"
set xlabel "trim code (TRIM3..TRIM0, decimal)"
set ylabel "ITEST (uA)"
set xrange [-0.5:15.5]
set xtics 1
set yrange [*:*]
set key top left box opaque
plot for [index=1:3] run_file("trimsweep", word(corners, index), "trim.txt") \
    skip 1 using 1:2 with linespoints ls index pt 7 ps 0.8 title word(corners, index), \
    22.48 with lines ls 4 title "ITEST target 22.48 uA"
set xtics auto
unset title

# CMFB step
set output out."/cmfb_step.png"
set title "Output CM after a 50 mV VCM_REF step at 1 us, code 1000 (cmfb bench)\n".source_text."\n".corner_text
set xlabel "time (ns)"
set ylabel "output CM - VCM_REF before the step (mV)"
set xrange [950:1300]
set yrange [-10:65]
set key bottom right box opaque
plot for [index=1:3] run_file("cmfb", word(corners, index), "cmfb.txt") \
    skip 1 using ($1*1e9):(column(0) == 0 ? (start = $2, 0) : 1000*($2 - start)) \
    with lines ls index title word(corners, index), \
    50 with lines ls 4 title "final value of the step"
unset title

# Input-referred noise
set output out."/noise.png"
set title "Input-referred noise of the open loop, code 1000 (noisespec bench)\n".source_text."\n".corner_text
set logscale xy
set format x "%.0s%c"
set format y "%g"
set xrange [1e3:1e8]
set yrange [5:1000]
set xlabel "frequency (Hz)"
set ylabel "input-referred noise (nV/rtHz)"
set key top right box opaque
plot for [index=1:3] run_file("noisespec", word(corners, index), "noise.txt") \
    skip 1 using 1:($2*1e9) with lines ls index title word(corners, index), \
    15 with lines ls 4 title "15 nV/rtHz at 1 MHz (stretch row)"
unset logscale xy
set format y "%g"
unset title

# Start-up from a zero supply
set output out."/startup.png"
set multiplot layout 2,1 title "Start-up on a 10 us supply ramp from zero, no nodesets (startup bench)\n".source_text."\n".corner_text
set format x "%g"
set xrange [0:40]
set yrange [-0.1:2.1]
set ylabel "VDD and output CM (V)"
set key bottom right box opaque
unset xlabel
plot for [index=1:3] run_file("startup", word(corners, index), "startup.txt") \
    skip 1 using ($1*1e6):2 with lines ls index dt 3 title word(corners, index)." VDD", \
    for [index=1:3] run_file("startup", word(corners, index), "startup.txt") \
    skip 1 using ($1*1e6):3 with lines ls index title word(corners, index)." output CM"
set xlabel "time (us)"
set ylabel "supply current (uA)"
set yrange [*:*]
set key top right box opaque
plot for [index=1:3] run_file("startup", word(corners, index), "startup.txt") \
    skip 1 using ($1*1e6):($5*1e6) with lines ls index title word(corners, index)
unset multiplot
