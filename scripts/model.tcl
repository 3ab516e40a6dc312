#------------------------------------------------------------------------------
# model.tcl                 bench model: Verilog-A fit at one corner
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] vamodel.tcl]

namespace eval model {}

# ---- bench constants
set model::RL      100e3                   ;# load of every deck, ohm
set model::NGRID   [expr {21 * 5}]         ;# 21 Vx points at 5 Vy steps
set model::FIN     100e3                   ;# doubler input, as in make tt
set model::TSTOP   34e-6                   ;# doubler run, as in make tt
set model::FLO     100e3                   ;# output section fitted over FLO..FHI
set model::FHI     10e6
set model::FSTOP   500e6                   ;# last point of both ac runs

# grid: the wrdata file of a grid deck as its columns, checked for its length.
proc model::grid {file nvec} {
    set cols [measure::read_wrdata $file $nvec 0.25 1e-9]
    if {[llength [lindex $cols 0]] != $model::NGRID} {
        error "$file: [llength [lindex $cols 0]] points, expected $model::NGRID"
    }
    return $cols
}

# doubler_k: k_doubler of a doubler record {t vx vo} over two periods from t0.
proc model::doubler_k {t vx vo t0} {
    lassign [measure::doubler $t $vx $vo $model::FIN $t0] h2 k
    return $k
}

