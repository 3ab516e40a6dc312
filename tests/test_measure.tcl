#------------------------------------------------------------------------------
# test_measure.tcl          measurements against synthetic products
#------------------------------------------------------------------------------
#   tclsh tests/test_measure.tcl    (make test)

source [file join [file dirname [info script]] .. scripts measure.tcl]

set n_pass 0
set n_fail 0

proc check {name ok {detail ""}} {
    global n_pass n_fail
    if {$ok} {
        incr n_pass
        puts "PASS $name"
    } else {
        incr n_fail
        puts "FAIL $name $detail"
    }
}

proc near {a b tol} {
    return [expr {abs($a - $b) <= $tol}]
}

# A sweep grid as the dc bench makes it: vx over +-250 mV in 5 mV steps at vy = +-250 mV.
proc grid {} {
    set vx {}; set vy {}
    foreach y {0.25 -0.25} {
        for {set i -50} {$i <= 50} {incr i} {
            lappend vx [expr {$i * 0.005}]
            lappend vy $y
        }
    }
    return [list $vx $vy]
}

# ---------------------------------------------------------------- gain fit
lassign [grid] gx gy
foreach k {4.0 8.0 -4.0} {
    set vo {}
    foreach x $gx y $gy { lappend vo [expr {$k * $x * $y + 0.003}] }
    lassign [measure::gain_fit $gx $gy $vo] kf c
    check "gain_fit k=$k" [expr {[near $kf $k 1e-6] && [near $c 0.003 1e-9]}] "(got k=$kf c=$c)"
}

# Curves in both orders give one k (a fit over the whole grid, not one curve).
set vo {}
foreach x $gx y $gy {
    set kk [expr {$y > 0 ? 3.0 : 5.0}]
    lappend vo [expr {$kk * $x * $y}]
}
set half [expr {[llength $gx] / 2}]
set rx [concat [lrange $gx $half end] [lrange $gx 0 [expr {$half - 1}]]]
set ry [concat [lrange $gy $half end] [lrange $gy 0 [expr {$half - 1}]]]
set ro [concat [lrange $vo $half end] [lrange $vo 0 [expr {$half - 1}]]]
set k1 [lindex [measure::gain_fit $gx $gy $vo] 0]
set k2 [lindex [measure::gain_fit $rx $ry $ro] 0]
check "gain_fit unequal curves, both orders" [expr {[near $k1 4.0 1e-6] && [near $k2 4.0 1e-6]}] \
    "(got $k1 and $k2, expected 4 both)"

# ---------------------------------------------------------------- nonlinearity
# vo = k*vx*vy + a*vx^2: on the symmetric grid the line fit of a*vx^2 is its mean m, so the
# worst residual is max|a*x^2 - m| = a*(0.0625 - m), and the nonlinearity is that over k's FS.
foreach k {4.0 8.0 -4.0} {
    set a 0.04
    set xs {}; set sq {}
    for {set i -50} {$i <= 50} {incr i} {
        set x [expr {$i * 0.005}]
        lappend xs $x
        lappend sq [expr {$x * $x}]
    }
    set m [expr {[tcl::mathop::+ {*}$sq] / [llength $sq]}]
    set expect [expr {100.0 * $a * (0.0625 - $m) / (abs($k) * 0.0625)}]
    set curves {}
    foreach y {0.25 -0.25} {
        set vo {}
        foreach x $xs { lappend vo [expr {$k * $x * $y + $a * $x * $x}] }
        lappend curves [list $xs $vo]
    }
    set fs [measure::full_scale $k]
    set got [measure::nonlin_curves $curves $fs]
    check "nonlin_pct k=$k" [expr {[near $got $expect 1e-6] && $expect > 0.3}] \
        "(got $got, expected $expect)"
    # A pure product has no nonlinearity at all.
    set pure {}
    foreach y {0.25 -0.25} {
        set vo {}
        foreach x $xs { lappend vo [expr {$k * $x * $y}] }
        lappend pure [list $xs $vo]
    }
    set got0 [measure::nonlin_curves $pure $fs]
    check "nonlin_pct pure product k=$k" [near $got0 0.0 1e-9] "(got $got0)"
}

