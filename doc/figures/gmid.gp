# gm/ID charts of the tt table at 27 C, VDS 0.6 V and VSB 0, one line per length.
# Run from the project's root: gnuplot -e "table='build/tables/tt.tsv'" doc/figures/gmid.gp

if (!exists("table")) table = "build/tables/tt.tsv"
lengths = "0.13 0.18 0.26 0.36 0.5 1"

# Rows of one device and length, with the columns picked by awk.
rows(device, length, columns) = sprintf("< awk -F'\t' '$2 == 27 && $3 == \"%s\" && $5 == %s && $7 == 0.6 && $8 == 0 { print %s }' %s", device, length, columns, table)

set terminal pngcairo size 800,320 font ",8"
set grid
set key top right title "L (um)"

# GM/ID AGAINST ID/W
set output "doc/figures/gmid_idw.png"
set multiplot layout 1,2
set logscale x
set format x "10^{%T}"
set xlabel "ID/W (A/um)"
set ylabel "gm/ID (1/V)"
set xrange [1e-10:1e-3]
set yrange [0:35]
set title "sg13\\_lv\\_nmos, tt, 27 C, VDS 0.6 V"
plot for [length in lengths] rows("sg13_lv_nmos", length, "$19, $17") using 1:2 with lines title length
set title "sg13\\_lv\\_pmos, tt, 27 C, |VDS| 0.6 V"
plot for [length in lengths] rows("sg13_lv_pmos", length, "$19, $17") using 1:2 with lines title length
unset multiplot

# FT AGAINST GM/ID
set output "doc/figures/ft_gmid.png"
set multiplot layout 1,2
unset logscale x
set format x "%g"
set logscale y
set format y "10^{%T}"
set xlabel "gm/ID (1/V)"
set ylabel "fT (Hz)"
set xrange [0:30]
set yrange [1e6:1e11]
set title "sg13\\_lv\\_nmos, tt, 27 C, VDS 0.6 V"
plot for [length in lengths] rows("sg13_lv_nmos", length, "$17, $16") using 1:2 with lines title length
set title "sg13\\_lv\\_pmos, tt, 27 C, |VDS| 0.6 V"
plot for [length in lengths] rows("sg13_lv_pmos", length, "$17, $16") using 1:2 with lines title length
unset multiplot

# GM/GDS AGAINST GM/ID
set output "doc/figures/gain_gmid.png"
set multiplot layout 1,2
set ylabel "gm/gds"
set yrange [1:1000]
set key bottom right
set title "sg13\\_lv\\_nmos, tt, 27 C, VDS 0.6 V"
plot for [length in lengths] rows("sg13_lv_nmos", length, "$17, $18") using 1:2 with lines title length
set title "sg13\\_lv\\_pmos, tt, 27 C, |VDS| 0.6 V"
plot for [length in lengths] rows("sg13_lv_pmos", length, "$17, $18") using 1:2 with lines title length
unset multiplot
