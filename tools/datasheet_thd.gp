# ----------------------------------------------------------------------------
# datasheet_thd.gp   THD against input amplitude, PNG
# ----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title heading."\n".origin font ",9"
set grid
set key top left box opaque

set xlabel "input amplitude at 2 kHz (mV peak)"
set ylabel "THD of bp, harmonics 2 to 9 (%)"
set xrange [0:*]
set yrange [0:*]

plot data skip 1 using 1:2 with linespoints lw 1.5 pt 7 title "THD", \
     limit with lines dashtype 2 lw 1.5 title sprintf("%g%% limit", limit)
