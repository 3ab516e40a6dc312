* ac: -3 dB bandwidth from Vx to Vo at Vy = +250 mV, brisqm_analog at code 64 with ideal
* controls (R8), inputs at 0.9 V through 10 Ohm, VO loaded by 2 pF || 100 kOhm, the output
* read as V(VO) - V(VREF). bw_mhz is taken from the 1 kHz gain;
* gain_1k (V/V, k * 0.25 at the corner's k) and peak_db (the largest gain over the 1 kHz
* gain, a sign of low phase margin) are printed too, with pd_v, iso_v and idd_ma.
* vx_ft_1mhz (V/V) is the Vx-to-VO transfer at 1 MHz with Vy = 0 (review H7).
.include netlist/brisqm_analog.spice

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VIREFS irefs 0 {vdd}
IIREF irefs iref 20u
VX vx 0 DC 0 AC 1
VY vy 0 0.25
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
ac dec 40 1k 500meg
* the output is V(VO) - V(VREF): VREF carries some of VO at MHz (review C11)
let g = mag(v(vo) - v(vref))
let gain_1k = g[0]
let gdb = db(g) - db(gain_1k)
meas ac f3db when gdb=-3 fall=1
let bw_mhz = f3db / 1e6
let peak_db = vecmax(gdb)
echo "gain_1k = $&gain_1k"
echo "peak_db = $&peak_db"
echo "bw_mhz = $&bw_mhz"
wrdata ac.txt v(vo)-v(vref)

* Vx feedthrough at Vy = 0
alter vy dc = 0
op
ac lin 1 1meg 1meg
let vx_ft_1mhz = mag(v(vo) - v(vref))
echo "vx_ft_1mhz = $&vx_ft_1mhz"
.endc
.end
