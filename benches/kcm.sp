* kcm: k of brisqm_analog against the input common mode
*------------------------------------------------------------------------------
* kcm.sp                    DC transfer at CM 0.8, 0.9 and 1.0 V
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

.control
set num_threads=1
op
foreach cmv 0.8 0.9 1.0
  alter vcm dc = $cmv
  alter vy dc = 0.25
  dc vx -0.25 0.25 0.005
  let vout = v(vo) - v(vref)
  let vyv = v(vy)
  wrdata kcm_{$cmv}_p.txt vyv vout
  alter vy dc = -0.25
  dc vx -0.25 0.25 0.005
  let vout = v(vo) - v(vref)
  let vyv = v(vy)
  wrdata kcm_{$cmv}_n.txt vyv vout
end
.endc
.end
