*------------------------------------------------------------------------------
* powerup.spice             power-up with EN tied high, body of powerup_a and _b
*------------------------------------------------------------------------------
* VDDA rises over ramp from 0; VDDD over ramp from vddd_on
.include netlist/brisqm.spice

.param cvref=10p
VDDA   vdda   0      PWL(0 0 {ramp} {vdd})
VSSA   vssa   0      0
VDDD   vddd   0      PWL(0 0 {vddd_on + 1n} 0 {vddd_on + ramp} {vddd})
VSSD   vssd   0      0
VIREFS irefs  0      {vdd}
IIREF  irefs  iref   20u
VX     vx     0      0
VY     vy     0      0
* inputs: CM 0.9 V, 10 ohm drivers
.include benches/inputs.spice
VCM    cm     0      0.9
xin cm vx vy xp xn yp yn brisqm_drive
* clock free-running; EN tied to VDDD through 50 ohm
VCLK   clks   0      PULSE(0 {vddd} 50n 1n 1n 49n 100n)
RCLK   clks   clk    50
REN    vddd   en     50
xdut vdda vssa vddd vssd xp xn yp yn vo vref iref en clk rdy brisqm
CL     vo     vssa   2p
RL     vo     vssa   100k
CVREF  vref   vssa   {cvref}
* supplies for the .control section
.csparam vdd_v = {vdd}
.csparam vddd_v = {vddd}
.csparam end_v = {vddd_on + ramp}

* KLU for the whole macro's matrix (19% less time on the first 15 us of powerup_a at tt)
.option klu

.control
set num_threads=1
* the monitor's delay (208 us at ss_hot, 100 us at tt) plus the calibration and a
* margin, after the last supply is up: the longest the run may take
if vdd_v lt 1.7
  let tstop = end_v + 255u
else
  let tstop = end_v + 135u
end
let vhalf = vddd_v / 2
* The run pauses where RDY rises and goes on for 10 us (100 clocks, the code and RDY
* held), or ends at tstop with RDY low. One analysis, resumed once.
stop when v(rdy) > $&vhalf
tran 5n $&tstop 0 10n
let n = length(time)
let tpause = time[n-1]
if tpause lt (tstop - 1n)
  let thold = tpause + 10u
  delete all
  stop when time > $&thold
  resume
end
let n = length(time)
if v(xdut.porb)[n-1] lt vhalf
  echo "powerup: ERROR PORB still low at the end"
  quit 1
end
meas tran trel when v(xdut.porb)=$&vhalf rise=1
let release_us = trel * 1e6
echo "release_us = $&release_us"
let tend = time[length(time)-1] - 0.1u
meas tran b0 find v(xdut.t0) at=$&tend
meas tran b1 find v(xdut.t1) at=$&tend
meas tran b2 find v(xdut.t2) at=$&tend
meas tran b3 find v(xdut.t3) at=$&tend
meas tran b4 find v(xdut.t4) at=$&tend
meas tran b5 find v(xdut.t5) at=$&tend
meas tran b6 find v(xdut.t6) at=$&tend
let code_final = (b0 gt vhalf) + 2 * (b1 gt vhalf) + 4 * (b2 gt vhalf) + 8 * (b3 gt vhalf) + 16 * (b4 gt vhalf) + 32 * (b5 gt vhalf) + 64 * (b6 gt vhalf)
echo "code_final = $&code_final"
meas tran vrdy find v(rdy) at=$&tend
let rdy_final = vrdy gt vhalf
echo "rdy_final = $&rdy_final"
if rdy_final
  meas tran trdy when v(rdy)=$&vhalf rise=1
  let rdy_after_release_us = (trdy - trel) * 1e6
  echo "rdy_after_release_us = $&rdy_after_release_us"
end
.endc
