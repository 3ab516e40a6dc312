* offset_main: offsets of brisqm_analog before and after the trim search
*------------------------------------------------------------------------------
* offset_main.sp            one mismatch sample; run by scripts/offset.tcl
*------------------------------------------------------------------------------
.include netlist/brisqm_analog.spice

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VIREFS irefs 0 {vdd}
IIREF irefs iref 20u
* inputs: CM 0.9 V, 10 ohm drivers
.include benches/inputs.spice
VX vx 0 0
VY vy 0 0
VCM    cm     0      0.9
xin cm vx vy xp xn yp yn brisqm_drive
VPD pd 0 0
VISO iso 0 {vdd}
VSTB strobe 0 0
* The code is one source; each Di is bit i of it.
VCODE code 0 64
BD0 d0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
BD1 d1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BD2 d2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BD3 d3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BD4 d4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BD5 d5 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BD6 d6 0 V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL vo vssa 2p
RL vo vssa 100k

* each op starts afresh, and plain Newton fails on the macro from its junction guess;
* noopiter goes straight to gmin stepping (same figures, 13% less time on one sample)
.option noopiter

.control
set num_threads=1
op
* the operating point with ideal controls (design review R8)
let pd_v = v(pd)
let iso_v = v(iso)
let idd_ma = -i(vdda) * 1e3
echo "pd_v = $&pd_v"
echo "iso_v = $&iso_v"
echo "idd_ma = $&idd_ma"
let vo64 = v(vo) - v(vref)
let offset_before_cal_mv = vo64 * 1e3
echo "offset_before_cal_mv = $&offset_before_cal_mv"
set before_mv = "$&offset_before_cal_mv"
let vddv = v(vdda)
set vddv = "$&vddv"
*
* All 128 codes in the calibration state. A current-steering DAC into a virtual ground
* adds its bits' currents, so V(VO) at every code is built from eight operating points
* (code 0 and each one-bit code); the three codes about the best predicted one are then
* simulated for the residual and the nulling code, and the two codes of the largest
* predicted step for that step. A full 128-point sweep took 42 s a corner and sample, this
* about 4; on one tt sample the prediction's largest step was 2.30 mV against 2.36 mV from
* the full sweep.
set codes = ( 0 1 2 4 8 16 32 64 )
alter viso dc = $vddv
foreach c $codes
  alter vcode dc = $c
  op
  let t = v(vo) - v(vref)
  set w$c = "$&t"
  let t = v(vref)
  set r$c = "$&t"
end
let dw = vector(7)
let dw[0] = $w1 - $w0
let dw[1] = $w2 - $w0
let dw[2] = $w4 - $w0
let dw[3] = $w8 - $w0
let dw[4] = $w16 - $w0
let dw[5] = $w32 - $w0
let dw[6] = $w64 - $w0
let pred = vector(128)
let code = 0
while code < 128
  let c = code
  let acc = $w0
  let bit = 0
  while bit < 7
    let b = c - 2 * floor(c / 2)
    let acc = acc + b * dw[bit]
    let c = floor(c / 2)
    let bit = bit + 1
  end
  let pred[code] = acc
  let code = code + 1
end
let absp = abs(pred)
let best = 0
let k = 0
while k < 128
  if absp[k] <= vecmin(absp)
    let best = k
  end
  let k = k + 1
end
let steps = abs(pred[1,127] - pred[0,126])
let kmax = 0
let k = 0
while k < 127
  if steps[k] >= vecmax(steps)
    let kmax = k
  end
  let k = k + 1
end
let t = vecmax(steps) * 1e3
set maxstep = "$&t"
let kmax1 = kmax + 1
set kmax = "$&kmax"
set kmax1 = "$&kmax1"
let t = vecmin(steps) * 1e3
set minstep = "$&t"
let t = abs(pred[127] - pred[0]) / 127 * 1e3
set lsb = "$&t"
let rv = vector(8)
let rv[0] = $r0
let rv[1] = $r1
let rv[2] = $r2
let rv[3] = $r4
let rv[4] = $r8
let rv[5] = $r16
let rv[6] = $r32
let rv[7] = $r64
let t = (vecmax(rv) - vecmin(rv)) * 1e3
set vrefshift = "$&t"
let lo = best - 1
if lo lt 0
  let lo = 0
end
let hi = best + 1
if hi gt 127
  let hi = 127
end
set lo = "$&lo"
set hi = "$&hi"
set best = "$&best"
set resid = 1e9
set nullc = -1
foreach kk $lo $best $hi
  alter vcode dc = $kk
  op
  let t = abs(v(vo) - v(vref))
  if t lt $resid
    set resid = "$&t"
    set nullc = "$kk"
  end
end
* the largest predicted step, simulated: the larger of the two stands
alter vcode dc = $kmax
op
let t = v(vo)
set vk0 = "$&t"
alter vcode dc = $kmax1
op
let t = abs(v(vo) - $vk0) * 1e3
if t gt $maxstep
  set maxstep = "$&t"
end
set maxstep = "$maxstep"
set resid = "$resid"
set null = "$nullc"
alter vcode dc = $nullc
alter viso dc = 0
op
let t = (v(vo) - v(vref)) * 1e3
set trim = "$&t"
* Vx feedthrough at the trimmed code (design review R7): Vy = 0, Vx = +-250 mV DC, over
* the corner's own full scale, the output at Vx = Vy = 250 mV less the output at zero
let t = v(vo) - v(vref)
set vzero = "$&t"
alter vx dc = 0.25
op
let t = v(vo) - v(vref)
set vxp = "$&t"
alter vy dc = 0.25
op
let t = v(vo) - v(vref) - $vzero
set fs = "$&t"
alter vy dc = 0
alter vx dc = -0.25
op
let vx_ft_mv = ($vxp - (v(vo) - v(vref))) / 2 * 1e3
let vx_ft_dbfs = 20 * log10(abs(vx_ft_mv) / abs($fs * 1e3))
let code_null = $null
let residual_mv = $resid * 1e3
let dac_max_step_mv = $maxstep
let dac_min_step_mv = $minstep
let lsb_mv = $lsb
let vref_shift_mv = $vrefshift
let offset_before_cal_ua = $before_mv / lsb_mv * 3.33 / 64
let offset_trim_mv = $trim
let fs_mv = $fs * 1e3
echo "code_null = $&code_null"
echo "residual_mv = $&residual_mv"
echo "dac_max_step_mv = $&dac_max_step_mv"
echo "dac_min_step_mv = $&dac_min_step_mv"
echo "lsb_mv = $&lsb_mv"
echo "vref_shift_mv = $&vref_shift_mv"
echo "offset_before_cal_ua = $&offset_before_cal_ua"
echo "offset_trim_mv = $&offset_trim_mv"
echo "fs_mv = $&fs_mv"
echo "vx_ft_mv = $&vx_ft_mv"
echo "vx_ft_dbfs = $&vx_ft_dbfs"
.endc
.end
