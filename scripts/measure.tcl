#------------------------------------------------------------------------------
# measure.tcl               gain fit, nonlinearity, doubler, model fits, wrdata
#------------------------------------------------------------------------------
# procs on numbers, no file handling, except read_wrdata

namespace eval measure {}

# ---------------------------------------------------------------- file reading

# slurp: the whole text of a file; a missing file is an error.
proc measure::slurp {path} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# read_wrdata: columns of an ngspice `wrdata` file holding `nvec` vectors.
# wrdata writes each vector as a pair of columns (scale, value), so a row has 2*nvec
# numbers. Returns a list of nvec+1 lists: the scale, then each vector's values.
# xend, when given, is the last scale value the run must have reached (a file cut
# at a line boundary is otherwise complete-looking); xtol is its tolerance.
# width 3 reads complex vectors (an ac run): scale, real, imaginary; each vector then
# gives two lists, its real and its imaginary parts.
proc measure::read_wrdata {path nvec {xend ""} {xtol 1e-12} {width 2}} {
    set text [slurp $path]
    if {[string trim $text] eq ""} {
        error "read_wrdata: empty file: $path"
    }
    if {[string index $text end] ne "\n"} {
        error "read_wrdata: truncated file (last line has no end): $path"
    }
    if {$width != 2 && $width != 3} {
        error "read_wrdata: width must be 2 (real) or 3 (complex), not $width"
    }
    set ncol [expr {$width * $nvec}]
    set nval [expr {($width - 1) * $nvec}]
    # col0 is the scale; colN the Nth value column.
    for {set v 0} {$v <= $nval} {incr v} { set col$v {} }
    set lineno 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            error "read_wrdata: blank line $lineno in $path"
        }
        if {[llength $fields] != $ncol} {
            error "read_wrdata: line $lineno of $path has [llength $fields] fields, expected $ncol"
        }
        foreach f $fields {
            if {![string is double -strict $f] || [string match -nocase *nan* $f] \
                    || [string match -nocase *inf* $f]} {
                error "read_wrdata: line $lineno of $path: not a number: '$f'"
            }
        }
        set x [lindex $fields 0]
        lappend col0 $x
        set c 0
        for {set v 0} {$v < $nvec} {incr v} {
            if {[lindex $fields [expr {$width * $v}]] != $x} {
                error "read_wrdata: line $lineno of $path: vectors do not share one scale"
            }
            for {set j 1} {$j < $width} {incr j} {
                lappend col[incr c] [lindex $fields [expr {$width * $v + $j}]]
            }
        }
    }
    set cols {}
    for {set v 0} {$v <= $nval} {incr v} { lappend cols [set col$v] }
    if {$lineno < 2} {
        error "read_wrdata: only $lineno row in $path"
    }
    if {$xend ne ""} {
        set xlast [lindex $cols 0 end]
        if {abs($xlast - $xend) > $xtol} {
            error "read_wrdata: truncated run in $path: scale ends at $xlast, expected $xend"
        }
    }
    return $cols
}

# ---------------------------------------------------------------- small helpers

proc measure::_check_lengths {name args} {
    set n [llength [lindex $args 0]]
    foreach l $args {
        if {[llength $l] != $n} {
            error "$name: lists of unequal length"
        }
    }
    if {$n < 2} {
        error "$name: needs at least 2 points"
    }
    return $n
}

# _numbers: an error unless every value is a finite number (Tcl takes "nan" as a double).
proc measure::_numbers {name values} {
    foreach v $values {
        if {![string is double -strict $v] || [string match -nocase *nan* $v] \
                || [string match -nocase *inf* $v]} {
            error "$name: not a number: '$v'"
        }
    }
}