# Unequal curves in both orders: the worse one is reported either way.
set xs {}
for {set i -50} {$i <= 50} {incr i} { lappend xs [expr {$i * 0.005}] }
set c1 {}; set c2 {}
foreach x $xs {
    lappend c1 [expr {4.0 * $x * 0.25 + 0.01 * $x * $x}]
    lappend c2 [expr {-4.0 * $x * 0.25 + 0.05 * $x * $x}]
}
set n12 [measure::nonlin_curves [list [list $xs $c1] [list $xs $c2]] 0.25]
set n21 [measure::nonlin_curves [list [list $xs $c2] [list $xs $c1]] 0.25]
set n2 [measure::nonlin_pct $xs $c2 0.25]
check "nonlin unequal curves, both orders" [expr {[near $n12 $n2 1e-12] && [near $n21 $n2 1e-12]}] \
    "(got $n12 and $n21, expected $n2)"

# ---------------------------------------------------------------- doubler
# vx = vy = A sin(2 pi f t), vo = k vx vy + 3 mV, on uneven time steps as ngspice gives them,
# starting 2 us after a made-up RDY; expected h2 = 20 log10(k A / 2), k_doubler = k.
set f 100e3
set A 0.25
set t0 12e-6
foreach {k h2exp} {4.0 -6.0206 8.0 0.0 -4.0 -6.0206} {
    set t {}; set vx {}; set vo {}
    set tt 10e-6
    set i 0
    while {$tt <= $t0 + 2.0 / $f + 1e-6} {
        lappend t $tt
        set x [expr {$A * sin(2.0 * 3.14159265358979 * $f * $tt)}]
        lappend vx $x
        lappend vo [expr {$k * $x * $x + 0.003}]
        # steps of 20 ns and 35 ns in turn
        set tt [expr {$tt + (($i % 2) ? 35e-9 : 20e-9)}]
        incr i
    }
    lassign [measure::doubler $t $vx $vo $f $t0] h2 kd
    check "doubler k=$k: h2_ratio_db" [near $h2 $h2exp 0.01] "(got $h2, expected $h2exp)"
    check "doubler k=$k: k_doubler" [near $kd $k 0.01] "(got $kd, expected $k)"
}

# A record that ends before the two periods do must fail.
set t {}; set vx {}; set vo {}
for {set i 0} {$i < 500} {incr i} {
    set tt [expr {12e-6 + $i * 20e-9}]
    lappend t $tt; lappend vx 0.0; lappend vo 0.0
}
check "doubler: a record shorter than two periods fails" \
    [catch {measure::doubler $t $vx $vo 100e3 12e-6}]

# ---------------------------------------------------------------- model fit
# The model bench's grid (Vx in 25 mV steps at five Vy steps) with known parameters, a
# scaled copy (a doubled k must show), and a grid with one Vy, which is singular.
proc model_grid {k ox oy c3 vos {ys {-0.25 -0.125 0 0.125 0.25}}} {
    set vx {}; set vy {}; set vo {}
    foreach y $ys {
        for {set i -10} {$i <= 10} {incr i} {
            set x [expr {$i * 0.025}]
            lappend vx $x; lappend vy $y
            lappend vo [expr {$k * ($x + $ox) * ($y + $oy) + $k * $c3 * $x * $y * ($x * $x + $y * $y) + $vos}]
        }
    }
    return [list $vx $vy $vo]
}
lassign [model_grid 4.0 0.002 -0.003 -0.1 0.001] mx my mo
set f [measure::model_fit $mx $my $mo]
check "model_fit k, ox, oy, c3, vos" [expr {[near [dict get $f k] 4.0 1e-9] \
    && [near [dict get $f ox] 0.002 1e-12] && [near [dict get $f oy] -0.003 1e-12] \
    && [near [dict get $f c3] -0.1 1e-9] && [near [dict get $f vos] 0.001 1e-12] \
    && [dict get $f worst] < 1e-12}] $f
