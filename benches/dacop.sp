* dacop: VDS - vdsat of the DAC's sink and reference path
*------------------------------------------------------------------------------
* dacop.sp                  DAC mirror, unit sources and bias leg, replicas
*------------------------------------------------------------------------------
.include netlist/brisqm_analog.spice

* supplies and reference
VDDA   vdda  0     {vdd}
VSSA   vssa  0     0
VIREFS irefs 0     {vdd}
IIREF  irefs iref  20u

* inputs through the datasheet's 10 ohm drivers, Vx = Vy = 0
VCM    cm    0     0.9
VX     vx    0     0
VY     vy    0     0
.include benches/inputs.spice
xin    cm vx vy xp xn yp yn brisqm_drive

* ideal controls, released; the code from VCODE
VPD    pd    0     0
VISO   iso   0     0
VSTB   strobe 0    0
VCODE  code  0     0
.include benches/code.spice
xcode  code  vdda  d0 d1 d2 d3 d4 d5 d6 brisqm_code
xdut vdda vssa xp xn yp yn vo vref iref pd iso strobe cmp d0 d1 d2 d3 d4 d5 d6 brisqm_analog
CL     vo    vssa  2p
RL     vo    vssa  100k

* Replicas: same model, W, L and fingers as the cell's device, terminals copied by
* E-sources, so that a drawn block (devices renumbered) reads the same.
.subckt rep_n d g s w=1 l=1 nf=1
XM d g s 0 sky130_fd_pr__nfet_01v8 W={w} L={l} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends rep_n
.subckt rep_nl d g s w=1 l=1 nf=1
XM d g s 0 sky130_fd_pr__nfet_01v8_lvt W={w} L={l} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends rep_nl
.subckt rep_pl d g s b w=1 l=1 nf=1
XM d g s b sky130_fd_pr__pfet_01v8_lvt W={w} L={l} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends rep_pl
* unit source: the series pair of 0.5/20 pfets (gate PG), mult 256 for the diode
.subckt rep_unit d g b m=1
XT t g b b sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 mult={m} ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XB d g t b sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 mult={m} ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends rep_unit

* copied nets
Eiref  riref  0 iref              0 1
Eibn   ribn   0 xdut.ib_dac       0 1
Esum   rsum   0 xdut.sum          0 1
En3    rn3    0 xdut.xbias.n3     0 1
En3c   rn3c   0 xdut.xbias.n3c    0 1
Eg3    rg3    0 xdut.xbias.g3     0 1
Ea3    ra3    0 xdut.xbias.a3     0 1
Epgate rpgate 0 xdut.xbias.pgate  0 1
Ea0    ra0    0 xdut.xdac.a0      0 1
Ea1    ra1    0 xdut.xdac.a1      0 1
Eas    ras    0 xdut.xdac.as      0 1
Epg    rpg    0 xdut.xdac.pg      0 1
Ex0    rx0    0 xdut.xdac.x0      0 1
Eb0    rb0    0 xdut.xdac.b0      0 1
Eb1    rb1    0 xdut.xdac.b1      0 1
Eb2    rb2    0 xdut.xdac.b2      0 1
Eb3    rb3    0 xdut.xdac.b3      0 1
Eb4    rb4    0 xdut.xdac.b4      0 1
Eb5    rb5    0 xdut.xdac.b5      0 1
Eb6    rb6    0 xdut.xdac.b6      0 1
Evdd   rvdd   0 vdda              0 1

* bias block's DAC leg
xrn3   rn3    riref  0      rep_n  w=2.27 l=2   nf=1
xrn3c  rn3c   riref  rn3    rep_nl w=120  l=1   nf=12
xrp3d  rg3    rg3    rvdd   rvdd   rep_pl w=16 l=2 nf=2
xrp3   ra3    rg3    rvdd   rvdd   rep_pl w=16 l=2 nf=2
xrp3c  ribn   rpgate ra3    rvdd   rep_pl w=40 l=1 nf=4
* DAC mirror legs
xrn0   ra0    ribn   0      rep_n  w=12   l=2   nf=1
xrn0c  ribn   ribn   ra0    rep_nl w=60   l=0.5 nf=6
xrn1   ra1    ribn   0      rep_n  w=12   l=2   nf=1
xrn1c  rpg    ribn   ra1    rep_nl w=60   l=0.5 nf=6
xrns   ras    ribn   0      rep_n  w=12   l=2   nf=1
xrnsc  rsum   ribn   ras    rep_nl w=60   l=0.5 nf=6
* diode and one unit of each bit
xrmd   rx0    rpg    rvdd   rep_unit m=256
xru0   rb0    rpg    rvdd   rep_unit
xru1   rb1    rpg    rvdd   rep_unit
xru2   rb2    rpg    rvdd   rep_unit
xru3   rb3    rpg    rvdd   rep_unit
xru4   rb4    rpg    rvdd   rep_unit
xru5   rb5    rpg    rvdd   rep_unit
xru6   rb6    rpg    rvdd   rep_unit

