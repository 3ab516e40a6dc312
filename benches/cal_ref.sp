* cal_ref: nulling code of brisqm_analog over all 128 codes
*------------------------------------------------------------------------------
* cal_ref.sp                code sweep in the calibration state
*------------------------------------------------------------------------------
.include netlist/brisqm_analog.spice

VDDA   vdda   0      {vdd}
VSSA   vssa   0      0
VIREFS irefs  0      {vdd}
VX     vx     0      0
VY     vy     0      0
* inputs: CM 0.9 V, 10 ohm drivers
.include benches/inputs.spice
VCM    cm     0      0.9
xin cm vx vy xp xn yp yn brisqm_drive
IIREF2 irefs  iref2  20u
VPD2   pd2    0      0
VISO2  iso2   0      {vdd}
VSTB2  stb2   0      0
VCODE  code   0      64
BD0    d0     0      V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
BD1    d1     0      V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BD2    d2     0      V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BD3    d3     0      V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BD4    d4     0      V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BD5    d5     0      V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BD6    d6     0      V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
xref vdda vssa xp xn yp yn vo2 vref2 iref2 pd2 iso2 stb2 cmp2 d0 d1 d2 d3 d4 d5 d6
+ brisqm_analog
CL2    vo2    vssa   2p
RL2    vo2    vssa   100k

* each code of the sweep is solved as a new operating point (HSPICE mode, signoff's
* start-up file), and each ends in gmin stepping; noopiter goes there at once (same
* nulling code, 12% less time at ss_cold)
.option noopiter

.control
set num_threads=1
dc vcode 0 127 1
let absout = abs(v(vo2) - v(vref2))
let code_null = 0
let k = 0
while k < 128
  if absout[k] <= vecmin(absout)
    let code_null = k
  end
  let k = k + 1
end
echo "code_null = $&code_null"
* code 64, as the first trial
let vo_code64_mv = (v(vo2)[64] - v(vref2)[64]) * 1e3
echo "vo_code64_mv = $&vo_code64_mv"
.endc
.end
