#------------------------------------------------------------------------------
# powerup.tcl               bench powerup: calibration from a supply ramp
#------------------------------------------------------------------------------
# five ngspice runs, three at a time: the 200 us power-up first, the short decks last.
# cal_ref is the cal bench's deck: where that bench has run it at this corner already,
# its log is read (decks::reuse).
source [file join [file dirname [info script]] decks.tcl]

measure::post_main {
    set root [pwd]
    set dir [measure::env SIGNOFF_DIR]
    set figs [decks::run {powerup_c powerup_a powerup_b cal_ref powerup_off} $root $dir 3 \
                  {cal_ref cal}]
    set null [decks::need [dict get $figs cal_ref] code_null cal_ref]
    measure::figure code_null $null

    # each case: its final code, RDY and release
    set worst 0
    set ready 1
    foreach case {a b c} {
        set run [dict get $figs powerup_$case]
        set code [decks::need $run code_final powerup_$case]
        set rdy [decks::need $run rdy_final powerup_$case]
        measure::figure code_$case $code
        measure::figure rdy_$case $rdy
        measure::figure release_${case}_us [decks::need $run release_us powerup_$case]
        if {$rdy} {
            measure::figure rdy_${case}_after_release_us \
                [decks::need $run rdy_after_release_us powerup_$case]
        }
        set worst [expr {max($worst, abs($code - $null))}]
        set ready [expr {$ready && $rdy}]
    }
    measure::figure code_error_lsb $worst
    measure::figure rdy_final $ready
    measure::figure ivdda_vddd_off_ua \
        [decks::need [dict get $figs powerup_off] ivdda_vddd_off_ua powerup_off]
}
