# ----------------------------------------------------------------------------
# plot_channel.gp   Burst through the calibrated channel, PNG
# ----------------------------------------------------------------------------
# gnuplot -e "data='...'; out='...'" tools/plot_channel.gp

set terminal pngcairo size 900,520 font ",10"
set output out
set datafile separator whitespace
set key top left
set grid
set multiplot layout 2,1

# The run stops 10.6 ms after ready, and the table runs on to 60 ms as zeros.
# The burst runs from 0.5 ms to 3.5 ms after ready.
stats data skip 1 using ($4 > 0.35 ? $1 : 1/0) nooutput
ready_at = STATS_min
stop_at  = ready_at + 10.6e-3

set title "Calibration from enable (ready), the 2 kHz burst and three tones, typical, extracted DDTA"
set xrange [0:stop_at*1e3]
set xlabel "time (ms)"
set ylabel "V"
plot data skip 1 using ($1*1e3):4 with lines title "ready", \
     data skip 1 using ($1*1e3):3 with lines title "bp"

set title "Burst, 2 ms"
set ylabel "V"
start = ready_at + 1e-3
set xrange [start*1e3:(start + 2e-3)*1e3]
plot data skip 1 using ($1*1e3):2 with lines title "vin", \
     data skip 1 using ($1*1e3):3 with lines title "bp"

unset multiplot
