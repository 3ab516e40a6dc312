* offset_comp: input offset of one brisqm_comp
*------------------------------------------------------------------------------
* offset_comp.sp            slow ramp strobed at 10 MHz
*------------------------------------------------------------------------------
* reltol 1e-5: a false trip band of +-0.7 mV at the default (design notes)
.option reltol=1e-5
.csparam vdd_min = 1.62
.csparam vdd_max = 1.98

VDDA   vdda   0      {vdd}
VSSA   vssa   0      0
VREF2  vref2  0      {vdd/2}
VIN2   vin2   0      PWL(0 {vdd/2 - 12m} 400n {vdd/2 - 12m} 8.4u {vdd/2 + 12m})
VPD2   pd2    0      PWL(0 {vdd} 200n {vdd} 201n 0)
VSTB2  stb2   0      PULSE(0 {vdd} 450n 1n 1n 49n 100n)
IIB2   vdda   ib2    10u
xcomp2 vdda vssa vin2 vref2 stb2 cmp2 ib2 pd2 brisqm_comp


.control
set num_threads=1
tran 2n 8.4u 0 5n
let vhalf = v(vdda)[0] / 2
meas tran tflip when v(cmp2)={vhalf} rise=1
* the decision that flipped CMP was made at the strobe edge just before it
let tedge = floor((tflip - 450n) / 100n) * 100n + 450n
let vos = -12m + 24m * (tedge - 400n) / 8u
let vos_comp_mv = vos * 1e3
echo "vos_comp_mv = $&vos_comp_mv"
set vos0 = "$&vos"

* The offset at both ends of the supply range, for offset_over_supply: a ramp of the
* same slope over +-3 mV about the offset at the corner's supply, 2 us instead of 8 us,
* started 0.15 mV lower so that its strobes fall on the first ramp's 0.3 mV grid. An end
* equal to the corner's supply keeps the figure above.
let vdd0 = v(vdda)[0]
set vdd0 = "$&vdd0"
foreach k 0 1
  if $k = 0
    let ve = vdd_min
  else
    let ve = vdd_max
  end
  if abs(ve - $vdd0) lt 1e-6
    set vos_$k = $vos0
  else
    let vs = ve / 2 + $vos0 - 3.15m
    let vf = vs + 6m
    let vr = ve / 2
    alter vdda dc = $&ve
    alter vref2 dc = $&vr
    alter @vin2[pwl] = [ 0 $&vs 400n $&vs 2.4u $&vf ]
    alter @vpd2[pwl] = [ 0 $&ve 200n $&ve 201n 0 ]
    alter @vstb2[pulse] = [ 0 $&ve 450n 1n 1n 49n 100n ]
    tran 2n 2.4u 0 5n
    let vhalf = v(vdda)[0] / 2
    meas tran tflip_$k when v(cmp2)={vhalf} rise=1
    let tedge = floor((tflip_$k - 450n) / 100n) * 100n + 450n
    let t = $vos0 - 3.15m + 6m * (tedge - 400n) / 2u
    set vos_$k = "$&t"
  end
end
let vos_lo_mv = $vos_0 * 1e3
let vos_hi_mv = $vos_1 * 1e3
echo "vos_lo_mv = $&vos_lo_mv"
echo "vos_hi_mv = $&vos_hi_mv"
.endc
.end
