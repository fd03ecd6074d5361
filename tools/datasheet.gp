# Plots of the datasheet, from the data files of tools/datasheet_data.tcl.
# gnuplot -e "data='build/datasheet'; out='doc'" tools/datasheet.gp
if (!exists("data")) data = 'build/datasheet'
if (!exists("out")) out = 'doc'
file(name) = sprintf("%s/%s", data, name)

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set grid lc rgb "#dddddd"
set key top right samplen 2 spacing 1.1
corners = "tt slow fast"
colour(i) = word("#1f77b4 #d62728 #2ca02c", i)

# DELAY AGAINST OVERDRIVE
set output sprintf("%s/luzar_delay_overdrive.png", out)
set multiplot layout 1,2
set logscale xy
set xrange [0.2:120]
set yrange [20:3000]
set ytics (20, 50, 100, 200, 500, 1000, 2000)
set key bottom left
set xlabel "overdrive about the trip point (mV)"
set ylabel "delay, VIN to OUT (ns)"
set arrow 1 from 0.375, graph 0 to 0.375, graph 1 nohead dt 3 lc rgb "#555555"
do for [tap in "0.2 0.4"] {
    set title sprintf("tap %s V", tap)
    plot for [i=1:3] file(sprintf("delay_%s_%s.dat", word(corners, i), tap)) \
            using 1:2 with linespoints pt 7 ps 0.5 lc rgb colour(i) title sprintf("%s rise", word(corners, i)), \
         for [i=1:3] file(sprintf("delay_%s_%s.dat", word(corners, i), tap)) \
            using 1:3 with linespoints pt 6 ps 0.5 dt 2 lc rgb colour(i) title sprintf("%s fall", word(corners, i))
}
unset multiplot
unset arrow 1
unset logscale
set autoscale
set ytics autofreq
set key top right

# OFFSET BEFORE AND AFTER TRIM
set output sprintf("%s/luzar_offset_histogram.png", out)
set multiplot layout 1,2
set ylabel "parts"
set yrange [0:*]
set title "before trim, 30 samples per corner"
set xlabel "offset at code 0 (mV)"
plot for [i=1:3] file("offset_before.dat") using 1:(column(i+1)) with histeps lw 2 lc rgb colour(i) \
    title word(corners, i)
set title "after trim at 27 C, 20 per corner"
set xlabel "offset at the found code (mV)"
plot for [i=1:3] file("offset_after.dat") using 1:(column(i+1)) with histeps lw 2 lc rgb colour(i) \
    title word(corners, i)
unset multiplot
set autoscale

# OFFSET AGAINST TRIM CODE
set output sprintf("%s/luzar_offset_code.png", out)
set multiplot layout 1,2 title "offset against trim code at 27 C, tap 0.2 V, no mismatch"
set xlabel "trim code"
set xrange [-32:32]
set xtics 16
set key top left
set title "offset"
set ylabel "offset (mV)"
plot for [i=1:3] file(sprintf("offset_code_%s.dat", word(corners, i))) using 1:2 \
    with linespoints pt 7 ps 0.3 lc rgb colour(i) title word(corners, i)
set title "deviation from the end-point line"
set key bottom left
set ylabel "deviation (steps)"
plot for [i=1:3] file(sprintf("offset_code_%s.dat", word(corners, i))) using 1:3 \
    with linespoints pt 7 ps 0.3 lc rgb colour(i) title word(corners, i)
unset multiplot
set autoscale
set xtics autofreq
set key top right

# SUPPLY CURRENT AGAINST VIN
set output sprintf("%s/luzar_supply_vin.png", out)
set title "current against VIN through the threshold, tt, tap 0.2 V"
set xlabel "VIN less the trip point (mV)"
set ylabel "current (uA)"
set xrange [-5:5]
set yrange [0:12]
set key center right
plot file("supply_sweep.dat") using 1:2 with lines lw 2 lc rgb colour(1) title "macro (VDD, VREF, IBIAS)", \
     file("supply_sweep.dat") using 1:3 with lines lw 2 dt 2 lc rgb "#555555" title "load cell on OUT"
set autoscale
set key top right

# OFFSET OVER TEMPERATURE
# The three panels share one offset scale.
low = 0
high = 0
do for [i=1:3] {
    stats file(sprintf("drift_%s.dat", word(corners, i))) using 2 nooutput
    low = (STATS_min < low) ? STATS_min : low
    high = (STATS_max > high) ? STATS_max : high
}
margin = 0.05 * (high - low)
set output sprintf("%s/luzar_offset_temperature.png", out)
set multiplot layout 1,3 title "offset at the code found at 27 C, tap 0.2 V, 10 samples per corner"
set xlabel "temperature (C)"
set ylabel "offset (mV)"
set xrange [-10:95]
set xtics (0, 27, 85)
set yrange [low - margin:high + margin]
unset key
do for [i=1:3] {
    set title word(corners, i)
    plot file(sprintf("drift_%s.dat", word(corners, i))) using 1:2 with linespoints pt 7 ps 0.4 \
        lc rgb colour(i)
}
unset multiplot
