* bias_tb: brisqm_bias alone at the corner
*------------------------------------------------------------------------------
* bias_tb.sp                currents, VREF, power-down, VREF settling
*------------------------------------------------------------------------------
* VREF: 15 pF (10 pF outside, 5 pF of gates)
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VIREFS irefs 0 {vdd}
IIREF irefs iref 20u
VPD pd 0 PWL(0 {vdd} 2u {vdd} 2.001u 0)
xdut vdda vssa iref pd ib_tia ib_dac ib_comp vref ib_core brisqm_bias
* stand-ins for the blocks' diodes (drain = gate, 5/1 nfet_01v8)
xd1 ib_tia_d ib_tia_d vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2 ib_dac_d ib_dac_d vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd3 ib_comp_d ib_comp_d vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
VM1 ib_tia ib_tia_d 0
VM2 ib_dac ib_dac_d 0
VM3 ib_comp ib_comp_d 0
xd4 ib_core_d ib_core_d vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
VM4 ib_core ib_core_d 0
CVREF vref vssa 15p

.control
set num_threads=1
tran 5n 8u 0 5n
let idd = -i(vdda)
meas tran ipd avg idd from=0.9u to=1.9u
meas tran iact avg idd from=7u to=8u
meas tran vref_end find v(vref) at=8u
let vref_minus_half_mv = (vref_end - v(vdda)[0] / 2) * 1e3
let err = abs(v(vref) - vref_end)
meas tran tsettle when err=0.2m fall=last
let vref_settle_us = (tsettle - 2u) * 1e6
let idd_ua = iact * 1e6
let idd_pd_ua = ipd * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_pd_ua = $&idd_pd_ua"
echo "vref_minus_half_mv = $&vref_minus_half_mv"
echo "vref_settle_us = $&vref_settle_us"
meas tran i1 find i(vm1) at=8u
meas tran i2 find i(vm2) at=8u
meas tran i3 find i(vm3) at=8u
meas tran i4 find i(vm4) at=8u
meas tran v_ib find v(ib_tia) at=8u
meas tran v_pgate find v(xdut.pgate) at=8u
meas tran v_n2 find v(xdut.n2) at=8u
let ib_tia_ua = i1 * 1e6
let ib_dac_ua = i2 * 1e6
let ib_comp_ua = i3 * 1e6
let ib_core_ua = i4 * 1e6
echo "ib_tia_ua = $&ib_tia_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_comp_ua = $&ib_comp_ua"
echo "ib_core_ua = $&ib_core_ua"
.endc
.end
