# The walk bench's output at tt, 27 C on signoff's extraction, each pulse from its own centre. Past 640 ps
# from the centre the PWL holds zero and ngspice steps up to 200 ps, so the plot ends at 750 ps.
# reports/tia/timing.tcl writes the data and runs this with data, threshold and output set.

set terminal pngcairo size 800,420 font ",9"
set output output
set grid
set logscale y
set yrange [0.1:500]
set xrange [-600:750]
set xlabel "time from the pulse's centre (ps)"
set ylabel "differential output (mV)"
set key top left title "peak input"
amplitudes = "2 6.3 20 63 200"
plot for [i=0:4] data index i using 1:2 with lines title word(amplitudes, i + 1)." uA", \
     threshold with lines dashtype 2 lc rgb "black" title sprintf("threshold %.2f mV", threshold)
