* por: release of the supply monitor over three VDDA ramps
*------------------------------------------------------------------------------
* por.sp                    brisqm_por alone, VDDA ramps of 1, 20, 200 us
*------------------------------------------------------------------------------
* One monitor per ramp, each on its own VDDA; VDDD is up from t = 0.
VDDD   vddd   0      {vddd}
VSSA   vssa   0      0
VPD    pd     0      0
VA1    vdda1  0      PWL(0 0 1u {vdd})
VA20   vdda20 0      PWL(0 0 20u {vdd})
VA200  vdda200 0     PWL(0 0 200u {vdd})
xp1    vdda1   vssa vddd pd porb1   pda1   brisqm_por
xp20   vdda20  vssa vddd pd porb20  pda20  brisqm_por
xp200  vdda200 vssa vddd pd porb200 pda200 brisqm_por
* loads as in the macro: PDA drives the PD gates of the five analog blocks (the bias
* block's 40/0.5 divider switch alone is about 0.2 pF); PORB one bridge input
CPDA1   pda1   vssa 0.3p
CPDA20  pda20  vssa 0.3p
CPDA200 pda200 vssa 0.3p
CPORB1   porb1   vssa 5f
CPORB20  porb20  vssa 5f
CPORB200 porb200 vssa 5f

.control
set num_threads=1
tran 20n 320u 0 100n
let vh = v(vddd)[0] / 2
let n = length(time)

* a ramp that ends with PORB low gives no figure
if (v(porb1)[n-1] lt vh) | (v(porb20)[n-1] lt vh) | (v(porb200)[n-1] lt vh)
  echo "por: ERROR PORB still low at the end of a ramp"
  quit 1
end

* first rise of PORB through VDDD/2
meas tran t1 when v(porb1)=$&vh rise=1
meas tran t20 when v(porb20)=$&vh rise=1
meas tran t200 when v(porb200)=$&vh rise=1
meas tran va1 find v(vdda1) at=$&t1
meas tran va20 find v(vdda20) at=$&t20
meas tran va200 find v(vdda200) at=$&t200
let release_v = va1
if va20 lt release_v
  let release_v = va20
end
if va200 lt release_v
  let release_v = va200
end
echo "release_v = $&release_v"
let release_1us_us = t1 * 1e6
let release_20us_us = t20 * 1e6
let release_200us_us = t200 * 1e6
echo "release_1us_us = $&release_1us_us"
echo "release_20us_us = $&release_20us_us"
echo "release_200us_us = $&release_200us_us"
echo "vdda_release_1us_v = $&va1"
echo "vdda_release_20us_v = $&va20"
echo "vdda_release_200us_v = $&va200"

* PDA high with VDDA up and PORB low (PD at 0 V), low after the release
meas tran pda_before find v(pda1) at=2u
meas tran pda_after find v(pda1) at=319u
let pda_ok = (pda_before gt vh) & (pda_after lt vh)
echo "pda_follows = $&pda_ok"

* settled VDDA current, both supplies up, mean over the last 20 us
let ia1 = -i(va1)
meas tran iset avg ia1 from=300u to=320u
let ivdda_ua = iset * 1e6
echo "ivdda_ua = $&ivdda_ua"
.endc
.end
