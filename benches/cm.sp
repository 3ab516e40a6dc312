* cm: output shift over the input common mode, trim fixed
*------------------------------------------------------------------------------
* cm.sp                     VO - VREF over input CM and supply
*------------------------------------------------------------------------------
.include netlist/brisqm_analog.spice

* supplies and reference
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

* ideal controls: calibration state, code from VCODE
VPD    pd    0     0
VISO   iso   0     {vdd}
VSTB   strobe 0    0
VCODE  code  0     0
BD0    d0    0     V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
BD1    d1    0     V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BD2    d2    0     V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BD3    d3    0     V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BD4    d4    0     V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BD5    d5    0     V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BD6    d6    0     V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL     vo    vssa  2p
RL     vo    vssa  100k

.control
set num_threads=1
* range beyond the two common modes
set cmx = 0.1
op
let vddv = v(vdda)
set vddv = "$&vddv"
let t = v(vdda) / 2
let lo = t
let hi = 0.9
if t gt 0.9
  let lo = 0.9
  let hi = t
end
let cm_lo_v = lo - $cmx
let cm_hi_v = hi + $cmx
set lo = "$&cm_lo_v"
set hi = "$&cm_hi_v"
* search at CM 0.9 V, ISO = 1, as brisqm_ctrl
set code = 0
foreach w 64 32 16 8 4 2 1
  let t = $code + $w
  set trial = "$&t"
  alter vcode dc = $trial
  op
  if v(vo) gt v(vref)
    set code = $trial
  end
end
alter vcode dc = $code
op
let resid_cal_mv = (v(vo) - v(vref)) * 1e3
let code_trim = $code
echo "code_trim = $&code_trim"
echo "resid_cal_mv = $&resid_cal_mv"
* released: CM steps, trim fixed
alter viso dc = 0
set vmin = 1e6
set vmax = -1e6
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let c = $lo + $k * ($hi - $lo) / 10
  alter vcm dc = $&c
  op
  let t = (v(vo) - v(vref)) * 1e3
  echo "STEP $&c $&t"
  if t lt $vmin
    set vmin = "$&t"
  end
  if t gt $vmax
    set vmax = "$&t"
  end
end
let shift_mv = $vmax - $vmin
echo "cm_lo_v = $lo"
echo "cm_hi_v = $hi"
echo "shift_mv = $&shift_mv"
* supply +-50 mV at CM 0.9 V: supply_mv_per_v
alter vcm dc = 0.9
op
let vo_cm09_mv = (v(vo) - v(vref)) * 1e3
echo "vo_cm09_mv = $&vo_cm09_mv"
let t = $vddv + 0.05
alter vdda dc = $&t
op
let vup = v(vo) - v(vref)
set vup = "$&vup"
let t = $vddv - 0.05
alter vdda dc = $&t
op
let supply_mv_per_v = (v(vo) - v(vref) - $vup) / (-0.1) * 1e3
echo "supply_mv_per_v = $&supply_mv_per_v"
.endc
.end
