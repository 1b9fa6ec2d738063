# ------------------------------------------------------------------------------
# droop.gp                    held and input difference over the droop bench
# ------------------------------------------------------------------------------

# Plots the waveform that doc/droop_waveform.tcl writes from the droop bench
# on the extracted gh_th_diff at tt_27. The held difference less its value at
# 27 us, the start of the bench's window, goes on the right axis in mV, where
# the pedestal and the feedthrough of the input step can be seen.
#
#   gnuplot -e "data='doc/plots/droop_waveform.dat'; out='doc/plots/droop_waveform.png'" doc/droop.gp

if (!exists("data")) data = 'doc/plots/droop_waveform.dat'
if (!exists("out"))  out  = 'doc/plots/droop_waveform.png'

# reference of the right axis
set datafile commentschars "#"
STATS_records = 0
stats data using (abs($1 - 27) < 0.01 ? $2 : 1/0) nooutput
if (!exists("STATS_records") || STATS_records != 1) {
    print sprintf("droop.gp: no single sample at 27 us in %s", data)
    exit status 1
}
start = STATS_min

set terminal pngcairo size 800,420 font ",10"
set output out
set xlabel "time (us)"
set ylabel "differential voltage (V)"
set y2label "held difference less its value at 27 us (mV)"
set xrange [0:49]
set yrange [-0.5:0.5]
set y2range [-1:1]
set ytics nomirror
set y2tics
set grid
set key bottom left noenhanced
set object 1 rect from 27, graph 0 to 48, graph 1 behind fillcolor rgb "#eeeeee" fillstyle solid noborder
set label 1 "window of the droop reading" at 37.5, graph 0.95 center
set title "Droop bench, gh_th_diff extracted, tt_27 (tclsh doc/droop_waveform.tcl)" noenhanced

plot data using 1:3 with lines lw 2 lc 2 title "input, v(inp) - v(inn)", \
     data using 1:2 with lines lw 2 lc 1 title "held, v(outp) - v(outn)", \
     data using 1:(($2 - start) * 1e3) axes x1y2 with lines dt 2 lc 7 title "held less its value at 27 us (right axis)"
