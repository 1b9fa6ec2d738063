# ------------------------------------------------------------------------------
# model_hd.gp                 HD2 and HD3 of gh_th_se against the gate edge
# ------------------------------------------------------------------------------

# Plots the table that make study-model writes, the model as lines and
# ngspice as points, one colour an amplitude, against the opening edge the
# model was given; the dotted line is the record's floor. The data file holds
# one block an amplitude, in the order of amps.
#
#   gnuplot -e "data='doc/plots/model_points.dat'; out='doc/plots/model_hd.png'" studies/model_hd.gp

if (!exists("data")) data = 'doc/plots/model_points.dat'
if (!exists("out"))  out  = 'doc/plots/model_hd.png'
if (!exists("amps")) amps = "0.05 0.1 0.2"

set terminal pngcairo size 900,420 font ",10"
set output out
set datafile commentschars "#"
set logscale x
set xlabel "gate edge at the opening, VDD / slope (us)"
set ylabel "dBc"
set grid
set key top left
set multiplot layout 1,2 title "gh_th_se, tt_27, fin_bin 61: model (lines) and ngspice (points) (make study-model)" noenhanced

set title "HD2"
plot for [i=1:words(amps)] data index i-1 using 3:4 with lines lc i title sprintf("model, A = %s V", word(amps, i)), \
     for [i=1:words(amps)] data index i-1 using 3:5 with points pt 7 lc i title sprintf("ngspice, A = %s V", word(amps, i))

set title "HD3 (dotted: the record's floor)"
plot for [i=1:words(amps)] data index i-1 using 3:6 with lines lc i notitle, \
     for [i=1:words(amps)] data index i-1 using 3:7 with points pt 7 lc i notitle, \
     for [i=1:words(amps)] data index i-1 using 3:8 with lines dt 3 lc i notitle

unset multiplot
