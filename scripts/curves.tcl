#------------------------------------------------------------------------------
# curves.tcl                the datasheet's typical curves and their page
#------------------------------------------------------------------------------
#   tclsh scripts/curves.tcl OUT.md COMMAND RUNS PLOTS
source [file join [file dirname [info script]] records.tcl]

namespace eval curves {}

#------------------------------------------------------------------------------
# inputs
#------------------------------------------------------------------------------
# run folder of a bench at tt
proc curves::rundir {runs bench} {
    set dir [file join $runs $bench spec $bench tt]
    if {![file isdirectory $dir]} { error "$bench: no run folder $dir" }
    return $dir
}

# figures a bench printed, from signoff sim's line "BENCH tt: a=1, b=2"
proc curves::printed {runs bench} {
    set log [file join $runs $bench.txt]
    foreach line [split [measure::slurp $log] "\n"] {
        if {[regexp "^$bench tt: (.*)\$" $line -> rest]} {
            set figs [dict create]
            foreach pair [split $rest ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    error "$log: cannot read '$pair'"
                }
                dict set figs $name $value
            }
            return $figs
        }
    }
    error "$log: no figures of $bench at tt (the run failed?)"
}

proc curves::fig {figs name} {
    if {![dict exists $figs $name]} { error "figure $name was not printed" }
    set v [dict get $figs $name]
    if {![string is double -strict $v]} { error "figure $name is no number: $v" }
    return $v
}

# netlist note from the printout: which blocks ran as schematics
proc curves::netlist {runs bench} {
    foreach line [split [measure::slurp [file join $runs $bench.txt]] "\n"] {
        if {[regexp {Schematic of ([^;]+);} $line -> cells]} { return $cells }
    }
    error "$bench: the printout names no schematic cells"
}

proc curves::write_dat {path rows} {
    set text ""
    foreach r $rows { append text [join $r " "] "\n" }
    records::write $path $text
}

proc curves::q {s} { return "'$s'" }

#------------------------------------------------------------------------------
# 1. DC family
#------------------------------------------------------------------------------
set curves::vy_steps {m250 -0.25 m125 -0.125 0 0.0 p125 0.125 p250 0.25}

proc curves::dc_family {runs dat} {
    variable vy_steps
    set dir [rundir $runs dc_family]
    set vx {}; set vy {}; set vo {}; set curves {}; set cols {}
    foreach {tag vyn} $vy_steps {
        set f [file join $dir dc_family_$tag.txt]
        lassign [measure::read_wrdata $f 2 0.25 1e-9] x y o
        if {[llength $x] != 101} { error "$f: [llength $x] points, expected 101" }
        foreach yi $y {
            if {abs($yi - $vyn) > 1e-6} { error "$f: Vy is $yi, expected $vyn" }
        }
        lappend vx {*}$x; lappend vy {*}$y; lappend vo {*}$o
        lappend curves [list $x $o]
        lappend cols $o
    }
    lassign [measure::gain_fit $vx $vy $vo] k c
    set nl [measure::nonlin_curves $curves [measure::full_scale $k]]
    set rows {}
    set x [lindex $curves 0 0]
    for {set i 0} {$i < 101} {incr i} {
        set r [format %.1f [expr {[lindex $x $i] * 1e3}]]
        foreach o $cols { lappend r [format %.4f [expr {[lindex $o $i] * 1e3}]] }
        lappend rows $r
    }
    write_dat $dat $rows
    return [list $k $c $nl]
}

#------------------------------------------------------------------------------
# 2. frequency response
#------------------------------------------------------------------------------
proc curves::ac {runs dat} {
    set f [file join [rundir $runs ac] ac.txt]
    lassign [measure::read_wrdata $f 1 500e6 1.0 3] fr re im
    set pi 3.14159265358979
    set g0 [expr {hypot([lindex $re 0], [lindex $im 0])}]
    if {$g0 <= 0} { error "$f: no gain at [lindex $fr 0] Hz" }
    set rows {}; set unwrap 0.0; set pp ""; set f3 ""; set gp ""; set fp ""
    set peak -1e9
    foreach fi $fr a $re b $im {
        set g [expr {20.0 * log10(hypot($a, $b) / $g0)}]
        set p [expr {atan2($b, $a) * 180.0 / $pi}]
        if {$pp ne ""} {
            while {$p + $unwrap - $pp > 180} { set unwrap [expr {$unwrap - 360}] }
            while {$p + $unwrap - $pp < -180} { set unwrap [expr {$unwrap + 360}] }
        }
        set p [expr {$p + $unwrap}]
        if {$g > $peak} { set peak $g }
        # -3 dB from the 1 kHz gain, by straight lines in log f
        if {$f3 eq "" && $gp ne "" && $gp > -3 && $g <= -3} {
            set u [expr {(-3 - $gp) / ($g - $gp)}]
            set f3 [expr {pow(10, log10($fp) + $u * (log10($fi) - log10($fp)))}]
            set p3 $p
        }
        lappend rows [list $fi [format %.4f [expr {$g + 20.0 * log10($g0)}]] [format %.3f $p]]
        set pp $p; set gp $g; set fp $fi
    }
    if {$f3 eq ""} { error "$f: the gain never falls 3 dB" }
    write_dat $dat $rows
    return [list $g0 $f3 $p3 $peak]
}