lassign [model_grid 8.0 0 0 0 0] mx my mo
set f [measure::model_fit $mx $my $mo]
check "model_fit k=8" [near [dict get $f k] 8.0 1e-9] "k=[dict get $f k]"
lassign [model_grid 4.0 0 0 0 0 {0.25}] mx my mo
check "model_fit: one Vy step is singular" [catch {measure::model_fit $mx $my $mo}]
check "lsq: fewer points than unknowns fails" [catch {measure::lsq {{1 2} {3 4} {5 6}} {1 2}}]

# ---------------------------------------------------------------- output section
# A second-order section over the model bench's band (100 kHz to 10 MHz, 40 points a
# decade), h0 (1 - s tz) / (1 + s/(q wn) + s^2/wn^2), with zeros of either sign; a doubled
# fn must show, and a phase lead (the imaginary part's sign swapped) is no stable section.
proc section {h0 fn q tz {lead 0}} {
    set pi 3.14159265358979323846
    set wn [expr {2.0 * $pi * $fn}]
    set f {}; set re {}; set im {}
    for {set i 0} {$i <= 80} {incr i} {
        set fi [expr {1e5 * pow(10.0, $i / 40.0)}]
        set w [expr {2.0 * $pi * $fi}]
        # h0 (1 - j w tz) / (dr + j di)
        set dr [expr {1.0 - $w * $w / ($wn * $wn)}]
        set di [expr {$w / ($wn * $q)}]
        set nr $h0
        set ni [expr {-$h0 * $w * $tz}]
        set den [expr {$dr * $dr + $di * $di}]
        lappend f $fi
        lappend re [expr {($nr * $dr + $ni * $di) / $den}]
        lappend im [expr {($lead ? -1.0 : 1.0) * ($ni * $dr - $nr * $di) / $den}]
    }
    return [list $f $re $im]
}
foreach {h0 fn q tz} {1.0 8e6 0.6 5e-9  1.0 16e6 0.6 5e-9  -0.99 8e6 1.1 -3e-9  1.0 8e6 0.6 0} {
    lassign [section $h0 $fn $q $tz] sf sr si
    set s [measure::section_fit $sf $sr $si]
    check "section_fit h0=$h0 fn=$fn q=$q tz=$tz" [expr {[near [dict get $s h0] $h0 1e-9] \
        && abs([dict get $s fn] / $fn - 1.0) < 1e-9 && [near [dict get $s q] $q 1e-9] \
        && [near [dict get $s tz] $tz 1e-15] && [dict get $s rms] < 1e-9}] $s
}
lassign [section 1.0 8e6 0.6 5e-9 1] sf sr si
check "section_fit: a phase lead is no stable section" [catch {measure::section_fit $sf $sr $si}]
lassign [section 1.0 8e6 0.6 0] sf sr si
check "section_fit: a garbled value fails" \
    [catch {measure::section_fit $sf [lreplace $sr 5 5 0.9x] $si}]
check "section_fit: a missing value fails" [catch {measure::section_fit $sf [lrange $sr 1 end] $si}]
check "section_fit: three points fail" \
    [catch {measure::section_fit [lrange $sf 0 2] [lrange $sr 0 2] [lrange $si 0 2]}]
lassign [measure::band $sf $sr $si 1e6 3e6] bf br bi
check "band: 1 to 3 MHz holds 20 points" [expr {[llength $bf] == 20 && [lindex $bf 0] >= 1e6 \
    && [lindex $bf end] <= 3e6}] "([llength $bf] points)"
check "band: a band with no points fails" [catch {measure::band $sf $sr $si 20e6 30e6}]

# Response and phase at 1 MHz (on the grid) and at 3 MHz (between points): a section at
# fn = 8 MHz, q = 0.6 lags by atan2(w/(q wn), 1 - (w/wn)^2).
foreach f0 {1e6 3e6} {
    set u [expr {$f0 / 8e6}]
    set lag [expr {atan2($u / 0.6, 1.0 - $u * $u) * 180.0 / 3.14159265358979323846}]
    set h [measure::response_at $sf $sr $si $f0]
    set got [measure::phase_error_deg $h {1.0 0.0}]
    check "response_at and phase at $f0 Hz" [near $got [expr {-$lag}] 0.02] \
        "(got $got deg, expected [expr {-$lag}])"
}
check "response_at: beyond the response fails" [catch {measure::response_at $sf $sr $si 20e6}]
check "response_at: falling frequencies fail" \
    [catch {measure::response_at [lreverse $sf] $sr $si 1e6}]
