# ----------------------------------------------------------------------------
# datasheet_bandpass.gp   Band-pass response at the corners, PNG
# ----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title heading."\n".origin font ",9"
set grid xtics mxtics ytics
set key top left box opaque

set logscale x
set xrange [300:12000]
set yrange [-25:5]
set xtics (300, 500, 1000, 2000, 5000, 10000)
set xlabel "frequency (Hz)"
set ylabel "bp over source (dB)"

plot for [i = 1:|files|] files[i] skip 1 using 1:2 with lines lw 1.5 title labels[i]
