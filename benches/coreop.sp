* coreop: operating margins of the core's squarers and cascodes
*------------------------------------------------------------------------------
* coreop.sp                 squarer and cascode VDS - vdsat at CM 0.9 V
*------------------------------------------------------------------------------
.include netlist/brisqm_analog.spice

* supplies and reference
VDDA   vdda  0     {vdd}
VSSA   vssa  0     0
VIREFS irefs 0     {vdd}
IIREF  irefs iref  20u

* inputs through the datasheet's 10 ohm drivers
VCM    cm    0     0.9
VX     vx    0     0.25
VY     vy    0     -0.25
.include benches/inputs.spice
xin    cm vx vy xp xn yp yn brisqm_drive

* ideal controls: running, code 64
VPD    pd    0     0
VISO   iso   0     0
VSTB   strobe 0    0
VD0    d0    0     0
VD1    d1    0     0
VD2    d2    0     0
VD3    d3    0     0
VD4    d4    0     0
VD5    d5    0     0
VD6    d6    0     {vdd}
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL     vo    vssa  2p
RL     vo    vssa  100k

* replicas: same model, W, L and fingers, terminals copied from the cell
* by E-sources, so the extracted core (devices renumbered) reads the same
Eqa1d   rqa1d vssa xdut.xcore.sa1 vssa 1
Eqa1g   rqa1g vssa xdut.xcore.ga vssa 1
XRQA1 rqa1d rqa1g vssa vssa sky130_fd_pr__nfet_01v8_lvt W=14.8 L=7.1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Eqa2d   rqa2d vssa xdut.xcore.sa2 vssa 1
Eqa2g   rqa2g vssa xdut.xcore.gb vssa 1
XRQA2 rqa2d rqa2g vssa vssa sky130_fd_pr__nfet_01v8_lvt W=14.8 L=7.1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Eqb1d   rqb1d vssa xdut.xcore.sb1 vssa 1
Eqb1g   rqb1g vssa xdut.xcore.gc vssa 1
XRQB1 rqb1d rqb1g vssa vssa sky130_fd_pr__nfet_01v8_lvt W=14.8 L=7.1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Eqb2d   rqb2d vssa xdut.xcore.sb2 vssa 1
Eqb2g   rqb2g vssa xdut.xcore.gd vssa 1
XRQB2 rqb2d rqb2g vssa vssa sky130_fd_pr__nfet_01v8_lvt W=14.8 L=7.1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Eka1d   rka1d vssa xdut.sum vssa 1
Eka1g   rka1g vssa xdut.xcore.vcas vssa 1
Eka1s   rka1s vssa xdut.xcore.sa1 vssa 1
XRKA1 rka1d rka1g rka1s vssa sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Eka2d   rka2d vssa xdut.sum vssa 1
Eka2g   rka2g vssa xdut.xcore.vcas vssa 1
Eka2s   rka2s vssa xdut.xcore.sa2 vssa 1
XRKA2 rka2d rka2g rka2s vssa sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Ekb1d   rkb1d vssa xdut.xcore.dn vssa 1
Ekb1g   rkb1g vssa xdut.xcore.vcas vssa 1
Ekb1s   rkb1s vssa xdut.xcore.sb1 vssa 1
XRKB1 rkb1d rkb1g rkb1s vssa sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Ekb2d   rkb2d vssa xdut.xcore.dn vssa 1
Ekb2g   rkb2g vssa xdut.xcore.vcas vssa 1
Ekb2s   rkb2s vssa xdut.xcore.sb2 vssa 1
XRKB2 rkb2d rkb2g rkb2s vssa sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Emp1d   rmp1d vssa xdut.xcore.dn vssa 1
Emp1g   rmp1g vssa xdut.xcore.vg vssa 1
Emp1s   rmp1s vssa xdut.xcore.vm vssa 1
Emp1b   rmp1b vssa xdut.xcore.vm vssa 1
XRMP1 rmp1d rmp1g rmp1s rmp1b sky130_fd_pr__pfet_01v8_lvt W=40 L=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Emp2d   rmp2d vssa xdut.sum vssa 1
Emp2g   rmp2g vssa xdut.xcore.vg vssa 1
Emp2s   rmp2s vssa xdut.xcore.vm vssa 1
Emp2b   rmp2b vssa xdut.xcore.vm vssa 1
XRMP2 rmp2d rmp2g rmp2s rmp2b sky130_fd_pr__pfet_01v8_lvt W=40 L=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
set mn_qa1 = 1e6
set mn_qa2 = 1e6
set mn_qb1 = 1e6
set mn_qb2 = 1e6
set mn_ka1 = 1e6
set mn_ka2 = 1e6
set mn_kb1 = 1e6
set mn_kb2 = 1e6
set mn_mp1 = 1e6
set mn_mp2 = 1e6
foreach case 1 2 3
  if $case = 2
    alter vx dc = -0.25
    alter vy dc = 0.25
  end
  if $case = 3
    alter vx dc = 0.25
    alter vy dc = 0.25
  end
  op
  let t = (v(rqa1d) - @m.xrqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  if t < $mn_qa1
    set mn_qa1 = "$&t"
  end
  let t = (v(rqa2d) - @m.xrqa2.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  if t < $mn_qa2
    set mn_qa2 = "$&t"
  end
  let t = (v(rqb1d) - @m.xrqb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  if t < $mn_qb1
    set mn_qb1 = "$&t"
  end
  let t = (v(rqb2d) - @m.xrqb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  if t < $mn_qb2
    set mn_qb2 = "$&t"
  end
  let t = (v(rka1d) - v(rka1s) - @m.xrka1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  if t < $mn_ka1
    set mn_ka1 = "$&t"
  end
  let t = (v(rka2d) - v(rka2s) - @m.xrka2.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  if t < $mn_ka2
    set mn_ka2 = "$&t"
  end
  let t = (v(rkb1d) - v(rkb1s) - @m.xrkb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  if t < $mn_kb1
    set mn_kb1 = "$&t"
  end
  let t = (v(rkb2d) - v(rkb2s) - @m.xrkb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  if t < $mn_kb2
    set mn_kb2 = "$&t"
  end
  let t = (v(rmp1s) - v(rmp1d) - abs(@m.xrmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  if t < $mn_mp1
    set mn_mp1 = "$&t"
  end
  let t = (v(rmp2s) - v(rmp2d) - abs(@m.xrmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  if t < $mn_mp2
    set mn_mp2 = "$&t"
  end
  if $case = 1
    let idd_ma = -i(vdda) * 1e3
    let pd_v = v(pd)
    let iso_v = v(iso)
    let vcas_v = v(xdut.xcore.vcas)
    let dn_sum_mv = (v(xdut.xcore.dn) - v(xdut.sum)) * 1e3
    echo "pd_v = $&pd_v"
    echo "iso_v = $&iso_v"
    echo "idd_ma = $&idd_ma"
    echo "vcas_v = $&vcas_v"
    echo "dn_sum_mv = $&dn_sum_mv"
  end
end
let margin_qa1_mv = $mn_qa1
echo "margin_qa1_mv = $&margin_qa1_mv"
let margin_qa2_mv = $mn_qa2
echo "margin_qa2_mv = $&margin_qa2_mv"
let margin_qb1_mv = $mn_qb1
echo "margin_qb1_mv = $&margin_qb1_mv"
let margin_qb2_mv = $mn_qb2
echo "margin_qb2_mv = $&margin_qb2_mv"
let margin_ka1_mv = $mn_ka1
echo "margin_ka1_mv = $&margin_ka1_mv"
let margin_ka2_mv = $mn_ka2
echo "margin_ka2_mv = $&margin_ka2_mv"
let margin_kb1_mv = $mn_kb1
echo "margin_kb1_mv = $&margin_kb1_mv"
let margin_kb2_mv = $mn_kb2
echo "margin_kb2_mv = $&margin_kb2_mv"
let margin_mp1_mv = $mn_mp1
echo "margin_mp1_mv = $&margin_mp1_mv"
let margin_mp2_mv = $mn_mp2
echo "margin_mp2_mv = $&margin_mp2_mv"
let mm = vector(8)
let mm[0] = margin_qa1_mv
let mm[1] = margin_qa2_mv
let mm[2] = margin_qb1_mv
let mm[3] = margin_qb2_mv
let mm[4] = margin_ka1_mv
let mm[5] = margin_ka2_mv
let mm[6] = margin_kb1_mv
let mm[7] = margin_kb2_mv
let margin_min_mv = vecmin(mm)
echo "margin_min_mv = $&margin_min_mv"
.endc
.end