# dc_term: mean of y over the two periods from t0, by trapezoids with both ends
# interpolated, as the doubler's own window.
proc model::dc_term {t y t0} {
    set t1 [expr {$t0 + 2.0 / $model::FIN}]
    set tw [list $t0]
    set yw [list [measure::_interp $t $y $t0]]
    foreach ti $t yi $y {
        if {$ti > $t0 && $ti < $t1} { lappend tw $ti; lappend yw $yi }
    }
    lappend tw $t1
    lappend yw [measure::_interp $t $y $t1]
    if {[llength $tw] < 40} { error "dc_term: only [llength $tw] samples in two periods" }
    set sum 0.0
    foreach ta [lrange $tw 0 end-1] tb [lrange $tw 1 end] ya [lrange $yw 0 end-1] yb [lrange $yw 1 end] {
        set sum [expr {$sum + 0.5 * ($tb - $ta) * ($ya + $yb)}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

measure::post_main {
    set root   [file normalize [pwd]]
    set dir    [file normalize [measure::env SIGNOFF_DIR]]
    set corner [measure::env SIGNOFF_CORNER]
    set vddd   [measure::env SIGNOFF_VDDD]

    # ---- transistors: the doubler of make tt, then the grid and ac response at the code
    # that its calibration found, so that the model is the calibrated part. The doubler's
    # copy also reads the code as its record ends.
    set deck [decks::write doubler $root $dir]
    set text [measure::slurp $deck]
    set read ""
    foreach b {0 1 2 3 4 5 6} {
        append read "meas tran code_b$b find v(xdut.t$b) at=33u\necho \"code_b$b = \$&code_b$b\"\n"
    }
    set at [string first "\nwrdata doubler.txt " $text]
    if {$at < 0} { error "$deck: no wrdata doubler.txt line to read the code before" }
    set text [string replace $text $at $at "\n$read"]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
    set cal [dict get [decks::launch [list doubler $deck] $dir] doubler]
    set code 0
    set map {}
    foreach b {0 1 2 3 4 5 6} {
        set bit [expr {[decks::need $cal code_b$b doubler] > $vddd / 2.0}]
        incr code [expr {$bit << $b}]
        lappend map "\$D$b" $bit
    }
    set tran [dict get [decks::launch [list model_tran [decks::write model_tran $root $dir $map]] \
                            $dir] model_tran]
    foreach name {pd_v iso_v idd_ma vref_v fp_hz rin_x_ohm rin_y_ohm rout_ohm} {
        set T($name) [decks::need $tran $name model_tran]
    }
    if {$T(rout_ohm) <= 0 || $T(rin_x_ohm) <= 0 || $T(rin_y_ohm) <= 0} {
        error "model_tran: rout $T(rout_ohm), rin $T(rin_x_ohm), $T(rin_y_ohm) ohm"
    }
    lassign [model::grid [file join $dir model_tran.txt] 5] vxs vys vxp vyp vout voa
    lassign [measure::read_wrdata [file join $dir model_tran_ac.txt] 2 $model::FSTOP 1.0 3] \
        f hr hi xr xi
    lassign [measure::read_wrdata [file join $dir doubler.txt] 3 $model::TSTOP 1e-9] \
        dt dvx dvo drdy
    set t0 [expr {[measure::first_rise $dt $drdy [expr {$vddd / 2.0}]] + 2e-6}]
    set kt [model::doubler_k $dt $dvx $dvo $t0]

    # ---- fit: the open-circuit output behind rout on the grid
    set vopen {}
    foreach o $vout a $voa { lappend vopen [expr {$o + $T(rout_ohm) * $a / $model::RL}] }
    set p [measure::model_fit $vxp $vyp $vopen]
    dict set p rout $T(rout_ohm)
    dict set p rin  [expr {($T(rin_x_ohm) + $T(rin_y_ohm)) / 2}]
    set ftran [measure::model_fit $vxs $vys $vout]

    # ---- fit: the output section on the response from the pins, whose zero takes the
    # excess delay of the poles above the band
    set pf {}; set pre {}; set pim {}
    foreach fi $f a $hr b $hi c $xr d $xi {
        set den [expr {$c * $c + $d * $d}]
        if {$den == 0} { error "model_tran_ac.txt: no input at $fi Hz" }
        lappend pf $fi
        lappend pre [expr {($a * $c + $b * $d) / $den}]
        lappend pim [expr {($b * $c - $a * $d) / $den}]
    }
    set S [measure::section_fit {*}[measure::band $pf $pre $pim $model::FLO $model::FHI]]
    dict set p fn [dict get $S fn]
    dict set p q  [dict get $S q]
    dict set p tz [dict get $S tz]

    set modfile [vamodel::write [file join $dir brisqm_$corner.mod] brisqm_$corner $p \
                     {k ox oy c3 vos fn q tz rout rin}]

    # ---- the model: the same grid and ac, and the same doubler
    set map [list {$OSDI} [vamodel::osdi $root $dir] {$MODEL} $modfile \
                  {$CORNER} $corner {$VREF} $T(vref_v)]
    set decks {}
    foreach name {model_va model_doubler} {
        lappend decks $name [decks::write $name $root $dir $map 1]
    }
    set va [dict get [decks::launch $decks $dir] model_va]
    set fpm [decks::need $va fp_model_hz model_va]
    lassign [model::grid [file join $dir model_va.txt] 2] mxs mys mout
    foreach a $vxs b $vys c $mxs d $mys {
        if {abs($a - $c) > 1e-9 || abs($b - $d) > 1e-9} {
            error "model_va.txt: grid differs from model_tran.txt at ($c, $d)"
        }
    }
    set fmod [measure::model_fit $mxs $mys $mout]
    set err 0.0
    foreach a $vout b $mout { set err [expr {max($err, abs($a - $b))}] }
    lassign [measure::read_wrdata [file join $dir model_va_ac.txt] 1 $model::FSTOP 1.0 3] \
        mf mr mi
    if {[llength $mf] != [llength $f]} {
        error "model_va_ac.txt: [llength $mf] frequencies, model_tran_ac.txt [llength $f]"
    }
    foreach fi $f gi $mf {
        if {abs($fi / $gi - 1.0) > 1e-9} {
            error "model_va_ac.txt: frequencies differ from model_tran_ac.txt at $gi Hz"
        }
    }
    lassign [measure::read_wrdata [file join $dir model_doubler.txt] 2 $model::TSTOP 1e-9] \
        mt mvx mvo
    set km [model::doubler_k $mt $mvx $mvo $t0]

    # output offset: the DC terms of the two doublers over the same two periods
    set dct [model::dc_term $dt $dvo $t0]
    set dcm [model::dc_term $mt $mvo $t0]

    # phase of Vo from the source, model against transistors
    foreach f0 {1e6 3e6} tag {1mhz 3mhz} {
        set phase($tag) [measure::phase_error_deg [measure::response_at $mf $mr $mi $f0] \
                             [measure::response_at $f $hr $hi $f0]]
    }

    # ---- figures
    foreach name {pd_v iso_v idd_ma vref_v} { measure::figure $name $T($name) }
    measure::figure code                 $code
    measure::figure k_tran               $kt
    measure::figure k_model              $km
    measure::figure k_error_pct          [expr {100.0 * abs($km - $kt) / abs($kt)}]
    measure::figure doubler_t0_us        [expr {1e6 * $t0}]
    measure::figure dc_tran_mv           [expr {1e3 * $dct}]
    measure::figure dc_model_mv          [expr {1e3 * $dcm}]
    measure::figure offset_error_mv      [expr {1e3 * abs($dcm - $dct)}]
    measure::figure phase_error_1mhz_deg $phase(1mhz)
    measure::figure phase_error_3mhz_deg $phase(3mhz)
    measure::figure fn_mhz               [expr {1e-6 * [dict get $S fn]}]
    measure::figure q                    [dict get $S q]
    measure::figure tz_ns                [expr {1e9 * [dict get $S tz]}]
    measure::figure section_rms_pct      [expr {100.0 * [dict get $S rms]}]
    measure::figure fp_mhz               [expr {1e-6 * $T(fp_hz)}]
    measure::figure fp_model_mhz         [expr {1e-6 * $fpm}]

    # DC grid, the fit's own data
    set kgt [dict get $ftran k]
    set kgm [dict get $fmod k]
    measure::figure k_grid_tran          $kgt
    measure::figure k_grid_model         $kgm
    measure::figure k_grid_error_pct     [expr {100.0 * abs($kgm - $kgt) / abs($kgt)}]
    measure::figure k_fit                [dict get $p k]
    measure::figure ox_mv                [expr {1e3 * [dict get $p ox]}]
    measure::figure oy_mv                [expr {1e3 * [dict get $p oy]}]
    measure::figure c3                   [dict get $p c3]
    measure::figure vos_mv               [expr {1e3 * [dict get $p vos]}]
    measure::figure rout_ohm             $T(rout_ohm)
    measure::figure rin_kohm             [expr {1e-3 * [dict get $p rin]}]
    measure::figure fit_rms_mv           [expr {1e3 * [dict get $p rms]}]
    measure::figure fit_worst_mv         [expr {1e3 * [dict get $p worst]}]
    measure::figure model_err_mv         [expr {1e3 * $err}]
}
