* bias: output currents of brisqm_bias alone
*------------------------------------------------------------------------------
* bias.sp                   four outputs into their blocks' diodes
*------------------------------------------------------------------------------

* supplies and the 20 uA bench reference
VDDA   vdda   0      {vdd}
VSSA   vssa   0      0
VIREFS irefs  0      {vdd}
IIREF  irefs  iref   20u
VPD    pd     0      0

xdut vdda vssa iref pd ib_tia ib_dac ib_comp vref ib_core brisqm_bias
CVREF  vref   vssa   3.6p

* each output through a meter into a copy of its block's input diode
VMT    ib_tia  dt    0
XDT    dt     dt     vssa   vssa sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
VMD    ib_dac  dd    0
XDD1C  dd     dd     da     vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=60 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32
XDD2C  dd     dd     da     vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=60 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32
XDD3C  dd     dd     da     vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=60 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32
XDD1   da     dd     vssa   vssa sky130_fd_pr__nfet_01v8 L=2 W=12 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XDD2   da     dd     vssa   vssa sky130_fd_pr__nfet_01v8 L=2 W=12 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XDD3   da     dd     vssa   vssa sky130_fd_pr__nfet_01v8 L=2 W=12 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
VMC    ib_comp dc    0
XDC    dc     dc     vssa   vssa sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
VMK    ib_core dk    0
XDK    dk     dk     vssa   vssa sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
op
let it  = i(vmt) * 1e6
let id  = i(vmd) * 1e6
let ic  = i(vmc) * 1e6
let ik  = i(vmk) * 1e6
let dev = vector(4)
let dev[0] = abs(it - 10) * 10
let dev[1] = abs(id - 10) * 10
let dev[2] = abs(ic - 10) * 10
let dev[3] = abs(ik - 10) * 10
let dev_pct = vecmax(dev)
let vt = v(dt)
let vd = v(dd)
let vc = v(dc)
let vk = v(dk)
let idd_ua = -i(vdda) * 1e6
let vref_v = v(vref)
echo "ib_tia_ua = $&it"
echo "ib_dac_ua = $&id"
echo "ib_comp_ua = $&ic"
echo "ib_core_ua = $&ik"
echo "v_tia = $&vt"
echo "v_dac = $&vd"
echo "v_comp = $&vc"
echo "v_core = $&vk"
echo "idd_ua = $&idd_ua"
echo "vref_v = $&vref_v"
echo "dev_pct = $&dev_pct"
.endc
.end
