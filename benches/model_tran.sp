* model_tran: transistor grid, pole and output resistance of brisqm_analog
*------------------------------------------------------------------------------
* model_tran.sp             the model's fit data; run by scripts/model.tcl
*------------------------------------------------------------------------------
.include netlist/brisqm_analog.spice

* supplies and reference
VDDA   vdda  0     {vdd}
VSSA   vssa  0     0
VIREFS irefs 0     {vdd}
IIREF  irefs iref  20u

* inputs through the datasheet's 10 ohm drivers (C3)
VCM    cm    0     0.9
VX     vx    0     DC 0 AC 1
VY     vy    0     0
.include benches/inputs.spice
xin    cm vx vy xp xn yp yn brisqm_drive

* ideal controls: running, at the code that the doubler's calibration found ($D6..$D0
* from model.tcl)
VPD    pd    0     0
VISO   iso   0     0
VSTB   strobe 0    0
VD0    d0    0     {$D0 * vdd}
VD1    d1    0     {$D1 * vdd}
VD2    d2    0     {$D2 * vdd}
VD3    d3    0     {$D3 * vdd}
VD4    d4    0     {$D4 * vdd}
VD5    d5    0     {$D5 * vdd}
VD6    d6    0     {$D6 * vdd}
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL     vo    vssa  2p
RL     vo    vssa  100k
* rout probe, 0 until the last op
IPRB   0     vo    0

.control
set num_threads=1
op
let pd_v = v(pd)
let iso_v = v(iso)
let idd_ma = -i(vdda) * 1e3
let vref_v = v(vref)
echo "pd_v = $&pd_v"
echo "iso_v = $&iso_v"
echo "idd_ma = $&idd_ma"
echo "vref_v = $&vref_v"
* grid: Vx in 25 mV steps at five Vy steps of 125 mV; every point falls back to gmin
* stepping under signoff's start-up file (0.5 s a point, itl2 = 200 no help)
dc vx -0.25 0.25 0.025 vy -0.25 0.25 0.125
let vyv  = v(vy)
let vxp  = v(xp) - v(xn)
let vyp  = v(yp) - v(yn)
let vout = v(vo) - v(vref)
let voa  = v(vo)
wrdata model_tran.txt vyv vxp vyp vout voa
* output section: Vx to Vo at Vy = 250 mV, complex, at the pins and from the source
alter vy dc = 0.25
ac dec 40 1k 500meg
let hout = v(vo) - v(vref)
let hpin = v(xp) - v(xn)
wrdata model_tran_ac.txt hout hpin
let g = mag(v(vo) - v(vref))
let gdb = db(g) - db(g[0])
meas ac f3db when gdb=-3 fall=1
let fp_hz = f3db
echo "fp_hz = $&fp_hz"
* input resistance: Vx = Vy = 250 mV, differential current through the drivers
alter vx dc = 0.25
op
let ixd = ((v(xin.xps) - v(xp)) - (v(xin.xns) - v(xn))) / 2 / rdrv_ohm
let iyd = ((v(xin.yps) - v(yp)) - (v(xin.yns) - v(yn))) / 2 / rdrv_ohm
let rin_x_ohm = (v(xp) - v(xn)) / ixd
let rin_y_ohm = (v(yp) - v(yn)) / iyd
echo "rin_x_ohm = $&rin_x_ohm"
echo "rin_y_ohm = $&rin_y_ohm"
* output resistance: 10 uA into VO at Vx = Vy = 0, RL taken out
alter vx dc = 0
alter vy dc = 0
op
let t = v(vo)
set v0 = "$&t"
alter iprb dc = 10u
op
let rm = (v(vo) - $v0) / 10u
let rout_ohm = 1 / (1 / rm - 1 / 100k)
echo "rout_ohm = $&rout_ohm"
.endc
.end