# line_fit: least-squares slope and intercept of y = a*x + b.
proc measure::line_fit {x y} {
    set n [_check_lengths line_fit $x $y]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach xi $x yi $y {
        set sx [expr {$sx + $xi}]
        set sy [expr {$sy + $yi}]
        set sxx [expr {$sxx + $xi * $xi}]
        set sxy [expr {$sxy + $xi * $yi}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det == 0} {
        error "line_fit: all x equal"
    }
    set a [expr {($n * $sxy - $sx * $sy) / $det}]
    set b [expr {($sy - $a * $sx) / $n}]
    return [list $a $b]
}

# ---------------------------------------------------------------- the gain fit

# gain_fit: least-squares k and offset c of vo = k*vx*vy + c over a sweep grid
# (all curves concatenated). vo is the output referred to VREF, in volts.
proc measure::gain_fit {vx vy vo} {
    _check_lengths gain_fit $vx $vy $vo
    set p {}
    foreach a $vx b $vy { lappend p [expr {$a * $b}] }
    return [line_fit $p $vo]
}

# ---------------------------------------------------------------- the nonlinearity

# full_scale: the corner's own full-scale output, |k| times 250 mV times 250 mV.
proc measure::full_scale {k} {
    return [expr {abs($k) * 0.25 * 0.25}]
}

# nonlin_pct: worst residual of one curve (vo against vx) from its own least-squares
# line, as a percentage of the full scale fs (volts).
proc measure::nonlin_pct {vx vo fs} {
    if {$fs <= 0} {
        error "nonlin_pct: full scale must be positive"
    }
    lassign [line_fit $vx $vo] a b
    set worst 0.0
    foreach x $vx y $vo {
        set r [expr {abs($y - ($a * $x + $b))}]
        if {$r > $worst} { set worst $r }
    }
    return [expr {100.0 * $worst / $fs}]
}

# nonlin_curves: the worst nonlin_pct over several curves, each a pair {vx vo}.
proc measure::nonlin_curves {curves fs} {
    set worst ""
    foreach c $curves {
        lassign $c vx vo
        set v [nonlin_pct $vx $vo $fs]
        if {$worst eq "" || $v > $worst} { set worst $v }
    }
    if {$worst eq ""} {
        error "nonlin_curves: no curve"
    }
    return $worst
}

# ---------------------------------------------------------------- the doubler

# _phasor: complex Fourier coefficient (re, im) at frequency f of y(t) over [t0, t1],
# 2/T * integral of y*exp(-j*2*pi*f*t), by the trapezoid rule on the given samples
# (ngspice's time steps need not be even). The window must hold whole periods.
proc measure::_phasor {t y f t0 t1} {
    set pi 3.14159265358979323846
    set w [expr {2.0 * $pi * $f}]
    set re 0.0; set im 0.0
    set tp ""; set yp ""
    foreach ti $t yi $y {
        if {$ti < $t0 || $ti > $t1} continue
        if {$tp ne ""} {
            set dt [expr {$ti - $tp}]
            set re [expr {$re + 0.5 * $dt * ($yp * cos($w * $tp) + $yi * cos($w * $ti))}]
            set im [expr {$im - 0.5 * $dt * ($yp * sin($w * $tp) + $yi * sin($w * $ti))}]
        }
        set tp $ti; set yp $yi
    }
    set T [expr {$t1 - $t0}]
    return [list [expr {2.0 * $re / $T}] [expr {2.0 * $im / $T}]]
}

# doubler: with vx = vy = A sin(2 pi f t) and vo = k vx vy referred to VREF, the output's
# 2f term is -(k A^2/2) cos(2 w t). Over exactly two periods from t0, returns
#   h2_ratio_db = 20 log10(|Vo(2f)| / |Vx(f)|)   (-6.02 dB at k = 4, A = 0.25 V)
#   k_doubler   = Re(2 Vo(2f) / Vx(f)^2)          (signed k from the 2f cosine term)
# The samples must cover [t0, t0 + 2/f] (design review R4).
proc measure::doubler {t vx vo f t0} {
    _check_lengths doubler $t $vx $vo
    set t1 [expr {$t0 + 2.0 / $f}]
    if {[lindex $t 0] > $t0 + 1e-15 || [lindex $t end] < $t1 - 1e-15} {
        error "doubler: samples span [lindex $t 0]..[lindex $t end], need $t0..$t1"
    }
    # Cut the window exactly at t0 and t1 by interpolating the two ends.
    set tw {}; set xw {}; set ow {}
    foreach tt [list $t0 $t1] tag {start end} {
        set ${tag}x [_interp $t $vx $tt]
        set ${tag}o [_interp $t $vo $tt]
    }
    lappend tw $t0; lappend xw $startx; lappend ow $starto
    foreach ti $t xi $vx oi $vo {
        if {$ti > $t0 && $ti < $t1} {
            lappend tw $ti; lappend xw $xi; lappend ow $oi
        }
    }
    lappend tw $t1; lappend xw $endx; lappend ow $endo
    if {[llength $tw] < 40} {
        error "doubler: only [llength $tw] samples in two periods"
    }
    lassign [_phasor $tw $xw $f $t0 $t1] xr xi
    lassign [_phasor $tw $ow [expr {2.0 * $f}] $t0 $t1] or oi
    set xmag [expr {hypot($xr, $xi)}]
    set omag [expr {hypot($or, $oi)}]
    if {$xmag == 0} {
        error "doubler: no input at f"
    }
    if {$omag == 0} {
        return [list -inf 0.0]
    }
    set h2 [expr {20.0 * log10($omag / $xmag)}]
    # X^2 = (xr^2 - xi^2) + j 2 xr xi; 2 V/X^2, real part.
    set x2r [expr {$xr * $xr - $xi * $xi}]
    set x2i [expr {2.0 * $xr * $xi}]
    set den [expr {$x2r * $x2r + $x2i * $x2i}]
    set k [expr {2.0 * ($or * $x2r + $oi * $x2i) / $den}]
    return [list $h2 $k]
}

# _interp: y at x by straight lines between samples (x rising).
proc measure::_interp {xs ys x} {
    set xp ""; set yp ""
    foreach xi $xs yi $ys {
        if {$xi >= $x} {
            if {$xp eq "" || $xi == $xp} { return $yi }
            return [expr {$yp + ($yi - $yp) * ($x - $xp) / ($xi - $xp)}]
        }
        set xp $xi; set yp $yi
    }
    error "_interp: $x beyond the samples"
}

# first_rise: the first time y rises through level (by straight lines between samples).
proc measure::first_rise {t y level} {
    set tp ""; set yp ""
    foreach ti $t yi $y {
        if {$yp ne "" && $yp < $level && $yi >= $level} {
            return [expr {$tp + ($ti - $tp) * ($level - $yp) / ($yi - $yp)}]
        }
        set tp $ti; set yp $yi
    }
    error "first_rise: the signal never rises through $level"
}

# ---------------------------------------------------------------- the model fit

# lsq: least-squares coefficients c of y = sum_j c_j f_j, the basis given as one list of
# values per function f_j; returns {c rms worst} with the residual's rms and largest
# magnitude. Normal equations, scaled to a unit diagonal, by Gaussian elimination with
# partial pivoting; a singular or nearly singular basis is an error.
proc measure::lsq {basis y} {
    set m [llength $basis]
    set n [_check_lengths lsq {*}$basis $y]
    if {$n < $m} {
        error "lsq: $n points for $m unknowns"
    }
    for {set i 0} {$i < $m} {incr i} {
        for {set j $i} {$j < $m} {incr j} {
            set s 0.0
            foreach a [lindex $basis $i] b [lindex $basis $j] { set s [expr {$s + $a * $b}] }
            set A($i,$j) $s; set A($j,$i) $s
        }
        set s 0.0
        foreach a [lindex $basis $i] b $y { set s [expr {$s + $a * $b}] }
        set B($i) $s
    }
    for {set i 0} {$i < $m} {incr i} {
        if {$A($i,$i) <= 0} {
            error "lsq: singular fit (basis function $i is zero at every point)"
        }
        set S($i) [expr {sqrt($A($i,$i))}]
    }
    for {set i 0} {$i < $m} {incr i} {
        for {set j 0} {$j < $m} {incr j} { set A($i,$j) [expr {$A($i,$j) / ($S($i) * $S($j))}] }
        set B($i) [expr {$B($i) / $S($i)}]
    }
    # elimination
    for {set c 0} {$c < $m} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $m} {incr r} {
            if {abs($A($r,$c)) > abs($A($p,$c))} { set p $r }
        }
        # unit diagonal: a pivot this small means dependent functions
        if {abs($A($p,$c)) < 1e-10} {
            error "lsq: singular fit (basis function $c depends on the others)"
        }
        if {$p != $c} {
            for {set j 0} {$j < $m} {incr j} {
                set t $A($c,$j); set A($c,$j) $A($p,$j); set A($p,$j) $t
            }
            set t $B($c); set B($c) $B($p); set B($p) $t
        }
        for {set r [expr {$c + 1}]} {$r < $m} {incr r} {
            set f [expr {$A($r,$c) / $A($c,$c)}]
            for {set j $c} {$j < $m} {incr j} { set A($r,$j) [expr {$A($r,$j) - $f * $A($c,$j)}] }
            set B($r) [expr {$B($r) - $f * $B($c)}]
        }
    }
    # back substitution, then the scaling undone
    for {set i [expr {$m - 1}]} {$i >= 0} {incr i -1} {
        set s $B($i)
        for {set j [expr {$i + 1}]} {$j < $m} {incr j} { set s [expr {$s - $A($i,$j) * $X($j)}] }
        set X($i) [expr {$s / $A($i,$i)}]
    }
    set coef {}
    for {set i 0} {$i < $m} {incr i} { lappend coef [expr {$X($i) / $S($i)}] }
    set ss 0.0; set worst 0.0
    for {set p 0} {$p < $n} {incr p} {
        set f [lindex $y $p]
        for {set i 0} {$i < $m} {incr i} {
            set f [expr {$f - [lindex $coef $i] * [lindex $basis $i $p]}]
        }
        set ss [expr {$ss + $f * $f}]
        if {abs($f) > $worst} { set worst [expr {abs($f)}] }
    }
    return [list $coef [expr {sqrt($ss / $n)}] $worst]
}

