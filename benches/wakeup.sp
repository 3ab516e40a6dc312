* wakeup: EN rising to a calibrated output
*------------------------------------------------------------------------------
* wakeup.sp                 wake-up transient, Vx = 250, Vy = 125 mV
*------------------------------------------------------------------------------
.include netlist/brisqm.spice

.param cvref=10p
VDDA   vdda   0      {vdd}
VSSA   vssa   0      0
VDDD   vddd   0      {vddd}
VSSD   vssd   0      0
VIREFS irefs  0      {vdd}
IIREF  irefs  iref   20u
VX     vx     0      0.25
VY     vy     0      0.125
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
* operating point with the supplies held: the monitor's timer empty, PORB high; where
* Newton, gmin and source stepping miss it, a transient op of up to 300 us finds it
* (design notes, the supply monitor)
optran 1 1 1 1u 300u 0
tran 5n 25u 0 10n
if v(xdut.porb)[0] lt v(vddd)[0] / 2
  echo "wakeup: ERROR PORB low at the operating point"
  quit 1
end
let vout = v(vo) - v(vref)
wrdata wakeup.txt vout v(en) v(rdy)

* VREF settling and its error at each strobe
let vr  = v(vref)
let pdn = v(xdut.pd)
let stb = v(xdut.strobe)
let tt  = time
let n   = length(tt)
let vh  = v(vdda)[0] / 2
let vrf = vr[n-1]
let kpd = -1
let k = 1
while k < n
  if (pdn[k-1] >= vh) & (pdn[k] < vh)
    let kpd = k
    break
  end
  let k = k + 1
end
if kpd < 0
  echo "wakeup: ERROR PD never fell"
  quit 1
end
let tin  = -1
let dev  = 0
let nstb = 0
let k = kpd
while k < n
  let d = abs(vr[k] - vrf)
  if tin < 0
    if d < 2e-4
      let tin = tt[k]
    end
  end
  if (stb[k-1] < vh) & (stb[k] >= vh)
    let nstb = nstb + 1
    if d > dev
      let dev = d
    end
  end
  let k = k + 1
end
if (tin < 0) | (nstb < 7)
  echo "wakeup: ERROR VREF never within 0.2 mV of its final value, or fewer than 7 strobes"
  quit 1
end
let vref_in_us     = (tin - tt[kpd]) * 1e6
let vref_strobe_mv = dev * 1e3
echo "vref_in_us = $&vref_in_us"
echo "vref_strobe_mv = $&vref_strobe_mv"
.endc
.end
