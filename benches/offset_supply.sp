* offset_supply: calibrated at one end of the supply range, read at the other
*------------------------------------------------------------------------------
* offset_supply.sp          one mismatch sample; run by scripts/offset.tcl
*------------------------------------------------------------------------------
* VOS_LO_MV and VOS_HI_MV are the comparator's offsets at 1.62 and 1.98 V, written in
* by scripts/offset.tcl from offset_comp; left as words, they stop the run.
.include netlist/brisqm_analog.spice
.csparam vdd_min = 1.62
.csparam vdd_max = 1.98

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
* the code is one source; each Di is bit i of it, at VDDA's level as VDDD moves with it
VCODE code 0 64
.include benches/code.spice
xcode  code  vdda  d0 d1 d2 d3 d4 d5 d6 brisqm_code
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL vo vssa 2p
RL vo vssa 100k

* each op starts afresh, and plain Newton fails on the macro from its junction guess;
* noopiter goes straight to gmin stepping (same figures, 28% less time on one sample)
.option noopiter

.control
set num_threads=1
let vos_lo = VOS_LO_MV * 1e-3
let vos_hi = VOS_HI_MV * 1e-3
set vos_0 = "$&vos_lo"
set vos_1 = "$&vos_hi"
let t = vdd_min
set end_0 = "$&t"
let t = vdd_max
set end_1 = "$&t"
op

* The search of brisqm_ctrl at each end, ISO = 1: the trial bit stays where the comparator
* sees VO above VREF + its offset at that supply. The code found is then held, released,
* and read at the same end and at the other.
foreach k 0 1
  if $k = 0
    set here = $end_0
    set there = $end_1
    set vos = $vos_0
  else
    set here = $end_1
    set there = $end_0
    set vos = $vos_1
  end
  alter vdda dc = $here
  alter virefs dc = $here
  alter viso dc = $here
  set code = 0
  foreach w 64 32 16 8 4 2 1
    let t = $code + $w
    set trial = "$&t"
    alter vcode dc = $trial
    op
    if v(vo) - v(vref) gt $vos
      set code = $trial
    end
  end
  set code_$k = $code
  alter vcode dc = $code
  alter viso dc = 0
  op
  let t = (v(vo) - v(vref)) * 1e3
  set same_$k = "$&t"
  alter vdda dc = $there
  alter virefs dc = $there
  op
  let t = (v(vo) - v(vref)) * 1e3
  set other_$k = "$&t"
end

let cal_code_lo = $code_0
let cal_code_hi = $code_1
let vo_lo_cal_lo_mv = $same_0
let vo_lo_cal_hi_mv = $other_1
let vo_hi_cal_hi_mv = $same_1
let vo_hi_cal_lo_mv = $other_0
let offset_over_supply_mv = abs(vo_hi_cal_lo_mv)
if abs(vo_lo_cal_hi_mv) gt offset_over_supply_mv
  let offset_over_supply_mv = abs(vo_lo_cal_hi_mv)
end
echo "cal_code_lo = $&cal_code_lo"
echo "cal_code_hi = $&cal_code_hi"
echo "vo_lo_cal_lo_mv = $&vo_lo_cal_lo_mv"
echo "vo_hi_cal_lo_mv = $&vo_hi_cal_lo_mv"
echo "vo_hi_cal_hi_mv = $&vo_hi_cal_hi_mv"
echo "vo_lo_cal_hi_mv = $&vo_lo_cal_hi_mv"
echo "offset_over_supply_mv = $&offset_over_supply_mv"
.endc
.end