# model_fit: the macro model's parameters from a grid of vo against vx and vy,
#   vo = k (vx + ox)(vy + oy) + k c3 vx vy (vx^2 + vy^2) + vos,
# as the dict {k ox oy c3 vos rms worst}: a linear fit of vx vy, vx, vy, 1 and the cubic
# term, whose coefficients give k, k oy, k ox, k ox oy + vos and k c3.
proc measure::model_fit {vx vy vo} {
    _check_lengths model_fit $vx $vy $vo
    set fxy {}; set f3 {}; set f1 {}
    foreach a $vx b $vy {
        lappend fxy [expr {$a * $b}]
        lappend f3 [expr {$a * $b * ($a * $a + $b * $b)}]
        lappend f1 1.0
    }
    lassign [lsq [list $fxy $vx $vy $f1 $f3] $vo] c rms worst
    lassign $c k koy kox c0 kc3
    if {$k == 0} {
        error "model_fit: k = 0"
    }
    set ox [expr {$kox / $k}]
    set oy [expr {$koy / $k}]
    return [dict create k $k ox $ox oy $oy c3 [expr {$kc3 / $k}] \
                vos [expr {$c0 - $k * $ox * $oy}] rms $rms worst $worst]
}

# ---------------------------------------------------------------- the output section

# section_fit: a second-order section H(jw) = h0 (1 - jw tz) / (1 + a1 jw - a2 w^2) fitted to
# a complex response (f in Hz, its real and imaginary parts), as the dict
# {h0 tz a1 a2 fn q rms}, with fn = 1 / (2 pi sqrt(a2)) and q = sqrt(a2) / a1; tz > 0 is a
# right-half-plane zero, which stands for the excess delay of the poles above the band. The
# fit is linear in h0, h0 tz, a1 and a2 on H (1 + a1 jw - a2 w^2) = h0 (1 - jw tz), whose
# residual over h0 is the complex error relative to the section; rms is that error's rms.
# Poles that are not a stable second order (a1 or a2 not positive) are an error.
proc measure::section_fit {f re im} {
    set n [_check_lengths section_fit $f $re $im]
    if {$n < 4} {
        error "section_fit: needs at least 4 frequencies"
    }
    _numbers section_fit [concat $f $re $im]
    set pi 3.14159265358979323846
    set b0 {}; set b1 {}; set b2 {}; set b3 {}; set y {}
    # real parts of the equations, then their imaginary parts
    foreach part {re im} {
        foreach fi $f hr $re hi $im {
            if {$fi <= 0} {
                error "section_fit: frequency $fi is not positive"
            }
            set w [expr {2.0 * $pi * $fi}]
            if {$part eq "re"} {
                lappend b0 -1.0
                lappend b1 0.0
                lappend b2 [expr {-$w * $hi}]
                lappend b3 [expr {-$w * $w * $hr}]
                lappend y  [expr {-$hr}]
            } else {
                lappend b0 0.0
                lappend b1 $w
                lappend b2 [expr {$w * $hr}]
                lappend b3 [expr {-$w * $w * $hi}]
                lappend y  [expr {-$hi}]
            }
        }
    }
    lassign [lsq [list $b0 $b1 $b2 $b3] $y] c rms
    lassign $c h0 h0tz a1 a2
    if {$a1 <= 0 || $a2 <= 0} {
        error "section_fit: not a stable second-order section (a1 = $a1 s, a2 = $a2 s^2)"
    }
    return [dict create h0 $h0 tz [expr {$h0tz / $h0}] a1 $a1 a2 $a2 \
                fn [expr {1.0 / (2.0 * $pi * sqrt($a2))}] q [expr {sqrt($a2) / $a1}] \
                rms [expr {$rms * sqrt(2.0) / abs($h0)}]]
}

