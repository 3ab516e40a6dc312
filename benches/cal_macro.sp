* cal_macro: one calibration of the whole macro from EN rising
*------------------------------------------------------------------------------
* cal_macro.sp              final code, RDY and release offset
*------------------------------------------------------------------------------
.include netlist/brisqm.spice

.param cvref=10p
VDDA   vdda   0      {vdd}
VSSA   vssa   0      0
VDDD   vddd   0      {vddd}
VSSD   vssd   0      0
VIREFS irefs  0      {vdd}
IIREF  irefs  iref   20u
VX     vx     0      0
VY     vy     0      0
* inputs: CM 0.9 V, 10 ohm drivers
.include benches/inputs.spice
VCM    cm     0      0.9
xin cm vx vy xp xn yp yn brisqm_drive
* clock and EN: 50 ohm, 1 ns edges
VCLK   clks   0      PULSE(0 {vddd} 50n 1n 1n 49n 100n)
RCLK   clks   clk    50
VEN    ens    0      PWL(0 0 300n 0 301n {vddd})
REN    ens    en     50
xdut vdda vssa vddd vssd xp xn yp yn vo vref iref en clk rdy brisqm
CL     vo     vssa   2p
RL     vo     vssa   100k
CVREF  vref   vssa   {cvref}

.control
set num_threads=1
* one analysis only: d_cosim starts Icarus once a run
* operating point with the supplies held: the monitor's timer empty, PORB high; where
* Newton, gmin and source stepping miss it, a transient op of up to 300 us finds it
* (design notes, the supply monitor)
optran 1 1 1 1u 300u 0
tran 5n 14u 0 10n
if v(xdut.porb)[0] lt v(vddd)[0] / 2
  echo "cal_macro: ERROR PORB low at the operating point"
  quit 1
end
let vhalf = v(vddd)[0] / 2
meas tran b0 find v(xdut.t0) at=12.9u
meas tran b1 find v(xdut.t1) at=12.9u
meas tran b2 find v(xdut.t2) at=12.9u
meas tran b3 find v(xdut.t3) at=12.9u
meas tran b4 find v(xdut.t4) at=12.9u
meas tran b5 find v(xdut.t5) at=12.9u
meas tran b6 find v(xdut.t6) at=12.9u
let code_final = (b0 gt vhalf) + 2 * (b1 gt vhalf) + 4 * (b2 gt vhalf) + 8 * (b3 gt vhalf) + 16 * (b4 gt vhalf) + 32 * (b5 gt vhalf) + 64 * (b6 gt vhalf)
echo "code_final = $&code_final"
meas tran vrdy find v(rdy) at=12.9u
let rdy_final = vrdy gt vhalf
echo "rdy_final = $&rdy_final"
* EN rising to RDY (low without a checked code)
if rdy_final
  meas tran ten_s when v(en)={vhalf} rise=1
  meas tran trdy when v(rdy)={vhalf} rise=1
  let rdy_us = (trdy - ten_s) * 1e6
  echo "rdy_us = $&rdy_us"
end
* first trial, 5 ns before its strobe
meas tran tstb when v(xdut.strobe)={vhalf} rise=1
let tpre = tstb - 5n
meas tran vo64 find v(vo) at=$&tpre
meas tran vr64 find v(vref) at=$&tpre
let vo_code64_mv = (vo64 - vr64) * 1e3
echo "vo_code64_mv = $&vo_code64_mv"
* release offset, mean 13.5-14 us
let vout = v(vo) - v(vref)
meas tran vrel avg vout from=13.5u to=14u
let vo_release_mv = vrel * 1e3
echo "vo_release_mv = $&vo_release_mv"

.endc
.end