check "response_at: a garbled value fails" \
    [catch {measure::response_at $sf [lreplace $sr 20 20 nan] $si 3e6}]

# Phase error, model against transistors, in both orders: -10 deg against -7 deg is -3 deg.
set d2r [expr {3.14159265358979323846 / 180.0}]
set m [list [expr {2.0 * cos(-10 * $d2r)}] [expr {2.0 * sin(-10 * $d2r)}]]
set t [list [expr {0.5 * cos(-7 * $d2r)}] [expr {0.5 * sin(-7 * $d2r)}]]
set e1 [measure::phase_error_deg $m $t]
set e2 [measure::phase_error_deg $t $m]
check "phase_error_deg: model lagging by 3 deg, both orders" \
    [expr {[near $e1 -3.0 1e-9] && [near $e2 3.0 1e-9]}] "(got $e1 and $e2)"
set e3 [measure::phase_error_deg {-1.0 0.01} {-1.0 -0.01}]
check "phase_error_deg: across -180 deg" [near $e3 [expr {-2.0 * atan(0.01) / $d2r}] 1e-9] "(got $e3)"
check "phase_error_deg: a zero response fails" [catch {measure::phase_error_deg {0 0} {1 0}}]

# ---------------------------------------------------------------- worst of corners
foreach {vals sense expect name} {
    {3.9 4.4} min 3.9 "k: smaller of two corners"
    {4.4 3.9} min 3.9 "k: smaller of two corners, other order"
    {1.2 2.6} max 2.6 "nonlin: worse of two corners"
    {2.6 1.2} max 2.6 "nonlin: worse of two corners, other order"
    {-6.5 -5.6} max -5.6 "doubler h2: larger of two corners"
    {-5.6 -6.5} max -5.6 "doubler h2: larger of two corners, other order"
} {
    set got [measure::worst $vals $sense]
    check "worst $name" [expr {$got == $expect}] "(got $got)"
}

# ---------------------------------------------------------------- wrdata files
set tmp [file join [pwd] build tests]
file mkdir $tmp
proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}
set good ""
for {set i 0} {$i <= 100} {incr i} {
    set x [expr {$i * 1e-8}]
    append good [format "%.6e %.6e %.6e %.6e\n" $x [expr {0.9 + 0.001 * $i}] $x [expr {0.001 * $i}]]
}
write_file $tmp/good.txt $good
set ok [expr {![catch {measure::read_wrdata $tmp/good.txt 2 1e-6 1e-12} cols]}]
check "wrdata: a whole file reads" [expr {$ok && [llength [lindex $cols 0]] == 101 \
    && [near [lindex $cols 1 end] 1.0 1e-9]}] "($cols)"

# Cut in the middle of a line.
write_file $tmp/cut.txt [string range $good 0 [expr {[string length $good] / 2 + 7}]]
check "wrdata: a file cut mid-line fails" [catch {measure::read_wrdata $tmp/cut.txt 2 1e-6}]
# Cut at a line boundary: only the expected end shows it.
set lines [split [string trimright $good "\n"] "\n"]
write_file $tmp/short.txt "[join [lrange $lines 0 60] "\n"]\n"
check "wrdata: a file cut at a line end fails" [catch {measure::read_wrdata $tmp/short.txt 2 1e-6}]
# Garbled: a field that is no number.
write_file $tmp/garbled.txt [string map {"5.000000e-07 9.500000e-01" "5.000000e-07 9.5x0000e-01"} $good]
check "wrdata: a garbled number fails" [catch {measure::read_wrdata $tmp/garbled.txt 2 1e-6}]
# nan from a failed simulation.
write_file $tmp/nan.txt [string map {"9.500000e-01" "nan"} $good]
check "wrdata: nan fails" [catch {measure::read_wrdata $tmp/nan.txt 2 1e-6}]
# Missing columns (a vector not written).
set two ""
foreach l $lines { append two "[lrange $l 0 1]\n" }
write_file $tmp/onevec.txt $two
check "wrdata: a missing vector fails" [catch {measure::read_wrdata $tmp/onevec.txt 2 1e-6}]
check "wrdata: a missing file fails" [catch {measure::read_wrdata $tmp/none.txt 2}]
write_file $tmp/empty.txt ""
check "wrdata: an empty file fails" [catch {measure::read_wrdata $tmp/empty.txt 2}]

