#------------------------------------------------------------------------------
# brisqm_por.tcl            types out the supply monitor's schematic
#------------------------------------------------------------------------------
# tclsh xschem/brisqm_por.tcl > xschem/brisqm_por.sch
# Sizes and their reasons live here; the schematic is this script's output.

set junction {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
set labels 0
set x0 0
set y0 0
set row 0

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------
proc pin {x y side net} {
    global labels
    incr labels
    puts "C {devices/lab_pin.sym} $x $y 0 $side {name=l$labels lab=$net}"
}

proc note {x y text {size 0.2}} {
    puts "T {$text} $x $y 0 0 $size $size {}"
}

# start a section of the sheet with its title
proc section {x y title} {
    global x0 y0 row
    set x0 $x
    set y0 $y
    set row 0
    note $x [expr {$y - 120}] $title 0.3
}

proc place {} {
    global x0 y0 row
    set y [expr {$y0 + 160 * $row}]
    incr row
    return [list [expr {$x0 + 100}] $y]
}

# mos NAME MODEL DRAIN GATE SOURCE BODY W L NOTE
proc mos {name model drain gate source body w l {text ""}} {
    global junction
    lassign [place] x y
    puts "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$l W=$w nf=1 mult=1 $junction model=$model spiceprefix=X}"
    if {[string match pfet* $model]} {
        set top $source
        set bottom $drain
    } else {
        set top $drain
        set bottom $source
    }
    pin [expr {$x + 20}] [expr {$y - 30}] 1 $top
    pin [expr {$x - 20}] $y 0 $gate
    pin [expr {$x + 20}] [expr {$y + 30}] 1 $bottom
    pin [expr {$x + 20}] $y 1 $body
    if {$text ne ""} {
        note [expr {$x + 50}] [expr {$y + 10}] $text
    }
}

# mim NAME TOP BOTTOM W L NOTE
proc mim {name top bottom w l {text ""}} {
    lassign [place] x y
    puts "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}"
    pin $x [expr {$y - 30}] 1 $top
    pin $x [expr {$y + 30}] 1 $bottom
    if {$text ne ""} {
        note [expr {$x + 40}] [expr {$y - 10}] $text
    }
}

# wire load that an LVS netlist drops
proc wire {name net value text} {
    lassign [place] x y
    puts "C {devices/capa.sym} $x $y 0 0 {name=$name m=1 value=$value lvs_ignore=open}"
    pin $x [expr {$y - 30}] 1 $net
    pin $x [expr {$y + 30}] 1 VSSA
    note [expr {$x + 20}] [expr {$y + 40}] $text
}

#------------------------------------------------------------------------------
# Sheet header and ports
#------------------------------------------------------------------------------
puts "v {xschem version=3.4.5 file_version=1.2}"
puts "G {}"
puts "K {}"
puts "V {}"
puts "S {}"
puts "E {}"
note 0 -560 "brisqm_por: always-on supply monitor on VDDA, PORB and the analog power-down PDA = PD or not PORB" 0.4
note 0 -500 "PORB is low while VDDA or VDDD is under its threshold, and for the timer's delay after both are over it.
The VDDA decision node C is pulled good only by a copy of a stack that I0 feeds, so it reads bad while I0 is absent.
VDDD is compared with 0.75 VDDA, a ratio, so its thresholds follow the analog supply at every corner.
PDA is formed on VDDA, so an unpowered logic (VDDD off, PD at 0 V) keeps the analog blocks off." 0.25
set y -320
foreach {sym net} {iopin VDDA iopin VSSA ipin VDDD ipin PD opin PORB opin PDA} {
    incr labels
    puts "C {devices/$sym.sym} 0 $y 0 0 {name=p$labels lab=$net}"
    incr y 20
}

#------------------------------------------------------------------------------
# Reference I0
#------------------------------------------------------------------------------
section 200 0 "Reference I0: long nfet chain into the lvt pfet diode VBP"
mos MPB pfet_01v8_lvt VBP VBP VDDA VDDA 4 4 "I0 diode; copies are W/L fractions of 4/4, at L = 4 um or longer"
set previous VBP
for {set i 1} {$i <= 48} {incr i} {
    set next [expr {$i < 48 ? "R$i" : "VSSA"}]
    set x [expr {300 + 160 * (($i - 1) % 12)}]
    set y [expr {200 + 140 * (($i - 1) / 12)}]
    puts "C {sky130_fd_pr/nfet_01v8.sym} $x $y 0 0 {name=MR$i L=20 W=0.5 nf=1 mult=1 $junction model=nfet_01v8 spiceprefix=X}"
    pin [expr {$x + 20}] [expr {$y - 30}] 1 $previous
    pin [expr {$x - 20}] $y 0 VDDA
    pin [expr {$x + 20}] [expr {$y + 30}] 1 $next
    pin [expr {$x + 20}] $y 1 VSSA
    set previous $next
}
note 300 780 "MR1..MR48: 48 x 0.5/20 in series, gates at VDDA: I0 of 38 to 82 nA over the corners at full supply.
W = 0.5 um because the kit's ss model of a 0.42/20 nfet stops on a negative pclm."

section 200 900 "Bias for the VDDD comparator"
mos MPX pfet_01v8_lvt VBN VBP VDDA VDDA 0.5 4 "I0/8 into the nfet diode VBN"
mos MNX nfet_01v8 VBN VBN VSSA VSSA 0.5 4 "VBN diode"

#------------------------------------------------------------------------------
# VDDA threshold
#------------------------------------------------------------------------------
section 2400 0 "VDDA threshold: a stack of two long nfet diodes fed from I0, against a share of I0"
mos MPL pfet_01v8_lvt P VBP VDDA VDDA 2 4 "limits the stack to I0/2, so above the threshold it draws no more"
mos MSA1 nfet_01v8 P P PA1 VSSA 0.5 20 "upper diode, 3 x 0.5/20 in series: nfet Vgs near 1 uA per square moves less with temperature than a pfet's"
mos MSA2 nfet_01v8 PA1 P PA2 VSSA 0.5 20
mos MSA3 nfet_01v8 PA2 P Q VSSA 0.5 20
mos MSB1 nfet_01v8 Q Q QB1 VSSA 0.5 20 "lower diode, 3 x 0.5/20; the stack conducts I0/5 at 1.37 V (tt), 1.55 (ss_cold), 1.20 (ff_hot)"
mos MSB2 nfet_01v8 QB1 Q QB2 VSSA 0.5 20
mos MSB3 nfet_01v8 QB2 Q VSSA VSSA 0.5 20
mos MC1 nfet_01v8 C Q CB1 VSSA 0.5 20 "copy of the lower diode, same three devices: the only pull towards good on C"
mos MC2 nfet_01v8 CB1 Q CB2 VSSA 0.5 20
mos MC3 nfet_01v8 CB2 Q VSSA VSSA 0.5 20

section 3600 0 "Pull-up of C: bad unless the stack copy wins"
mos MPS pfet_01v8_lvt C VBP VDDA VDDA 2 20 "I0/10, 2/20 (40 um2) for matching in weak inversion"
mos MPS2 pfet_01v8_lvt C VBP HP VDDA 2 20 "I0/10 more while bad: the rising trip is at I0/5, the falling one at I0/10"
mos MPH pfet_01v8 HP AOK VDDA VDDA 0.42 0.5 "switch, open once VDDA is good"
mim CC C VDDA 4 4 "C follows VDDA up on a fast ramp, so it starts bad"

section 4600 0 "Schmitt trigger on C: C moves at a few nA, the hysteresis stops a crowbar and chatter"
mos MAP1 pfet_01v8 AX C VDDA VDDA 0.42 1
mos MAP2 pfet_01v8 AOK C AX VDDA 0.42 1
mos MAN1 nfet_01v8 AOK C AY VSSA 0.42 1
mos MAN2 nfet_01v8 AY C VSSA VSSA 0.42 1
mos MAP3 pfet_01v8 VSSA AOK AX VDDA 0.42 1
mos MAN3 nfet_01v8 VDDA AOK AY VSSA 0.42 1

#------------------------------------------------------------------------------
# VDDD threshold
#------------------------------------------------------------------------------
section 2400 1900 "VDDD threshold: VDDD against X = 0.75 VDDA"
mos MD1 pfet_01v8 X X VDDA VDDA 1 1 "four equal pfet diodes, each in its own well: X = 0.75 VDDA at any current"
mos MD2 pfet_01v8 X2 X2 X X 1 1
mos MD3 pfet_01v8 X3 X3 X2 X2 1 1
mos MD4 pfet_01v8 VSSA VSSA X3 X3 1 1 "their current falls to pA when cold"
mim CD1 VDDA X 10 10 "four equal MIMs hold the same ratio while the diodes, at pA when cold, take milliseconds to settle"
mim CD2 X X2 10 10
mim CD3 X2 X3 10 10
mim CD4 X3 VSSA 10 10

section 3600 1900 "Comparator: output O is pulled up only by the copy of the VDDD side"
mos MDT nfet_01v8 SD VBN VSSA VSSA 0.5 4 "tail I0/8"
mos MDD nfet_01v8 YD VDDD SD VSSA 1 1 "input pair 1/1: small gates keep VDDD's swing from pulling X through the gate capacitance"
mos MDX nfet_01v8 O X SD VSSA 1 1
mos MDY pfet_01v8_lvt YD YD VDDA VDDA 1 4 "lvt load leaves the pair its drain headroom at 1.62 V"
mos MDO pfet_01v8_lvt O YD VDDA VDDA 1 4
mos MDH pfet_01v8_lvt OH YD VDDA VDDA 0.42 8 "a fifth more pull-up while good: 9 to 30 mV of hysteresis"
mos MDHS pfet_01v8 O DBAD OH VDDA 0.42 0.5
mos MDG pfet_01v8 DBAD O VDDA VDDA 0.42 1 "second stage: O only falls to the pair's source, near 0.8 V, so an inverter cannot read it"
mos MDGN nfet_01v8 DBAD VBN VSSA VSSA 0.5 4 "I0/8 load"
mos MDI2P pfet_01v8 DOK DBAD VDDA VDDA 0.42 0.5
mos MDI2N nfet_01v8 DOK DBAD VSSA VSSA 0.42 0.5

#------------------------------------------------------------------------------
# Logic, timer and outputs
#------------------------------------------------------------------------------
section 5700 0 "Logic: L = 0.5 um throughout, since at L = 0.15 um and ff_hot each gate leaks tens of nA"
mos MOKPA pfet_01v8 NOK AOK VDDA VDDA 0.42 0.5 "NOK: either supply bad"
mos MOKPB pfet_01v8 NOK DOK VDDA VDDA 0.42 0.5
mos MOKNA nfet_01v8 NOK AOK OKM VSSA 0.42 0.5
mos MOKNB nfet_01v8 OKM DOK VSSA VSSA 0.42 0.5

section 4600 1000 "Timer: CT to VSSA, charged by I0/8 while both supplies are good, emptied while one is bad"
mos MPT pfet_01v8_lvt TS VBP VDDA VDDA 0.5 4 "I0/8: 5 to 10 nA into CT"
mos MPTS pfet_01v8 T NOK TS VDDA 0.42 0.5 "on while both supplies are good"
mos MRST nfet_01v8 T NOK VSSA VSSA 1 0.5 "an nfet, since at 0.9 V a pfet reset had too little gate drive to empty CT"
mim CT T VSSA 21 21 "21 x 21 um (about 0.9 pF): 69 us at ff_cold after a 1 us ramp, 100 tt, 208 ss_hot;
it stays empty on a ramp, so the monitor starts in reset"

section 5700 1000 "Schmitt trigger on T, which rises at a few mV/us"
mos MTP1 pfet_01v8 TX T VDDA VDDA 0.42 1
mos MTP2 pfet_01v8 TLOW T TX VDDA 0.42 1
mos MTN1 nfet_01v8 TLOW T TY VSSA 0.42 1
mos MTN2 nfet_01v8 TY T VSSA VSSA 0.42 1
mos MTP3 pfet_01v8 VSSA TLOW TX VDDA 0.42 1
mos MTN3 nfet_01v8 VDDA TLOW TY VSSA 0.42 1

section 6800 0 "PORB = both supplies good and the timer done"
mos MGP1 pfet_01v8 GX NOK VDDA VDDA 0.42 0.5 "DONE = NOR(NOK, TLOW): PORB falls at once when a supply goes bad, before CT empties"
mos MGP2 pfet_01v8 DONE TLOW GX VDDA 0.42 0.5
mos MGN1 nfet_01v8 DONE NOK VSSA VSSA 0.42 0.5
mos MGN2 nfet_01v8 DONE TLOW VSSA VSSA 0.42 0.5
mos MPBBP pfet_01v8 PORBB DONE VDDA VDDA 0.42 0.5
mos MPBBN nfet_01v8 PORBB DONE VSSA VSSA 0.42 0.5
mos MPBP pfet_01v8 PORB PORBB VDDA VDDA 1 0.5 "PORB to the logic's input"
mos MPBN nfet_01v8 PORB PORBB VSSA VSSA 0.5 0.5

section 6800 1500 "PDA = PD or not PORB, on VDDA"
mos MPDP pfet_01v8 PDB PD VDDA VDDA 0.42 0.5 "PD from the logic's VDDD buffer"
mos MPDN nfet_01v8 PDB PD VSSA VSSA 0.42 0.5
mos MPDAPA pfet_01v8 PDA PORB VDDA VDDA 2 0.5 "drives about 0.3 pF of PD gates in the five blocks in a few ns"
mos MPDAPB pfet_01v8 PDA PDB VDDA VDDA 2 0.5
mos MPDANA nfet_01v8 PDA PORB PDAM VSSA 2 0.5
mos MPDANB nfet_01v8 PDAM PDB VSSA VSSA 2 0.5

#------------------------------------------------------------------------------
# Wire loads
#------------------------------------------------------------------------------
section 8000 0 "Wire loads: route estimates at about 0.1 fF/um (lvs_ignore=open: an LVS netlist drops them)"
wire CWPDA PDA 50f "CWPDA: to the five blocks, about 500 um"
wire CWPORB PORB 30f "CWPORB: to the logic's input, about 300 um"
wire CWPD PD 10f "CWPD: from the PD buffer, about 100 um"
