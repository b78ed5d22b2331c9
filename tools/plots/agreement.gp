set terminal pngcairo size 720,480 font "DejaVu Sans,10" noenhanced
set output output

set title "FRAC step from 0.625 to 0.75, " . corner . " corner: mean phase error over each 8 reference cycles" font ",10"
set xlabel "time after the step (us)"
set ylabel "phase error (ps)"
set grid lc rgb "#d0d0d0"
set key top right box opaque

plot file using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb "#000000" title "settling run (schematic bias, PFD, pump, filter)", \
     file using 1:3 with linespoints lw 1.5 pt 5 ps 0.6 lc rgb "#c0392b" title "loop model"
