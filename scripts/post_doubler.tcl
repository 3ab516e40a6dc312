# post_doubler.tcl: the doubler figures from benches/doubler.sp's doubler.txt (design review R4).
# Two periods of the input starting 2 us after RDY rises; h2_ratio_db and k_doubler from
# measure::doubler. Exits 1 on a missing, truncated or garbled record, or with no RDY.
source [file join [file dirname [info script]] measure.tcl]

measure::post_main {
    set fin 100e3
    set tstop 34e-6
    set dir [measure::env SIGNOFF_DIR]
    lassign [measure::read_wrdata [file join $dir doubler.txt] 3 $tstop 1e-9] t vx vo rdy
    set vddd [measure::env SIGNOFF_VDDD]
    set trdy [measure::first_rise $t $rdy [expr {$vddd / 2.0}]]
    lassign [measure::doubler $t $vx $vo $fin [expr {$trdy + 2e-6}]] h2 k
    measure::figure h2_ratio_db $h2
    measure::figure k_doubler $k
}
