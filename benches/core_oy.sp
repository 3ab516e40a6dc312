* core_oy: input offsets of brisqm_core alone, one mismatch sample
*------------------------------------------------------------------------------
* core_oy.sp                core alone, Y and X offsets from SUM's current
*------------------------------------------------------------------------------
* The Vx feedthrough after calibration is k * oy * Vx: oy is the Y input that nulls
* SUM's slope against Vx (design review G9).

* supplies
VDDA  vdda  0  {vdd}
VSSA  vssa  0  0

* inputs at a 0.9 V common mode, each leg through 10 ohm
VX    vx    0  0
VY    vy    0  0
VCM    cm     0      0.9
.include benches/inputs.spice
xin    cm vx vy xp xn yp yn brisqm_drive

* ideal controls: running, gates on the averagers
VPD   pd    0  0
VISO  iso   0  0

* IB_CORE of brisqm_bias: 10 uA into IBN
IIBN  vdda  ibn  10u

* SUM held at VDDA/2, the TIA's virtual ground
VSUM  sum   0  {vdd/2}

xcore vdda vssa xp xn yp yn sum iso pd ibn brisqm_core

.control
set num_threads=1
* SUM's current at (Vx, Vy) = (+-a, +-a), (+-a, 0), (0, +-a), a = 250 mV; each op
* starts a new plot, so the currents are kept as variables
alter vx dc = 0.25
alter vy dc = 0.25
op
let t = i(vsum)
set ipp = "$&t"
alter vy dc = -0.25
op
let t = i(vsum)
set ipn = "$&t"
alter vx dc = -0.25
op
let t = i(vsum)
set inn = "$&t"
alter vy dc = 0.25
op
let t = i(vsum)
set inp = "$&t"
alter vy dc = 0
op
let t = i(vsum)
set in0 = "$&t"
alter vx dc = 0.25
op
let t = i(vsum)
set ip0 = "$&t"
alter vx dc = 0
alter vy dc = 0.25
op
let t = i(vsum)
set i0p = "$&t"
alter vy dc = -0.25
op
let t = i(vsum)
set i0n = "$&t"

* I = g (Vx + ox)(Vy + oy) + ...: g from the four corners, the offsets from the slopes
let g = ($ipp - $ipn - $inp + $inn) / (4 * 0.0625)
let oy_mv = 1e3 * ($ip0 - $in0) / 0.5 / g
let ox_mv = 1e3 * ($i0p - $i0n) / 0.5 / g
let g_ua_per_v2 = g * 1e6
echo "g_ua_per_v2 = $&g_ua_per_v2"
echo "oy_mv = $&oy_mv"
echo "ox_mv = $&ox_mv"
.endc
.end
