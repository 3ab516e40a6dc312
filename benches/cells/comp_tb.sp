* comp_tb: brisqm_comp alone at the corner
*------------------------------------------------------------------------------
* comp_tb.sp                decision time, offset, hysteresis, power-down
*------------------------------------------------------------------------------
* input steps sit in the reset phase, away from the STROBE edges

* tight tolerances: the default reltol (1e-3 of a 1.36 V preamp node) blurs the trip point by ~0.7 mV
.option num_threads=1 reltol=1e-5 abstol=1e-14 vntol=1e-8

.param vref={vdd/2}
.param vin=1m

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VREF vref 0 {vref}
* VO: steps of +-vin, then the slow ramps, then +vin before power-down
VO vo 0 pwl(0 {vref-vin} 1.02u {vref-vin} 1.021u {vref+vin} 2.02u {vref+vin} 2.021u {vref-vin}
+ 3.02u {vref-vin} 3.021u {vref-2m} 23.02u {vref+2m} 43.02u {vref-2m} 43.021u {vref+vin})
VSTR strobe 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
VPD pd 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 43.52u 0 43.521u {vdd})
* stand-in for brisqm_bias's IB_COMP output: 10 uA from VDDA into IBN, off in power-down
IIBN vdda ibn pwl(0 10u 43.52u 10u 43.521u 0)
* load of the CMP net (logic input)
CCMP cmp 0 10f

XDUT vdda vssa vo vref strobe cmp ibn pd brisqm_comp

.control
set num_threads=1
save v(cmp) v(strobe) v(vo) v(vref) v(vdda) v(xdut.pop) v(xdut.pon) i(vdda)
tran 0.1n 45.5u
let bad = 0
let vdiff = v(xdut.pop) - v(xdut.pon)
let vh = 0.9
* --- every measure starts from a sentinel; a failed meas keeps the sentinel ---
let tcr = -1
meas tran tcr when v(cmp)=0.9 rise=1 from=1.0u
let tsr = -1
meas tran tsr when v(strobe)=0.9 rise=1 from=1.0u
let vcp = -1
meas tran vcp find v(cmp) at=1.99u
let vcn = -1
meas tran vcn find v(cmp) at=2.99u
let vdp = -99
meas tran vdp find vdiff at=1.99u
let vdn = -99
meas tran vdn find vdiff at=2.99u
let idd = 1
meas tran idd avg i(vdda) from=1u to=3u
let iddpd = 1
meas tran iddpd avg i(vdda) from=44u to=45.5u
let vcpd = -1
meas tran vcpd find v(cmp) at=45.5u
let tup = -1
meas tran tup when v(cmp)=0.9 rise=1 from=3.01u
let tdn = -1
meas tran tdn when v(cmp)=0.9 fall=1 from=23.01u

if tcr < 0 | tsr < 0
  echo "ERROR: t_decide measures failed"
  let bad = bad + 1
else
  let t_decide_ns = (tcr - tsr)*1e9
  echo "t_decide_ns = $&t_decide_ns"
end
if vcp < 0 | vcn < 0
  echo "ERROR: cmp_pos/cmp_neg measures failed"
  let bad = bad + 1
else
  let cmp_pos = vcp gt vh
  let cmp_neg = vcn gt vh
  echo "cmp_pos = $&cmp_pos"
  echo "cmp_neg = $&cmp_neg"
end
if tup < 0 | tdn < 0
  echo "ERROR: offset ramp measures failed"
  let bad = bad + 1
else
* the strobe that tripped CMP rose at 50 ns + k*100 ns; input there from the ramp equation
  let ksu = floor((tup - 50n)/100n)
  let tsu = 50n + ksu*100n
  let ksd = floor((tdn - 50n)/100n)
  let tsd = 50n + ksd*100n
  let vup = -2m + 4m*(tsu - 3.02u)/20u - 0.01m
  let vdn2 = 2m - 4m*(tsd - 23.02u)/20u + 0.01m
  let vos_mv = (vup + vdn2)/2*1e3
  let vos_hyst_mv = (vup - vdn2)*1e3
  echo "vos_mv = $&vos_mv"
  echo "vos_hyst_mv = $&vos_hyst_mv"
end
if idd > 0 | iddpd > 0
  echo "ERROR: supply current measures failed"
  let bad = bad + 1
else
  let idd_ua = -idd*1e6
  let idd_pd_ua = -iddpd*1e6
  echo "idd_ua = $&idd_ua"
  echo "idd_pd_ua = $&idd_pd_ua"
end
if vdp < -90 | vdn < -90
  echo "ERROR: preamp gain measures failed"
  let bad = bad + 1
else
  let preamp_gain = (vdp - vdn)/2m
  echo "preamp_gain = $&preamp_gain"
end
if vcpd < 0
  echo "ERROR: cmp_pd measure failed"
  let bad = bad + 1
else
  let cmp_pd = vcpd gt vh
  echo "cmp_pd = $&cmp_pd"
end
if bad > 0
  echo "ERROR: $&bad measure groups failed"
end
.endc
.end
