* noise: output noise of brisqm_analog from .noise, 1 Hz to 1 MHz, at code 64, calibration
* idle (STROBE low, ISO = PD = 0), Vx = Vy = 0, VO loaded by 2 pF || 100 kOhm. No KLU
* (ngspice's noise analysis does not run with it). Prints vn_uvrms and the operating
* point with ideal controls (R8); the largest contributors are listed in the run's log
* by `print` of the noise plot (design review R12).
.include netlist/brisqm_analog.spice

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VIREFS irefs 0 {vdd}
IIREF irefs iref 20u
VX vx 0 DC 0 AC 1
VY vy 0 0
* inputs: CM 0.9 V, 10 ohm drivers
.include benches/inputs.spice
VCM    cm     0      0.9
xin cm vx vy xp xn yp yn brisqm_drive
VPD pd 0 0
VISO iso 0 0
VSTB strobe 0 0
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
VD6 d6 0 {vdd}
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL vo vssa 2p
RL vo vssa 100k

.control
set num_threads=1
op
let pd_v = v(pd)
let iso_v = v(iso)
let idd_ma = -i(vdda) * 1e3
echo "pd_v = $&pd_v"
echo "iso_v = $&iso_v"
echo "idd_ma = $&idd_ma"
noise v(vo) vx dec 20 1 1meg 1
wrdata noise.txt noise1.onoise_spectrum
setplot noise2
let vn = onoise_total * 1e6
echo "vn_uvrms = $&vn"
print all
.endc
.end
