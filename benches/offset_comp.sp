* offset_comp: input offset of one brisqm_comp
*------------------------------------------------------------------------------
* offset_comp.sp            slow ramp strobed at 10 MHz
*------------------------------------------------------------------------------
* reltol 1e-5: a false trip band of +-0.7 mV at the default (design notes)
.option reltol=1e-5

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
.endc
.end
