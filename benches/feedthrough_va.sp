* feedthrough_va: Vx feedthrough of the Verilog-A model, one mismatch sample
*------------------------------------------------------------------------------
* feedthrough_va.sp         100 kHz, Vy = 0; run by scripts/feedthrough.tcl
*------------------------------------------------------------------------------
* $OSDI, $MODEL: from feedthrough.tcl
.include $MODEL

* Vx = 250 mV at 100 kHz, Vy = 0, through the datasheet's drivers
VCM    cm    0     0.9
VX     vx    0     SIN(0 0.25 100k)
VY     vy    0     0
.include benches/inputs.spice
xin    cm vx vy xp xn yp yn brisqm_drive

VREF   vref  0     0.9
Nmul   xp xn yp yn vo vref brisqm_ft
CL     vo    0     2p
RL     vo    0     100k

.control
pre_osdi $OSDI
set num_threads=1
tran 20n 30u 0 20n
let vxv  = v(vx)
let vout = v(vo) - v(vref)
wrdata feedthrough_va.txt vxv vout
.endc
.end
