* por_levels: static thresholds and idle current of brisqm_por
*------------------------------------------------------------------------------
* por_levels.sp             VDDA threshold, VDDD thresholds, idle current
*------------------------------------------------------------------------------

* supplies
VSSA   vssa   0      0
VPD    pd     0      0
VDDD   vddd   0      {vddd}

* VDDA from 0 V to the supply in 2 ms, VDDD up
VAS    vdda_s 0      PWL(0 0 2m {vdd})
xs     vdda_s vssa vddd pd porb_s pda_s brisqm_por

* VDDA up in 1 us, then VDDD down to 0.6 V and back over 300 us each way
VAD    vdda_d 0      PWL(0 0 1u {vdd})
VDDR   vddd_d 0      PWL(0 {vddd} 400u {vddd} 700u 0.6 800u 0.6 1.1m {vddd})
xd     vdda_d vssa vddd_d pd porb_d pda_d brisqm_por

* loads as in the macro
CPDAS  pda_s  vssa 0.3p
CPDAD  pda_d  vssa 0.3p
CPORBS porb_s vssa 5f
CPORBD porb_d vssa 5f

.control
set num_threads=1
save v(vddd) v(vdda_s) v(porb_s) v(xs.aok) v(vdda_d) v(vddd_d) v(porb_d) v(xd.dok) i(vad)
tran 20n 2.2m 0 50n
let vdh = v(vdda_d)[length(time) - 1] / 2
let vh = v(vddd)[0] / 2

* VDDA threshold: the supply-good node's first rise on the slow ramp
meas tran tth when v(xs.aok)=$&vdh rise=1
meas tran threshold_v find v(vdda_s) at=tth
echo "threshold_v = $&threshold_v"
meas tran trel when v(porb_s)=$&vh rise=1
meas tran release_slow_v find v(vdda_s) at=trel
echo "release_slow_v = $&release_slow_v"

* idle VDDA current, both supplies up, PORB released, PD low
meas tran prel find v(porb_d) at=350u
if prel lt vh
  echo "por_levels: ERROR PORB low at 350 us with both supplies up"
  quit 1
end
let iad = -i(vad)
meas tran iidle avg iad from=360u to=400u
let idle_ua = iidle * 1e6
echo "idle_ua = $&idle_ua"

* VDDD thresholds from the VDDD-good node, and PORB following it down
meas tran tdf when v(xd.dok)=$&vdh fall=1
meas tran vddd_fall_v find v(vddd_d) at=tdf
meas tran tdr when v(xd.dok)=$&vdh rise=1 td=tdf
meas tran vddd_rise_v find v(vddd_d) at=tdr
meas tran tpf when v(porb_d)=$&vh fall=1
meas tran vddd_porb_fall_v find v(vddd_d) at=tpf
echo "vddd_fall_v = $&vddd_fall_v"
echo "vddd_rise_v = $&vddd_rise_v"
echo "vddd_porb_fall_v = $&vddd_porb_fall_v"
.endc
.end
