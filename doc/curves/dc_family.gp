#------------------------------------------------------------------------------
# dc_family.gp              Vo against Vx at five Vy
#------------------------------------------------------------------------------
# gnuplot -e "dat='...'; out='...'; k=..." doc/curves/dc_family.gp

set terminal pngcairo size 640,400 font "Sans,10"
set output out
set title sprintf("DC transfer, tt, drawn core (k = %.3f /V)", k)
set xlabel "Vx (mV)"
set ylabel "V(VO) - V(VREF) (mV)"
set xrange [-250:250]
set yrange [-300:300]
set xtics 50
set ytics 100
set grid lc rgb "#dddddd"
set key outside right top box title "Vy"

plot dat using 1:2 with lines lw 2 title "-250 mV", \
     ''  using 1:3 with lines lw 2 title "-125 mV", \
     ''  using 1:4 with lines lw 2 title "0 mV", \
     ''  using 1:5 with lines lw 2 title "+125 mV", \
     ''  using 1:6 with lines lw 2 title "+250 mV"
