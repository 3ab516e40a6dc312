* core: SUM current of brisqm_core alone against Vx at Vy = +-250 mV
*------------------------------------------------------------------------------
* core.sp                   drawn core alone, SUM held at VDDA/2
*------------------------------------------------------------------------------

* supplies
VDDA  vdda  0  {vdd}
VSSA  vssa  0  0

* inputs at a 0.9 V common mode, each leg through 10 ohm
VX    vx    0  0
VY    vy    0  0.25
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
op
let isum0_ua = i(vsum) * 1e6
let idd_ua = -i(vdda) * 1e6
echo "isum0_ua = $&isum0_ua"
echo "idd_ua = $&idd_ua"
dc vx -0.25 0.25 0.005
let isum = i(vsum)
let vyv = v(vy)
wrdata core_p.txt vyv isum
alter vy dc = -0.25
dc vx -0.25 0.25 0.005
let isum = i(vsum)
let vyv = v(vy)
wrdata core_n.txt vyv isum
.endc
.end
