#------------------------------------------------------------------------------
# mix_long.tcl              the model's long mixing records and their page
#------------------------------------------------------------------------------
#   tclsh scripts/mix_long.tcl OUT.md COMMAND MODEL_DIR RUNS
source [file join [file dirname [info script]] records.tcl]

namespace eval mix {}

#------------------------------------------------------------------------------
# record and criteria
#------------------------------------------------------------------------------
set mix::corners  {tt ss_cold ss_hot ff_hot}
set mix::fxs      {10e3 25e3}
set mix::fy       1e3
set mix::ax       0.25
set mix::ay       0.25
# 20 ms record: 50 Hz bins, 2^15 samples, 2^14 + 1 bins
set mix::df       50.0
set mix::nbins    16385
set mix::tone_db  0.2
set mix::limit    -40.0
# Vx and Vy read back within this: scale and coherence
set mix::self_db  0.01

#------------------------------------------------------------------------------
# model and deck
#------------------------------------------------------------------------------
# .model line of a corner: {line comments k}
proc mix::model {moddir corner} {
    set path [file join $moddir brisqm_$corner.mod]
    set line ""; set comments {}
    foreach l [split [measure::slurp $path] "\n"] {
        set l [string trim $l]
        if {$l eq ""} continue
        if {[string index $l 0] eq "*"} {
            lappend comments [string trim [string range $l 1 end]]
        } elseif {[regexp -nocase "^\\.model\\s+brisqm_$corner\\s+brisqm_va\\s" $l]} {
            if {$line ne ""} { error "$path: two .model lines" }
            set line $l
        } else {
            error "$path: cannot read '$l'"
        }
    }
    if {$line eq ""} { error "$path: no .model brisqm_$corner brisqm_va line" }
    if {![regexp -nocase {\sk\s*=\s*(\S+)} $line -> k] || ![string is double -strict $k]} {
        error "$path: no numeric k"
    }
    if {$k == 0} { error "$path: k = 0" }
    return [list $line $comments $k]
}

# benches/mix_long.sp for one corner and record
proc mix::deck {moddir corner fx} {
    set text [measure::slurp benches/mix_long.sp]
    set map [list build/model/ "[file normalize $moddir]/" brisqm_tt brisqm_$corner \
        "fx=10k" "fx=$fx"]
    foreach {from to} $map {
        if {[string first $from $text] < 0} { error "benches/mix_long.sp: no '$from' to replace" }
    }
    return [string map $map $text]
}

# one ngspice run: the spectrum file's path
proc mix::run {moddir runs corner fx} {
    set dir [file join $runs ${corner}_[expr {int($fx / 1e3)}]k]
    file delete -force $dir
    file mkdir $dir
    records::write $dir/mix_long.sp [deck $moddir $corner $fx]
    set log $dir/ngspice.txt
    if {[catch {exec sh -c "cd '$dir' && ngspice -b mix_long.sp >ngspice.txt 2>&1"} msg]} {
        error "$corner, fx = $fx Hz: ngspice failed ($msg), see $log"
    }
    set text [measure::slurp $log]
    if {![regexp {npts = 32768} $text]} { error "$corner, fx = $fx Hz: not 32768 samples, see $log" }
    if {[regexp -line {^Error.*$} $text err]} { error "$corner, fx = $fx Hz: $err, see $log" }
    return $dir/mix_long.txt
}

#------------------------------------------------------------------------------
# spectrum
#------------------------------------------------------------------------------
proc mix::db {a b} { return [expr {20.0 * log10($a / $b)}] }

proc mix::bin {f} { return [expr {int(round($f / $::mix::df))}] }

# magnitudes of Vo, Vx, Vy by bin
proc mix::spectrum {path} {
    variable nbins
    lassign [measure::read_wrdata $path 3] f mo mx my
    if {[llength $f] != $nbins} { error "$path: [llength $f] bins, expected $nbins" }
    return [list $mo $mx $my]
}

