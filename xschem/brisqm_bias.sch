v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {brisqm_bias: gated mirror tree from the 20 uA bench reference, and the gated mid-rail divider (VREF)} 0 -460 0 0 0.4 0.4 {}
T {PD = 1: the nfet mirror's drain switch opens and PGATE is pulled to VDDA, so no mirror current flows;
the divider's pfet switch at its VDDA end opens and VREF falls to VSSA (design review R10).
The IREF diode stays on: its 20 uA is the bench reference's own, not VDDA's.} 0 -400 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=PD}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=IB_TIA}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=IB_DAC}
C {devices/opin.sym} 0 -180 0 0 {name=p7 lab=IB_COMP}
C {devices/opin.sym} 0 -160 0 0 {name=p8 lab=VREF}
C {devices/opin.sym} 0 -140 0 0 {name=p9 lab=IB_CORE}
T {Reference diode and nfet mirror} 200 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSSA}
T {IREF diode, 20 uA: L = 2 um for a mirror that lambda barely moves; Vgs about 0.75 V at tt} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=N2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSSA}
T {1:1 copy of MN1: 20 uA into the pfet diode} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l9 lab=PGATE}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l11 lab=N2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=VSSA}
T {drain switch, open in PD: W = 2 um keeps its drop near 20 mV} 650 -200 0 0 0.2 0.2 {}
T {pfet diode and the four 10 uA outputs (units of W/L = 16/1)} 900 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP1A L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l14 lab=PGATE}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l15 lab=PGATE}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP1B L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l18 lab=PGATE}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l19 lab=PGATE}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l20 lab=VDDA}
T {diode, two units for 20 uA: wide so that Vsg stays near 1 V and leaves the nfet mirror headroom at 1.62 V} 900 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l22 lab=PGATE}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l23 lab=IB_TIA}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MP4 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l30 lab=PGATE}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l31 lab=IB_COMP}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l32 lab=VDDA}
T {10 uA each into the nfet diodes of the TIA and the comparator (about 0.6 to 0.8 V there)} 900 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=MP5 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l102 lab=PGATE}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l103 lab=IB_CORE}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l104 lab=VDDA}
T {fourth 10 uA output: the core's mirror OTA and VCAS follower (nfet diode there)} 1880 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l34 lab=PDB}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l35 lab=PGATE}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l36 lab=VDDA}
T {PD pull-up of PGATE: minimum size, it only holds a gate} 1650 -400 0 0 0.2 0.2 {}
T {PD inverter} 200 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=PD}
C {devices/lab_pin.sym} 320 330 0 1 {name=l39 lab=PDB}
C {devices/lab_pin.sym} 320 300 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l41 lab=PDB}
C {devices/lab_pin.sym} 280 500 0 0 {name=l42 lab=PD}
C {devices/lab_pin.sym} 320 530 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 320 500 0 1 {name=l44 lab=VSSA}
T {minimum-size inverter: drives two small gates} 350 400 0 0 0.2 0.2 {}
T {DAC reference: its own 10 uA leg from the IREF diode} 2300 -980 0 0 0.3 0.3 {}
T {The shared mirror moves about 4 % between 1.62 and 1.98 V (MN2's drain follows PGATE, and a plain 16/1 output follows VDDA), which scaled every DAC step. Here MN3 keeps a fixed drain under the wide lvt MN3C (both gates on IREF), and the output MP3 keeps a fixed Vsd under MP3C, whose gate sits on PGATE and so follows VDDA.} 2300 -940 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -750 0 0 {name=MP3D L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -780 0 1 {name=lpd0 lab=VDDA}
C {devices/lab_pin.sym} 2380 -750 0 0 {name=lpd1 lab=G3}
C {devices/lab_pin.sym} 2420 -720 0 1 {name=lpd2 lab=G3}
C {devices/lab_pin.sym} 2420 -750 0 1 {name=lpd3 lab=VDDA}
T {diode of the DAC leg: lvt, so that G3
leaves MN3 and MN3C headroom at 1.58 V} 2360 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -750 0 0 {name=MP3 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -780 0 1 {name=lpo0 lab=VDDA}
C {devices/lab_pin.sym} 2780 -750 0 0 {name=lpo1 lab=G3}
C {devices/lab_pin.sym} 2820 -720 0 1 {name=lpo2 lab=A3}
C {devices/lab_pin.sym} 2820 -750 0 1 {name=lpo3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -600 0 0 {name=MP3C L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=lpc0 lab=A3}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=lpc1 lab=PGATE}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=lpc2 lab=IB_DAC}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=lpc3 lab=VDDA}
T {MP3C: gate on PGATE, Vsd of MP3 = Vsg(MP1) - Vsg(MP3C),
about 0.4 V at every supply} 2860 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -750 0 0 {name=MPU3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -780 0 1 {name=lpu0 lab=VDDA}
C {devices/lab_pin.sym} 3180 -750 0 0 {name=lpu1 lab=PDB}
C {devices/lab_pin.sym} 3220 -720 0 1 {name=lpu2 lab=G3}
C {devices/lab_pin.sym} 3220 -750 0 1 {name=lpu3 lab=VDDA}
T {PD pull-up of G3} 3250 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -450 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=ln3s0 lab=G3}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=ln3s1 lab=PDB}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=ln3s2 lab=N3C}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=ln3s3 lab=VSSA}
T {drain switch, open in PD} 2450 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -300 0 0 {name=MN3C L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=ln3c0 lab=N3C}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=ln3c1 lab=IREF}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=ln3c2 lab=N3}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=ln3c3 lab=VSSA}
T {MN3C: 120/1 lvt, its Vgs about 0.4 V below
IREF's, holds MN3's drain near 0.3 V} 2450 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=MN3 L=2 W=2.27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=ln30 lab=N3}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=ln31 lab=IREF}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=ln32 lab=VSSA}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=ln33 lab=VSSA}
T {MN3: 2.27/2 against MN1's 4/2: 10 uA at a
0.3 V drain (MN1 sits at its own Vgs)} 2450 -150 0 0 0.2 0.2 {}
T {Wire loads: route estimates at about 0.1 fF/um of met1/met2 (lvs_ignore=open: an LVS netlist drops them)} 2000 -120 0 0 0.3 0.3 {}
C {devices/capa.sym} 2000 0 0 0 {name=CWVREF m=1 value=30f lvs_ignore=open}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=lw1a lab=VREF}
C {devices/lab_pin.sym} 2000 30 0 1 {name=lw1b lab=VSSA}
T {CWVREF: route from the divider to the TIA, the comparator and the pin, about 300 um} 2020 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 0 0 0 {name=CWIB_TIA m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=lw2a lab=IB_TIA}
C {devices/lab_pin.sym} 2400 30 0 1 {name=lw2b lab=VSSA}
T {CWIB_TIA: route to brisqm_tia, about 150 um} 2420 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 0 0 0 {name=CWIB_DAC m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=lw3a lab=IB_DAC}
C {devices/lab_pin.sym} 2800 30 0 1 {name=lw3b lab=VSSA}
T {CWIB_DAC: route to brisqm_dac, about 150 um} 2820 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 0 0 0 {name=CWIB_COMP m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 3200 -30 0 1 {name=lw4a lab=IB_COMP}
C {devices/lab_pin.sym} 3200 30 0 1 {name=lw4b lab=VSSA}
T {CWIB_COMP: route to brisqm_comp, about 150 um} 3220 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 0 0 0 {name=CWPGATE m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=lw5a lab=PGATE}
C {devices/lab_pin.sym} 3600 30 0 1 {name=lw5b lab=VSSA}
T {CWPGATE: gates of the four 16/1 pfets, MPU and MP3C, about 150 um} 3620 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 0 0 0 {name=CWIREF m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 4000 -30 0 1 {name=lw6a lab=IREF}
C {devices/lab_pin.sym} 4000 30 0 1 {name=lw6b lab=VSSA}
T {CWIREF: pin route to MN1, MN2, MN3 and MN3C, about 150 um} 4020 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 0 0 0 {name=CWPD m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 4400 -30 0 1 {name=lw7a lab=PD}
C {devices/lab_pin.sym} 4400 30 0 1 {name=lw7b lab=VSSA}
T {CWPD: MIP, MIN and MPSW gates, about 50 um} 4420 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 0 0 0 {name=CWPDB m=1 value=8f lvs_ignore=open}
C {devices/lab_pin.sym} 4800 -30 0 1 {name=lw8a lab=PDB}
C {devices/lab_pin.sym} 4800 30 0 1 {name=lw8b lab=VSSA}
T {CWPDB: MNS, MPU, MS3 and MPU3 gates, about 80 um} 4820 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 5200 0 0 0 {name=CWG3 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 5200 -30 0 1 {name=lw9a lab=G3}
C {devices/lab_pin.sym} 5200 30 0 1 {name=lw9b lab=VSSA}
T {CWG3: MP3D, MP3 and MPU3, about 50 um} 5220 40 0 0 0.2 0.2 {}
T {Mid-rail divider, gated at its VDDA end} 900 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPSW L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 980 200 0 0 {name=l46 lab=PD}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l47 lab=DTOP}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l48 lab=VDDA}
T {divider switch, open in PD: L = 0.5 um, since at L = 0.15 um it leaked 1.5 uA at ff, 85 C; its Ron (about 0.25 kOhm) is taken off R1 (1.1 um shorter than R2)} 1050 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R1 W=1.41 L=127.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l49 lab=DTOP}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l50 lab=VREF}
C {devices/lab_pin.sym} 980 400 0 0 {name=l51 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R2 W=1.41 L=129 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l52 lab=VREF}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l53 lab=VSSA}
C {devices/lab_pin.sym} 980 600 0 0 {name=l54 lab=VSSA}
T {30 kOhm each (about 180 um2, for matching): 30 uA at 1.8 V and 15 kOhm at VREF, so that
VREF settles to 0.2 mV in about 2 us with the datasheet's 10 pF outside and about 5 pF of
gates inside (the first calibration decision comes 2.9 us after PD falls)} 1050 480 0 0 0.2 0.2 {}
