v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {brisqm_dac: 7-bit binary-weighted current-steering trim DAC into SUM, offset binary (code 64 = zero)} 0 -1200 0 0 0.5 0.5 {}
T {I(into SUM) = (code - 64) * I_LSB, I_LSB = 10 uA / 192 = 52.1 nA ; code = D6..D0 ; 127 pfet units (bit i = 2^i separate stacks), each bit steered to SUM (Di = 1) or dumped to VSSA (Di = 0), never to VREF (R1) ; fixed 64-unit nfet sink from SUM} 0 -1140 0 0 0.3 0.3 {}
T {PD = 1: IBN line and unit gate PG pulled to VSSA, diode drain X0 cut, SUMI -> SUM and DMP -> VSSA opened: unit drains float at VDDA, no DC path from VDDA, no current into or out of SUM.
PG starts from VSSA at wake-up and settles with the diode's gm on about 30 pF of unit gates: a 256-unit diode at 13.3 uA puts the code-64 current within 0.1 LSB by the first strobe (a 64-unit one was 8 LSB off there at tt). Switches that hold the supply in PD are regular Vt with L >= 0.5, or lvt with L = 2 (a lvt 2/0.35 pfet leaks 0.7 uA at ff_hot).} 0 -1090 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -880 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -400 -860 0 0 {name=p3 lab=SUM}
C {devices/ipin.sym} -400 -840 0 0 {name=p4 lab=D0}
C {devices/ipin.sym} -400 -820 0 0 {name=p5 lab=D1}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=D2}
C {devices/ipin.sym} -400 -780 0 0 {name=p7 lab=D3}
C {devices/ipin.sym} -400 -760 0 0 {name=p8 lab=D4}
C {devices/ipin.sym} -400 -740 0 0 {name=p9 lab=D5}
C {devices/ipin.sym} -400 -720 0 0 {name=p10 lab=D6}
C {devices/iopin.sym} -400 -700 0 0 {name=p11 lab=IBN}
C {devices/ipin.sym} -400 -680 0 0 {name=p12 lab=PD}
T {Bias: 10 uA into IBN (from brisqm_bias) -> nfet 3:4:1 -> 13.3 uA through the 256-unit pfet diode (PG) and 3.33 uA = 64 I_LSB sunk from SUM} 0 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MN0[2:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 lab=IBN}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 lab=IBN}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=VSSA}
T {MN0: IBN diode, 3 x 2/8
(3.33 uA each); L = 8 for
lambda, Vov ~ 0.15 V} -40 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=MN1[3:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l5 lab=PG}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l6 lab=IBN}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l8 lab=VSSA}
T {MN1: 1 x MN0 unit:
3.33 uA = 64 I_LSB into
the pfet diode MD} 260 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MNS L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l9 lab=SUM}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l10 lab=IBN}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l12 lab=VSSA}
T {MNS: fixed sink, equal to
MN1: 64 I_LSB from SUM
(the -64 of offset binary)} 560 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MIB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l13 lab=IBN}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l16 lab=VSSA}
T {MIB: PD pulls IBN low:
sink and MN1 off; L = 0.5
for low leakage} 860 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=MPG L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l17 lab=PG}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l20 lab=VSSA}
T {MPG: PD holds PG at VSSA
(no floating gate); wake-up
starts PG from below} 1160 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -700 0 0 {name=MSX L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l21 lab=X0}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l22 lab=PDB}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l23 lab=PG}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l24 lab=VSSA}
T {MSX: closes the diode
(X0 to PG) when PD = 0;
nfet: PG is 0.4-0.7 V} 1460 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MD L=20 W=0.5 nf=1 mult=256 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l25 lab=X0}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l26 lab=PG}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l27 lab=DT}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l28 lab=VDDA}
T {MD over MDT: diode of 256 units (the same
0.5/20 stack as MU, 52 nA each), as mult=256;
256: PG settles by the first strobe} 1760 -640 0 0 0.2 0.2 {}
T {Unit sources: two pfet_01v8 0.5/20 in series at 52 nA (MUi below, MUiT above), one pair per unit (bit i = 2^i pairs): a single 0.5/20 sits near weak inversion, where a wider device gains as much gm/I as it loses sigma(Vth), so the 63 -> 64 step reached 0.53 LSB (20 seeds x 3, dac_dnl); the 0.5/40 stack runs in stronger inversion and gives 0.16 LSB worst; L = 20 um is the model's longest bin; saturated for drains up to 1.3 V at ss, -40 C, 1.62 V} 0 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MU0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l29 lab=B0}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l30 lab=PG}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l31 lab=UT0}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l32 lab=VDDA}
T {bit 0: 1 unit} -40 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MU1[1:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l33 lab=B1}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l34 lab=PG}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l35 lab=UT1[1:0]}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l36 lab=VDDA}
T {bit 1: 2 units} 260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MU2[3:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l37 lab=B2}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l38 lab=PG}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l39 lab=UT2[3:0]}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l40 lab=VDDA}
T {bit 2: 4 units} 560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MU3[7:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l41 lab=B3}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l42 lab=PG}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l43 lab=UT3[7:0]}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l44 lab=VDDA}
T {bit 3: 8 units} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MU4[15:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l45 lab=B4}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l46 lab=PG}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l47 lab=UT4[15:0]}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l48 lab=VDDA}
T {bit 4: 16 units} 1160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MU5[31:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l49 lab=B5}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l50 lab=PG}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l51 lab=UT5[31:0]}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l52 lab=VDDA}
T {bit 5: 32 units} 1460 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MU6[63:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l53 lab=B6}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l54 lab=PG}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l55 lab=UT6[63:0]}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l56 lab=VDDA}
T {bit 6 (MSB): 64 units} 1760 -340 0 0 0.2 0.2 {}
T {Steering: pfet_01v8_lvt 1/0.35, gate at 0 when on, so the bit node sits just above SUMI (about 0.95 V) or a lvt Vsg above DMP; low Vt keeps the units' drains below 1.3 V at ss_cold. Units are cascoded by these switches: the switch size does not set the current} 0 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MS0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l57 lab=B0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l58 lab=DB0}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l59 lab=SUMI}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l60 lab=VDDA}
T {MS0: B0 to SUMI (D0 = 1)} -40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MK0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l61 lab=B0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l62 lab=DD0}
C {devices/lab_pin.sym} 20 180 0 1 {name=l63 lab=DMP}
C {devices/lab_pin.sym} 20 150 0 1 {name=l64 lab=VDDA}
T {MK0: B0 to DMP (D0 = 0)} -40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MS1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l65 lab=B1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l66 lab=DB1}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l67 lab=SUMI}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l68 lab=VDDA}
T {MS1: B1 to SUMI} 260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 150 0 0 {name=MK1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l69 lab=B1}
C {devices/lab_pin.sym} 280 150 0 0 {name=l70 lab=DD1}
C {devices/lab_pin.sym} 320 180 0 1 {name=l71 lab=DMP}
C {devices/lab_pin.sym} 320 150 0 1 {name=l72 lab=VDDA}
T {MK1: B1 to DMP} 260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MS2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l73 lab=B2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l74 lab=DB2}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l75 lab=SUMI}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l76 lab=VDDA}
T {MS2: B2 to SUMI} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=MK2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l77 lab=B2}
C {devices/lab_pin.sym} 580 150 0 0 {name=l78 lab=DD2}
C {devices/lab_pin.sym} 620 180 0 1 {name=l79 lab=DMP}
C {devices/lab_pin.sym} 620 150 0 1 {name=l80 lab=VDDA}
T {MK2: B2 to DMP} 560 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MS3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l81 lab=B3}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l82 lab=DB3}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l83 lab=SUMI}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l84 lab=VDDA}
T {MS3: B3 to SUMI} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=MK3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l85 lab=B3}
C {devices/lab_pin.sym} 880 150 0 0 {name=l86 lab=DD3}
C {devices/lab_pin.sym} 920 180 0 1 {name=l87 lab=DMP}
C {devices/lab_pin.sym} 920 150 0 1 {name=l88 lab=VDDA}
T {MK3: B3 to DMP} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MS4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l89 lab=B4}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l90 lab=DB4}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l91 lab=SUMI}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l92 lab=VDDA}
T {MS4: B4 to SUMI} 1160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 150 0 0 {name=MK4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l93 lab=B4}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l94 lab=DD4}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l95 lab=DMP}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l96 lab=VDDA}
T {MK4: B4 to DMP} 1160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=MS5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l97 lab=B5}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l98 lab=DB5}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l99 lab=SUMI}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l100 lab=VDDA}
T {MS5: B5 to SUMI} 1460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 150 0 0 {name=MK5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l101 lab=B5}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l102 lab=DD5}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l103 lab=DMP}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l104 lab=VDDA}
T {MK5: B5 to DMP} 1460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=MS6 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l105 lab=B6}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l106 lab=DB6}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l107 lab=SUMI}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l108 lab=VDDA}
T {MS6: B6 to SUMI (3.33 uA)} 1760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 150 0 0 {name=MK6 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l109 lab=B6}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l110 lab=DD6}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l111 lab=DMP}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l112 lab=VDDA}
T {MK6: B6 to DMP} 1760 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -100 0 0 {name=MSS L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l113 lab=SUMI}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l114 lab=PD}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l115 lab=SUM}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l116 lab=VDDA}
T {MSS: SUMI to SUM, off in PD. lvt 4/2:
SUMI 1.07 V at 6.6 uA, ss_cold (regular 4/0.35:
1.26 V, units at their compliance edge); L = 2
keeps its PD leakage to 2.3 nA at ff_hot} 2060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MSD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l117 lab=DMP}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l118 lab=PDB}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l119 lab=VSSA}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l120 lab=VSSA}
T {MSD: DMP to VSSA, off in PD;
L = 0.5 for pA leakage} 2060 210 0 0 0.2 0.2 {}
T {Drivers: per bit DBi = not Di (SUM switch gate), DDi = Di (dump switch gate), break-free enough at ~1 ns edges; nfet 0.42/0.15, pfet 0.84/0.35 (L = 0.35: an off 0.84/0.15 pfet leaks ~30 nA at ff_hot)} 0 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MIP0 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l122 lab=D0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l123 lab=DB0}
C {devices/lab_pin.sym} 20 400 0 1 {name=l124 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l125 lab=DB0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l126 lab=D0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l127 lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 1 {name=l128 lab=VSSA}
T {MIP0/MIN0: DB0 = not D0} -40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MJP0 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} -20 850 0 0 {name=l130 lab=DB0}
C {devices/lab_pin.sym} 20 880 0 1 {name=l131 lab=DD0}
C {devices/lab_pin.sym} 20 850 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MJN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l133 lab=DD0}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l134 lab=DB0}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l135 lab=VSSA}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l136 lab=VSSA}
T {MJP0/MJN0: DD0 = D0} -40 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MIP1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 280 400 0 0 {name=l138 lab=D1}
C {devices/lab_pin.sym} 320 430 0 1 {name=l139 lab=DB1}
C {devices/lab_pin.sym} 320 400 0 1 {name=l140 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l141 lab=DB1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l142 lab=D1}
C {devices/lab_pin.sym} 320 630 0 1 {name=l143 lab=VSSA}
C {devices/lab_pin.sym} 320 600 0 1 {name=l144 lab=VSSA}
T {MIP1/MIN1: DB1 = not D1} 260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 850 0 0 {name=MJP1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 820 0 1 {name=l145 lab=VDDA}
C {devices/lab_pin.sym} 280 850 0 0 {name=l146 lab=DB1}
C {devices/lab_pin.sym} 320 880 0 1 {name=l147 lab=DD1}
C {devices/lab_pin.sym} 320 850 0 1 {name=l148 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=MJN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l149 lab=DD1}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l150 lab=DB1}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l151 lab=VSSA}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l152 lab=VSSA}
T {MJP1/MJN1: DD1 = D1} 260 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MIP2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l153 lab=VDDA}
C {devices/lab_pin.sym} 580 400 0 0 {name=l154 lab=D2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l155 lab=DB2}
C {devices/lab_pin.sym} 620 400 0 1 {name=l156 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l157 lab=DB2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l158 lab=D2}
C {devices/lab_pin.sym} 620 630 0 1 {name=l159 lab=VSSA}
C {devices/lab_pin.sym} 620 600 0 1 {name=l160 lab=VSSA}
T {MIP2/MIN2: DB2 = not D2} 560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=MJP2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 820 0 1 {name=l161 lab=VDDA}
C {devices/lab_pin.sym} 580 850 0 0 {name=l162 lab=DB2}
C {devices/lab_pin.sym} 620 880 0 1 {name=l163 lab=DD2}
C {devices/lab_pin.sym} 620 850 0 1 {name=l164 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=MJN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l165 lab=DD2}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l166 lab=DB2}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l167 lab=VSSA}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l168 lab=VSSA}
T {MJP2/MJN2: DD2 = D2} 560 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MIP3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l169 lab=VDDA}
C {devices/lab_pin.sym} 880 400 0 0 {name=l170 lab=D3}
C {devices/lab_pin.sym} 920 430 0 1 {name=l171 lab=DB3}
C {devices/lab_pin.sym} 920 400 0 1 {name=l172 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l173 lab=DB3}
C {devices/lab_pin.sym} 880 600 0 0 {name=l174 lab=D3}
C {devices/lab_pin.sym} 920 630 0 1 {name=l175 lab=VSSA}
C {devices/lab_pin.sym} 920 600 0 1 {name=l176 lab=VSSA}
T {MIP3/MIN3: DB3 = not D3} 860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 850 0 0 {name=MJP3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 1 {name=l177 lab=VDDA}
C {devices/lab_pin.sym} 880 850 0 0 {name=l178 lab=DB3}
C {devices/lab_pin.sym} 920 880 0 1 {name=l179 lab=DD3}
C {devices/lab_pin.sym} 920 850 0 1 {name=l180 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=MJN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l181 lab=DD3}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l182 lab=DB3}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l183 lab=VSSA}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l184 lab=VSSA}
T {MJP3/MJN3: DD3 = D3} 860 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MIP4 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l185 lab=VDDA}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l186 lab=D4}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l187 lab=DB4}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l188 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l189 lab=DB4}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l190 lab=D4}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l191 lab=VSSA}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l192 lab=VSSA}
T {MIP4/MIN4: DB4 = not D4} 1160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 850 0 0 {name=MJP4 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l193 lab=VDDA}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l194 lab=DB4}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l195 lab=DD4}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l196 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=MJN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 1 {name=l197 lab=DD4}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l198 lab=DB4}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l199 lab=VSSA}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l200 lab=VSSA}
T {MJP4/MJN4: DD4 = D4} 1160 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MIP5 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l201 lab=VDDA}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l202 lab=D5}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l203 lab=DB5}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l204 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l205 lab=DB5}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l206 lab=D5}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l207 lab=VSSA}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l208 lab=VSSA}
T {MIP5/MIN5: DB5 = not D5} 1460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 850 0 0 {name=MJP5 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 820 0 1 {name=l209 lab=VDDA}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l210 lab=DB5}
C {devices/lab_pin.sym} 1520 880 0 1 {name=l211 lab=DD5}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l212 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1050 0 0 {name=MJN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1020 0 1 {name=l213 lab=DD5}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l214 lab=DB5}
C {devices/lab_pin.sym} 1520 1080 0 1 {name=l215 lab=VSSA}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l216 lab=VSSA}
T {MJP5/MJN5: DD5 = D5} 1460 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MIP6 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l217 lab=VDDA}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l218 lab=D6}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l219 lab=DB6}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l220 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MIN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l221 lab=DB6}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l222 lab=D6}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l223 lab=VSSA}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l224 lab=VSSA}
T {MIP6/MIN6: DB6 = not D6} 1760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 850 0 0 {name=MJP6 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 820 0 1 {name=l225 lab=VDDA}
C {devices/lab_pin.sym} 1780 850 0 0 {name=l226 lab=DB6}
C {devices/lab_pin.sym} 1820 880 0 1 {name=l227 lab=DD6}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l228 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1050 0 0 {name=MJN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1020 0 1 {name=l229 lab=DD6}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l230 lab=DB6}
C {devices/lab_pin.sym} 1820 1080 0 1 {name=l231 lab=VSSA}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l232 lab=VSSA}
T {MJP6/MJN6: DD6 = D6} 1760 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MPP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l233 lab=VDDA}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l234 lab=PD}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l235 lab=PDB}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l236 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l237 lab=PDB}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l238 lab=PD}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l239 lab=VSSA}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l240 lab=VSSA}
T {MPP/MPN: PDB = not PD
(gates MSX and MSD)} 2060 660 0 0 0.2 0.2 {}
T {Wire loads: route estimates at about 0.1 fF/um of met1/met2 (lvs_ignore=open: an LVS netlist drops them); the unit array is about 200 x 40 um} 0 1380 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1500 0 0 {name=CWSUM m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 0 1470 0 1 {name=lw1a lab=SUM}
C {devices/lab_pin.sym} 0 1530 0 1 {name=lw1b lab=VSSA}
T {CWSUM: MSS, MNS and the route to the TIA, about 200 um} 20 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1500 0 0 {name=CWSUMI m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 400 1470 0 1 {name=lw2a lab=SUMI}
C {devices/lab_pin.sym} 400 1530 0 1 {name=lw2b lab=VSSA}
T {CWSUMI: the seven steering switches to MSS, along the array, about 150 um} 420 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1500 0 0 {name=CWDMP m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 800 1470 0 1 {name=lw3a lab=DMP}
C {devices/lab_pin.sym} 800 1530 0 1 {name=lw3b lab=VSSA}
T {CWDMP: the seven dump switches to MSD, along the array, about 150 um} 820 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1500 0 0 {name=CWPG m=1 value=30f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=lw4a lab=PG}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=lw4b lab=VSSA}
T {CWPG: gates of the 191 unit and diode pfets, about 300 um} 1220 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1500 0 0 {name=CWX0 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1470 0 1 {name=lw5a lab=X0}
C {devices/lab_pin.sym} 1600 1530 0 1 {name=lw5b lab=VSSA}
T {CWX0: drains of the 64 diode units and MSX, about 100 um} 1620 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1500 0 0 {name=CWIBN m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=lw6a lab=IBN}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=lw6b lab=VSSA}
T {CWIBN: gates of MN0, MN1, MNS (L = 8 um) and MIB, about 100 um} 2020 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1500 0 0 {name=CWB6 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 2400 1470 0 1 {name=lw7a lab=B6}
C {devices/lab_pin.sym} 2400 1530 0 1 {name=lw7b lab=VSSA}
T {CWB6: 64 unit drains to MS6 and MK6, about 100 um} 2420 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 1500 0 0 {name=CWB5 m=1 value=6f lvs_ignore=open}
C {devices/lab_pin.sym} 2800 1470 0 1 {name=lw8a lab=B5}
C {devices/lab_pin.sym} 2800 1530 0 1 {name=lw8b lab=VSSA}
T {CWB5: 32 unit drains, about 60 um} 2820 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=CWB4 m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 0 1770 0 1 {name=lw9a lab=B4}
C {devices/lab_pin.sym} 0 1830 0 1 {name=lw9b lab=VSSA}
T {CWB4: 16 unit drains, about 40 um} 20 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1800 0 0 {name=CWB3 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 400 1770 0 1 {name=lw10a lab=B3}
C {devices/lab_pin.sym} 400 1830 0 1 {name=lw10b lab=VSSA}
T {CWB3: 8 unit drains, about 30 um} 420 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1800 0 0 {name=CWB2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 800 1770 0 1 {name=lw11a lab=B2}
C {devices/lab_pin.sym} 800 1830 0 1 {name=lw11b lab=VSSA}
T {CWB2: 4 unit drains, about 20 um} 820 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1800 0 0 {name=CWB1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=lw12a lab=B1}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=lw12b lab=VSSA}
T {CWB1: 2 unit drains, about 20 um} 1220 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1800 0 0 {name=CWB0 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1770 0 1 {name=lw13a lab=B0}
C {devices/lab_pin.sym} 1600 1830 0 1 {name=lw13b lab=VSSA}
T {CWB0: 1 unit drain, about 20 um (the unit is 20 um long)} 1620 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1800 0 0 {name=CWD0 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 2000 1770 0 1 {name=lw14a lab=D0}
C {devices/lab_pin.sym} 2000 1830 0 1 {name=lw14b lab=VSSA}
T {CWD0: route from the logic, about 100 um} 2020 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1800 0 0 {name=CWD1 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 2400 1770 0 1 {name=lw15a lab=D1}
C {devices/lab_pin.sym} 2400 1830 0 1 {name=lw15b lab=VSSA}
T {CWD1: route from the logic} 2420 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 1800 0 0 {name=CWD2 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 2800 1770 0 1 {name=lw16a lab=D2}
C {devices/lab_pin.sym} 2800 1830 0 1 {name=lw16b lab=VSSA}
T {CWD2: route from the logic} 2820 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2100 0 0 {name=CWD3 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 0 2070 0 1 {name=lw17a lab=D3}
C {devices/lab_pin.sym} 0 2130 0 1 {name=lw17b lab=VSSA}
T {CWD3: route from the logic} 20 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2100 0 0 {name=CWD4 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 400 2070 0 1 {name=lw18a lab=D4}
C {devices/lab_pin.sym} 400 2130 0 1 {name=lw18b lab=VSSA}
T {CWD4: route from the logic} 420 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2100 0 0 {name=CWD5 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 800 2070 0 1 {name=lw19a lab=D5}
C {devices/lab_pin.sym} 800 2130 0 1 {name=lw19b lab=VSSA}
T {CWD5: route from the logic} 820 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2100 0 0 {name=CWD6 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 2070 0 1 {name=lw20a lab=D6}
C {devices/lab_pin.sym} 1200 2130 0 1 {name=lw20b lab=VSSA}
T {CWD6: route from the logic} 1220 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2100 0 0 {name=CWPD m=1 value=8f lvs_ignore=open}
C {devices/lab_pin.sym} 1600 2070 0 1 {name=lw21a lab=PD}
C {devices/lab_pin.sym} 1600 2130 0 1 {name=lw21b lab=VSSA}
T {CWPD: MIB, MPG, MSS, MPP, MPN gates, about 80 um} 1620 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2100 0 0 {name=CWPDB m=1 value=8f lvs_ignore=open}
C {devices/lab_pin.sym} 2000 2070 0 1 {name=lw22a lab=PDB}
C {devices/lab_pin.sym} 2000 2130 0 1 {name=lw22b lab=VSSA}
T {CWPDB: MSX, MSD gates across the block, about 80 um} 2020 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -820 0 0 {name=MDT L=20 W=0.5 nf=1 mult=256 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -790 0 1 {name=l900 lab=DT}
C {devices/lab_pin.sym} 1780 -820 0 0 {name=l901 lab=PG}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l902 lab=VDDA}
C {devices/lab_pin.sym} 1820 -820 0 1 {name=l903 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=MU0T L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l904 lab=UT0}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l905 lab=PG}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l906 lab=VDDA}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l907 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -520 0 0 {name=MU1T[1:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l908 lab=UT1[1:0]}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l909 lab=PG}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l910 lab=VDDA}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l911 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -520 0 0 {name=MU2T[3:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l912 lab=UT2[3:0]}
C {devices/lab_pin.sym} 580 -520 0 0 {name=l913 lab=PG}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l914 lab=VDDA}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l915 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -520 0 0 {name=MU3T[7:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l916 lab=UT3[7:0]}
C {devices/lab_pin.sym} 880 -520 0 0 {name=l917 lab=PG}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l918 lab=VDDA}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l919 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -520 0 0 {name=MU4T[15:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l920 lab=UT4[15:0]}
C {devices/lab_pin.sym} 1180 -520 0 0 {name=l921 lab=PG}
C {devices/lab_pin.sym} 1220 -550 0 1 {name=l922 lab=VDDA}
C {devices/lab_pin.sym} 1220 -520 0 1 {name=l923 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -520 0 0 {name=MU5T[31:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l924 lab=UT5[31:0]}
C {devices/lab_pin.sym} 1480 -520 0 0 {name=l925 lab=PG}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l926 lab=VDDA}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l927 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -520 0 0 {name=MU6T[63:0] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -490 0 1 {name=l928 lab=UT6[63:0]}
C {devices/lab_pin.sym} 1780 -520 0 0 {name=l929 lab=PG}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l930 lab=VDDA}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=l931 lab=VDDA}
