v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {brisqm_core: quarter-square multiplier core (averagers, gate switches, lvt squarers, cascodes, PMOS mirror)} 0 -400 0 0 0.5 0.5 {}
T {I(into SUM) = -(beta/4)*Vx*Vy ; beta = one squarer ; PD = 1: gates at VSSA, cascodes and mirror off, no DC path from VDDA} 0 -340 0 0 0.35 0.35 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=XP}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=XN}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=YP}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=YN}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=SUM}
C {devices/ipin.sym} -300 20 0 0 {name=p9 lab=ISO}
C {devices/ipin.sym} -300 60 0 0 {name=p10 lab=PD}
T {Averagers: two res_high_po per midpoint, fed from swapped legs; the pins stay on them in every mode} 0 -160 0 0 0.3 0.3 {}
T {R = 5 kohm each: Thevenin 2.5 kohm + switch ~1.2 kohm into ~0.7 pF of gate: pole 57 MHz at ss_cold (>= 50); 501 um2 each (>= 500, R7)} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA1 W=5.73 L=87.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=XP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=MA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSSA}
T {5.73/87.5: 5.0 kohm, 501 um2} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RA2 W=5.73 L=87.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l4 lab=YP}
C {devices/lab_pin.sym} 200 30 0 1 {name=l5 lab=MA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VSSA}
T {MA = CM + (Vx+Vy)/4} 180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=RB1 W=5.73 L=87.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l7 lab=XN}
C {devices/lab_pin.sym} 450 30 0 1 {name=l8 lab=MB}
C {devices/lab_pin.sym} 430 0 0 0 {name=l9 lab=VSSA}
T {5.73/87.5: 5.0 kohm, 501 um2} 430 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 0 0 0 {name=RB2 W=5.73 L=87.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l10 lab=YN}
C {devices/lab_pin.sym} 650 30 0 1 {name=l11 lab=MB}
C {devices/lab_pin.sym} 630 0 0 0 {name=l12 lab=VSSA}
T {MB = CM - (Vx+Vy)/4} 630 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RC1 W=5.73 L=87.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l13 lab=XP}
C {devices/lab_pin.sym} 900 30 0 1 {name=l14 lab=MC}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=VSSA}
T {5.73/87.5: 5.0 kohm, 501 um2} 880 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RC2 W=5.73 L=87.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l16 lab=YN}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l17 lab=MC}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 lab=VSSA}
T {MC = CM + (Vx-Vy)/4} 1080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 0 0 0 {name=RD1 W=5.73 L=87.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 -30 0 1 {name=l19 lab=XN}
C {devices/lab_pin.sym} 1350 30 0 1 {name=l20 lab=MD}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l21 lab=VSSA}
T {5.73/87.5: 5.0 kohm, 501 um2} 1330 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1550 0 0 0 {name=RD2 W=5.73 L=87.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1550 -30 0 1 {name=l22 lab=YP}
C {devices/lab_pin.sym} 1550 30 0 1 {name=l23 lab=MD}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l24 lab=VSSA}
T {MD = CM - (Vx-Vy)/4} 1530 45 0 0 0.2 0.2 {}
T {Gate switches: series lvt transmission gate midpoint -> gate (SE = /ISO./PD); shunt gate -> GCM, the inputs' own common mode (HE = ISO./PD); pull-down gate -> VSSA (PDE = PD)} 0 190 0 0 0.3 0.3 {}
T {No DC current flows in them: Ron only sets the averager-gate pole. Series N 20/0.5 with P 40/0.5: ~1 kohm at ss_cold over 0.81 +- 0.125 V, pole >= 50 MHz over the swing} 0 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 350 0 0 {name=MSAN L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l25 lab=MA}
C {devices/lab_pin.sym} -20 350 0 0 {name=l26 lab=SE}
C {devices/lab_pin.sym} 20 380 0 1 {name=l27 lab=GA}
C {devices/lab_pin.sym} 20 350 0 1 {name=l28 lab=VSSA}
T {series N 20/0.5: Ron ~1k at ss_cold} -20 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 350 0 0 {name=MSAP L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 380 0 1 {name=l29 lab=MA}
C {devices/lab_pin.sym} 180 350 0 0 {name=l30 lab=SEB}
C {devices/lab_pin.sym} 220 320 0 1 {name=l31 lab=GA}
C {devices/lab_pin.sym} 220 350 0 1 {name=l32 lab=VDDA}
T {series P 40/0.5: on at high gate} 180 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 350 0 0 {name=MSBN L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 320 0 1 {name=l33 lab=MB}
C {devices/lab_pin.sym} 380 350 0 0 {name=l34 lab=SE}
C {devices/lab_pin.sym} 420 380 0 1 {name=l35 lab=GB}
C {devices/lab_pin.sym} 420 350 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 350 0 0 {name=MSBP L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 380 0 1 {name=l37 lab=MB}
C {devices/lab_pin.sym} 580 350 0 0 {name=l38 lab=SEB}
C {devices/lab_pin.sym} 620 320 0 1 {name=l39 lab=GB}
C {devices/lab_pin.sym} 620 350 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 350 0 0 {name=MSCN L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 1 {name=l41 lab=MC}
C {devices/lab_pin.sym} 780 350 0 0 {name=l42 lab=SE}
C {devices/lab_pin.sym} 820 380 0 1 {name=l43 lab=GC}
C {devices/lab_pin.sym} 820 350 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 350 0 0 {name=MSCP L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l45 lab=MC}
C {devices/lab_pin.sym} 980 350 0 0 {name=l46 lab=SEB}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l47 lab=GC}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 350 0 0 {name=MSDN L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l49 lab=MD}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l50 lab=SE}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l51 lab=GD}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 350 0 0 {name=MSDP L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l53 lab=MD}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l54 lab=SEB}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l55 lab=GD}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 650 0 0 {name=MHAN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l57 lab=GCM}
C {devices/lab_pin.sym} -20 650 0 0 {name=l58 lab=HE}
C {devices/lab_pin.sym} 20 680 0 1 {name=l59 lab=GA}
C {devices/lab_pin.sym} 20 650 0 1 {name=l60 lab=VSSA}
T {shunt: small, holds gate at GCM} -20 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 650 0 0 {name=MHAP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 680 0 1 {name=l61 lab=GCM}
C {devices/lab_pin.sym} 180 650 0 0 {name=l62 lab=HEB}
C {devices/lab_pin.sym} 220 620 0 1 {name=l63 lab=GA}
C {devices/lab_pin.sym} 220 650 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 650 0 0 {name=MHBN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 620 0 1 {name=l65 lab=GCM}
C {devices/lab_pin.sym} 380 650 0 0 {name=l66 lab=HE}
C {devices/lab_pin.sym} 420 680 0 1 {name=l67 lab=GB}
C {devices/lab_pin.sym} 420 650 0 1 {name=l68 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 650 0 0 {name=MHBP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 680 0 1 {name=l69 lab=GCM}
C {devices/lab_pin.sym} 580 650 0 0 {name=l70 lab=HEB}
C {devices/lab_pin.sym} 620 620 0 1 {name=l71 lab=GB}
C {devices/lab_pin.sym} 620 650 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 650 0 0 {name=MHCN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 620 0 1 {name=l73 lab=GCM}
C {devices/lab_pin.sym} 780 650 0 0 {name=l74 lab=HE}
C {devices/lab_pin.sym} 820 680 0 1 {name=l75 lab=GC}
C {devices/lab_pin.sym} 820 650 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 650 0 0 {name=MHCP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 680 0 1 {name=l77 lab=GCM}
C {devices/lab_pin.sym} 980 650 0 0 {name=l78 lab=HEB}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l79 lab=GC}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 650 0 0 {name=MHDN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l81 lab=GCM}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l82 lab=HE}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l83 lab=GD}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 650 0 0 {name=MHDP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 680 0 1 {name=l85 lab=GCM}
C {devices/lab_pin.sym} 1380 650 0 0 {name=l86 lab=HEB}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l87 lab=GD}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 650 0 0 {name=MDA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l89 lab=GA}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l90 lab=PDE}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l92 lab=VSSA}
T {pull-down: gate to VSSA in PD} 1580 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 650 0 0 {name=MDB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l93 lab=GB}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l94 lab=PDE}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 650 0 0 {name=MDC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 620 0 1 {name=l97 lab=GC}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l98 lab=PDE}
C {devices/lab_pin.sym} 2020 680 0 1 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 2020 650 0 1 {name=l100 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 650 0 0 {name=MDD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 620 0 1 {name=l101 lab=GD}
C {devices/lab_pin.sym} 2180 650 0 0 {name=l102 lab=PDE}
C {devices/lab_pin.sym} 2220 680 0 1 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l104 lab=VSSA}
T {Squarers (4 separate instances, common-centroid in layout); drain cascodes at VCAS give all four the same VDS; the PMOS mirror subtracts the (Vx-Vy) pair} 0 600 0 0 0.3 0.3 {}
T {A plain PMOS diode moves -170..+135 mV from VREF over corners (lvt pfet Vth spreads more than lvt nfet Vth), so the cascodes, not the diode, equalise the squarer VDS;} 0 640 0 0 0.25 0.25 {}
T {what is left is the mirror's own VSD error (diode VSG vs VDDA - VREF at the output): +-0.5 uA at SUM at ss_cold / ff_hot. Mirror L = 3 keeps its pole ~ 30 MHz.} 0 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1250 0 0 {name=MQA1 L=7.1 W=14.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l105 lab=SA1}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l106 lab=GA}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l108 lab=VSSA}
T {squarer 14.8/7.1: beta 441 tt, 105 um2} -20 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MKA1 L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l109 lab=SUM}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l110 lab=VCAS}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l111 lab=SA1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l112 lab=VSSA}
T {cascode 30/0.5: low Vov, headroom} -20 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 1250 0 0 {name=MQA2 L=7.1 W=14.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 1220 0 1 {name=l113 lab=SA2}
C {devices/lab_pin.sym} 230 1250 0 0 {name=l114 lab=GB}
C {devices/lab_pin.sym} 270 1280 0 1 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 270 1250 0 1 {name=l116 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 1000 0 0 {name=MKA2 L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 1 {name=l117 lab=SUM}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l118 lab=VCAS}
C {devices/lab_pin.sym} 270 1030 0 1 {name=l119 lab=SA2}
C {devices/lab_pin.sym} 270 1000 0 1 {name=l120 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1250 0 0 {name=MQB1 L=7.1 W=14.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l121 lab=SB1}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l122 lab=GC}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l123 lab=VSSA}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l124 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1000 0 0 {name=MKB1 L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l125 lab=DN}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l126 lab=VCAS}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l127 lab=SB1}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l128 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 1250 0 0 {name=MQB2 L=7.1 W=14.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 1220 0 1 {name=l129 lab=SB2}
C {devices/lab_pin.sym} 730 1250 0 0 {name=l130 lab=GD}
C {devices/lab_pin.sym} 770 1280 0 1 {name=l131 lab=VSSA}
C {devices/lab_pin.sym} 770 1250 0 1 {name=l132 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 1000 0 0 {name=MKB2 L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 970 0 1 {name=l133 lab=DN}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l134 lab=VCAS}
C {devices/lab_pin.sym} 770 1030 0 1 {name=l135 lab=SB2}
C {devices/lab_pin.sym} 770 1000 0 1 {name=l136 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 750 0 0 {name=MP1 L=3 W=75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l137 lab=DN}
C {devices/lab_pin.sym} 980 750 0 0 {name=l138 lab=DN}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l139 lab=VM}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l140 lab=VM}
T {diode 75/3: DN ~ VREF at tt} 980 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 750 0 0 {name=MP2 L=3 W=75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 780 0 1 {name=l141 lab=SUM}
C {devices/lab_pin.sym} 1230 750 0 0 {name=l142 lab=DN}
C {devices/lab_pin.sym} 1270 720 0 1 {name=l143 lab=VM}
C {devices/lab_pin.sym} 1270 750 0 1 {name=l144 lab=VM}
T {mirror out: same as diode} 1230 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=MPS L=0.5 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l145 lab=VM}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l146 lab=PD}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l147 lab=VDDA}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l148 lab=VDDA}
T {PD switch 100/0.5: 23 mV, low leak} 1480 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 750 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 780 0 1 {name=l149 lab=DN}
C {devices/lab_pin.sym} 1730 750 0 0 {name=l150 lab=PDB}
C {devices/lab_pin.sym} 1770 720 0 1 {name=l151 lab=VM}
C {devices/lab_pin.sym} 1770 750 0 1 {name=l152 lab=VM}
T {PD: mirror gates to source} 1730 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=MPC L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l153 lab=VCT}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l154 lab=PD}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l155 lab=VDDA}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l156 lab=VDDA}
T {PD: divider off at VDDA end} 1980 795 0 0 0.2 0.2 {}
T {VCAS = 0.73 VDDA (~12 uA, gated at VDDA in PD): squarer drains ~ VREF - 0.25 V, cascode VDS >= 0.18 V at every corner} 1750 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2020 1000 0 0 {name=RCT W=0.69 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l157 lab=VCT}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l158 lab=VCAS}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l159 lab=VSSA}
T {VCAS top 0.69/78} 2000 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 1250 0 0 {name=RCB W=0.69 L=222 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 1220 0 1 {name=l160 lab=VCAS}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l161 lab=VSSA}
C {devices/lab_pin.sym} 2000 1250 0 0 {name=l162 lab=VSSA}
T {VCAS bottom 0.69/222: 0.73 VDDA} 2000 1295 0 0 0.2 0.2 {}
T {Control logic (nfet_01v8 / pfet_01v8, L = 0.5 against ff_hot leakage): break-before-make from delayed copies ISOd, PDd} 0 1480 0 0 0.3 0.3 {}
T {SE = /ISO./ISOd./PD./PDd (series) ; HE = ISO.ISOd./PD./PDd (shunt) ; PDE = PD.PDd (pull-down): a switch opens on the first edge and closes after the delay} 0 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MI1P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l163 lab=PDB}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l164 lab=PD}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l165 lab=VDDA}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l166 lab=VDDA}
T {PD -> PDB} -20 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MI1N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l167 lab=PDB}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l168 lab=PD}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l169 lab=VSSA}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l170 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MI2P L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l171 lab=PDD}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l172 lab=PDB}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l173 lab=VDDA}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l174 lab=VDDA}
T {delay: L=2} 180 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=MI2N L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1870 0 1 {name=l175 lab=PDD}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l176 lab=PDB}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l177 lab=VSSA}
C {devices/lab_pin.sym} 220 1900 0 1 {name=l178 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MI3P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l179 lab=ISOB}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l180 lab=ISO}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l181 lab=VDDA}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l182 lab=VDDA}
T {ISO -> ISOB} 380 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=MI3N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1870 0 1 {name=l183 lab=ISOB}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l184 lab=ISO}
C {devices/lab_pin.sym} 420 1930 0 1 {name=l185 lab=VSSA}
C {devices/lab_pin.sym} 420 1900 0 1 {name=l186 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MI4P L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l187 lab=ISOD}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l188 lab=ISOB}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l189 lab=VDDA}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l190 lab=VDDA}
T {delay: L=2} 580 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=MI4N L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l191 lab=ISOD}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l192 lab=ISOB}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l193 lab=VSSA}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l194 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MNAPA L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l195 lab=mna_m}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l196 lab=PD}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l197 lab=VDDA}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l198 lab=VDDA}
T {RUN = /PD./PDd} 780 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=MNANA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1870 0 1 {name=l199 lab=RUN}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l200 lab=PD}
C {devices/lab_pin.sym} 820 1930 0 1 {name=l201 lab=VSSA}
C {devices/lab_pin.sym} 820 1900 0 1 {name=l202 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MNAPB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l203 lab=RUN}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l204 lab=PDD}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l205 lab=mna_m}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l206 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=MNANB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=l207 lab=RUN}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l208 lab=PDD}
C {devices/lab_pin.sym} 1020 1930 0 1 {name=l209 lab=VSSA}
C {devices/lab_pin.sym} 1020 1900 0 1 {name=l210 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MNBPA L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l211 lab=mnb_m}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l212 lab=ISO}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l213 lab=VDDA}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l214 lab=VDDA}
T {CON = /ISO./ISOd} 1180 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MNBNA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l215 lab=CON}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l216 lab=ISO}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l217 lab=VSSA}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l218 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MNBPB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l219 lab=CON}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l220 lab=ISOD}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l221 lab=mnb_m}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l222 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1900 0 0 {name=MNBNB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1870 0 1 {name=l223 lab=CON}
C {devices/lab_pin.sym} 1380 1900 0 0 {name=l224 lab=ISOD}
C {devices/lab_pin.sym} 1420 1930 0 1 {name=l225 lab=VSSA}
C {devices/lab_pin.sym} 1420 1900 0 1 {name=l226 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MSEP0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l227 lab=SEB}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l228 lab=RUN}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l229 lab=VDDA}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l230 lab=VDDA}
T {SEB = /(RUN.CON)} 1580 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1900 0 0 {name=MSEN0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1870 0 1 {name=l231 lab=SEB}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l232 lab=RUN}
C {devices/lab_pin.sym} 1620 1930 0 1 {name=l233 lab=mse_1}
C {devices/lab_pin.sym} 1620 1900 0 1 {name=l234 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MSEP1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l235 lab=SEB}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l236 lab=CON}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l237 lab=VDDA}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l238 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1900 0 0 {name=MSEN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1870 0 1 {name=l239 lab=mse_1}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l240 lab=CON}
C {devices/lab_pin.sym} 1820 1930 0 1 {name=l241 lab=VSSA}
C {devices/lab_pin.sym} 1820 1900 0 1 {name=l242 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MI5P L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l243 lab=SE}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l244 lab=SEB}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l245 lab=VDDA}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l246 lab=VDDA}
T {SE drives 4 series N} 1980 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1900 0 0 {name=MI5N L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1870 0 1 {name=l247 lab=SE}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l248 lab=SEB}
C {devices/lab_pin.sym} 2020 1930 0 1 {name=l249 lab=VSSA}
C {devices/lab_pin.sym} 2020 1900 0 1 {name=l250 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1600 0 0 {name=MHEP0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1630 0 1 {name=l251 lab=HEB}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l252 lab=RUN}
C {devices/lab_pin.sym} 2220 1570 0 1 {name=l253 lab=VDDA}
C {devices/lab_pin.sym} 2220 1600 0 1 {name=l254 lab=VDDA}
T {HEB = /(RUN.ISO.ISOd)} 2180 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1900 0 0 {name=MHEN0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1870 0 1 {name=l255 lab=HEB}
C {devices/lab_pin.sym} 2180 1900 0 0 {name=l256 lab=RUN}
C {devices/lab_pin.sym} 2220 1930 0 1 {name=l257 lab=mhe_1}
C {devices/lab_pin.sym} 2220 1900 0 1 {name=l258 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MHEP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l259 lab=HEB}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l260 lab=ISO}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l261 lab=VDDA}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l262 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1900 0 0 {name=MHEN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1870 0 1 {name=l263 lab=mhe_1}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l264 lab=ISO}
C {devices/lab_pin.sym} 2420 1930 0 1 {name=l265 lab=mhe_2}
C {devices/lab_pin.sym} 2420 1900 0 1 {name=l266 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1600 0 0 {name=MHEP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1630 0 1 {name=l267 lab=HEB}
C {devices/lab_pin.sym} 2580 1600 0 0 {name=l268 lab=ISOD}
C {devices/lab_pin.sym} 2620 1570 0 1 {name=l269 lab=VDDA}
C {devices/lab_pin.sym} 2620 1600 0 1 {name=l270 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1900 0 0 {name=MHEN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1870 0 1 {name=l271 lab=mhe_2}
C {devices/lab_pin.sym} 2580 1900 0 0 {name=l272 lab=ISOD}
C {devices/lab_pin.sym} 2620 1930 0 1 {name=l273 lab=VSSA}
C {devices/lab_pin.sym} 2620 1900 0 1 {name=l274 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1600 0 0 {name=MI6P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=l275 lab=HE}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l276 lab=HEB}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=l277 lab=VDDA}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=l278 lab=VDDA}
T {HE drives 4 shunt N} 2780 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1900 0 0 {name=MI6N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1870 0 1 {name=l279 lab=HE}
C {devices/lab_pin.sym} 2780 1900 0 0 {name=l280 lab=HEB}
C {devices/lab_pin.sym} 2820 1930 0 1 {name=l281 lab=VSSA}
C {devices/lab_pin.sym} 2820 1900 0 1 {name=l282 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1600 0 0 {name=MPEP0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1630 0 1 {name=l283 lab=PDEB}
C {devices/lab_pin.sym} 2980 1600 0 0 {name=l284 lab=PD}
C {devices/lab_pin.sym} 3020 1570 0 1 {name=l285 lab=VDDA}
C {devices/lab_pin.sym} 3020 1600 0 1 {name=l286 lab=VDDA}
T {PDEB = /(PD.PDd)} 2980 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1900 0 0 {name=MPEN0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1870 0 1 {name=l287 lab=PDEB}
C {devices/lab_pin.sym} 2980 1900 0 0 {name=l288 lab=PD}
C {devices/lab_pin.sym} 3020 1930 0 1 {name=l289 lab=mpe_1}
C {devices/lab_pin.sym} 3020 1900 0 1 {name=l290 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1600 0 0 {name=MPEP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1630 0 1 {name=l291 lab=PDEB}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l292 lab=PDD}
C {devices/lab_pin.sym} 3220 1570 0 1 {name=l293 lab=VDDA}
C {devices/lab_pin.sym} 3220 1600 0 1 {name=l294 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1900 0 0 {name=MPEN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1870 0 1 {name=l295 lab=mpe_1}
C {devices/lab_pin.sym} 3180 1900 0 0 {name=l296 lab=PDD}
C {devices/lab_pin.sym} 3220 1930 0 1 {name=l297 lab=VSSA}
C {devices/lab_pin.sym} 3220 1900 0 1 {name=l298 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1600 0 0 {name=MI7P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1630 0 1 {name=l299 lab=PDE}
C {devices/lab_pin.sym} 3380 1600 0 0 {name=l300 lab=PDEB}
C {devices/lab_pin.sym} 3420 1570 0 1 {name=l301 lab=VDDA}
C {devices/lab_pin.sym} 3420 1600 0 1 {name=l302 lab=VDDA}
T {PDE drives 4 pull-downs} 3380 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1900 0 0 {name=MI7N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1870 0 1 {name=l303 lab=PDE}
C {devices/lab_pin.sym} 3380 1900 0 0 {name=l304 lab=PDEB}
C {devices/lab_pin.sym} 3420 1930 0 1 {name=l305 lab=VSSA}
C {devices/lab_pin.sym} 3420 1900 0 1 {name=l306 lab=VSSA}
T {Calibration common mode GCM = (XP + XN + YP + YN)/4 through four equal resistors from the pins.
During the search (ISO = 1) the shunts hold the four gates at GCM, so the trim is found at the
common mode the inputs really have, not at VREF: with the gates at VREF and the inputs at 0.9 V
on a 1.62 V supply, the trimmed offset was 8 to 33 mV at ss_cold (second review of the plan,
case 3). GCM carries only gate current; each pin sees 39 kOhm to its own common mode.} 2200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 0 0 0 {name=RCM1 W=1.41 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l901 lab=XP}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l902 lab=GCM}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l903 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=RCM2 W=1.41 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l904 lab=XN}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l905 lab=GCM}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l906 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=RCM3 W=1.41 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l907 lab=YP}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l908 lab=GCM}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l909 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2900 0 0 0 {name=RCM4 W=1.41 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l910 lab=YN}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l911 lab=GCM}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l912 lab=VSSA}
T {1.41/170: 39 kOhm each; GCM Thevenin 10 kOhm into about 1.5 pF of gates and switches: 15 ns} 2300 60 0 0 0.2 0.2 {}
