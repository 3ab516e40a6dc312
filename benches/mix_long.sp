* mix_long: the model as a mixer, one long coherent record
*------------------------------------------------------------------------------
* mix_long.sp               Vx at fx times Vy at 1 kHz
*------------------------------------------------------------------------------
* template: mix_long.tcl sets the corner and fx
.include build/model/brisqm_tt.mod

* 20 ms record, 2^15 samples: every tone a whole number of periods
.param fx=10k fy=1k ax=0.25 ay=0.25

* reference and inputs about the 0.9 V common mode
VREF   vref  0     0.9
VXP    xp    vref  SIN(0 {ax/2} {fx})
VXN    xn    vref  SIN(0 {-ax/2} {fx})
VYP    yp    vref  SIN(0 {ay/2} {fy})
VYN    yn    vref  SIN(0 {-ay/2} {fy})

* the model
Nmul   xp xn yp yn vo vref brisqm_tt

* datasheet load
CL     vo    0     2p
RL     vo    0     100k

.control
pre_osdi build/model/brisqm.osdi
set num_threads=1
* fixed step dt = 20 ms / 32768, tmax = dt; 1 ms settling, record to 21 ms - dt
tran 610.3515625n 20.9993896484375m 1m 610.3515625n
let vout = v(vo) - v(vref)
let vx = v(xp) - v(xn)
let vy = v(yp) - v(yn)
linearize vout vx vy
let npts = length(time)
echo "npts = $&npts"
* coherent record: rectangular window
set specwindow = none
fft vout vx vy
let mout = mag(vout)
let mx = mag(vx)
let my = mag(vy)
wrdata mix_long.txt mout mx my
.endc
.end