.control
set num_threads=1
* Each unit and the diode are a series pair, one longer channel: the pair saturates
* when its drain end does, and its source end runs in its linear region by design, so
* the pair is read at its drain end.
foreach c 0 64 127
  alter vcode dc = $c
  op
  let mm = vector(19)
  let mm[0] = (v(rn3) - @m.xrn3.xm.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let mm[1] = (v(rn3c) - v(rn3) - @m.xrn3c.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  let mm[2] = (v(rvdd) - v(rg3) - abs(@m.xrp3d.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let mm[3] = (v(rvdd) - v(ra3) - abs(@m.xrp3.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let mm[4] = (v(ra3) - v(ribn) - abs(@m.xrp3c.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let mm[5] = (v(ra0) - @m.xrn0.xm.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let mm[6] = (v(ribn) - v(ra0) - @m.xrn0c.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  let mm[7] = (v(ra1) - @m.xrn1.xm.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let mm[8] = (v(rpg) - v(ra1) - @m.xrn1c.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  let mm[9] = (v(ras) - @m.xrns.xm.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let mm[10] = (v(rsum) - v(ras) - @m.xrnsc.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  let mm[11] = (v(xrmd.t) - v(rx0) - abs(@m.xrmd.xb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
  let mm[12] = (v(xru0.t) - v(rb0) - abs(@m.xru0.xb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
  let mm[13] = (v(xru1.t) - v(rb1) - abs(@m.xru1.xb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
  let mm[14] = (v(xru2.t) - v(rb2) - abs(@m.xru2.xb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
  let mm[15] = (v(xru3.t) - v(rb3) - abs(@m.xru3.xb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
  let mm[16] = (v(xru4.t) - v(rb4) - abs(@m.xru4.xb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
  let mm[17] = (v(xru5.t) - v(rb5) - abs(@m.xru5.xb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
  let mm[18] = (v(xru6.t) - v(rb6) - abs(@m.xru6.xb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
  if $c = 64
    let pg_v = v(rpg)
    let a1_v = v(ra1)
    let ib_dac_ua = abs(@m.xrp3c.xm.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
    echo "pg_v = $&pg_v"
    echo "a1_v = $&a1_v"
    echo "ib_dac_ua = $&ib_dac_ua"
  end
end

* smallest margin of each device over the three codes (plots op1 to op3)
let m1 = op1.mm
let m2 = op2.mm
let m3 = op3.mm
let mins = (m1 + m2 - abs(m1 - m2)) / 2
let mins = (mins + m3 - abs(mins - m3)) / 2
let margin_n3_mv = mins[0]
echo "margin_n3_mv = $&margin_n3_mv"
let margin_n3c_mv = mins[1]
echo "margin_n3c_mv = $&margin_n3c_mv"
let margin_p3d_mv = mins[2]
echo "margin_p3d_mv = $&margin_p3d_mv"
let margin_p3_mv = mins[3]
echo "margin_p3_mv = $&margin_p3_mv"
let margin_p3c_mv = mins[4]
echo "margin_p3c_mv = $&margin_p3c_mv"
let margin_n0_mv = mins[5]
echo "margin_n0_mv = $&margin_n0_mv"
let margin_n0c_mv = mins[6]
echo "margin_n0c_mv = $&margin_n0c_mv"
let margin_n1_mv = mins[7]
echo "margin_n1_mv = $&margin_n1_mv"
let margin_n1c_mv = mins[8]
echo "margin_n1c_mv = $&margin_n1c_mv"
let margin_ns_mv = mins[9]
echo "margin_ns_mv = $&margin_ns_mv"
let margin_nsc_mv = mins[10]
echo "margin_nsc_mv = $&margin_nsc_mv"
let margin_md_mv = mins[11]
echo "margin_md_mv = $&margin_md_mv"
let margin_u0_mv = mins[12]
echo "margin_u0_mv = $&margin_u0_mv"
let margin_u1_mv = mins[13]
echo "margin_u1_mv = $&margin_u1_mv"
let margin_u2_mv = mins[14]
echo "margin_u2_mv = $&margin_u2_mv"
let margin_u3_mv = mins[15]
echo "margin_u3_mv = $&margin_u3_mv"
let margin_u4_mv = mins[16]
echo "margin_u4_mv = $&margin_u4_mv"
let margin_u5_mv = mins[17]
echo "margin_u5_mv = $&margin_u5_mv"
let margin_u6_mv = mins[18]
echo "margin_u6_mv = $&margin_u6_mv"
let margin_min_mv = vecmin(mins)
echo "margin_min_mv = $&margin_min_mv"
.endc
.end
