# ------------------------------------------------------------------------------
# edge_sfdr.gp                SFDR of the samplers against the gate edge
# ------------------------------------------------------------------------------

# Plots the sweeps at tt_27 that make study-edge writes, ngspice as points
# against the 90 % to 10 % fall and the model as lines against the opening
# edge it was given, one colour a sampler. The data file holds one block a
# sampler, in the order of cells.
#
#   gnuplot -e "data='doc/plots/edge_points.dat'; out='doc/plots/edge_sfdr.png'" studies/edge_sfdr.gp

if (!exists("data"))  data  = 'doc/plots/edge_points.dat'
if (!exists("out"))   out   = 'doc/plots/edge_sfdr.png'
if (!exists("cells")) cells = "gh_th_se gh_th_tg gh_th_diff"

set terminal pngcairo size 800,480 font ",10"
set output out
set datafile commentschars "#"
set logscale x
set xlabel "gate edge (us): ngspice at its 90-10 fall, the model at its opening edge"
set ylabel "SFDR (dB)"
set grid
set key bottom left noenhanced
set title "SFDR against the gate edge, A = 0.2 V, fin_bin 61, tt_27 (make study-edge)" noenhanced

plot for [i=1:words(cells)] data index i-1 using 1:3 with linespoints pt 7 lc i title sprintf("%s, ngspice", word(cells, i)), \
     for [i=1:words(cells)] data index i-1 using 2:4 with lines dt 2 lc i title sprintf("%s, model", word(cells, i))
