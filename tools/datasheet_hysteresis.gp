# Hysteresis width against temperature, from tools/datasheet_data.tcl hysteresis.
# gnuplot -e "data='build/datasheet'; out='doc'" tools/datasheet_hysteresis.gp
if (!exists("data")) data = 'build/datasheet'
if (!exists("out")) out = 'doc'
file(name) = sprintf("%s/%s", data, name)

set terminal pngcairo size 720,400 font "DejaVu Sans,9" noenhanced
set grid lc rgb "#dddddd"
set key outside right top samplen 2 spacing 1.1
corners = "tt slow fast"
colour(i) = word("#1f77b4 #d62728 #2ca02c", i)

set output sprintf("%s/luzar_hysteresis_temperature.png", out)
set xrange [-5:90]
set yrange [0:16]
set xtics (0, 27, 85)
set xlabel "temperature (C)"
set ylabel "width between trip points (mV)"
set title "hysteresis width, tap 0.2 V, extracted macro"
plot for [i=1:3] file(sprintf("hysteresis_%s.dat", word(corners, i))) \
        using 1:4 with linespoints pt 7 ps 0.6 lc rgb colour(i) title sprintf("%s HYST 3", word(corners, i)), \
     for [i=1:3] file(sprintf("hysteresis_%s.dat", word(corners, i))) \
        using 1:3 with linespoints pt 5 ps 0.6 dt 2 lc rgb colour(i) title sprintf("%s HYST 2", word(corners, i)), \
     for [i=1:3] file(sprintf("hysteresis_%s.dat", word(corners, i))) \
        using 1:2 with linespoints pt 9 ps 0.6 dt 3 lc rgb colour(i) title sprintf("%s HYST 1", word(corners, i))
