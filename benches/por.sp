* por: release of the supply monitor over VDDA ramps, an RC rise and a brown-out
*------------------------------------------------------------------------------
* por.sp                    brisqm_por alone, five VDDA shapes
*------------------------------------------------------------------------------
.param tau = 40u

* supplies
VDDD   vddd   0      {vddd}
VSSA   vssa   0      0
VPD    pd     0      0

* linear ramps from 0 V
VA1    vdda1   0     PWL(0 0 1u {vdd})
VA20   vdda20  0     PWL(0 0 20u {vdd})
VA200  vdda200 0     PWL(0 0 200u {vdd})

* RC rise with the same tau at every corner (1.62 V at 92 us at tt)
BRC    vddarc  0     V = {vdd} * (1 - exp(-time / {tau}))

* brown-out: down to 0.9 V, held, then back up to the supply in 200 us
VABO   vddabo  0     PWL(0 {vdd} 20u {vdd} 30u 0.9 130u 0.9 330u {vdd})

* one monitor per shape
xp1    vdda1   vssa vddd pd porb1   pda1   brisqm_por
xp20   vdda20  vssa vddd pd porb20  pda20  brisqm_por
xp200  vdda200 vssa vddd pd porb200 pda200 brisqm_por
xprc   vddarc  vssa vddd pd porbrc  pdarc  brisqm_por
xpbo   vddabo  vssa vddd pd porbbo  pdabo  brisqm_por

* loads as in the macro: PDA drives the PD gates of the five analog blocks (the bias
* block's 40/0.5 divider switch alone is about 0.2 pF); PORB one bridge input
CPDA1   pda1    vssa 0.3p
CPDA20  pda20   vssa 0.3p
CPDA200 pda200  vssa 0.3p
CPDARC  pdarc   vssa 0.3p
CPDABO  pdabo   vssa 0.3p
CPORB1   porb1   vssa 5f
CPORB20  porb20  vssa 5f
CPORB200 porb200 vssa 5f
CPORBRC  porbrc  vssa 5f
CPORBBO  porbbo  vssa 5f

* bypass: a device whose terminals have not moved keeps its last evaluation; the five
* monitors sit still most of the run. With bypass alone the release after the brown-out
* came 2.4 us early at ff_hot; with reltol 1e-4 as well, the figures of ff_cold sample 18
* and ff_hot sample 3 are the default's within 0.12 mV and 0.12 us, in about half the
* time (design notes, section 17)
.option bypass=1 reltol=1e-4

.control
set num_threads=1
save v(vddd) v(vdda1) v(vdda20) v(vdda200) v(vddarc) v(vddabo) v(porb1) v(porb20)
+    v(porb200) v(porbrc) v(porbbo) v(pda1) i(va1)

* The slowest part releases about 240 us after its ramp ends; 600 us covers it.
tran 20n 600u 0 100n
let vh = v(vddd)[0] / 2
let n = length(time)

* a shape that ends with PORB low gives no figure
if (v(porb1)[n-1] lt vh) | (v(porb20)[n-1] lt vh) | (v(porb200)[n-1] lt vh)
  echo "por: ERROR PORB still low at the end of a linear ramp"
  quit 1
end
if (v(porbrc)[n-1] lt vh) | (v(porbbo)[n-1] lt vh)
  echo "por: ERROR PORB still low at the end of the RC rise or the brown-out"
  quit 1
end

* the brown-out must reset the monitor; a part that holds PORB high through the dip
* reads the dip's bottom, so its row fails with a figure and the other shapes still count
meas tran vbo_start find v(porbbo) at=15u
meas tran vbo_dip find v(porbbo) at=125u
if vbo_start lt vh
  echo "por: ERROR PORB low before the brown-out"
  quit 1
end
let bo_reset = vbo_dip lt 0.2
if bo_reset
  meas tran tbof when v(porbbo)=0.2 fall=1 td=20u
else
  echo "por: the brown-out to 0.9 V left PORB high"
  let tbof = 20u
end

* lowest VDDA with PORB above VDDD/2 (the brown-out from its dip on)
let low1 = vecmin(v(vdda1) + 10 * (v(porb1) lt vh))
let low20 = vecmin(v(vdda20) + 10 * (v(porb20) lt vh))
let low200 = vecmin(v(vdda200) + 10 * (v(porb200) lt vh))
let release_v = low1
if low20 lt release_v
  let release_v = low20
end
if low200 lt release_v
  let release_v = low200
end
let release_rc_v = vecmin(v(vddarc) + 10 * (v(porbrc) lt vh))
let release_brownout_v = vecmin(v(vddabo) + 10 * (v(porbbo) lt vh) + 10 * (time lt tbof))
echo "release_v = $&release_v"
echo "release_rc_v = $&release_rc_v"
echo "release_brownout_v = $&release_brownout_v"
echo "vdda_release_1us_v = $&low1"
echo "vdda_release_20us_v = $&low20"
echo "vdda_release_200us_v = $&low200"

* delay after the 1 us ramp, and release times of the other shapes
meas tran t1 when v(porb1)=$&vh rise=1
meas tran t200 when v(porb200)=$&vh rise=1
meas tran trc when v(porbrc)=$&vh rise=1
let delay_us = (t1 - 1u) * 1e6
let release_200us_us = t200 * 1e6
let release_rc_us = trc * 1e6
echo "delay_us = $&delay_us"
echo "release_200us_us = $&release_200us_us"
echo "release_rc_us = $&release_rc_us"
if bo_reset
  meas tran tbo when v(porbbo)=$&vh rise=1 td=tbof
  let release_brownout_us = (tbo - 330u) * 1e6
  echo "release_brownout_us = $&release_brownout_us"
end

* PDA high with VDDA up and PORB low (PD at 0 V), low after the release
meas tran pda_before find v(pda1) at=2u
meas tran pda_after find v(pda1) at=599u
let pda_ok = (pda_before gt vh) & (pda_after lt vh)
echo "pda_follows = $&pda_ok"
.endc
.end
