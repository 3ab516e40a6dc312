#------------------------------------------------------------------------------
# model.tcl                 bench model: Verilog-A fit at one corner
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] vamodel.tcl]

namespace eval model {}

# ---- bench constants
set model::RL     100e3                    ;# load of both decks, ohm
set model::NGRID  [expr {21 * 5}]          ;# 21 Vx points at 5 Vy steps

# grid: the wrdata file of a grid deck as its columns, checked for its length.
proc model::grid {file nvec} {
    set cols [measure::read_wrdata $file $nvec 0.25 1e-9]
    if {[llength [lindex $cols 0]] != $model::NGRID} {
        error "$file: [llength [lindex $cols 0]] points, expected $model::NGRID"
    }
    return $cols
}

measure::post_main {
    set root   [file normalize [pwd]]
    set dir    [file normalize [measure::env SIGNOFF_DIR]]
    set corner [measure::env SIGNOFF_CORNER]

    # ---- transistors
    set tran [dict get [decks::run {model_tran} $root $dir] model_tran]
    foreach name {pd_v iso_v idd_ma vref_v fp_hz rin_x_ohm rin_y_ohm rout_ohm} {
        set T($name) [decks::need $tran $name model_tran]
    }
    if {$T(rout_ohm) <= 0 || $T(rin_x_ohm) <= 0 || $T(rin_y_ohm) <= 0} {
        error "model_tran: rout $T(rout_ohm), rin $T(rin_x_ohm), $T(rin_y_ohm) ohm"
    }
    lassign [model::grid [file join $dir model_tran.txt] 5] vxs vys vxp vyp vout voa
    # the open-circuit output behind rout, for the model's own source
    set vopen {}
    foreach o $vout a $voa { lappend vopen [expr {$o + $T(rout_ohm) * $a / $model::RL}] }
    set p [measure::model_fit $vxp $vyp $vopen]
    dict set p fp   $T(fp_hz)
    dict set p rout $T(rout_ohm)
    dict set p rin  [expr {($T(rin_x_ohm) + $T(rin_y_ohm)) / 2}]
    set ftran [measure::model_fit $vxs $vys $vout]

    set modfile [vamodel::write [file join $dir brisqm_$corner.mod] brisqm_$corner $p \
                     {k ox oy c3 vos fp rout rin}]

    # ---- the model on the same grid
    set map [list {$OSDI} [vamodel::osdi $root $dir] {$MODEL} $modfile \
                  {$CORNER} $corner {$VREF} $T(vref_v)]
    set deck [decks::write model_va $root $dir $map 1]
    set va [dict get [decks::launch [list model_va $deck] $dir] model_va]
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

    # ---- figures
    set kt [dict get $ftran k]
    set km [dict get $fmod k]
    foreach name {pd_v iso_v idd_ma vref_v} { measure::figure $name $T($name) }
    measure::figure k_tran       $kt
    measure::figure k_model      $km
    measure::figure k_error_pct  [expr {100.0 * abs($km - $kt) / abs($kt)}]
    measure::figure k_fit        [dict get $p k]
    measure::figure ox_mv        [expr {1e3 * [dict get $p ox]}]
    measure::figure oy_mv        [expr {1e3 * [dict get $p oy]}]
    measure::figure c3           [dict get $p c3]
    measure::figure vos_mv       [expr {1e3 * [dict get $p vos]}]
    measure::figure fp_mhz       [expr {1e-6 * $T(fp_hz)}]
    measure::figure fp_model_mhz [expr {1e-6 * $fpm}]
    measure::figure rout_ohm     $T(rout_ohm)
    measure::figure rin_kohm     [expr {1e-3 * [dict get $p rin]}]
    measure::figure fit_rms_mv   [expr {1e3 * [dict get $p rms]}]
    measure::figure fit_worst_mv [expr {1e3 * [dict get $p worst]}]
    measure::figure model_err_mv [expr {1e3 * $err}]
}
