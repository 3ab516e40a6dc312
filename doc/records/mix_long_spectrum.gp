#------------------------------------------------------------------------------
# mix_long_spectrum.gp      model output spectrum, tt, 10 kHz x 1 kHz
#------------------------------------------------------------------------------
# gnuplot -e "dat='...'; out='...'" doc/records/mix_long_spectrum.gp

set terminal pngcairo size 640,400 font "Sans,10"
set output out
set title "Model output spectrum, tt, Vx = 250 mV at 10 kHz × Vy = 250 mV at 1 kHz"
set xlabel "Frequency (kHz)"
set ylabel "Level (dB from k·Ax·Ay/2)"
set xrange [0:60]
set yrange [-160:10]
set xtics 5
set ytics 20
set grid lc rgb "#dddddd"
set key top right box opaque
# bins at the simulator's floor (about -150 dB) are drawn as they are
floor = -160

plot dat using 1:(floor):(0):(($2 > floor ? $2 : floor) - floor) \
         with vectors nohead lw 1.5 lc rgb "#5522aa" title "V(VO) - V(VREF)", \
     -40 with lines dt 2 lc rgb "#cc4444" title "-40 dBc limit"
