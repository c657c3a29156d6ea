# ----------------------------------------------------------------------------
# datasheet_noise.gp   Output noise density at the corners, PNG
# ----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title heading."\n".origin font ",9"
set grid xtics mxtics ytics mytics
set key top right box opaque

set logscale xy
set xrange [200:20000]
set xtics (200, 500, 1000, 2000, 5000, 10000, 20000)
set xlabel "frequency (Hz)"
set ylabel "noise density at bp (nV/√Hz)"

plot for [i = 1:|files|] files[i] skip 1 using 1:($2*1e9) with lines lw 1.5 title labels[i]