#------------------------------------------------------------------------------
# 3. doubler
#------------------------------------------------------------------------------
proc curves::doubler {runs dat} {
    set f [file join [rundir $runs doubler] doubler.txt]
    lassign [measure::read_wrdata $f 3 34e-6 1e-9] t vx vo rdy
    set hi [measure::worst $rdy max]
    if {$hi < 0.5} { error "$f: RDY never high" }
    set trdy [measure::first_rise $t $rdy [expr {$hi / 2.0}]]
    lassign [measure::doubler $t $vx $vo 100e3 [expr {$trdy + 2e-6}]] h2 k
    set rows {}
    foreach ti $t xi $vx oi $vo {
        lappend rows [list [format %.5f [expr {$ti * 1e6}]] [format %.4f [expr {$xi * 1e3}]] \
            [format %.4f [expr {$oi * 1e3}]]]
    }
    write_dat $dat $rows
    return [list $trdy $h2 $k]
}

#------------------------------------------------------------------------------
# 4. wake-up
#------------------------------------------------------------------------------
proc curves::wakeup {runs dat} {
    set f [file join [rundir $runs wakeup] wakeup.txt]
    lassign [measure::read_wrdata $f 3 25e-6 1e-9] t vo en rdy
    set ten [measure::first_rise $t $en [expr {[measure::worst $en max] / 2.0}]]
    set trdy [measure::first_rise $t $rdy [expr {[measure::worst $rdy max] / 2.0}]]
    set rows {}
    foreach ti $t oi $vo {
        lappend rows [list [format %.5f [expr {$ti * 1e6}]] [format %.4f [expr {$oi * 1e3}]]]
    }
    write_dat $dat $rows
    return [list $ten $trdy]
}

#------------------------------------------------------------------------------
# 5. noise density
#------------------------------------------------------------------------------
# density at f by straight lines in log f and log density
proc curves::density_at {fr vn f} {
    set fp ""; set np ""
    foreach fi $fr ni $vn {
        if {$fi >= $f} {
            if {$fp eq ""} { return $ni }
            set u [expr {(log($f) - log($fp)) / (log($fi) - log($fp))}]
            return [expr {exp(log($np) + $u * (log($ni) - log($np)))}]
        }
        set fp $fi; set np $ni
    }
    error "density_at: $f Hz beyond the record"
}

proc curves::noise {runs dat} {
    set f [file join [rundir $runs noise] noise.txt]
    lassign [measure::read_wrdata $f 1 1e6 1.0] fr vn
    foreach ni $vn {
        if {$ni <= 0} { error "$f: a density that is not positive: $ni" }
    }
    set rows {}
    foreach fi $fr ni $vn { lappend rows [list $fi [format %.5g [expr {$ni * 1e9}]]] }
    write_dat $dat $rows
    return [list [density_at $fr $vn 1e3] [density_at $fr $vn 10e3] [density_at $fr $vn 1e5]]
}

