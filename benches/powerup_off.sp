* powerup_off: VDDA current with VDDD held at 0 V and EN high
*------------------------------------------------------------------------------
* powerup_off.sp            VDDA up, VDDD off, EN driven high
*------------------------------------------------------------------------------
.include netlist/brisqm.spice

.param cvref=10p
VDDA   vdda   0      {vdd}
VSSA   vssa   0      0
VDDD   vddd   0      0
VSSD   vssd   0      0
VIREFS irefs  0      {vdd}
IIREF  irefs  iref   20u
VX     vx     0      0
VY     vy     0      0
* inputs: CM 0.9 V, 10 ohm drivers
.include benches/inputs.spice
VCM    cm     0      0.9
xin cm vx vy xp xn yp yn brisqm_drive
* clock and EN from their own drivers at the nominal logic level
VCLK   clks   0      PULSE(0 {vddd} 50n 1n 1n 49n 100n)
RCLK   clks   clk    50
VEN    ens    0      {vddd}
REN    ens    en     50
xdut vdda vssa vddd vssd xp xn yp yn vo vref iref en clk rdy brisqm
CL     vo     vssa   2p
RL     vo     vssa   100k
CVREF  vref   vssa   {cvref}
.csparam vdd_v = {vdd}

.control
set num_threads=1
tran 5n 20u 0 10n
let vh = vdd_v / 2
* the monitor must hold PORB low and PDA high all the while
meas tran porb_max max v(xdut.porb) from=1u to=20u
meas tran pda_min min v(xdut.pda) from=1u to=20u
if (porb_max gt vh) | (pda_min lt vh)
  echo "powerup_off: ERROR PORB rose or PDA fell with VDDD at 0 V"
  quit 1
end
* VDDA current, mean over 10-20 us
let idd = -i(vdda)
meas tran ioff avg idd from=10u to=20u
let ivdda_vddd_off_ua = ioff * 1e6
echo "ivdda_vddd_off_ua = $&ivdda_vddd_off_ua"
.endc
.end
