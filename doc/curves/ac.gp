#------------------------------------------------------------------------------
# ac.gp                     gain and phase from Vx, Vy = 250 mV
#------------------------------------------------------------------------------
# gnuplot -e "dat='...'; out='...'; f3db=...; g3db=..." doc/curves/ac.gp

set terminal pngcairo size 640,400 font "Sans,10"
set output out
set title sprintf("Frequency response from Vx, Vy = +250 mV, tt (-3 dB at %.2f MHz)", f3db / 1e6)
set xlabel "Frequency (Hz)"
set ylabel "Gain (dB, V/V)"
set y2label "Phase (deg)"
set logscale x
set format x "10^{%L}"
set xrange [1e3:5e8]
set yrange [-60:10]
set y2range [-270:45]
set ytics 10 nomirror
set y2tics 45
set grid lc rgb "#dddddd"
set key bottom left box opaque
set arrow from f3db, graph 0 to f3db, graph 1 nohead dt 2 lc rgb "#888888"
set label "-3 dB" at f3db, g3db offset 1,1

plot dat using 1:2 axes x1y1 with lines lw 2 title "gain", \
     ''  using 1:3 axes x1y2 with lines lw 2 title "phase"
