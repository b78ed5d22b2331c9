set terminal pngcairo size 800,500 font "DejaVu Sans,11" noenhanced
set output output

set title "Closed-loop phase error at 985 MHz (lock bench, schematic, " . corner . ")"
set xlabel "time (us)"
set ylabel "t_div - t_ref (ps)"
set grid lc rgb "#d0d0d0"
set key below horizontal
set xrange [0:6]
set xtics 0.5
set mxtics 5

# frac step
step_us = 3.0
set arrow 1 from step_us, graph 0 to step_us, graph 1 nohead dt 2 lc rgb "#606060"
set label 1 "FRAC 0.625 to 0.650" at step_us, graph 0.95 left offset 0.5,0 tc rgb "#606060"

plot phase using ($1 * 1e6):($2 * 1e12) with linespoints lw 1 pt 7 ps 0.35 lc rgb "#9aa7b8" title "each reference edge", \
     mean using ($1 * 1e6):($2 * 1e12) with lines lw 2.5 lc rgb "#c0392b" title "8-cycle running mean"
