* core_tb: brisqm_core alone at the corner
*------------------------------------------------------------------------------
* core_tb.sp                beta, nonlinearity, mirror node, power-down
*------------------------------------------------------------------------------
* SUM and VREF held at vdd/2 (VREF only a reference: no core port)
.option num_threads=1

VDDA vdda 0 {vdd}
* differential inputs: VXD = Vx, VYD = Vy; each leg moves by half of it around vdd/2
VCM vcm 0 {vdd/2}
VXD vxd 0 0
VYD vyd 0 0
EXP xp vcm vxd 0 0.5
EXN xn vcm vxd 0 -0.5
EYP yp vcm vyd 0 0.5
EYN yn vcm vyd 0 -0.5
VSUM sum 0 {vdd/2}
VREF vref 0 {vdd/2}
VISO iso 0 0
* PD: 0 in .op and .dc (pulse's first value); rises to vdd at 100 ns in the transient
VPD pd 0 pulse(0 {vdd} 100n 1n 1n 10 20)
* stand-in for brisqm_bias's IB_CORE: 10 uA into IBN, off in power-down
IIBN vdda ibn pulse(10u 0 100n 1n 1n 10 20)
X1 vdda 0 xp xn yp yn sum iso pd ibn brisqm_core

.control
set num_threads=1
set ok = 1

* ---- operating point at Vx = Vy = 0
op
let idd_ua = -i(vdda) * 1e6
let vdn_mv = (v(x1.dn) - v(vref)) * 1e3
set idd_s = $&idd_ua
set vdn_s = $&vdn_mv

* ---- Vx sweep at Vy = +250 mV, then at Vy = -250 mV
alter VYD dc = 0.25
dc VXD -0.25 0.25 0.005
let xa = v(vxd)
let ia = i(vsum)
let ua = xa * 0.25
alter VYD dc = -0.25
dc VXD -0.25 0.25 0.005
let xb = v(vxd)
let ib = i(vsum)
let ub = xb * (-0.25)
let xa = dc1.xa
let ia = dc1.ia
let ua = dc1.ua

* ---- least squares of I = a*(Vx*Vy) + c over both curves; beta = -4a
let na = length(xa)
let nb = length(xb)
let n = na + nb
let su = mean(ua) * na + mean(ub) * nb
let si = mean(ia) * na + mean(ib) * nb
let suu = mean(ua * ua) * na + mean(ub * ub) * nb
let sui = mean(ua * ia) * na + mean(ub * ib) * nb
let a = (n * sui - su * si) / (n * suu - su * su)
let c = (si - a * su) / n
let beta = -4 * a
let fs = beta * 0.0625 / 4

* ---- nonlinearity: each curve against its own straight line in Vx
let ma = (mean(xa * ia) - mean(xa) * mean(ia)) / (mean(xa * xa) - mean(xa) * mean(xa))
let ca = mean(ia) - ma * mean(xa)
let ra = abs(ia - (ma * xa + ca))
let mb = (mean(xb * ib) - mean(xb) * mean(ib)) / (mean(xb * xb) - mean(xb) * mean(xb))
let cb = mean(ib) - mb * mean(xb)
let rb = abs(ib - (mb * xb + cb))
let rmax = vecmax(ra)
if vecmax(rb) > rmax
  let rmax = vecmax(rb)
end
let nonlin = 100 * rmax / fs
if beta < 100u
  echo "core_tb: error: fitted beta is not positive and sizeable (sign or wiring)"
  set ok = 0
end
let beta_ua = beta * 1e6
let c_ua = c * 1e6
set beta_s = $&beta_ua
set c_s = $&c_ua
set nonlin_s = $&nonlin

* ---- power-down current from a transient (PD rises at 100 ns)
tran 2n 1.1u
let ipd = -1
meas tran ipd avg i(vdda) from=0.6u to=1.1u
if ipd = -1
  echo "core_tb: error: meas of the power-down current failed"
  set ok = 0
end
let ipd_ua = -ipd * 1e6

echo "beta_ua_v2 = $beta_s"
echo "isum_offset_ua = $c_s"
echo "nonlin_pct = $nonlin_s"
echo "idd_ua = $idd_s"
echo "vdiode_minus_vref_mv = $vdn_s"
echo "idd_pd_ua = $&ipd_ua"
if $ok = 0
  echo "core_tb: FAILED"
end
.endc
.end
