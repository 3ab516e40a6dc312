#------------------------------------------------------------------------------
# cal.tcl                   bench cal: calibration against its nulling code
#------------------------------------------------------------------------------
# two ngspice runs: d_cosim starts Icarus once a run
source [file join [file dirname [info script]] decks.tcl]

measure::post_main {
    set figs [decks::run {cal_macro cal_ref} [pwd] [measure::env SIGNOFF_DIR]]
    set macro [dict get $figs cal_macro]
    set ref [dict get $figs cal_ref]
    set final [decks::need $macro code_final cal_macro]
    set rdyfinal [decks::need $macro rdy_final cal_macro]
    set null [decks::need $ref code_null cal_ref]
    measure::figure code_final $final
    measure::figure code_null $null
    measure::figure code_error_lsb [expr {abs($final - $null)}]
    measure::figure rdy_final $rdyfinal
    measure::figure vo_release_mv [decks::need $macro vo_release_mv cal_macro]
    measure::figure vo_code64_mv [decks::need $macro vo_code64_mv cal_macro]
    measure::figure vo_code64_ref_mv [decks::need $ref vo_code64_mv cal_ref]
    if {$rdyfinal} {
        measure::figure rdy_us [decks::need $macro rdy_us cal_macro]
    }
}
