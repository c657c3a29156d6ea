# ----------------------------------------------------------------------------
# datasheet_calibration.gp   Calibration from enable to ready, PNG
# ----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title heading."\n".origin font ",9"
set grid
set key at graph 0.25, graph 0.97 box opaque

set xrange [0:t_end*1e3]
set yrange [-0.05:0.8]
set xlabel "time (ms)"
set ylabel "V"
set arrow from t_enable*1e3, graph 0 to t_enable*1e3, graph 1 nohead dashtype 2
set arrow from t_ready*1e3, graph 0 to t_ready*1e3, graph 1 nohead dashtype 2
set label "enable" at t_enable*1e3, graph 0.6 left offset 0.5,0
set label sprintf("ready, %.2f ms after enable", (t_ready - t_enable)*1e3) \
    at t_ready*1e3, graph 0.9 right offset -0.5,0

plot data skip 1 using ($1*1e3):3 with lines title "bp", \
     data skip 1 using ($1*1e3):4 with lines lw 1.5 title "ready"
