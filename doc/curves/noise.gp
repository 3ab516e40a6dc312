#------------------------------------------------------------------------------
# noise.gp                  output noise density, Vx = Vy = 0
#------------------------------------------------------------------------------
# gnuplot -e "dat='...'; out='...'; n1k=...; vn=..." doc/curves/noise.gp

set terminal pngcairo size 640,400 font "Sans,10"
set output out
set title sprintf("Output noise density, Vx = Vy = 0, tt (%.0f µV rms, 1 Hz to 1 MHz)", vn)
set xlabel "Frequency (Hz)"
set ylabel "Noise density (nV/√Hz)"
set logscale xy
set format x "10^{%L}"
set format y "10^{%L}"
set xrange [1:1e6]
set grid lc rgb "#dddddd"
set key off
set label 1 sprintf("%.0f nV/√Hz at 1 kHz", n1k) at 1e3, n1k offset 1,1
set object 1 circle at 1e3, n1k size char 0.4 fc rgb "#cc4444" fs solid

plot dat using 1:2 with lines lw 2
