* doubler: the macro as a 100 kHz frequency doubler (make tt)
*------------------------------------------------------------------------------
* doubler.sp                calibration, then Vx = Vy = 250 mV at 100 kHz
*------------------------------------------------------------------------------
.include netlist/brisqm.spice

.param fin=100k ain=0.25 cvref=10p ten=300n
VDDA   vdda   0      {vdd}
VSSA   vssa   0      0
VDDD   vddd   0      {vddd}
VSSD   vssd   0      0
* IREF from its own node
VIREFS irefs  0      {vdd}
IIREF  irefs  iref   20u
VX     vx     0      SIN(0 {ain} {fin})
VY     vy     0      SIN(0 {ain} {fin})
* inputs: CM 0.9 V, 10 ohm drivers
.include benches/inputs.spice
VCM    cm     0      0.9
xin cm vx vy xp xn yp yn brisqm_drive
* clock and EN: 50 ohm, 1 ns edges
VCLK   clks   0      PULSE(0 {vddd} 50n 1n 1n 49n 100n)
RCLK   clks   clk    50
VEN    ens    0      PWL(0 0 {ten} 0 {ten+1n} {vddd})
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
tran 5n 34u 0 10n
if v(xdut.porb)[0] lt v(vddd)[0] / 2
  echo "doubler: ERROR PORB low at the operating point"
  quit 1
end
let vhalf = v(vddd)[0] / 2
meas tran ten_s when v(en)={vhalf} rise=1
meas tran trdy when v(rdy)={vhalf} rise=1
meas tran pd_at_10ns find v(xdut.pd) at=10n
let rdy_us = (trdy - ten_s) * 1e6
echo "rdy_us = $&rdy_us"
let vout = v(vo) - v(vref)
wrdata doubler.txt v(vx) vout v(rdy)
.endc
.end
