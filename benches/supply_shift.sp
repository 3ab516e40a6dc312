* supply_shift: output shift over the supply range with the trim held
*------------------------------------------------------------------------------
* supply_shift.sp           VO - VREF at 1.62 and 1.98 V, codes 32, 64, 96
*------------------------------------------------------------------------------
.include netlist/brisqm_analog.spice

* supplies and reference: the operating point at the corner's supply, then both ends
* of the specification's range at every corner
.csparam vdd_min = 1.62
.csparam vdd_max = 1.98
VDDA   vdda  0     {vdd}
VSSA   vssa  0     0
VIREFS irefs 0     {vdd}
IIREF  irefs iref  20u

* inputs through the datasheet's 10 ohm drivers, Vx = Vy = 0
VCM    cm    0     0.9
VX     vx    0     0
VY     vy    0     0
.include benches/inputs.spice
xin    cm vx vy xp xn yp yn brisqm_drive

* ideal controls, released (ISO = 0); their high level is VDDA's, as VDDD moves with it
VPD    pd    0     0
VISO   iso   0     0
VSTB   strobe 0    0
VCODE  code  0     64
.include benches/code.spice
xcode  code  vdda  d0 d1 d2 d3 d4 d5 d6 brisqm_code
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL     vo    vssa  2p
RL     vo    vssa  100k

.control
set num_threads=1
op
let vdd_corner = v(vdda)
echo "vdd_corner = $&vdd_corner"

* each code at both ends of the range
set worst = 0
foreach c 32 64 96
  alter vcode dc = $c
  alter vdda dc = $&vdd_min
  alter virefs dc = $&vdd_min
  op
  let t = (v(vo) - v(vref)) * 1e3
  set vlo = "$&t"
  alter vdda dc = $&vdd_max
  alter virefs dc = $&vdd_max
  op
  let t = (v(vo) - v(vref)) * 1e3
  let d = t - $vlo
  echo "vo_lo_c$c = $vlo"
  echo "vo_hi_c$c = $&t"
  echo "shift_c$c = $&d"
  if abs(d) gt $worst
    let t = abs(d)
    set worst = "$&t"
  end
end
let shift_mv = $worst
echo "shift_mv = $&shift_mv"
.endc
.end
