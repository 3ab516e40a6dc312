* offset: offset before and after calibration, one mismatch sample per run (20 seeds at
* tt, ss_cold and ff_hot). brisqm_analog with ideal controls (R8) in the calibration state:
* PD = 0, ISO = 1 (squarer gates at VREF, Vx = Vy = 0 at the operating common mode).
*   offset_before_cal_mv  V(VO) - V(VREF) at code 64
*   offset_before_cal_ua  the same as a current at SUM, in units of the DAC's nominal LSB
*                         current (3.33 uA / 64) through this run's own LSB voltage step
*   code_null             the code with the smallest |V(VO) - V(VREF)| of all 128
*   residual_mv           that smallest |V(VO) - V(VREF)|
*   dac_max_step_mv       the largest output step between adjacent codes
*   vos_comp_mv           input offset of one more brisqm_comp (same sizes, own mismatch),
*                         from a slow ramp strobed at 10 MHz (0.3 mV a decision)
*   offset_after_cal_mv   max(|vos_comp| + dac_max_step, residual)  (design review R5, R6)
*   offset_trim_mv        V(VO) - V(VREF) at code_null in operation (ISO = 0), inputs at
*                         VDDA/2, Vx = Vy = 0
*   offset_cm09_mv        the same with all four inputs at 0.9 V whatever the supply (a
*                         driver fixed at 0.9 V; second review of the plan, case 3), after
*                         a search of all 128 codes with the inputs already there;
*                         offset_cm09_abs_mv is its magnitude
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
* The code is one swept source; each Di is bit i of it, so one DC sweep visits all 128.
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

* The second comparator: + input ramps from -12 mV to +12 mV about vdd/2 over 8 us after a
* 200 ns power-down that clears its latch; strobed at 10 MHz.
VREF2 vref2 0 {vdd/2}
VIN2 vin2 0 PWL(0 {vdd/2 - 12m} 400n {vdd/2 - 12m} 8.4u {vdd/2 + 12m})
VPD2 pd2 0 PWL(0 {vdd} 200n {vdd} 201n 0)
VSTB2 stb2 0 PULSE(0 {vdd} 450n 1n 1n 49n 100n)
IIB2 vdda ib2 10u
xcomp2 vdda vssa vin2 vref2 stb2 cmp2 ib2 pd2 brisqm_comp

.control
set num_threads=1
op
let vo64 = v(vo) - v(vref)
let offset_before_cal_mv = vo64 * 1e3
echo "offset_before_cal_mv = $&offset_before_cal_mv"
set before_mv = "$&offset_before_cal_mv"
* every code, in the calibration state
dc vcode 0 127 1
let vout = v(vo) - v(vref)
let absout = abs(vout)
let residual_mv = vecmin(absout) * 1e3
let code_null = 0
let k = 0
while k < 128
  if absout[k] <= vecmin(absout)
    let code_null = k
  end
  let k = k + 1
end
let steps = abs(vout[1,127] - vout[0,126])
let dac_max_step_mv = vecmax(steps) * 1e3
let lsb_mv = abs(vout[127] - vout[0]) / 127 * 1e3
let offset_before_cal_ua = $before_mv / lsb_mv * 3.33 / 64
echo "code_null = $&code_null"
echo "residual_mv = $&residual_mv"
echo "dac_max_step_mv = $&dac_max_step_mv"
echo "lsb_mv = $&lsb_mv"
echo "offset_before_cal_ua = $&offset_before_cal_ua"
set step_mv = "$&dac_max_step_mv"
set residual = "$&residual_mv"
* the trimmed offset in operation, at the common mode VDDA/2 and at 0.9 V
alter vcode dc = $&code_null
alter viso dc = 0
op
let offset_trim_mv = (v(vo) - v(vref)) * 1e3
echo "offset_trim_mv = $&offset_trim_mv"
alter vxp dc = 0.9
alter vxn dc = 0.9
alter vyp dc = 0.9
alter vyn dc = 0.9
let vddv = v(vdda)
alter viso dc = $&vddv
dc vcode 0 127 1
let absout9 = abs(v(vo) - v(vref))
let code_cm09 = 0
let k = 0
while k < 128
  if absout9[k] <= vecmin(absout9)
    let code_cm09 = k
  end
  let k = k + 1
end
alter vcode dc = $&code_cm09
alter viso dc = 0
op
let offset_cm09_mv = (v(vo) - v(vref)) * 1e3
echo "offset_cm09_mv = $&offset_cm09_mv"
let offset_cm09_abs_mv = abs(offset_cm09_mv)
echo "offset_cm09_abs_mv = $&offset_cm09_abs_mv"
* the second comparator
tran 2n 8.4u 0 5n
let vhalf = v(vdda)[0] / 2
meas tran tflip when v(cmp2)={vhalf} rise=1
* the decision that flipped CMP was made at the strobe edge just before it
let tedge = floor((tflip - 450n) / 100n) * 100n + 450n
let vos = -12m + 24m * (tedge - 400n) / 8u
let vos_comp_mv = vos * 1e3
echo "vos_comp_mv = $&vos_comp_mv"
let after1 = abs(vos_comp_mv) + $step_mv
let offset_after_cal_mv = after1
if $residual gt after1
  let offset_after_cal_mv = $residual
end
echo "offset_after_cal_mv = $&offset_after_cal_mv"
.endc
.end
