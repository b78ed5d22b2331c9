set terminal pngcairo size 720,520 font "DejaVu Sans,10" noenhanced
set output output

set title "Phase noise at 985 MHz by source, " . corner . " corner\n" . origin . "\nestimated from simulated sensitivities and device noise" font ",9"
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set xtics ("10k" 1e4, "100k" 1e5, "1M" 1e6, "10M" 1e7, "20M" 2e7)
set grid lc rgb "#d0d0d0"
set key bottom left box opaque
set xrange [1e4:2e7]
set yrange [-170:-60]

plot file using 1:2 with lines lw 2.5 lc rgb "#000000" title "total", \
     file using 1:3 with lines lw 1.5 lc rgb "#1f4e9c" title "ring", \
     file using 1:4 with lines lw 1.5 lc rgb "#c0392b" title "modulator quantization (event-driven loop)", \
     file using 1:5 with lines lw 1.5 lc rgb "#1e8449" title "pump", \
     file using 1:6 with lines lw 1.5 lc rgb "#8e44ad" title "filter resistor", \
     file using 1:7 with lines lw 1.5 lc rgb "#d68910" title "bias, vtoi and ring current source"
