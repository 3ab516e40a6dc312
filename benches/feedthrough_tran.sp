* feedthrough_tran: input offsets and k of brisqm_analog, one mismatch sample
*------------------------------------------------------------------------------
* feedthrough_tran.sp       slopes at code 64; run by scripts/feedthrough.tcl
*------------------------------------------------------------------------------
* elements in offset_main.sp's order: the same mismatch draw
.include netlist/brisqm_analog.spice

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VIREFS irefs 0 {vdd}
IIREF irefs iref 20u
* inputs at the specification's 0.9 V common mode through the datasheet's drivers
.include benches/inputs.spice
VX vx 0 0
VY vy 0 0
VCM    cm     0      0.9
xin cm vx vy xp xn yp yn brisqm_drive
VPD pd 0 0
VISO iso 0 {vdd}
VSTB strobe 0 0
* code 64
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
VD6 d6 0 {vdd}
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL vo vssa 2p
RL vo vssa 100k

.control
set num_threads=1
op
let vo64_iso_mv = (v(vo) - v(vref)) * 1e3
echo "vo64_iso_mv = $&vo64_iso_mv"
* running, V(VO) - V(VREF) at (Vx, Vy) in 250 mV steps
alter viso dc = 0
alter vx dc = 0.25
alter vy dc = 0.25
op
let t = v(vo) - v(vref)
set wpp = "$&t"
alter vx dc = 0.25
alter vy dc = -0.25
op
let t = v(vo) - v(vref)
set wpn = "$&t"
alter vx dc = -0.25
alter vy dc = 0.25
op
let t = v(vo) - v(vref)
set wnp = "$&t"
alter vx dc = -0.25
alter vy dc = -0.25
op
let t = v(vo) - v(vref)
set wnn = "$&t"
alter vx dc = 0.25
alter vy dc = 0
op
let t = v(vo) - v(vref)
set wp0 = "$&t"
alter vx dc = -0.25
alter vy dc = 0
op
let t = v(vo) - v(vref)
set wn0 = "$&t"
alter vx dc = 0
alter vy dc = 0.25
op
let t = v(vo) - v(vref)
set w0p = "$&t"
alter vx dc = 0
alter vy dc = -0.25
op
let t = v(vo) - v(vref)
set w0n = "$&t"
let k_dc = ($wpp - $wpn - $wnp + $wnn) / (4 * 0.0625)
let vy_slope = ($w0p - $w0n) / 0.5
let vx_slope = ($wp0 - $wn0) / 0.5
echo "k_dc = $&k_dc"
echo "vy_slope = $&vy_slope"
echo "vx_slope = $&vx_slope"
.endc
.end