# band: the points of a response {f re im} with flo <= f <= fhi, as {f re im}; fewer than
# three is an error.
proc measure::band {f re im flo fhi} {
    _check_lengths band $f $re $im
    set fo {}; set ro {}; set io {}
    foreach fi $f hr $re hi $im {
        if {$fi >= $flo && $fi <= $fhi} {
            lappend fo $fi; lappend ro $hr; lappend io $hi
        }
    }
    if {[llength $fo] < 3} {
        error "band: [llength $fo] points within $flo..$fhi Hz"
    }
    return [list $fo $ro $io]
}

# response_at: a complex response {f re im} at f0, by straight lines in log f between the
# two points around it; as {re im}. f must rise, and f0 lie within it.
proc measure::response_at {f re im f0} {
    _check_lengths response_at $f $re $im
    _numbers response_at [concat $f $re $im]
    set fp ""; set rp ""; set ip ""
    foreach fi $f hr $re hi $im {
        if {$fp ne "" && $fi <= $fp} {
            error "response_at: frequencies do not rise at $fi Hz"
        }
        if {$fi >= $f0} {
            if {$fp eq ""} {
                if {$fi == $f0} { return [list $hr $hi] }
                break
            }
            set u [expr {log($f0 / $fp) / log($fi / $fp)}]
            return [list [expr {$rp + $u * ($hr - $rp)}] [expr {$ip + $u * ($hi - $ip)}]]
        }
        set fp $fi; set rp $hr; set ip $hi
    }
    error "response_at: $f0 Hz lies outside [lindex $f 0]..[lindex $f end] Hz"
}

