#------------------------------------------------------------------------------
# offset.tcl                bench offset: one mismatch sample a run
#------------------------------------------------------------------------------
# The comparator deck runs first: the supply deck's searches need its offset at both
# ends of the supply range. The main and supply decks then run side by side.
source [file join [file dirname [info script]] decks.tcl]

measure::post_main {
    set root [pwd]
    set dir [measure::env SIGNOFF_DIR]

    # comparator alone
    set comp [dict get [decks::run {offset_comp} $root $dir] offset_comp]
    set vos [decks::need $comp vos_comp_mv offset_comp]
    set vos_lo [decks::need $comp vos_lo_mv offset_comp]
    set vos_hi [decks::need $comp vos_hi_mv offset_comp]

    # macro at the corner's supply, and calibrated at each end of the range
    set map [list VOS_LO_MV $vos_lo VOS_HI_MV $vos_hi]
    set figs [decks::launch [list offset_main [decks::write offset_main $root $dir] \
                                  offset_supply [decks::write offset_supply $root $dir $map]] $dir]
    set main [dict get $figs offset_main]
    set supply [dict get $figs offset_supply]

    foreach name {pd_v iso_v idd_ma offset_before_cal_mv offset_before_cal_ua code_null
                  residual_mv dac_max_step_mv dac_min_step_mv lsb_mv vref_shift_mv
                  offset_trim_mv fs_mv vx_ft_mv vx_ft_dbfs} {
        measure::figure $name [decks::need $main $name offset_main]
    }
    measure::figure vos_comp_mv $vos
    set step [decks::need $main dac_max_step_mv offset_main]
    set resid [decks::need $main residual_mv offset_main]
    # |vos| + largest step, or the residual where larger
    set after [expr {abs($vos) + $step}]
    if {$resid > $after} { set after $resid }
    measure::figure offset_after_cal_mv $after

    # calibrated at 1.62 V and read at 1.98 V, and the reverse
    measure::figure vos_lo_mv $vos_lo
    measure::figure vos_hi_mv $vos_hi
    foreach name {cal_code_lo cal_code_hi vo_lo_cal_lo_mv vo_hi_cal_lo_mv
                  vo_hi_cal_hi_mv vo_lo_cal_hi_mv offset_over_supply_mv} {
        measure::figure $name [decks::need $supply $name offset_supply]
    }
}
