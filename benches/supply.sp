* supply: VDDA power running and current in power-down
*------------------------------------------------------------------------------
* supply.sp                 power, power-down current, pins at EN falling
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
VEN    ens    0      PWL(0 0 300n 0 301n {vddd} 15u {vddd} 15.001u 0)
REN    ens    en     50
xdut vdda vssa vddd vssd xp xn yp yn vo vref iref en clk rdy brisqm
CL     vo     vssa   2p
RL     vo     vssa   100k
CVREF  vref   vssa   {cvref}

.control
set num_threads=1
* operating point with the supplies held: the monitor's timer empty, PORB high; where
* Newton, gmin and source stepping miss it, a transient op of up to 300 us finds it
* (design notes, the supply monitor)
optran 1 1 1 1u 300u 0
tran 5n 22u 0 10n
if v(xdut.porb)[0] lt v(vddd)[0] / 2
  echo "supply: ERROR PORB low at the operating point"
  quit 1
end
let vhalf = v(vddd)[0] / 2
meas tran trdy when v(rdy)={vhalf} rise=1
let rdy_us = (trdy - 300n) * 1e6
echo "rdy_us = $&rdy_us"
let idd = -i(vdda)
meas tran iavg avg idd from=13u to=15u
meas tran ipd avg idd from=20u to=22u
meas tran vrefpd find v(vref) at=22u
* XP pin current
let ixp = abs(v(xin.xps) - v(xp)) / rdrv_ohm
meas tran ipk max ixp from=14.9u to=16u
let vddv = v(vdda)[0]
if trdy lt 13u
  let power_mw = iavg * vddv * 1e3
  echo "power_mw = $&power_mw"
else
  echo "power_mw = not_measured_rdy_late"
end
let ipd_ua = ipd * 1e6
let vref_pd_mv = vrefpd * 1e3
let ipin_peak_ua = ipk * 1e6
echo "ipd_ua = $&ipd_ua"
echo "vref_pd_mv = $&vref_pd_mv"
echo "ipin_peak_ua = $&ipin_peak_ua"
.endc
.end
