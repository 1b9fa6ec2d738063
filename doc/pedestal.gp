# ------------------------------------------------------------------------------
# pedestal.gp                 pedestal of gh_th_diff against the input level
# ------------------------------------------------------------------------------

# Plots the differential pedestal of the extracted gh_th_diff at tt_27,
# ss_cold and ff_hot as points, and the distortion model's as lines, from
# the points that make study-pedestal writes; its first three blocks are
# gh_th_diff at those corners.
#
#   gnuplot -e "data='doc/plots/pedestal_points.dat'; out='doc/plots/pedestal.png'" doc/pedestal.gp

if (!exists("data"))    data    = 'doc/plots/pedestal_points.dat'
if (!exists("out"))     out     = 'doc/plots/pedestal.png'
if (!exists("corners")) corners = "tt_27 ss_cold ff_hot"

set terminal pngcairo size 800,440 font ",10"
set output out
set datafile commentschars "#"
set xlabel "differential input (V)"
set ylabel "differential pedestal (mV)"
set grid
set key top right noenhanced
set title "Pedestal of gh_th_diff against input, extracted (points) and model (lines) (make study-pedestal)" noenhanced

plot for [i=1:words(corners)] data index i-1 using 1:3 with points pt 7 lc i title sprintf("%s, ngspice", word(corners, i)), \
     for [i=1:words(corners)] data index i-1 using 1:2 with lines lc i title sprintf("%s, model", word(corners, i))
