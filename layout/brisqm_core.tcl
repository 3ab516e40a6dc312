#------------------------------------------------------------------------------
# brisqm_core.tcl           Magic layout of the multiplier core
#------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/brisqm_core.tcl      (writes $OUT/brisqm_core.gds, OUT = build/layout)

# ---------------------------------------------------------------- mirror region
# Regulated mirror, its OTA, the VCAS generator, cascodes, VMR divider and the
# compensation: drawn by mirror_region alone.
set MIR_W     20     ;# mirror finger width
set MIR_L     3.0    ;# mirror length
set MIR_NU    2      ;# fingers per side, ABBA
set CAS_W     25     ;# cascode finger width
set CAS_L     0.5
set CAS_NF    2      ;# fingers per instance, two instances per cascode
set PSW_W     20     ;# PD switch finger width
set PSW_NF    5
set PC_W      20     ;# divider switch finger width
set PC_NF     2
set RCT_SEG   [lrepeat 2 74.5]   ;# VCT to VMR, 149 um
set RCB_SEG   [lrepeat 2 75]     ;# VMR to VSSA, 150 um
set RDIV_W    0.69
set OTA_W     2.5    ;# OTA pair MR1 MR2: four fingers a side, L 1
set RZ_L      16     ;# Miller zero, 1.41 wide
set CC_W      20     ;# Miller MIM, square

# VM well pmos, nmos beside the cascodes: name device w l nf gate source drain
set PSM {
    MPU   pfet_01v8     1  0.5 1 PDB  VM   VG
    MR3   pfet_01v8_lvt 1  1   1 RA   VM   RA
    MR4   pfet_01v8_lvt 1  1   1 RA   VM   VG
    MV8   pfet_01v8     8  1   1 VPB  VM   VPB
    MV9   pfet_01v8     4  1   1 VPB  VM   VCA
    MV10  pfet_01v8     4  1   1 VPB  VM   VCAS
}
set NSM {
    MR5   nfet_01v8     10 1   1 IBN  VSSA RT
    MB0   nfet_01v8     10 1   1 IBN  VSSA IBN
    MV5   nfet_01v8     10 1   1 IBN  VSSA VS1
    MV6   nfet_01v8     10 1   1 IBN  VSSA VS2
    MV7   nfet_01v8     10 1   1 IBN  VSSA VPB
    MBS   nfet_01v8     1  0.5 1 PD   VSSA IBN
    MV1   nfet_01v8_lvt 16 4   1 GCM  VS1  VM
    MV3   nfet_01v8_lvt 16 4   1 VCA  VS2  VM
    MV2   nfet_01v8     5  1   1 VCA  VS1  VCA
    MV4   nfet_01v8     9  1   1 VCAS VS2  VCAS
    MVP   nfet_01v8     1  0.5 1 PD   VSSA VCAS
    MVM   nfet_01v8     1  0.5 1 PD   VSSA VM
}

# ---------------------------------------------------------------- pitches
set TRK   0.7    ;# m3 track pitch
set RSP   0.48   ;# res_high_po stripe gap, as the kit's generator draws it
set GAP   1.2    ;# device to device

