#------------------------------------------------------------------------------
# feedthrough.tcl           bench feedthrough: Vx feedthrough of the model (R7)
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] vamodel.tcl]

# ---- bench constants
set FT_F     100e3                         ;# tone, Hz
set FT_AMP   0.25                          ;# Vx amplitude, V
set FT_DRAW  0.01                          ;# same-draw check, mV

measure::post_main {
    set root [file normalize [pwd]]
    set dir  [file normalize [measure::env SIGNOFF_DIR]]

    # ---- transistors, one draw. offset_main is the offset bench's deck: where that bench
    # has run it on this corner and sample already, its log is read (decks::reuse).
    set figs [decks::run {offset_main feedthrough_tran} $root $dir 0 {offset_main offset}]
    set main [dict get $figs offset_main]
    set tran [dict get $figs feedthrough_tran]
    foreach name {offset_before_cal_mv code_null fs_mv vx_ft_mv vx_ft_dbfs} {
        set M($name) [decks::need $main $name offset_main]
    }
    foreach name {vo64_iso_mv k_dc vy_slope vx_slope} {
        set T($name) [decks::need $tran $name feedthrough_tran]
    }
    if {abs($T(vo64_iso_mv) - $M(offset_before_cal_mv)) > $FT_DRAW} {
        error "offset_main and feedthrough_tran drew different mismatch: code-64 offsets\
               $M(offset_before_cal_mv) and $T(vo64_iso_mv) mV"
    }
    set k $T(k_dc)
    if {$k <= 0 || $M(fs_mv) == 0} {
        error "feedthrough_tran: k = $k /V, fs = $M(fs_mv) mV"
    }
    # oy from the feedthrough at the trimmed code, ox from the Vy slope at Vx = 0; the
    # output offset as calibration leaves it, none
    set ox [expr {$T(vy_slope) / $k}]
    set oy [expr {1e-3 * $M(vx_ft_mv) / $FT_AMP / $k}]
    set p [dict create k $k ox $ox oy $oy vos [expr {-$k * $ox * $oy}]]

    # ---- the model; pole, rout and rin at the model's defaults (under 0.001 dB at 100 kHz)
    set modfile [vamodel::write [file join $dir brisqm_ft.mod] brisqm_ft $p {k ox oy vos}]
    set map  [list {$OSDI} [vamodel::osdi $root $dir] {$MODEL} $modfile]
    set deck [decks::write feedthrough_va $root $dir $map 1]
    decks::launch [list feedthrough_va $deck] $dir
    set t1 [expr {3.0 / $FT_F}]
    lassign [measure::read_wrdata [file join $dir feedthrough_va.txt] 2 $t1 1e-12] t vx vo
    set t0 [expr {1.0 / $FT_F}]
    lassign [measure::_phasor $t $vx $FT_F $t0 $t1] xr xi
    if {abs(hypot($xr, $xi) - $FT_AMP) > 0.01 * $FT_AMP} {
        error "feedthrough_va: Vx tone [hypot $xr $xi] V, expected $FT_AMP V"
    }
    lassign [measure::_phasor $t $vo $FT_F $t0 $t1] or oi
    set ft_mv [expr {1e3 * hypot($or, $oi)}]

    # ---- figures
    measure::figure vx_feedthrough_dbfs [expr {20.0 * log10($ft_mv / abs($M(fs_mv)))}]
    measure::figure vx_ft_dbfs_tran     $M(vx_ft_dbfs)
    measure::figure vx_ft_model_mv      $ft_mv
    measure::figure vx_ft_tran_mv       [expr {abs($M(vx_ft_mv))}]
    measure::figure ox_mv               [expr {1e3 * $ox}]
    measure::figure oy_mv               [expr {1e3 * $oy}]
    measure::figure oy_code64_mv        [expr {1e3 * $T(vx_slope) / $k}]
    measure::figure k_dc                $k
    measure::figure code_null           $M(code_null)
    measure::figure fs_mv               $M(fs_mv)
}
