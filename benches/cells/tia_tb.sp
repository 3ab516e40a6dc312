* tia_tb: brisqm_tia alone at the corner
*------------------------------------------------------------------------------
* tia_tb.sp                 transresistance, loop, settling, noise, swing
*------------------------------------------------------------------------------
* loop copy: T = H/(1 - H), H = V(SUM)/V(VREF pin)
* circuit temperature, for the resistor noise that is subtracted
BTEMP tdegc 0 V = temper
.option num_threads=1
.param vlow=1.62


VDDA vdda 0 {vdd}
VSSA vssa 0 0
* 0 V meters in series with each copy's VDDA pin
Vmd vdda vdda_d 0
Vmp vdda vdda_p 0
Vml vdda vdda_l 0
VREF vref 0 {vdd/2}
VPD pd 0 0
VPDH pdh 0 {vdd}

* --- main copy: DC, AC, noise, transient ---
xd vdda_d vssa sum vref vo vo ibn pd brisqm_tia
IIBN vdda ibn 10u
IIN vref sum dc 0 ac 1 pwl(0 0 0.5u 0 0.501u 3u)
CS sum vref 1p
RS sum vref 1meg
CL vo vref 2p
RL vo vref 100k

* --- loop-gain copy: AC only on its VREF pin; source model and load return to vref ---
xl vdda_l vssa suml vrefl vol vol ibnl pd brisqm_tia
IIBNL vdda ibnl 10u
VREFL vrefl vref dc 0 ac 1
CSL suml vref 1p
RSL suml vref 1meg
CLL vol vref 2p
RLL vol vref 100k

* --- power-down copy: PD = 1, the bias gives no current in PD ---
xp vdda_p vssa sump vref vop vop ibnp pdh brisqm_tia
CSP sump vref 1p
RSP sump vref 1meg
CLP vop vref 2p
RLP vop vref 100k

* --- wake-up copy: PD falls at 1 us (IBN fed throughout)
VPDW pdw 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vmw vdda vdda_w 0
xw vdda_w vssa sumw vref vow vow ibnw pdw brisqm_tia
IIBNW vdda ibnw 10u
CSW sumw vref 1p
RSW sumw vref 1meg
CLW vow vref 2p
RLW vow vref 100k

* --- swing copy at the lowest supply ---
VDDS vdds 0 {vlow}
VREFS vrefs 0 {vlow/2}
xs vdds vssa sums vrefs vos vos ibns pd brisqm_tia
IIBNS vdds ibns 10u
IINS vrefs sums 0
CSS sums vrefs 1p
RSS sums vrefs 1meg
CLS vos vrefs 2p
RLS vos vrefs 100k

.control
set num_threads=1
set ngbehavior=hs
* ---- operating point
op
let t = v(tdegc)
set tdeg = "$&t"
let vos_mv = (v(vo) - v(vref)) * 1000
let idd = i(vmd) * 1e6
echo "vo_minus_vref_mv = $&vos_mv"
echo "idd_ua = $&idd"
* ---- transresistance
dc iin -1u 1u 1u
let rt = (v(vo)[2] - v(vo)[0]) / 2e-6 / 1000
echo "rt_kohm = $&rt"
let rtabs = abs(rt) * 1000
set rtabs = "$&rtabs"
* ---- swing at 1.62 V: +-11 uA, or more if RF*11 uA < 0.4 V
let imax = 11e-6
if $rtabs * 11e-6 < 0.4
  let imax = 0.4 / $rtabs
end
set imax = "$&imax"
dc iins -$imax $imax $imax
let dn = v(vos)[0] - v(vos)[1]
let up = v(vos)[1] - v(vos)[2]
let ideal = $rtabs * $imax
let swing_ok = (dn >= 0.99 * ideal) & (up >= 0.99 * ideal)
let dn_mv = 1000 * dn
let up_mv = 1000 * up
echo "swing_up_mv = $&dn_mv"
echo "swing_down_mv = $&up_mv"
echo "swing_ok = $&swing_ok"
let swing_ideal_mv = 1000 * ideal
echo "swing_ideal_mv = $&swing_ideal_mv"
* ---- closed-loop bandwidth and loop gain
ac dec 40 1k 1g
let zt = mag(v(vo))
let z0 = zt[0]
let zbw = z0 / sqrt(2)
let bw = -1
let fbw = -1
meas ac fbw when zt = zbw fall=1
if fbw > 0
  let bw = fbw / 1e6
end
echo "bw_mhz = $&bw"
let hh = v(suml) / v(vrefl)
let tt = hh / (1 - hh)
let tmag = mag(tt)
let tph = 180 * cph(tt) / pi
let fc = -1
let pm = -1
let fcx = -1
let phx = 1000
meas ac fcx when tmag = 1 fall=1
if fcx > 0
  let fc = fcx / 1e6
  meas ac phx find tph at=fcx
  if phx < 999
    let pm = 180 + phx
  end
end
let tdc = db(tmag[0])
let ztf = zt[120]
set ztf = "$&ztf"
let fz = frequency[120]
set fz = "$&fz"
echo "pm_deg = $&pm"
echo "fc_mhz = $&fc"
echo "loop_gain_db = $&tdc"
* ---- noise at VO: op-amp share at 1 MHz
noise v(vo) iin dec 10 1k 10meg
echo $curplot
setplot previous
echo $curplot
let fi = 30
let vtot = onoise_spectrum[fi]
let f1 = frequency[fi]
let kt4 = 4 * 1.380649e-23 * ($tdeg + 273.15)
let vres = sqrt(kt4 * (1 / $rtabs + 1 / 1e6)) * $ztf
let vamp = sqrt(vtot^2 - vres^2) * 1e9
echo "noise_f_hz = $&f1"
let vtot_nv = vtot * 1e9
echo "vn_total_nv = $&vtot_nv"
echo "vn_amp_nv = $&vamp"
* ---- transient: settling of xd, power-down current of xp
tran 0.5n 3u 0 0.5n
let vfin = v(vo)[length(v(vo)) - 1]
let err = abs(v(vo) - vfin)
let n = length(err)
let k = n - 1
let last = 0
while k > 0
  if err[k] > 2e-4
    let last = time[k]
    break
  end
  let k = k - 1
end
let settle = (last - 0.5e-6) * 1e9
let step_mv = (vfin - v(vo)[0]) * 1000
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle"
let ipd = -1
let vopd = -1
meas tran ipd avg i(vmp) from=1u to=2u
let ipd_ua = ipd * 1e6
meas tran vopd avg v(vop) from=1u to=2u
let vopd_mv = vopd * 1000
echo "idd_pd_ua = $&ipd_ua"
let vwf = v(vow)[length(v(vow)) - 1]
let errw = abs(v(vow) - vwf)
let k = length(errw) - 1
let lastw = 0
while k > 0
  if errw[k] > 2e-4
    let lastw = time[k]
    break
  end
  let k = k - 1
end
let wake = (lastw - 1e-6) * 1e9
echo "wake_ns = $&wake"
echo "vo_pd_mv = $&vopd_mv"
.endc
.end
