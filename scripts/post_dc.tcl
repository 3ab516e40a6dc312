# post_dc.tcl: k_per_v and nonlin_pct from benches/dc.sp's two sweeps (dc_p.txt at
# Vy = +250 mV, dc_n.txt at Vy = -250 mV). Each file holds the sweep of Vx (the scale),
# Vy and V(VO) - V(VREF). Exits 1 on a missing, truncated or garbled sweep.
source [file join [file dirname [info script]] measure.tcl]

measure::post_main {
    set dir [measure::env SIGNOFF_DIR]
    set vx {}; set vy {}; set vo {}; set curves {}
    foreach f {dc_p.txt dc_n.txt} {
        lassign [measure::read_wrdata [file join $dir $f] 2 0.25 1e-9] x y o
        if {[llength $x] != 101} {
            error "$f: [llength $x] points, expected 101"
        }
        lappend vx {*}$x; lappend vy {*}$y; lappend vo {*}$o
        lappend curves [list $x $o]
    }
    lassign [measure::gain_fit $vx $vy $vo] k c
    measure::figure k_per_v $k
    measure::figure offset_mv [expr {1e3 * $c}]
    measure::figure nonlin_pct [measure::nonlin_curves $curves [measure::full_scale $k]]
}
