#------------------------------------------------------------------------------
# post_doubler.tcl          doubler figures from doubler.txt
#------------------------------------------------------------------------------
# two input periods from 2 us after RDY (design review R4)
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
