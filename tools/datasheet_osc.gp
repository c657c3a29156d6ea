# ----------------------------------------------------------------------------
# datasheet_osc.gp   Oscillator start-up from enable at the corners, PNG
# ----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set multiplot layout 2,1 title heading."\n".origin font ",9"
set grid

# The bias settles from 0 V to mid-supply in the first 0.5 ms, below the
# range of the upper panel.
unset key
set xrange [0:4]
set yrange [-40:40]
set xlabel "time (ms)"
set ylabel "bp about its mean (mV)"
set arrow 1 from t_enable*1e3, graph 0 to t_enable*1e3, graph 1 nohead dashtype 2
plot for [i = 1:|files|] files[i] skip 1 using ($1*1e3):($2*1e3) with lines title labels[i]

set xrange [0:*]
set yrange [0:*]
set ylabel "bp amplitude (mV)"
set key bottom right box opaque font ",8"
unset arrow
plot for [i = 1:|tables|] tables[i] skip 1 using 1:2 with linespoints pt 7 ps 0.4 title labels[i]

unset multiplot
