* offset_main: offsets before and after calibration of brisqm_analog, one mismatch sample
* per run. Run by scripts/offset.tcl (bench offset) beside benches/offset_comp.sp, which
* measures one more comparator's offset; that script prints offset_after_cal_mv.
* brisqm_analog with ideal controls (R8) in the calibration state: PD = 0, ISO = 1
* (squarer gates at the inputs' own common mode, Vx = Vy = 0).
*   offset_before_cal_mv  V(VO) - V(VREF) at code 64
*   offset_before_cal_ua  the same as a current at SUM, in units of the DAC's nominal LSB
*                         current (3.33 uA / 64) through this run's own LSB voltage step
*   code_null             the code with the smallest |V(VO) - V(VREF)| of all 128
*   residual_mv           that smallest |V(VO) - V(VREF)|
*   dac_max_step_mv       the largest output step between adjacent codes
*   dac_min_step_mv       the smallest (design review R1: every step 1 +- 0.1 LSB without
*                         mismatch)
*   vref_shift_mv         how far V(VREF) moves over the codes (R1: at most 1 mV)
*   offset_trim_mv        V(VO) - V(VREF) at code_null in operation (ISO = 0), inputs at
*                         VDDA/2, Vx = Vy = 0
*   offset_cm09_mv        the same with all four inputs at 0.9 V whatever the supply (a
*                         driver fixed at 0.9 V; second review of the plan, case 3), after
*                         a search with the inputs already there; offset_cm09_abs_mv is its
*                         magnitude
.include netlist/brisqm_analog.spice

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VIREFS irefs 0 {vdd}
IIREF irefs iref 20u
VXP xp 0 {vdd/2}
VXN xn 0 {vdd/2}
VYP yp 0 {vdd/2}
VYN yn 0 {vdd/2}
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
* All 128 codes in the calibration state, at the input common mode VDDA/2 (cm 0) and at
* 0.9 V (cm 1). A current-steering DAC into a virtual ground adds its bits' currents, so
* V(VO) at every code is built from eight operating points (code 0 and each one-bit code);
* the three codes about the best predicted one are then simulated for the residual and the
* nulling code, and the two codes of the largest predicted step for that step. A full
* 128-point sweep took 42 s a corner and sample, this about 4; on one tt sample the
* prediction's largest step was 2.30 mV against 2.36 mV from the full sweep.
set codes = ( 0 1 2 4 8 16 32 64 )
* at 1.8 V the two common modes are one: the second search is then the first's
let same = abs(v(vdda) / 2 - 0.9) lt 1e-6
if same
  set cmlist = ( 0 )
  set cmtwo = 0
else
  set cmlist = ( 0 1 )
  set cmtwo = 1
end
foreach cm $cmlist
  if $cm = 1
    alter vxp dc = 0.9
    alter vxn dc = 0.9
    alter vyp dc = 0.9
    alter vyn dc = 0.9
  end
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
  set minstep_$cm = "$&t"
  let t = abs(pred[127] - pred[0]) / 127 * 1e3
  set lsb_$cm = "$&t"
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
  set vrefshift_$cm = "$&t"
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
  set maxstep_$cm = "$maxstep"
  set resid_$cm = "$resid"
  set null_$cm = "$nullc"
  alter vcode dc = $nullc
  alter viso dc = 0
  op
  let t = (v(vo) - v(vref)) * 1e3
  set trim_$cm = "$&t"
end
if $cmtwo = 0
  set null_1 = "$null_0"
  set trim_1 = "$trim_0"
end
let code_null = $null_0
let residual_mv = $resid_0 * 1e3
let dac_max_step_mv = $maxstep_0
let dac_min_step_mv = $minstep_0
let lsb_mv = $lsb_0
let vref_shift_mv = $vrefshift_0
let offset_before_cal_ua = $before_mv / lsb_mv * 3.33 / 64
let offset_trim_mv = $trim_0
let offset_cm09_mv = $trim_1
let offset_cm09_abs_mv = abs(offset_cm09_mv)
echo "code_null = $&code_null"
echo "residual_mv = $&residual_mv"
echo "dac_max_step_mv = $&dac_max_step_mv"
echo "dac_min_step_mv = $&dac_min_step_mv"
echo "lsb_mv = $&lsb_mv"
echo "vref_shift_mv = $&vref_shift_mv"
echo "offset_before_cal_ua = $&offset_before_cal_ua"
echo "offset_trim_mv = $&offset_trim_mv"
echo "code_cm09 = $null_1"
echo "offset_cm09_mv = $&offset_cm09_mv"
echo "offset_cm09_abs_mv = $&offset_cm09_abs_mv"
.endc
.end
