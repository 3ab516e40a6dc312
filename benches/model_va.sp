* model_va: the Verilog-A model on the transistor grid and in ac
*------------------------------------------------------------------------------
* model_va.sp               brisqm_va at one corner; run by scripts/model.tcl
*------------------------------------------------------------------------------
* $OSDI, $MODEL, $CORNER, $VREF: from model.tcl
.include $MODEL

* inputs through the datasheet's 10 ohm drivers, as in model_tran.sp
VCM    cm    0     0.9
VX     vx    0     DC 0 AC 1
VY     vy    0     0
.include benches/inputs.spice
xin    cm vx vy xp xn yp yn brisqm_drive

* reference at the transistors' VREF
VREF   vref  0     $VREF
Nmul   xp xn yp yn vo vref brisqm_$CORNER
CL     vo    0     2p
RL     vo    0     100k

.control
pre_osdi $OSDI
set num_threads=1
dc vx -0.25 0.25 0.025 vy -0.25 0.25 0.125
let vyv  = v(vy)
let vout = v(vo) - v(vref)
wrdata model_va.txt vyv vout
alter vy dc = 0.25
ac dec 40 1k 500meg
let hout = v(vo) - v(vref)
wrdata model_va_ac.txt hout
let g = mag(v(vo) - v(vref))
let gdb = db(g) - db(g[0])
meas ac f3db when gdb=-3 fall=1
let fp_model_hz = f3db
echo "fp_model_hz = $&fp_model_hz"
.endc
.end