# ---------------------------------------------------------------- drawing
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# vias centred at x y, enclosures as the kit's via procs draw them
proc via1 {x y} {
    rect m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
    rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# taps: horizontal strips centred at y, li and m1 over the contacts
proc tap {kind x1 x2 y} {
    set y1 [expr {$y - 0.085}]; set y2 [expr {$y + 0.085}]
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d [expr {$x1-0.12}] [expr {$y1-0.04}] [expr {$x2+0.12}] [expr {$y2+0.04}]
    rect li [expr {$x1-0.08}] $y1 [expr {$x2+0.08}] $y2
    rect m1 [expr {$x1-0.06}] [expr {$y1-0.03}] [expr {$x2+0.06}] [expr {$y2+0.03}]
    rect $c $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}
# ring: p taps round the box x1 y1 x2 y2, on the strips' centres
proc ring {x1 y1 x2 y2} {
    tap p $x1 $x2 $y1
    tap p $x1 $x2 $y2
    foreach x [list $x1 $x2] {
        set a [expr {$x - 0.085}]; set b [expr {$x + 0.085}]
        rect psd [expr {$a-0.04}] [expr {$y1-0.12}] [expr {$b+0.04}] [expr {$y2+0.12}]
        rect li $a [expr {$y1-0.08}] $b [expr {$y2+0.08}]
        rect m1 [expr {$a-0.03}] [expr {$y1-0.06}] [expr {$b+0.03}] [expr {$y2+0.06}]
        rect psc $a $y1 $b $y2
        rect mcon $a $y1 $b $y2
    }
}

# ---------------------------------------------------------------- kit devices
array set CELL {}
proc kitcell {dev args} {
    global CELL
    set key [list $dev {*}$args]
    if {![info exists CELL($key)]} {
        set CELL($key) [magic::gencell_makecell sky130::$dev {*}$args]
    }
    return $CELL($key)
}
proc place {name cell x y} {
    load brisqm_core
    set inst [getcell $cell child 0 0 parent [um $x] [um $y]]
    select cell $inst
    identify $name
    select clear
}

# mos: fingers of w, gate contacts on both ends, origin at x y
array set M {}
proc mos {name dev w l nf x y} {
    global M
    place $name [kitcell sky130_fd_pr__$dev w $w l $l nf $nf guard 0] $x $y
    set M($name) [list $x $y $w $l $nf]
}
proc halfw {nf l} { return [expr {($nf * ($l + 0.29) + 0.29) / 2.0}] }
proc stripx {name k} {
    global M
    lassign $M($name) x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}
proc fingerx {name f} {
    global M
    lassign $M($name) x y w l nf
    return [expr {$x + ($f + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}

# res: a row of nx res_high_po stripes of w by l (kit cell suffix sfx), centred at x y
array set R {}
proc res {name sfx w l nx x y} {
    global R
    place $name [kitcell sky130_fd_pr__res_high_po_$sfx w $w l $l nx $nx guard 0] $x $y
    set R($name) [list $x $y $w $l $nx]
}
proc resx {name k} {
    global R RSP
    lassign $R($name) x y w l nx
    return [expr {$x + ($k - ($nx - 1) / 2.0) * ($w + $RSP)}]
}
proc resy {name end} {
    global R
    lassign $R($name) x y w l nx
    return [expr {$y + ($end eq "t" ? 1 : -1) * ($l / 2.0 + 1.0)}]
}
# jumper between the heads of stripes k1 and k2 at one end
proc rjump {name k1 k2 end} {
    global R
    lassign $R($name) x y w l nx
    set yh [resy $name $end]
    rect m1 [resx $name $k1] [expr {$yh - 0.5}] [resx $name $k2] [expr {$yh + 0.5}]
}

# ---------------------------------------------------------------- channels
# A channel is a stack of m3 tracks; pins reach them on m2, channels meet on m4.
array set T {}
array set TX {}
set M2 {}
proc chan {name ytop tracks} {
    global T TRK
    set i 0
    foreach t $tracks {
        set T($name,$t) [expr {$ytop - 0.6 - $TRK * $i}]
        incr i
    }
    return [expr {$ytop - 1.2 - $TRK * ($i - 1)}]
}
proc netof {track} { return [lindex [split $track .] 0] }
proc extend {c t x} {
    global TX
    if {![info exists TX($c,$t)]} { set TX($c,$t) [list $x $x]; return }
    lassign $TX($c,$t) a b
    set TX($c,$t) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
# drop: m2 from a pin at x y to track t of channel c
proc drop {x y c t} {
    global T M2
    set yt $T($c,$t)
    vwire m2 $x $y $yt 0.2
    via2 $x $yt
    extend $c $t $x
    lappend M2 [list $x [expr {min($y,$yt)}] [expr {max($y,$yt)}] [netof $t]]
}
# riser: m4 between track ta of channel ca and track tb of channel cb
proc riser {x ca ta cb tb {w 0.4}} {
    global T
    vwire m4 $x $T($ca,$ta) $T($cb,$tb) $w
    via3 $x $T($ca,$ta)
    via3 $x $T($cb,$tb)
    extend $ca $ta $x
    extend $cb $tb $x
}
proc tracks {} {
    global T TX
    foreach key [array names TX] {
        lassign [split $key ,] c t
        lassign $TX($key) a b
        hwire m3 $T($c,$t) [expr {$a - 0.2}] [expr {$b + 0.2}] 0.34
    }
}
# names on metal: the label sits on the track's first end
proc name_track {c t {port 0}} {
    global T TX
    lassign $TX($c,$t) a b
    set y $T($c,$t)
    box values [um $a] [um [expr {$y - 0.1}]] [um [expr {$a + 0.2}]] [um [expr {$y + 0.1}]]
    label [netof $t] c metal3
    if {$port} { port make }
}
# m2 lines of different nets must not touch
proc check_m2 {} {
    global M2
    set n [llength $M2]
    set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $M2 $i] x1 a1 b1 n1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $M2 $j] x2 a2 b2 n2
            if {$n1 eq $n2 || abs($x1 - $x2) >= 0.38} continue
            if {$a1 > $b2 + 0.52 || $a2 > $b1 + 0.52} continue
            puts stderr "brisqm_core: m2 of $n1 at x=$x1 meets m2 of $n2 at x=$x2"
            incr bad
        }
    }
    return $bad
}

# ---------------------------------------------------------------- pins
# sd: strip k of a device to track t, from a via at the strip's middle
proc sd {name k c t} {
    global M
    lassign $M($name) x y
    set xs [stripx $name $k]
    via1 $xs $y
    drop $xs $y $c $t
}
# gate: m1 bar over the fingers' contacts on side s (t or b), via over finger f
proc gate {name s c t {f 0} {dx 0}} {
    global M
    lassign $M($name) x y w l nf
    set sg [expr {$s eq "t" ? 1 : -1}]
    set yb [expr {$y + $sg * ($w / 2.0 + 0.30)}]
    set e [expr {$l / 2.0 - 0.05}]
    rect m1 [expr {[fingerx $name 0] - $e}] [expr {$yb - 0.09}] \
            [expr {[fingerx $name [expr {$nf - 1}]] + $e}] [expr {$yb + 0.09}]
    set xv [expr {[fingerx $name $f] + $dx}]
    set yv [expr {$y + $sg * ($w / 2.0 + 0.34)}]
    via1 $xv $yv
    drop $xv $yv $c $t
}
# wire: a device's gate and strips, each strip as {track channel}
proc wire {name gs gc gt strips {f 0} {dx 0}} {
    gate $name $gs $gc $gt $f $dx
    note $name $gt
    set k 0
    foreach s $strips {
        lassign $s t c
        sd $name $k $c $t
        note $name $t
        incr k
    }
}
# rpin: head of stripe k at end t or b to track t of channel c
proc rpin {name k end c t {dx 0}} {
    set x [expr {[resx $name $k] + $dx}]
    set y [resy $name $end]
    via1 $x $y
    drop $x $y $c $t
    note [list $name $k] $t
}

# ---------------------------------------------------------------- centroids
# Every pin drawn is noted against its device (a resistor row's stripe counts as one
# device), so the checks see the wiring as drawn, not as intended.
array set PIN {}
set TOL 0.05   ;# um; one finger moved between members shifts a centroid by half a pitch
proc note {dev track} {
    global PIN
    lappend PIN($dev) [netof $track]
}
# spot: centre and gate (or stripe) area of a device
proc spot {dev} {
    global M R
    lassign $dev name k
    if {$k eq ""} {
        lassign $M($name) x y w l nf
        return [list $x $y [expr {$w * $l * $nf}]]
    }
    lassign $R($name) x y w l
    return [list [resx $name $k] $y [expr {$w * $l}]]
}
# centroid: area-weighted centre of the devices whose pins reach every net in nets
proc centroid {nets} {
    global PIN
    set sx 0.0; set sy 0.0; set sa 0.0
    foreach dev [array names PIN] {
        set hit 1
        foreach n $nets { if {$n ni $PIN($dev)} { set hit 0 } }
        if {!$hit} continue
        lassign [spot $dev] x y a
        set sx [expr {$sx + $a * $x}]
        set sy [expr {$sy + $a * $y}]
        set sa [expr {$sa + $a}]
    }
    if {$sa == 0} { return {} }
    return [list [expr {$sx / $sa}] [expr {$sy / $sa}]]
}
# spread: stop when a vector of the list {label {dx dy} ...} leaves their mean by TOL
proc spread {group vectors} {
    global TOL
    set n [expr {[llength $vectors] / 2}]
    if {$n == 0} { error "centroid check: $group has no device drawn" }
    set mx 0.0; set my 0.0
    foreach {label v} $vectors {
        lassign $v x y
        set mx [expr {$mx + $x / $n}]
        set my [expr {$my + $y / $n}]
    }
    foreach {label v} $vectors {
        lassign $v x y
        set dx [expr {$x - $mx}]; set dy [expr {$y - $my}]
        if {hypot($dx, $dy) > $TOL} {
            error [format "centroid check: %s %s off by %.3f um in x, %.3f um in y" \
                   $group $label $dx $dy]
        }
    }
}
# match: the members (each a list of nets) share one centroid. A member with no
# device is a wiring fault, which LVS reports.
proc match {group members} {
    set vectors {}
    foreach m $members {
        set c [centroid $m]
        if {$c ne {}} { lappend vectors [join $m /] $c }
    }
    spread $group $vectors
}
# halves: every pair {X half} {Y half} sits the same distance apart
proc halves {group pairs} {
    set vectors {}
    foreach {a b} $pairs {
        lassign [centroid $a] xa ya
        lassign [centroid $b] xb yb
        if {$xa eq "" || $xb eq ""} { error "centroid check: $group [join $a /] has no pair" }
        lappend vectors [lindex $a 0] [list [expr {$xb - $xa}] [expr {$yb - $ya}]]
    }
    spread $group $vectors
}

# ---------------------------------------------------------------- dummies
# A matched row is noted as its devices; a device whose drawn pins are all one net is a
# dummy, any other must be a member of the row's group.
array set ROW {}
proc role {group dev members} {
    global PIN
    if {[llength [lsort -unique $PIN($dev)]] == 1} { return - }
    foreach m $members {
        set hit 1
        foreach n $m { if {$n ni $PIN($dev)} { set hit 0 } }
        if {$hit} { return [join $m /] }
    }
    error "dummy check: $group [join $dev] is neither a member nor a dummy"
}
# dummies: every row of the group, in drawn order, begins and ends with a dummy; returns
# the rows as roles
proc dummies {group members} {
    global ROW
    set rows {}
    foreach row $ROW($group) {
        set xs {}
        foreach dev $row { lappend xs [list [lindex [spot $dev] 0] $dev] }
        set roles {}
        foreach xd [lsort -real -index 0 $xs] { lappend roles [role $group [lindex $xd 1] $members] }
        foreach end {0 end} side {begins ends} {
            if {[lindex $roles $end] ne "-"} {
                error "dummy check: $group row [join [lindex $row 0]] $side with [lindex $roles $end]"
            }
        }
        lappend rows $roles
    }
    return $rows
}
# ends: every member has as many fingers beside a row's end dummies as every other. A
# group drawn before this rule (listed 1) is reported, not stopped, and stays on the
# pending list until it is redrawn.
proc ends {group members {listed 0}} {
    foreach m $members { set n([join $m /]) 0 }
    foreach roles [dummies $group $members] {
        set live [lsearch -all -not -exact $roles -]
        foreach i [list [lindex $live 0] [lindex $live end]] { incr n([lindex $roles $i]) }
    }
    foreach m [array names n] {
        if {$n($m) != $n([join [lindex $members 0] /])} {
            set msg "row-end check: $group [join [lsort [lmap {k v} [array get n] {list $k $v}]]] fingers at row ends"
            if {!$listed} { error $msg }
            puts "$msg (listed miss)"
            return
        }
    }
}

# ================================================================ floorplan
cellname create brisqm_core
load brisqm_core
units internal
snap internal
set X0 16.0   ;# devices start right of the m4 rails and risers

# ---------------------------------------------------------------- inputs
# midpoints and gates run as opposite-phase pairs (MC MD, MA MB) between VSSA shields
chan T 0 {XP XN YP YN GCM VSSA}
set yMb [chan M -97.5 {VSSA.0 MC MD VSSA.1 MA MB VSSA GCM SE SEB HE HEB PDE}]

# ---------------------------------------------------------------- averagers
# A1 B1 C1 D1 A2 B2 C2 D2 between dummies. Every divider's X and Y halves sit four
# pitches apart, so a gradient moves all four midpoints alike and leaves no Vy term.
set yR  -51.1
set xAV [expr {$X0 + 4.5 * (5.73 + $RSP) + 5.73 / 2}]
res RAV 5p73 5.73 87.5 10 $xAV $yR
foreach k {1 2 3 4 5 6 7 8} top {XP XN XP XN YP YN YN YP} bot {MA MB MC MD MA MB MC MD} {
    rpin RAV $k t T $top
    rpin RAV $k b M $bot
}
foreach k {0 9} dx {-1.465 2.0} {
    rpin RAV $k t T VSSA $dx
    rpin RAV $k b M VSSA $dx
}
set ROW(averager) [list [lmap k {0 1 2 3 4 5 6 7 8 9} {list RAV $k}]]

# ---------------------------------------------------------------- common-mode resistors
# Each 1.41/170 is two 85 um stripes in series, joined at the bottom.
set xCM [expr {[resx RAV 9] + 5.73 / 2 + 2.0 + 1.41 / 2 + 4.5 * (1.41 + $RSP)}]
res RCM 1p41 1.41 85 10 $xCM $yR
foreach k {1 3 5 7} in {XP XN YP YN} {
    rpin RCM $k t T $in
    rpin RCM [expr {$k + 1}] t T GCM
    rjump RCM $k [expr {$k + 1}] b
}
foreach k {0 9} {
    rpin RCM $k t T VSSA
    rpin RCM $k b M VSSA
}

# ---------------------------------------------------------------- gate switches
set yS [expr {$yMb - 11.4}]
set ytS [expr {$yS - 0.6}]
set yGb [chan G [expr {$ytS - 0.6}] {VDDA VSSA GA GB VSSA.1 GC GD VSSA.2}]
proc srow {name dev w nf x} {
    global yS
    mos $name $dev $w 0.5 $nf $x [expr {$yS + $w / 2.0 + 0.5}]
}
set x $X0
foreach c {A B C D} {
    set x [expr {$x + [halfw 4 0.5]}]
    srow MS${c}P pfet_01v8_lvt 10 4 $x
    wire MS${c}P t M SEB [list "G$c G" "M$c M" "G$c G" "M$c M" "G$c G"]
    set x [expr {$x + [halfw 4 0.5] + $GAP + [halfw 1 0.5]}]
    srow MH${c}P pfet_01v8_lvt 2 1 $x
    # B and D mirrored: each pair's pattern repeats, and GB never faces GC
    set shunt [list "GCM M" "G$c G"]
    if {$c in {B D}} { set shunt [lreverse $shunt] }
    wire MH${c}P t M HEB $shunt
    set x [expr {$x + [halfw 1 0.5] + $GAP}]
}
set xPe [expr {$x - $GAP + 0.3}]
set x [expr {$x + 4.3}]
set xNs [expr {$x - 0.3}]
foreach c {A B C D} {
    set x [expr {$x + [halfw 2 0.5]}]
    srow MS${c}N nfet_01v8_lvt 10 2 $x
    wire MS${c}N t M SE [list "G$c G" "M$c M" "G$c G"]
    set x [expr {$x + [halfw 2 0.5] + $GAP + [halfw 1 0.5]}]
    srow MH${c}N nfet_01v8_lvt 2 1 $x
    wire MH${c}N t M HE [list "GCM M" "G$c G"]
    set x [expr {$x + [halfw 1 0.5] + $GAP + [halfw 1 0.5]}]
    srow MD${c} nfet_01v8 1 1 $x
    wire MD${c} t M PDE [list "G$c G" "VSSA G"]
    set x [expr {$x + [halfw 1 0.5] + $GAP}]
}
set xNe [expr {$x - $GAP + 0.3}]
rect nwell [expr {$X0 - 1.6}] [expr {$ytS - 0.5}] [expr {$xPe + 1.1}] [expr {$yS + 11.3}]
tap n [expr {$X0 - 1.0}] [expr {$xPe + 0.5}] $ytS
tap p [expr {$xNs - 0.5}] [expr {$xNe + 0.5}] $ytS
foreach {xt t} [list [expr {$X0 - 0.9}] VDDA [expr {$xPe + 0.4}] VDDA \
                     [expr {$xNs - 0.4}] VSSA [expr {$xNe + 0.4}] VSSA] {
    via1 $xt $ytS
    drop $xt $ytS G $t
}

# ---------------------------------------------------------------- squarers
# Two rows of single fingers, dummies at both ends; each squarer has one finger
# in each row (A B C D over D C B A), so all four share one centroid. Every pin
# drops into the channel between the rows, gates at mirrored offsets. A dummy row
# above and below and a tap ring close the array.
set UQ  8.4
set VQ  9.4    ;# row pitch at a dummy row, room for both rows' gate heads
set xQ  [expr {$X0 + 4.0}]
set tQ1 [expr {$yGb - 0.6}]
set yQ0 [expr {$tQ1 - 4.9}]
set yQ1 [expr {$yQ0 - $VQ}]
set yAb [chan A [expr {$yQ1 - 4.5}] {VSSA GA GB VSSA.1 GC GD VSSA.3 SA1 SA2 VSSA.4 SB1 SB2 VSSA.2}]
set yQ2 [expr {$yAb - 4.5}]
set Q1 {}; set Q2 {}
set yQ3 [expr {$yQ2 - $VQ}]
set tQ2 [expr {$yQ3 - 4.9}]
set SQ(A) {GA SA1}; set SQ(B) {GB SA2}; set SQ(C) {GC SB1}; set SQ(D) {GD SB2}
foreach i {0 1 2 3 4 5} u1 {- A B C D -} u2 {- D C B A -} {
    set x [expr {$xQ + $i * $UQ}]
    mos Q1$i nfet_01v8_lvt 7.4 7.1 1 $x $yQ1
    mos Q2$i nfet_01v8_lvt 7.4 7.1 1 $x $yQ2
    lappend Q1 Q1$i
    lappend Q2 Q2$i
    if {$u1 eq "-"} {
        wire Q1$i b A VSSA {{VSSA A} {VSSA A}} 0 -1.5
        wire Q2$i t A VSSA.2 {{VSSA.2 A} {VSSA.2 A}} 0 1.5
    } else {
        lassign $SQ($u1) g d
        wire Q1$i b A $g [list {VSSA A} "$d A"] 0 -1.5
        lassign $SQ($u2) g d
        wire Q2$i t A $g [list "$d A" {VSSA.2 A}] 0 1.5
    }
}

set ROW(squarers) [list $Q1 $Q2]

# dummy rows: gates and strips strapped on m1 to the ring beside them; a tap bar
# under channel A keeps the inner rows within 15 um of a tap
set xQe [expr {$xQ + 5 * $UQ + 4.9}]
foreach i {0 1 2 3 4 5} {
    set x [expr {$xQ + $i * $UQ}]
    mos Q0$i nfet_01v8_lvt 7.4 7.1 1 $x $yQ0
    mos Q3$i nfet_01v8_lvt 7.4 7.1 1 $x $yQ3
}
rect m1 [expr {$xQ - 3.81}] [expr {$yQ0 + 3.0}] [expr {$xQe - 4.9 + 3.81}] $tQ1
rect m1 [expr {$xQ - 3.81}] [expr {$yQ3 - 3.0}] [expr {$xQe - 4.9 + 3.81}] $tQ2
ring [expr {$xQ - 4.9}] $tQ2 $xQe $tQ1
tap p [expr {$xQ - 4.9}] $xQe [expr {($yQ1 + $yQ2) / 2.0}]
foreach xt [list [expr {$xQ - 4.3}] [expr {$xQe - 0.1}]] {
    via1 $xt $tQ1
    drop $xt $tQ1 G VSSA.2
    via1 $xt $tQ2
    drop $xt $tQ2 A VSSA.2
}

# ---------------------------------------------------------------- control logic
# PMOS row over NMOS row, the two rows' pins interleaved along one channel.
set PL {
    MI1P  2    0.5 VDDA  PDB   PD
    MI2P  1    2   VDDA  PDD   PDB
    MI3P  2    0.5 VDDA  ISOB  ISO
    MI4P  1    2   VDDA  ISOD  ISOB
    MNAPA 4    0.5 VDDA  mna_m PD
    MNAPB 4    0.5 mna_m RUN   PDD
    MNBPA 4    0.5 VDDA  mnb_m ISO
    MNBPB 4    0.5 mnb_m CON   ISOD
    MSEP0 4    0.5 VDDA  SEB   RUN
    MSEP1 4    0.5 VDDA  SEB   CON
    MI5P  4    0.5 VDDA  SE    SEB
    MHEP0 2    0.5 VDDA  HEB   RUN
    MHEP1 2    0.5 VDDA  HEB   ISO
    MHEP2 2    0.5 VDDA  HEB   ISOD
    MI6P  2    0.5 VDDA  HE    HEB
    MPEP0 2    0.5 VDDA  PDEB  PD
    MPEP1 2    0.5 VDDA  PDEB  PDD
    MI7P  2    0.5 VDDA  PDE   PDEB
}
set NL {
    MI1N  1    0.5 VSSA  PDB   PD
    MI2N  0.5  2   VSSA  PDD   PDB
    MI3N  1    0.5 VSSA  ISOB  ISO
    MI4N  0.5  2   VSSA  ISOD  ISOB
    MNANA 1    0.5 VSSA  RUN   PD
    MNANB 1    0.5 VSSA  RUN   PDD
    MNBNA 1    0.5 VSSA  CON   ISO
    MNBNB 1    0.5 VSSA  CON   ISOD
    MSEN0 2    0.5 mse_1 SEB   RUN
    MSEN1 2    0.5 VSSA  mse_1 CON
    MI5N  2    0.5 VSSA  SE    SEB
    MHEN0 2    0.5 mhe_1 HEB   RUN
    MHEN1 2    0.5 mhe_2 mhe_1 ISO
    MHEN2 2    0.5 VSSA  mhe_2 ISOD
    MI6N  1    0.5 VSSA  HE    HEB
    MPEN0 1    0.5 mpe_1 PDEB  PD
    MPEN1 1    0.5 VSSA  mpe_1 PDD
    MI7N  1    0.5 VSSA  PDE   PDEB
}
set nwL  [expr {$tQ2 - 1.2}]
set tLP  [expr {$nwL - 0.6}]
set yLP  [expr {$tLP - 0.7}]
set yLb  [chan L [expr {$yLP - 5.3}] {VDDA PD ISO PDB PDD ISOB ISOD mna_m RUN mnb_m CON
                                      SEB mse_1 SE HEB mhe_1 mhe_2 HE PDEB mpe_1 PDE VSSA}]
set yLN  [expr {$yLb - 3.4}]
set tLN  [expr {$yLN - 0.6}]
set x    [expr {$X0 + 0.2}]
set xL0  $x
foreach {pn pw pl p0 p1 pg} $PL {nn nw nl n0 n1 ng} $NL {
    set x [expr {$x + ($pl + 0.29) / 2 + 0.28}]
    mos $pn pfet_01v8 $pw $pl 1 $x [expr {$yLP - $pw / 2.0 - 0.5}]
    wire $pn b L $pg [list "$p0 L" "$p1 L"]
    set x [expr {$x + ($pl + $nl + 0.58) / 2 + 0.42}]
    mos $nn nfet_01v8 $nw $nl 1 $x [expr {$yLN + $nw / 2.0 + 0.5}]
    wire $nn t L $ng [list "$n0 L" "$n1 L"]
    set x [expr {$x + ($nl + 0.29) / 2 + 0.28}]
}
set xLe $x
rect nwell [expr {$xL0 - 1.4}] [expr {$yLP - 5.0}] [expr {$xLe + 1.4}] $nwL
tap n [expr {$xL0 - 0.8}] [expr {$xLe + 0.8}] $tLP
tap p [expr {$xL0 - 0.8}] [expr {$xLe + 0.8}] $tLN
foreach xt [list [expr {$xL0 - 0.7}] [expr {$xLe + 0.7}]] {
    via1 $xt $tLP
    drop $xt $tLP L VDDA
    via1 $xt $tLN
    drop $xt $tLN L VSSA
}

# ---------------------------------------------------------------- power rails
# m4 rails at the left edge meet every supply track; signal risers beside them.
proc rail {x w taps} {
    global T
    set ys {}
    foreach {c t} $taps { lappend ys $T($c,$t) }
    vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $w
    foreach {c t} $taps {
        foreach dx {-0.5 0.5} { via3 [expr {$x + $dx}] $T($c,$t) }
        extend $c $t [expr {$x - 0.5}]
    }
}
rail 1.2 2.0 {T VSSA M VSSA.0 M VSSA.1 M VSSA G VSSA G VSSA.1 G VSSA.2
              A VSSA A VSSA.1 A VSSA.3 A VSSA.4 A VSSA.2 L VSSA}
rail 3.6 2.0 {G VDDA L VDDA}
riser 5.4  T GCM M GCM
# gate pairs on m4, a VSSA shield after each
riser 6.2  G GA  A GA
riser 7.0  G GB  A GB
riser 7.8  G VSSA.1 A VSSA.1
riser 8.6  G GC  A GC
riser 9.4  G GD  A GD
riser 10.2 G VSSA.2 A VSSA.3
riser 11.0 M SE  L SE
riser 11.8 M SEB L SEB
riser 12.6 M HE  L HE
riser 13.4 M HEB L HEB
riser 14.2 M PDE L PDE

# ================================================================ mirror region
# Channel P on top with the pmos row under it, channel N in the gap between the
# bands of channels A and L with the nmos row under it; every pin goes up. The
# divider and the Miller MIM stand above channel P, beside the averagers. The
# region meets the rest on m4 risers at its left edge: GCM from channel M, SA1..SB2
# and VSSA from the squarer channel A, PD PDB VDDA from the logic channel L.
# devrow: devices {name device w l nf gate source drain} hung from yt, pins up to c
proc devrow {devs x yt c} {
    global GAP
    foreach {n d w l nf g s dr} $devs {
        set x [expr {$x + [halfw $nf $l]}]
        set y [expr {$yt - $w / 2.0 - 0.5}]
        mos $n $d $w $l $nf $x $y
        if {$g eq $s && $s eq $dr} {
            # a dummy: strips and gate strapped on m1 at the top, one drop, because
            # short fingers would put their vias closer than via2 spacing on one track
            gate $n t $c $g
            note $n $g
            rect m1 [expr {[stripx $n 0] - 0.115}] [expr {$y + $w / 2.0 - 0.5}] \
                    [expr {[stripx $n $nf] + 0.115}] [expr {$y + $w / 2.0 + 0.39}]
        } else {
            set st {}
            for {set k 0} {$k <= $nf} {incr k} { lappend st [list [expr {$k % 2 ? $dr : $s}] $c] }
            wire $n t $c $g $st
        }
        set x [expr {$x + [halfw $nf $l] + $GAP}]
    }
    return [expr {$x - $GAP}]
}
proc hmax {devs} {
    set h 0
    foreach {n d w l nf g s dr} $devs { set h [expr {max($h, $w)}] }
    return $h
}
# plate: m4 from a MIM terminal at x y down to track t of channel c
proc plate {x y c t} {
    global T
    vwire m4 $x $y $T($c,$t) 0.4
    via3 $x $T($c,$t)
    extend $c $t $x
}
proc mirror_region {xr ytop} {
    global MIR_W MIR_L MIR_NU CAS_W CAS_L CAS_NF PSW_W PSW_NF PC_W PC_NF PSM NSM OTA_W ROW
    global RCT_SEG RCB_SEG RDIV_W RZ_L CC_W RSP GAP
    set xd [expr {$xr + 9.5}]
    foreach w [list $MIR_W $CAS_W $PSW_W $PC_W [hmax $PSM] [hmax $NSM]] {
        if {$w > 28} { error "mirror_region: finger of $w um, over 28 um: more fingers" }
    }

    # channel P, pmos row: PD switch and divider switch (VDDA well), mirror and
    # the small pmos (VM well)
    set yPt [clear $ytop 14]
    set yPb [chan P $yPt {VDDA VM PD PDB VG DN SUM VCT RA VPB VCA VCAS VMR VSSA}]
    set yt  [expr {$yPb - 1.2}]
    set xw0 [expr {$xd - 1.0}]
    set sw  [list MPS pfet_01v8 $PSW_W 0.5 $PSW_NF PD VDDA VM  MPC pfet_01v8 $PC_W 0.5 $PC_NF PD VDDA VCT]
    set x   [devrow $sw $xd $yt P]
    set xw1 [expr {$x + 1.0}]
    set x   [expr {$x + 3.6}]
    set xm0 [expr {$x - 1.0}]
    set units [list D]
    for {set i 0} {$i < 2 * $MIR_NU} {incr i} {
        lappend units [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    lappend units D
    set mir {}
    set i 0
    foreach u $units {
        lassign [dict get {D {VM VM} A {VG DN} B {VG SUM}} $u] g dr
        lappend mir MP$u$i pfet_01v8_lvt $MIR_W $MIR_L 1 $g VM $dr
        incr i
    }
    set ROW(mirror) [list [lmap {n d w l nf g so dr} $mir {set n}]]
    set x   [devrow [concat $mir $PSM] $x $yt P]
    set xm1 [expr {$x + 1.0}]
    set ybot [expr {$yt - max([hmax $sw], $MIR_W, [hmax $PSM]) - 1.0}]
    rect nwell $xw0 [expr {$ybot - 1.0}] $xw1 [expr {$yPb + 0.1}]
    rect nwell $xm0 [expr {$ybot - 1.0}] $xm1 [expr {$yPb + 0.1}]
    foreach yn [list [expr {$yPb - 0.5}] [expr {$ybot - 0.4}]] {
        tap n [expr {$xw0 + 0.6}] [expr {$xw1 - 0.6}] $yn
        tap n [expr {$xm0 + 0.6}] [expr {$xm1 - 0.6}] $yn
        foreach {xt t} [list [expr {$xw0 + 0.5}] VDDA [expr {$xm0 + 0.5}] VM] {
            via1 $xt $yn
            drop $xt $yn P $t
        }
    }

    # channel N, nmos row: cascodes, then the OTA and the VCAS generator
    set yNb [chan N [clear [expr {$ybot - 1.4}] 22] {SA1 SA2 VSSA.1 SB1 SB2 SUM DN VCAS VSSA RA VG VMR
                                                    RT IBN PD VM GCM VS1 VS2 VCA VPB CZ}]
    set yt  [expr {$yNb - 1.2}]
    # cascodes A1 B1 B2 A2 A2 B2 B1 A1 between dummies: one centroid for all four,
    # and SA1 meets SB1 as often as SA2 meets SB2, so both pairs couple alike
    set cas [list MKD0 nfet_01v8_lvt $CAS_W $CAS_L 1 VSSA VSSA VSSA]
    set i 1
    foreach u {A1 B1 B2 A2 A2 B2 B1 A1} {
        lassign [dict get {A1 {SA1 SUM} A2 {SA2 SUM} B1 {SB1 DN} B2 {SB2 DN}} $u] s dr
        lappend cas MK${u}_$i nfet_01v8_lvt $CAS_W $CAS_L $CAS_NF VCAS $s $dr
        incr i
    }
    lappend cas MKD9 nfet_01v8_lvt $CAS_W $CAS_L 1 VSSA VSSA VSSA
    set ROW(cascodes) [list [lmap {n d w l nf g so dr} $cas {set n}]]
    # OTA pair, 1 B B 1 B 1 1 B between dummies (1 = MR1, B = MR2): one centroid, and
    # each side has one finger beside a row end
    set ota [list MRD0 nfet_01v8_lvt $OTA_W 1 1 VSSA VSSA VSSA]
    set i 1
    foreach u {1 2 2 1 2 1 1 2} {
        lassign [dict get {1 {DN RA} 2 {VMR VG}} $u] g dr
        lappend ota MR${u}_$i nfet_01v8_lvt $OTA_W 1 1 $g RT $dr
        incr i
    }
    lappend ota MRD9 nfet_01v8_lvt $OTA_W 1 1 VSSA VSSA VSSA
    set ROW(ota) [list [lmap {n d w l nf g so dr} $ota {set n}]]
    set x   [devrow [concat $cas $ota $NSM] $xd $yt N]
    set xc0 [expr {$xd - 0.6}]
    set xc1 [expr {$x + 0.6}]
    set ybot [expr {$yt - max($CAS_W, $OTA_W, [hmax $NSM]) - 1.0}]
    foreach yp [list [expr {$yNb - 0.5}] [expr {$ybot - 0.4}]] {
        tap p $xc0 $xc1 $yp
        via1 [expr {$xc0 + 0.1}] $yp
        drop [expr {$xc0 + 0.1}] $yp N VSSA
    }
    # Miller zero: both heads up to N, the bottom one beside the top one's via
    set x [expr {$xc1 + 1.5 + 0.705}]
    res RZ 1p41 1.41 $RZ_L 1 $x [expr {$yt - 1.5 - $RZ_L / 2.0}]
    rpin RZ 0 t N CZ -0.4
    rpin RZ 0 b N DN 0.4

    # VMR divider above channel P: RCT then RCB stripes in series, dummies at both
    # ends, stripes aligned at their bottoms, where every end is
    set segs [concat $RCT_SEG $RCB_SEG]
    set ls [concat [list [lindex $RCB_SEG 0]] $segs [list [lindex $RCB_SEG 0]]]
    set nt [llength $RCT_SEG]
    set n  [llength $segs]
    set x  [expr {$xm1 + 1.0}]
    set xr0 $x
    set i 0
    foreach l $ls {
        set x [expr {$x + $RDIV_W / 2.0}]
        res RDV$i 0p69 $RDIV_W $l 1 $x [expr {$yPt + 2.4 + $l / 2.0}]
        set x [expr {$x + $RDIV_W / 2.0 + $RSP}]
        incr i
    }
    foreach k [list 0 [expr {$n + 1}]] {
        rpin RDV$k 0 t P VSSA
        rpin RDV$k 0 b P VSSA
    }
    rpin RDV1 0 b P VCT
    rpin RDV$nt 0 b P VMR
    rpin RDV$n 0 b P VSSA
    for {set k 1} {$k < $n} {incr k} {
        rjoin RDV$k RDV[expr {$k + 1}] [expr {$k % 2 ? "t" : "b"}]
    }

    # Miller MIM left of the divider: top plate VG down to P, bottom plate CZ to N
    set xc [expr {$xr0 - 1.5 - 10.93}]
    set yc [expr {$yPt + 1.2 + 10.2}]
    place CC [kitcell sky130_fd_pr__cap_mim_m3_1 w $CC_W l $CC_W] $xc $yc
    plate [expr {$xc - 0.73}] $yc P VG
    plate [expr {$xc + 10.67}] $yc N CZ

    # risers: the rest of the core at the left edge, then P to N over the switches
    set i 0
    foreach {c t r u} {M GCM N GCM  A SA1 N SA1  A SA2 N SA2  A VSSA.4 N VSSA.1  A SB1 N SB1
                       A SB2 N SB2  A VSSA N VSSA  L PD P PD  L PDB P PDB  L VDDA P VDDA} {
        riser [expr {$xr + 0.6 + 0.8 * $i}] $c $t $r $u
        incr i
    }
    set i 0
    foreach t {VM VG RA DN SUM VPB VCA VCAS VMR VSSA PD} {
        riser [expr {$xd + 0.4 + 0.8 * $i}] P $t N $t
        incr i
    }
}
# clear: a channel top for n tracks below every band of the channels met on the left
proc clear {ytop n} {
    global BANDS TRK
    set h [expr {1.2 + $TRK * ($n - 1)}]
    foreach {bt bb} $BANDS {
        if {$ytop > $bb - 0.5 && $ytop - $h < $bt + 0.5} { set ytop [expr {$bb - 0.5}] }
    }
    return $ytop
}
# rjoin: m1 between the heads of two single stripes at one end
proc rjoin {a b end} {
    set ya [resy $a $end]
    rect m1 [resx $a 0] [expr {$ya - 0.5}] [resx $b 0] [expr {$ya + 0.5}]
}

set XR 82.0
set BANDS [list -97.5 $yMb [expr {$yQ1 - 4.5}] $yAb [expr {$yLP - 5.3}] $yLb]
mirror_region $XR [expr {$yS + 11.3}]

# ---------------------------------------------------------------- shields
# Each VSSA shield runs the length of the signal pairs beside it.
proc shield {c t over} {
    global TX
    foreach o $over {
        lassign $TX($c,$o) a b
        extend $c $t $a
        extend $c $t $b
    }
}
shield M VSSA.0 {MC MD}
shield M VSSA.1 {MA MB MC MD}
shield M VSSA   {MA MB}
shield G VSSA.1 {GA GB GC GD}
shield G VSSA.2 {GC GD}
shield A VSSA.1 {GA GB GC GD}
shield A VSSA.3 {GC GD SA1 SA2 SB1 SB2}
shield A VSSA.4 {SA1 SA2 SB1 SB2}
shield N VSSA.1 {SA1 SA2 SB1 SB2}

# ---------------------------------------------------------------- names
tracks
foreach t {XP XN YP YN} { name_track T $t 1 }
foreach t {ISO PD} { name_track L $t 1 }
foreach t {SUM IBN} { name_track N $t 1 }
foreach t {MA MB MC MD GCM} { name_track M $t }
foreach t {GA GB GC GD SA1 SA2 SB1 SB2} { name_track A $t }
foreach t {DN VCAS VM VG VMR} { name_track N $t }
foreach {n x c} {VSSA 1.2 T VDDA 3.6 G} {
    set y $T($c,$n)
    box values [um [expr {$x - 0.5}]] [um [expr {$y - 0.5}]] [um [expr {$x + 0.5}]] [um [expr {$y + 0.5}]]
    label $n c metal4
    port make
}

# ================================================================ finish
if {[check_m2]} { error "brisqm_core: m2 of different nets meet" }

# matched groups
match squarers {{GA SA1} {GB SA2} {GC SB1} {GD SB2}}
halves averager {{MA XP} {MA YP} {MB XN} {MB YN} {MC XP} {MC YN} {MD XN} {MD YP}}
match mirror {{VG DN} {VG SUM}}
match cascodes {{VCAS SA1} {VCAS SA2} {VCAS SB1} {VCAS SB2}}
match ota {{DN RT RA} {VMR RT VG}}

# matched rows: end dummies on every one, row ends shared alike; the four groups drawn
# before the row-end rule miss it and are listed
ends squarers {{GA SA1} {GB SA2} {GC SB1} {GD SB2}} 1
ends averager {{MA XP} {MA YP} {MB XN} {MB YN} {MC XP} {MC YN} {MD XN} {MD YP}} 1
ends mirror {{VG DN} {VG SUM}} 1
ends cascodes {{VCAS SA1} {VCAS SA2} {VCAS SB1} {VCAS SB2}} 1
ends ota {{DN RT RA} {VMR RT VG}}
select top cell
set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out
gds write [file join $out brisqm_core.gds]
quit -noprompt
