* dac_tb: brisqm_dac alone at the corner
*------------------------------------------------------------------------------
* dac_tb.sp                 steps, linearity, power-down, wake-up
*------------------------------------------------------------------------------
* current is into SUM, held at vdd/2
.option num_threads=1
* gear and tight tolerances: with trap and default tolerances the transient current into SUM drifts
* by tens of nA for microseconds after the wake-up although every node has settled (numerical);
* abstol 1e-14 stops at the wake-up edge on the 256-unit diode
.option method=gear reltol=1e-5 abstol=1e-13 chgtol=1e-16


VDDA vdda 0 {vdd}
VSSA vssa 0 0
* 0 V meters in series with each copy's VDDA pin
Vmd vdda vdda_d 0
Vmp vdda vdda_p 0
Vmw vdda vdda_w 0

* --- main copy: code sweep ---
VCODE code 0 0
BD0 d0 0 V = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
BD1 d1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BD2 d2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BD3 d3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BD4 d4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BD5 d5 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BD6 d6 0 V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
VPD pd 0 0
VSUM sum 0 {vdd/2}
IIBN vdda ibn 10u
xd vdda_d vssa sum d0 d1 d2 d3 d4 d5 d6 ibn pd brisqm_dac

* --- power-down copy: PD = 1, code 85 (1010101), no IBN current (the bias is off in PD) ---
VHI hi 0 {vdd}
VPDH pdh 0 {vdd}
VSUMP sump 0 {vdd/2}
xp vdda_p vssa sump hi 0 hi 0 hi 0 hi ibnp pdh brisqm_dac

* --- wake-up copy: code 64, PD falls at 1 us, IBN current starts at 1 us ---
VPDW pdw 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
IIBNW vdda ibnw pwl(0 0 1u 0 1.01u 10u)
VSUMW sumw 0 {vdd/2}
xw vdda_w vssa sumw 0 0 0 0 0 0 hi ibnw pdw brisqm_dac

.control
set num_threads=1
* ---- idd at code 64 (operating point)
alter vcode dc = 64
op
let idd = i(vmd) * 1e6
echo "idd_ua = $&idd"
let vs0 = v(sum)
set vs0 = "$&vs0"
* ---- all 128 codes
dc vcode 0 127 1
let ii = i(vsum)
let n = length(ii)
if n = 128
  let ifs = (ii[127] - ii[0]) / 2 * 1e6
  let imid = ii[64] * 1e9
  let lsb = (ii[127] - ii[0]) / 127
  let lsbn = lsb * 1e9
  let stp = ii[1,127] - ii[0,126]
  let dnl = abs(stp / lsb - 1)
  let dnlmax = vecmax(dnl)
  let kk = vector(128)
  let inl = abs((ii - ii[0] - kk * lsb) / lsb)
  let inlmax = vecmax(inl)
else
  let ifs = -1
  let imid = -1
  let lsbn = -1
  let dnlmax = -1
  let inlmax = -1
end
echo "i_fs_ua = $&ifs"
echo "i_mid_na = $&imid"
echo "i_lsb_na = $&lsbn"
echo "dnl_max_lsb = $&dnlmax"
echo "inl_max_lsb = $&inlmax"
* ---- sensitivity to the SUM voltage at code 127
alter vcode dc = 127
let vlo = $vs0 - 0.01
alter vsum dc = $&vlo
op
let ilo = i(vsum)
set ilo = "$&ilo"
let vhi = $vs0 + 0.01
alter vsum dc = $&vhi
op
let ihi = i(vsum)
let dsum = (ihi - $ilo) * 1e9
echo "dsum_na = $&dsum"
* ---- transient: power-down copy and wake-up copy
alter vsum dc = $vs0
alter vcode dc = 64
tran 5n 8u
let ipd = -1
let isp = -1
meas tran ipd avg i(vmp) from=1u to=2u
meas tran isp avg i(vsump) from=1u to=2u
let ipd_ua = ipd * 1e6
let isp_na = isp * 1e9
echo "idd_pd_ua = $&ipd_ua"
echo "isum_pd_na = $&isp_na"
let iw = i(vsumw)
let nw = length(iw)
let ifin = iw[nw - 1]
let tol = 26e-9
let k = nw - 1
let last = 0
while k > 0
  if abs(iw[k] - ifin) > tol
    let last = time[k]
    break
  end
  let k = k - 1
end
let wake = (last - 1e-6) * 1e6
let ifin_na = ifin * 1e9
echo "wake_final_na = $&ifin_na"
echo "wake_us = $&wake"
.endc
.end
