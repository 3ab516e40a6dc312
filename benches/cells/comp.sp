* comp: input offset of brisqm_comp alone at VDDA/2
*------------------------------------------------------------------------------
* comp.sp                   ramps up and down, strobed at 10 MHz
*------------------------------------------------------------------------------
* reltol 1e-5: a false trip band of +-0.7 mV at the default (design notes)
.option reltol=1e-5

* supplies and bias
VDDA   vdda   0      {vdd}
VSSA   vssa   0      0
IIBN   vdda   ibn    10u
VPD    pd     0      PWL(0 {vdd} 200n {vdd} 201n 0)

* VREF: a copy of the bias divider and the TIA's 3.6 pF
XRT    vref   vdda   vssa   sky130_fd_pr__res_high_po W=1.41 L=127.9
XRB    vssa   vref   vssa   sky130_fd_pr__res_high_po W=1.41 L=129
CVREF  vref   vssa   3.6p

* VO: -9 to +9 mV about VDDA/2 in 6 us, then back; 100 ohm, 2 pF
VRAMP  ramp   0      PWL(0 {vdd/2 - 9m} 400n {vdd/2 - 9m} 6.4u {vdd/2 + 9m}
+                        6.6u {vdd/2 + 9m} 12.6u {vdd/2 - 9m})
RIN    ramp   vin    100
CIN    vin    vssa   2p

* strobe: 10 MHz, 1 ns edges, 50 ohm
VSTBS  stbs   0      PULSE(0 {vdd} 450n 1n 1n 49n 100n)
RSTB   stbs   stb    50

xdut vdda vssa vin vref stb cmp ibn pd brisqm_comp
CCMP   cmp    vssa   5f

.control
set num_threads=1
tran 2n 12.6u 0 5n
let vhalf = v(vdda)[0] / 2
let vdiff = v(vin) - v(vref)

* the strobe that flipped CMP rose at 450 ns + k * 100 ns
let tup = -1
meas tran tup when v(cmp)=$&vhalf rise=1 from=0.5u to=6.6u
let tdn = -1
meas tran tdn when v(cmp)=$&vhalf fall=1 from=6.6u to=12.6u
if (tup < 0) | (tdn < 0)
  echo "comp: ERROR CMP did not flip on both ramps (offset beyond +-9 mV)"
  quit 1
end
let tsu = floor((tup - 450n) / 100n) * 100n + 450n
let tsd = floor((tdn - 450n) / 100n) * 100n + 450n
meas tran vup find vdiff at=$&tsu
meas tran vdn find vdiff at=$&tsd

* the row takes the offset's magnitude; its sign is printed beside it
let vos_signed_mv = (vup + vdn) / 2 * 1e3
let vos_mv  = abs(vos_signed_mv)
let hyst_mv = (vup - vdn) * 1e3
meas tran iavg avg i(vdda) from=1u to=6u
let idd_ua = -iavg * 1e6
echo "vos_mv = $&vos_mv"
echo "vos_signed_mv = $&vos_signed_mv"
echo "hyst_mv = $&hyst_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
