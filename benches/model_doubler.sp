* model_doubler: the Verilog-A model as the 100 kHz doubler of make tt
*------------------------------------------------------------------------------
* model_doubler.sp          doubler.sp's stimulus on brisqm_va; run by model.tcl
*------------------------------------------------------------------------------
* $OSDI, $MODEL, $CORNER, $VREF: from model.tcl
.include $MODEL

.param fin=100k ain=0.25
VX     vx    0     SIN(0 {ain} {fin})
VY     vy    0     SIN(0 {ain} {fin})
* inputs: CM 0.9 V, 10 ohm drivers, as in doubler.sp
.include benches/inputs.spice
VCM    cm    0     0.9
xin    cm vx vy xp xn yp yn brisqm_drive

* reference at the transistors' VREF
VREF   vref  0     $VREF
Nmul   xp xn yp yn vo vref brisqm_$CORNER
CL     vo    0     2p
RL     vo    0     100k

.control
pre_osdi $OSDI
set num_threads=1
tran 5n 34u 0 10n
let vout = v(vo) - v(vref)
wrdata model_doubler.txt v(vx) vout
.endc
.end
