# ------------------------------------------------------------------------------
# corners.gp                  SFDR and noise of gh_th_diff at each corner
# ------------------------------------------------------------------------------

# Plots SFDR at both input bins and the hold-mode noise at each of the eleven
# corners, from the figures that doc/datasheet.tcl takes from the last
# sign-off.
#
#   gnuplot -e "data='doc/plots/corners.dat'; out='doc/plots/corners.png'" doc/corners.gp

if (!exists("data")) data = 'doc/plots/corners.dat'
if (!exists("out"))  out  = 'doc/plots/corners.png'

set terminal pngcairo size 900,420 font ",10"
set output out
set datafile commentschars "#"
set grid
set xtics rotate by -45 noenhanced
set multiplot layout 1,2 title "gh_th_diff at each corner, extracted (signoff run; doc/datasheet.tcl)" noenhanced

set title "SFDR"
set ylabel "dB"
set yrange [60:*]
set key bottom left noenhanced
plot data using 1:3:xtic(2) with linespoints pt 7 title "fin_bin 13", \
     data using 1:4 with linespoints pt 5 title "fin_bin 61", \
     60 with lines dt 2 lc rgb "red" title "limit"

set title "hold-mode noise"
set ylabel "uV rms"
set yrange [0:130]
set key bottom left noenhanced
plot data using 1:5:xtic(2) with linespoints pt 7 title "noise", \
     120 with lines dt 2 lc rgb "red" title "limit"

unset multiplot
