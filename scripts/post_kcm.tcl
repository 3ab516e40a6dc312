#------------------------------------------------------------------------------
# post_kcm.tcl              k at three input common modes
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] measure.tcl]

measure::post_main {
    set dir [measure::env SIGNOFF_DIR]
    foreach cm {0.8 0.9 1.0} tag {08 09 10} {
        lassign [measure::fit_sweeps $dir [list kcm_${cm}_p.txt kcm_${cm}_n.txt]] k c nl
        measure::figure k_cm${tag}_per_v $k
        measure::figure nonlin_cm${tag}_pct $nl
    }
}
