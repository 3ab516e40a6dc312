* mirror: the core's regulated mirror, loop and transfer
*------------------------------------------------------------------------------
* mirror.sp                 loop phase margin and current transfer
*------------------------------------------------------------------------------
.include netlist/brisqm_analog.spice

* supplies and reference
VDDA   vdda  0     {vdd}
VSSA   vssa  0     0
VIREFS irefs 0     {vdd}
IIREF  irefs iref  20u

* inputs through the datasheet's 10 ohm drivers
VCM    cm    0     0.9
VX     vx    0     0.25
VY     vy    0     -0.25
.include benches/inputs.spice
xin    cm vx vy xp xn yp yn brisqm_drive

* ideal controls: running, code 64
VPD    pd    0     0
VISO   iso   0     0
VSTB   strobe 0    0
VD0    d0    0     0
VD1    d1    0     0
VD2    d2    0     0
VD3    d3    0     0
VD4    d4    0     0
VD5    d5    0     0
VD6    d6    0     {vdd}
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL     vo    vssa  2p
RL     vo    vssa  100k

* AC injections, one at a time
IVM    vssa  xdut.xcore.vmr  DC 0 AC 1
IDN    vssa  xdut.xcore.dn   DC 0 AC 0
ISU    vssa  xdut.sum        DC 0 AC 0

.control
set num_threads=1
op
let dn_sum_mv = (v(xdut.xcore.dn) - v(xdut.sum)) * 1e3
echo "dn_sum_mv = $&dn_sum_mv"
* loop gain: DN/VMR = T/(1 + T), so T = M/(1 - M)
ac dec 40 10k 1g
let m = v(xdut.xcore.dn) / v(xdut.xcore.vmr)
let t = m / (1 - m)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
meas ac t10k find tdb at=1e4
let loop_fu_mhz = fu / 1e6
let loop_pm_deg = phu + 180
let loop_gain_db = t10k
echo "loop_gain_db = $&loop_gain_db"
echo "loop_fu_mhz = $&loop_fu_mhz"
echo "loop_pm_deg = $&loop_pm_deg"
* mirror transfer: VO per current at DN over at SUM
alter ivm acmag = 0
alter idn acmag = 1
ac dec 40 10k 1g
let hdn = v(vo)
alter idn acmag = 0
alter isu acmag = 1
ac dec 40 10k 1g
let h = -ac2.hdn / v(vo)
let hdb = db(h) - db(h[0])
meas ac f3 when hdb=-3 fall=1
let mirror_f3_mhz = f3 / 1e6
let mirror_peak_db = vecmax(hdb)
let h2m = h[0]
let mirror_ratio = mag(h2m)
echo "mirror_ratio = $&mirror_ratio"
echo "mirror_f3_mhz = $&mirror_f3_mhz"
echo "mirror_peak_db = $&mirror_peak_db"
.endc
.end
