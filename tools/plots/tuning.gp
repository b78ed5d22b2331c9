set terminal pngcairo size 800,600 font "DejaVu Sans,11" noenhanced
set output output

names = corner1
do for [i = 2:corners] { names = names . "/" . value(sprintf("corner%d", i)) }
set title "Ring tuning curves, bands 0 to 7 (ring bench, schematic, " . names . ")"
set xlabel "vctrl (V)"
set ylabel "clk_out frequency (GHz)"
set grid lc rgb "#d0d0d0"
set key top left box opaque Left reverse
set xrange [0.2:1.0]
set xtics 0.1
set mytics 2
set autoscale yfix
set offsets 0, 0, 0.04, 0.04

# output range, drawn behind the curves and keyed by an empty plot
set object 1 rectangle from graph 0, first 0.55 to graph 1, first 1.0 behind fc rgb "#ececec" fs solid 1.0 noborder
if (corners > 1) { set label 2 "band numbers mark the " . corner1 . " curves" at graph 0.02, graph 0.79 left tc rgb "#606060" }

colours = "#1f4e9c #c0392b #1e8449"
file(i) = value(sprintf("file%d", i))
corner(i) = value(sprintf("corner%d", i))

# Band numbers go at the left end of the first corner's curves, where every corner starts at the same vctrl.
plot NaN with boxes fc rgb "#ececec" fs solid 1.0 noborder title "0.55 to 1.0 GHz", \
     for [i = 1:corners] file(i) using 2:($3 / 1e9) with linespoints lw 1.5 pt 7 ps 0.5 lc rgb word(colours, i) title corner(i), \
     file(1) using 2:($3 / 1e9):(sprintf("band %d", $1)) every ::0::0 with labels right offset -0.8,0 tc rgb "#303030" notitle
