* dac: differential nonlinearity of brisqm_dac alone
*------------------------------------------------------------------------------
* dac.sp                    all 128 codes into SUM at VDDA/2
*------------------------------------------------------------------------------

* supplies and bias
VDDA   vdda   0      {vdd}
VSSA   vssa   0      0
VPD    pd     0      0
IIBN   vdda   ibn    10u
VSUM   sum    0      {vdd/2}

* code bits from one swept source
VCODE  code   0      0
BD0    d0     0      V = {vdd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
BD1    d1     0      V = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
BD2    d2     0      V = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
BD3    d3     0      V = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
BD4    d4     0      V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BD5    d5     0      V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BD6    d6     0      V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))

xdut vdda vssa sum d0 d1 d2 d3 d4 d5 d6 ibn pd brisqm_dac

.control
set num_threads=1
dc vcode 0 127 1
let ii = i(vsum)
if length(ii) ne 128
  echo "dac: ERROR the sweep did not reach all 128 codes"
  quit 1
end

* steps in LSB of the DAC's own mean step
let lsb  = (ii[127] - ii[0]) / 127
let step = ii[1,127] - ii[0,126]
let dnl  = abs(step / lsb - 1)
let dnl_lsb  = vecmax(dnl)
let lsb_na   = lsb * 1e9
let ifs_ua   = (ii[127] - ii[0]) / 2 * 1e6
let imid_na  = ii[64] * 1e9
let step_min = vecmin(step / lsb)
let step_max = vecmax(step / lsb)
echo "dnl_lsb = $&dnl_lsb"
echo "lsb_na = $&lsb_na"
echo "i_fs_ua = $&ifs_ua"
echo "i_mid_na = $&imid_na"
echo "step_min_lsb = $&step_min"
echo "step_max_lsb = $&step_max"
.endc
.end
