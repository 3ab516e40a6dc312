#------------------------------------------------------------------------------
# doubler.gp                the macro as a frequency doubler
#------------------------------------------------------------------------------
# gnuplot -e "dat='...'; out='...'; trdy=...; kd=..." doc/curves/doubler.gp

set terminal pngcairo size 640,400 font "Sans,10"
set output out
set title sprintf("Doubler, Vx = Vy = 250 mV at 100 kHz, tt (k = %.3f /V)", kd)
set xlabel "Time (µs)"
set ylabel "Voltage (mV)"
set xrange [0:34]
set yrange [-300:400]
set grid lc rgb "#dddddd"
set key top right horizontal
set arrow from trdy, graph 0 to trdy, graph 1 nohead dt 2 lc rgb "#888888"
set label "RDY" at trdy, graph 0.92 offset 0.5,0

plot dat using 1:2 with lines lw 2 title "Vx", \
     ''  using 1:3 with lines lw 2 title "V(VO) - V(VREF)"
