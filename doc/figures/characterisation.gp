# Plots of the TIA's characterisation. bharal characterise tia writes the data and runs this from
# the project's root with folder, figures, run and limit set.

set terminal pngcairo size 800,420 font ",9"
set grid
corners = "tt ff ss fs sf"

# TRANSIMPEDANCE AGAINST FREQUENCY
set output figures."/tia_zt_corners.png"
set title "Transimpedance at 27 C\n".run
set logscale x
set format x "10^{%T}"
set xrange [1e6:1e10]
set xlabel "frequency (Hz)"
set ylabel "differential transimpedance (kOhm)"
set key bottom left
plot for [corner in corners] folder."/zt_".corner.".txt" using 1:($2/1e3) with lines title corner
unset logscale x
set format x "%g"
set xrange [*:*]

# OFFSET HISTOGRAM
set output figures."/tia_offset_histogram.png"
set title "Output offset of 40 samples at tt, 27 C, input pair alone\n".run
set xlabel "differential output offset (mV)"
set ylabel "samples"
set style fill solid 0.5
width = 0.5
set boxwidth 0.9 * width absolute
bin(x) = width * floor(x / width) + width / 2
set key off
plot folder."/offset_tt.txt" using (bin($1)):(1.0) smooth frequency with boxes

# BANDWIDTH OVER THE CROSSED CORNERS
set output figures."/tia_bandwidth_crossed.png"
set terminal pngcairo size 1000,460 font ",8"
set title "Bandwidth over the crossed corners (MOS/rppd/cap\\_cmim)\n".run
set xlabel ""
set ylabel "bandwidth (MHz)"
set xtics rotate by 90 right
set xrange [0:46]
set yrange [0:*]
set key bottom right
plot folder."/bandwidth_crossed.txt" using 1:6:xtic(2) with linespoints pt 7 ps 0.6 title "85 C", \
     "" using 1:5 with linespoints pt 7 ps 0.6 title "27 C", \
     "" using 1:4 with linespoints pt 7 ps 0.6 title "-40 C", \
     "" using ($3 == 1 ? $1 : 1/0):5 with points pt 6 ps 2 lc rgb "black" title "paired corner, 27 C", \
     limit with lines dashtype 2 lc rgb "red" title sprintf("limit %g MHz", limit)
