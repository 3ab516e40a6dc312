#------------------------------------------------------------------------------
# offset.tcl                bench offset: one mismatch sample a run
#------------------------------------------------------------------------------
# comparator deck apart: 76 s beside the whole macro
source [file join [file dirname [info script]] decks.tcl]

measure::post_main {
    set figs [decks::run {offset_main offset_comp} [pwd] [measure::env SIGNOFF_DIR]]
    set main [dict get $figs offset_main]
    set comp [dict get $figs offset_comp]
    foreach name {pd_v iso_v idd_ma offset_before_cal_mv offset_before_cal_ua code_null
                  residual_mv dac_max_step_mv dac_min_step_mv lsb_mv vref_shift_mv
                  offset_trim_mv fs_mv vx_ft_mv vx_ft_dbfs} {
        measure::figure $name [decks::need $main $name offset_main]
    }
    set vos [decks::need $comp vos_comp_mv offset_comp]
    measure::figure vos_comp_mv $vos
    set step [decks::need $main dac_max_step_mv offset_main]
    set resid [decks::need $main residual_mv offset_main]
    # |vos| + largest step, or the residual where larger
    set after [expr {abs($vos) + $step}]
    if {$resid > $after} { set after $resid }
    measure::figure offset_after_cal_mv $after
}