# phase_error_deg: the phase of the complex value {re im} model against tran, in degrees
# within -180..180 (negative when the model lags).
proc measure::phase_error_deg {model tran} {
    _numbers phase_error_deg [concat $model $tran]
    lassign $model mr mi
    lassign $tran tr ti
    if {hypot($mr, $mi) == 0 || hypot($tr, $ti) == 0} {
        error "phase_error_deg: a zero response"
    }
    # model times the conjugate of tran
    set re [expr {$mr * $tr + $mi * $ti}]
    set im [expr {$mi * $tr - $mr * $ti}]
    return [expr {atan2($im, $re) * 180.0 / 3.14159265358979323846}]
}

# ---------------------------------------------------------------- worst of corners

# worst: the worst of several corners' figures for a row bounded by max (the largest)
# or by min (the smallest). Used for the README's table of results.
proc measure::worst {values sense} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set w [lindex $values 0]
    foreach v $values {
        if {![string is double -strict $v]} {
            error "worst: not a number: '$v'"
        }
        switch -- $sense {
            max { if {$v > $w} { set w $v } }
            min { if {$v < $w} { set w $v } }
            default { error "worst: sense must be max or min, not '$sense'" }
        }
    }
    return $w
}

# ---------------------------------------------------------------- post scripts

# post_main: runs body; any error is printed and the script exits 1, so that a missing,
# truncated or garbled waveform is never a pass, a zero or a silent skip.
proc measure::post_main {body} {
    if {[catch {uplevel 1 $body} msg]} {
        puts stderr "measure: $msg"
        puts "measure_error = 1"
        exit 1
    }
}

# env: a variable that signoff sets for a post script; its absence is an error.
proc measure::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this script from signoff (post = ...)"
    }
    return $::env($name)
}

# figure: prints one figure as "name = number", the form signoff reads.
proc measure::figure {name value} {
    if {![string is double -strict $value]} {
        error "figure $name: not a number: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

# fit_sweeps: a pair of DC sweep files of the dc or core bench (Vx over +-250 mV in 5 mV
# steps at Vy = +250 and -250 mV, each holding Vx, Vy and the output) as
# {k c nonlin_pct}: the gain fit of out = k Vx Vy + c over both, and the worst residual of
# each curve from its own line over |k| x 62.5 mV. A file of other length is an error.
proc measure::fit_sweeps {dir files} {
    set vx {}; set vy {}; set vo {}; set curves {}
    foreach f $files {
        lassign [read_wrdata [file join $dir $f] 2 0.25 1e-9] x y o
        if {[llength $x] != 101} {
            error "$f: [llength $x] points, expected 101"
        }
        lappend vx {*}$x; lappend vy {*}$y; lappend vo {*}$o
        lappend curves [list $x $o]
    }
    lassign [gain_fit $vx $vy $vo] k c
    return [list $k $c [nonlin_curves $curves [full_scale $k]]]
}
