* dc_family: the datasheet's DC family of brisqm_analog
*------------------------------------------------------------------------------
* dc_family.sp              Vo against Vx at five Vy
*------------------------------------------------------------------------------
.include netlist/brisqm_analog.spice

* supplies and reference
VDDA   vdda  0     {vdd}
VSSA   vssa  0     0
VIREFS irefs 0     {vdd}
IIREF  irefs iref  20u

* inputs through the datasheet's 10 ohm drivers
VCM    cm    0     0.9
VX     vx    0     0
VY     vy    0     0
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

* datasheet load
CL     vo    vssa  2p
RL     vo    vssa  100k

.control
set num_threads=1
op
let idd_ma = -i(vdda) * 1e3
echo "idd_ma = $&idd_ma"

* Vy = -250 mV
alter vy dc = -0.25
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_family_m250.txt vyv vout
let vo_m250_mv = vout[length(vout) - 1] * 1e3
echo "vo_m250_mv = $&vo_m250_mv"

* Vy = -125 mV
alter vy dc = -0.125
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_family_m125.txt vyv vout
let vo_m125_mv = vout[length(vout) - 1] * 1e3
echo "vo_m125_mv = $&vo_m125_mv"

* Vy = 0
alter vy dc = 0
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_family_0.txt vyv vout
let vo_0_mv = vout[length(vout) - 1] * 1e3
echo "vo_0_mv = $&vo_0_mv"

* Vy = +125 mV
alter vy dc = 0.125
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_family_p125.txt vyv vout
let vo_p125_mv = vout[length(vout) - 1] * 1e3
echo "vo_p125_mv = $&vo_p125_mv"

* Vy = +250 mV
alter vy dc = 0.25
dc vx -0.25 0.25 0.005
let vout = v(vo) - v(vref)
let vyv = v(vy)
wrdata dc_family_p250.txt vyv vout
let vo_p250_mv = vout[length(vout) - 1] * 1e3
echo "vo_p250_mv = $&vo_p250_mv"
.endc
.end
