#------------------------------------------------------------------------------
# wakeup.gp                 output from EN rising to calibrated
#------------------------------------------------------------------------------
# gnuplot -e "dat='...'; out='...'; ten=...; trdy=...; tset=...; vfin=..." doc/curves/wakeup.gp

set terminal pngcairo size 640,400 font "Sans,10"
set output out
set title sprintf("Wake-up, Vx = 250 mV, Vy = 125 mV, tt (within 2.5 mV %.2f µs after EN)", tset - ten)
set xlabel "Time (µs)"
set ylabel "V(VO) - V(VREF) (mV)"
set xrange [0:25]
set yrange [-800:300]
set grid lc rgb "#dddddd"
set key bottom right box opaque
set arrow 1 from ten, graph 0 to ten, graph 1 nohead dt 2 lc rgb "#888888"
set label 1 "EN" at ten, graph 0.92 offset 0.5,0
set arrow 2 from trdy, graph 0 to trdy, graph 1 nohead dt 2 lc rgb "#888888"
set label 2 "RDY" at trdy, graph 0.92 offset -4,0
set arrow 3 from tset, graph 0 to tset, graph 1 nohead dt 3 lc rgb "#cc4444"
set label 3 "settled" at tset, graph 0.84 offset 0.5,0

plot dat using 1:2 with lines lw 2 title "V(VO) - V(VREF)", \
     vfin with lines dt 2 lc rgb "#444444" title sprintf("final %.1f mV", vfin)
