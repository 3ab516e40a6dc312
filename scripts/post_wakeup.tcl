#------------------------------------------------------------------------------
# post_wakeup.tcl           wake-up figures from wakeup.txt
#------------------------------------------------------------------------------
# settled: within final +-2.5 mV (1 % of full scale)
source [file join [file dirname [info script]] measure.tcl]

measure::post_main {
    set tstop 25e-6
    set band 2.5e-3
    set dir [measure::env SIGNOFF_DIR]
    set vddd [measure::env SIGNOFF_VDDD]
    lassign [measure::read_wrdata [file join $dir wakeup.txt] 3 $tstop 1e-9] t vo en rdy
    set ten [measure::first_rise $t $en [expr {$vddd / 2.0}]]
    set trdy [measure::first_rise $t $rdy [expr {$vddd / 2.0}]]
    # final value: mean over the last 1 us, time-weighted
    set acc 0.0; set span 0.0; set tp ""; set vp ""
    foreach ti $t vi $vo {
        if {$ti >= $tstop - 1e-6} {
            if {$tp ne ""} {
                set acc [expr {$acc + 0.5 * ($vi + $vp) * ($ti - $tp)}]
                set span [expr {$span + $ti - $tp}]
            }
            set tp $ti; set vp $vi
        }
    }
    if {$span <= 0} {
        error "no samples in the last 1 us"
    }
    set vfinal [expr {$acc / $span}]
    set tlast $ten
    foreach ti $t vi $vo {
        if {$ti > $ten && abs($vi - $vfinal) > $band} { set tlast $ti }
    }
    if {$tlast >= $tstop - 1e-6} {
        error "Vo still outside the band in the last 1 us: no final value"
    }
    measure::figure wakeup_us [expr {($tlast - $ten) * 1e6}]
    measure::figure rdy_us [expr {($trdy - $ten) * 1e6}]
    measure::figure vo_final_mv [expr {$vfinal * 1e3}]
}