# figures of one record: dict
proc mix::analyse {mo mx my fx k} {
    variable fy; variable ax; variable ay; variable nbins; variable self_db
    foreach {name m f a} [list Vx $mx $fx $ax Vy $my $fy $ay] {
        set e [db [lindex $m [bin $f]] $a]
        if {abs($e) > $self_db} {
            error "$name reads [format %.4f $e] dB from its amplitude at $f Hz: record not coherent"
        }
    }
    set ref [expr {abs($k) * $ax * $ay / 2.0}]
    set bs [bin [expr {$fx + $fy}]]; set bd [bin [expr {$fx - $fy}]]
    set bx [bin $fx]; set by [bin $fy]
    set as [lindex $mo $bs]; set ad [lindex $mo $bd]
    set wanted [expr {($as + $ad) / 2.0}]
    set spur 0.0; set bspur 0
    for {set i 1} {$i < $nbins} {incr i} {
        if {$i in [list $bs $bd $bx $by]} continue
        if {[lindex $mo $i] > $spur} { set spur [lindex $mo $i]; set bspur $i }
    }
    return [dict create \
        sum_db   [db $as $ref] \
        diff_db  [db $ad $ref] \
        carrier  [db [lindex $mo $bx] $wanted] \
        signal   [db [lindex $mo $by] $wanted] \
        spur     [db [expr {max($spur, 1e-300)}] $wanted] \
        spur_khz [expr {$bspur * $::mix::df / 1e3}] \
        dc_mv    [expr {[lindex $mo 0] * 1e3}]]
}

# judged cell text, and whether it missed
proc mix::judge {value ok fmt} {
    set t [format $fmt $value]
    return [list [expr {$ok ? "$t pass" : "$t **miss**"}] [expr {!$ok}]]
}

#------------------------------------------------------------------------------
# spectrum plot
#------------------------------------------------------------------------------
proc mix::plot {mo k dat png gp} {
    variable ax; variable ay
    set ref [expr {abs($k) * $ax * $ay / 2.0}]
    set text ""
    set i 0
    foreach m $mo {
        set lv [expr {$m > 0 ? [db $m $ref] : -300}]
        append text [format "%.3f %.3f\n" [expr {$i * $::mix::df / 1e3}] $lv]
        incr i
    }
    records::write $dat $text
    records::plot $gp $png [list dat '$dat' out '$png']
}

