* dc: DC transfer of brisqm_analog at code 64, calibration idle (ISO = PD = 0).
* Vx swept over +-250 mV in 5 mV steps at Vy = +250 mV and at Vy = -250 mV; the output is
* V(VO) - V(VREF). scripts/post_dc.tcl prints
*   k_per_v    least squares of Vo = k Vx Vy + c over both curves (signed, design review R3)
*   nonlin_pct worst residual of each curve from its own straight line, over the corner's
*              own full scale |k| * 62.5 mV (R11)
* The deck prints the operating point with ideal controls (R8): pd_v, iso_v, idd_ma, and
* the output at Vx = Vy = +250 mV and at Vx = -Vy = 250 mV (vo_pp_mv, vo_pn_mv; R11).
.include netlist/brisqm_analog.spice

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VIREFS irefs 0 {vdd}
IIREF irefs iref 20u
VX vx 0 0
VY vy 0 0.25
BXP xp 0 V = {vdd/2} + 0.5*v(vx)
BXN xn 0 V = {vdd/2} - 0.5*v(vx)
BYP yp 0 V = {vdd/2} + 0.5*v(vy)
BYN yn 0 V = {vdd/2} - 0.5*v(vy)
* ideal controls: running, gates on the pins, code 64 (D6 high)
VPD pd 0 0
VISO iso 0 0
VSTB strobe 0 0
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
let pd_v = v(pd)
let iso_v = v(iso)
let idd_ma = -i(vdda) * 1e3
echo "pd_v = $&pd_v"
echo "iso_v = $&iso_v"
echo "idd_ma = $&idd_ma"
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_p.txt vyv vout
let vo_pp_mv = vout[length(vout) - 1] * 1e3
let vo_pn_mv = vout[0] * 1e3
echo "vo_pp_mv = $&vo_pp_mv"
alter vy dc = -0.25
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_n.txt vyv vout
let vo_np_mv = vout[length(vout) - 1] * 1e3
echo "vo_np_mv = $&vo_np_mv"
.endc
.end
