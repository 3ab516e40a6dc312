* dc: DC transfer of brisqm_analog at two input common modes
*------------------------------------------------------------------------------
* dc.sp                     k and nonlinearity at 0.9 V and VDDA/2
*------------------------------------------------------------------------------
.include netlist/brisqm_analog.spice

* supplies and reference
VDDA   vdda  0     {vdd}
VSSA   vssa  0     0
VIREFS irefs 0     {vdd}
IIREF  irefs iref  20u

* inputs through the datasheet's 10 ohm drivers (C3)
VCM    cm    0     0.9
VX     vx    0     0
VY     vy    0     0.25
.include benches/inputs.spice
xin    cm vx vy xp xn yp yn brisqm_drive

* ideal controls: running, code 64
VPD    pd    0     0
VISO   iso   0     0
VSTB   strobe 0    0
VD0    d0    0     0
VD1    d1    0     0
VD2    d2    0     0
VD3    d3    0     0
VD4    d4    0     0
VD5    d5    0     0
VD6    d6    0     {vdd}
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL     vo    vssa  2p
RL     vo    vssa  100k

* in ngspice's HSPICE mode (signoff's start-up file) every sweep point is solved as a
* new operating point, and each ends in gmin stepping; noopiter goes there at once
* (same figures, 18% fewer iterations)
.option noopiter

.control
set num_threads=1
op
let pd_v = v(pd)
let iso_v = v(iso)
let idd_ma = -i(vdda) * 1e3
echo "pd_v = $&pd_v"
echo "iso_v = $&iso_v"
echo "idd_ma = $&idd_ma"
let half = v(vdda) / 2
let cm_mid_v = half
echo "cm_mid_v = $&cm_mid_v"
set half = "$&half"
* common mode 0.9 V
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_p.txt vyv vout
let vo_pp_mv = vout[length(vout) - 1] * 1e3
let vo_pn_mv = vout[0] * 1e3
echo "vo_pp_mv = $&vo_pp_mv"
echo "vo_pn_mv = $&vo_pn_mv"
alter vy dc = -0.25
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_n.txt vyv vout
* common mode VDDA/2
alter vcm dc = $half
alter vy dc = 0.25
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_mp.txt vyv vout
alter vy dc = -0.25
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_mn.txt vyv vout
* differential input resistance at X: Vx = 250 mV, Vy = 0, CM 0.9 V
alter vcm dc = 0.9
alter vy dc = 0
alter vx dc = 0.25
op
let rin_x_kohm = 0.25 / ((v(xin.xps) - v(xp)) / rdrv_ohm) / 1e3
echo "rin_x_kohm = $&rin_x_kohm"
.endc
.end