#------------------------------------------------------------------------------
# page
#------------------------------------------------------------------------------
proc curves::main {out command runs plots} {
    set work [file join $runs plot]
    file mkdir $work
    set rows {}

    lassign [dc_family $runs $work/dc_family.dat] k c nl
    records::plot $plots/dc_family.gp $plots/dc_family.png \
        [list dat [q $work/dc_family.dat] out [q $plots/dc_family.png] k $k]
    lappend rows [list dc_family.png "DC family, Vo − VREF against Vx at five Vy" dc_family \
        [format "k = %.3f /V, offset %.2f mV (fit of Vo = k·Vx·Vy + c over the five curves); nonlinearity %.2f %% FS" \
            $k [expr {$c * 1e3}] $nl]]

    lassign [ac $runs $work/ac.dat] g0 f3 p3 peak
    records::plot $plots/ac.gp $plots/ac.png [list dat [q $work/ac.dat] out [q $plots/ac.png] \
        f3db $f3 g3db [expr {20.0 * log10($g0) - 3}]]
    lappend rows [list ac.png "Gain and phase of V(VO) − V(VREF) from Vx, Vy = +250 mV" ac \
        [format "gain at 1 kHz %.4f V/V (k = %.3f /V); −3 dB at %.2f MHz, phase there %.0f°; peaking %.2f dB" \
            $g0 [expr {$g0 / 0.25}] [expr {$f3 / 1e6}] $p3 $peak]]

    set dfigs [printed $runs doubler]
    lassign [doubler $runs $work/doubler.dat] trdy h2 kd
    records::plot $plots/doubler.gp $plots/doubler.png [list dat [q $work/doubler.dat] \
        out [q $plots/doubler.png] trdy [expr {$trdy * 1e6}] kd $kd]
    lappend rows [list doubler.png "Doubler, Vx = Vy = 250 mV at 100 kHz, calibration first" doubler \
        [format "k = %.3f /V and h2 ratio %.2f dB (two periods from RDY + 2 µs; bench: %.4g, %.4g dB); RDY %.2f µs after EN" \
            $kd $h2 [fig $dfigs k_doubler] [fig $dfigs h2_ratio_db] [fig $dfigs rdy_us]]]

    set wfigs [printed $runs wakeup]
    lassign [wakeup $runs $work/wakeup.dat] ten trdy
    set tw [fig $wfigs wakeup_us]
    set vfin [fig $wfigs vo_final_mv]
    records::plot $plots/wakeup.gp $plots/wakeup.png [list dat [q $work/wakeup.dat] \
        out [q $plots/wakeup.png] ten [expr {$ten * 1e6}] trdy [expr {$trdy * 1e6}] \
        tset [expr {$ten * 1e6 + $tw}] vfin $vfin]
    lappend rows [list wakeup.png "Wake-up, Vx = 250 mV, Vy = 125 mV, EN rising at 0.3 µs" wakeup \
        [format "within 2.5 mV of the final %.2f mV %.2f µs after EN; RDY after %.2f µs" \
            $vfin $tw [fig $wfigs rdy_us]]]

    set nfigs [printed $runs noise]
    lassign [noise $runs $work/noise.dat] n1k n10k n100k
    set vn [fig $nfigs vn_uvrms]
    records::plot $plots/noise.gp $plots/noise.png [list dat [q $work/noise.dat] \
        out [q $plots/noise.png] n1k [expr {$n1k * 1e9}] vn $vn]
    lappend rows [list noise.png "Output noise density, Vx = Vy = 0, code 64" noise \
        [format "%.0f nV/√Hz at 1 kHz, %.0f at 10 kHz, %.0f at 100 kHz; %.0f µV rms over 1 Hz to 1 MHz" \
            [expr {$n1k * 1e9}] [expr {$n10k * 1e9}] [expr {$n100k * 1e9}] $vn]]

    set cells [netlist $runs dc_family]
    set text [records::header "Typical curves (make curves)" $command scripts/curves.tcl]
    append text "\n## 1. Conditions\n\n"
    append text "Every curve is one `signoff sim signoff/records.toml BENCH --corner tt` run: 1.8 V,\n"
    append text "27 °C, inputs at 0.9 V through 10 Ω drivers, VO loaded by 2 pF ∥ 100 kΩ. The core\n"
    append text "is its drawn layout, extracted (capacitance only); schematic of $cells.\n"
    append text "dc_family, ac and noise drive brisqm_analog's controls from ideal sources at code 64;\n"
    append text "doubler and wakeup run the whole brisqm with its logic and calibrate first.\n"
    append text "\n## 2. Plots and their figures\n\n"
    append text "The table lists each plot under `doc/curves/` with the bench that made it and the\n"
    append text "figures read off its waveform (the bench's own printout where it says so).\n\n"
    append text "| plot | curve | bench, corner | figures |\n|---|---|---|---|\n"
    foreach r $rows {
        lassign $r png what bench figs
        append text "| `$png` | $what | $bench, tt | $figs |\n"
    }
    append text "\n## 3. Pictures\n\n"
    foreach r $rows {
        lassign $r png what
        append text "!\[$what\](../curves/$png)\n\n"
    }
    records::write $out $text
}

measure::post_main {
    if {[llength $argv] != 4} { error "usage: curves.tcl OUT.md COMMAND RUNS PLOTS" }
    curves::main {*}$argv
}