#------------------------------------------------------------------------------
# page
#------------------------------------------------------------------------------
proc mix::main {out command moddir runs} {
    variable corners; variable fxs; variable fy; variable ax; variable ay
    variable tone_db; variable limit
    if {![file exists [file join $moddir brisqm.osdi]]} {
        error "no [file join $moddir brisqm.osdi]: run make model first"
    }
    file mkdir $runs
    set rows {}; set misses {}; set mods {}
    foreach corner $corners {
        lassign [model $moddir $corner] line comments k
        lappend mods $corner $line $comments
        foreach fx $fxs {
            lassign [spectrum [run $moddir $runs $corner $fx]] mo mx my
            set r [analyse $mo $mx $my $fx $k]
            set name [format "%s, %g kHz × %g kHz" $corner [expr {$fx / 1e3}] [expr {$fy / 1e3}]]
            set cells {}; set miss 0
            foreach {key ok} [list \
                    sum_db  [expr {abs([dict get $r sum_db]) <= $tone_db}] \
                    diff_db [expr {abs([dict get $r diff_db]) <= $tone_db}] \
                    carrier [expr {[dict get $r carrier] < $limit}] \
                    signal  [expr {[dict get $r signal] < $limit}] \
                    spur    [expr {[dict get $r spur] < $limit}]] {
                set fmt [expr {$key in {sum_db diff_db} ? "%+.3f" : "%.1f"}]
                lassign [judge [dict get $r $key] $ok $fmt] t m
                if {$key eq "spur"} {
                    set t [string map [list " " [format " at %g kHz, " [dict get $r spur_khz]]] $t]
                }
                lappend cells $t
                if {$m} { set miss 1 }
            }
            if {$miss} { lappend misses $name }
            lappend rows [list $corner [format "%g × %g" [expr {$fx / 1e3}] [expr {$fy / 1e3}]] \
                [format %.3f $k] {*}$cells [format %.2f [dict get $r dc_mv]]]
            if {$corner eq "tt" && $fx == 10e3} {
                plot $mo $k $runs/tt_10k/spectrum.dat [file rootname $out]_spectrum.png \
                    [file rootname $out]_spectrum.gp
            }
        }
    }

    set text [records::header "Long mixing records on the model (make mix-long)" $command \
        scripts/mix_long.tcl]
    append text "\n## 1. Conditions\n\n"
    append text "The model (`build/model/brisqm.osdi` with each corner's `brisqm_CORNER.mod`) runs in\n"
    append text "ngspice from `benches/mix_long.sp`: Vx = [format %g [expr {$ax * 1e3}]] mV at fx and\n"
    append text "Vy = [format %g [expr {$ay * 1e3}]] mV at [format %g [expr {$fy / 1e3}]] kHz, both about 0.9 V from ideal sources, VO loaded by\n"
    append text "2 pF ∥ 100 kΩ. Each record is 20 ms after 1 ms of settling, 32768 samples at a fixed\n"
    append text "step of 610.35 ns (the simulator's largest step), so every tone is a whole number of\n"
    append text "periods; ngspice's `fft` with a rectangular window (`specwindow = none`), 50 Hz bins.\n"
    append text "Vx and Vy are read back from the same spectrum within $::mix::self_db dB of their amplitudes.\n\n"
    append text "The criteria: the sum and difference tones within $tone_db dB of k·Ax·Ay/2, with k from\n"
    append text "the corner's `.mod`; the carrier (fx) and signal (1 kHz) feedthrough and the largest other\n"
    append text "spur (50 Hz to 819 kHz, DC left out) below $limit dBc. dBc is relative to the mean of\n"
    append text "the measured sum and difference tones.\n"
    append text "\n## 2. Model parameters\n\n"
    append text "The runs used these parameter sets, with the comment lines of their files. `make model`\n"
    append text "fits them without mismatch, so ox and oy are zero to the fit's precision and the carrier\n"
    append text "and signal feedthrough below sit at the simulator's floor; the feedthrough that mismatch\n"
    append text "brings is bench `feedthrough`'s (each seed's offsets in the model, stretch row vx_feedthrough).\n\n"
    foreach {corner line comments} $mods {
        append text "- $corner: `$line`"
        if {[llength $comments]} { append text " ([join $comments {; }])" }
        append text "\n"
    }
    append text "\n## 3. Results\n\n"
    append text "Each line is one record. Tones are in dB from k·Ax·Ay/2; feedthrough and spurs in\n"
    append text "dBc; the output's DC term (its offset) is shown, not judged.\n\n"
    append text "| corner | fx × fy (kHz) | k (1/V) | sum tone (dB) | difference tone (dB) | carrier (dBc) | signal (dBc) | largest other spur (dBc) | DC (mV) |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows { append text "| [join $r { | }] |\n" }
    append text "\nMisses: [expr {[llength $misses] ? [join $misses {; }] : {none}}].\n"
    append text "\n## 4. Spectrum at tt, 10 kHz × 1 kHz\n\n"
    append text "The picture is drawn by `[file rootname $out]_spectrum.gp` from the tt record.\n\n"
    append text "!\[Output spectrum, tt, 10 kHz × 1 kHz\]([file tail [file rootname $out]]_spectrum.png)\n"
    records::write $out $text
    puts "mix-long: [llength $rows] records, [llength $misses] misses; page $out"
}

measure::post_main {
    if {[llength $argv] != 4} { error "usage: mix_long.tcl OUT.md COMMAND MODEL_DIR RUNS" }
    mix::main {*}$argv
}