# Complex vectors (an ac run's wrdata): frequency, real, imaginary.
set cplx ""
for {set i 0} {$i <= 20} {incr i} {
    set f [expr {1e3 * pow(10, $i / 4.0)}]
    append cplx [format "%.6e %.6e %.6e\n" $f [expr {1.0 / (1 + $i)}] [expr {-0.01 * $i}]]
}
write_file $tmp/ac.txt $cplx
set ok [expr {![catch {measure::read_wrdata $tmp/ac.txt 1 1e8 1 3} cols]}]
check "wrdata: a complex vector reads as real and imaginary" [expr {$ok \
    && [llength $cols] == 3 && [near [lindex $cols 2 end] -0.2 1e-9]}] "($cols)"
check "wrdata: a complex file read as real fails" [catch {measure::read_wrdata $tmp/ac.txt 1 1e8 1}]
set clines [split [string trimright $cplx "\n"] "\n"]
write_file $tmp/acshort.txt "[join [lrange $clines 0 10] "\n"]\n"
check "wrdata: a complex file cut at a line end fails" [catch {measure::read_wrdata $tmp/acshort.txt 1 1e8 1 3}]

# ---------------------------------------------------------------- a deck's log reused
# decks::reuse reads another bench's log of this run only where the deck, header and
# netlist agree in every card and the deck ended cleanly after the run's start.
source [file join [file dirname [info script]] .. scripts decks.tcl]
set run $tmp/reuse/build
file delete -force $tmp/reuse
file mkdir $run/spec/offset/tt_sample_1 $run/spec/feedthrough/tt_sample_1
set theirs $run/spec/offset/tt_sample_1
set mine $run/spec/feedthrough/tt_sample_1
write_file $run/.signoff ""
file mtime $run/.signoff [expr {[clock seconds] - 60}]
foreach d [list $theirs $mine] {
    write_file $d/offset_main.sp "* offset_main\n.include $d/header.spice\n.include $d/cells.spice\nop\n"
    write_file $d/header.spice "* tt sample 1\n.option seed=1\n.temp 27\n"
}
write_file $theirs/cells.spice "* The cells of bench offset\nR1 a 0 1k\n"
write_file $mine/cells.spice "* The cells of bench feedthrough\nR1 a 0 1k\n"
write_file $theirs/offset_main.log "code_null = 62\n"
set env(SIGNOFF_HEADER) $mine/header.spice
set env(SIGNOFF_NETLIST) $mine/cells.spice
check "reuse: no .done, no reuse" [expr {![decks::reuse offset_main $mine $theirs]}]
write_file $theirs/offset_main.done ""
check "reuse: same cards, comments aside, reused" [expr {[decks::reuse offset_main $mine $theirs] \
    && [dict get [decks::figures offset_main $mine/offset_main.log] code_null] == 62}]
file delete $mine/offset_main.log
write_file $theirs/header.spice "* tt sample 2\n.option seed=2\n.temp 27\n"
check "reuse: another seed, no reuse" [expr {![decks::reuse offset_main $mine $theirs] \
    && ![file exists $mine/offset_main.log]}]
write_file $theirs/header.spice "* tt sample 1\n.option seed=1\n.temp 27\n"
write_file $mine/offset_main.sp "* offset_main\n.include $mine/header.spice\n.include $mine/cells.spice\nop\ntran 1n 1u\n"
check "reuse: another deck body, no reuse" [expr {![decks::reuse offset_main $mine $theirs]}]
write_file $mine/offset_main.sp "* offset_main\n.include $mine/header.spice\n.include $mine/cells.spice\nop\n"
file mtime $run/.signoff [expr {[clock seconds] + 60}]
check "reuse: a log from before the run's start, no reuse" [expr {![decks::reuse offset_main $mine $theirs]}]
unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)

puts "$n_pass passed, $n_fail failed"
exit [expr {$n_fail > 0}]
