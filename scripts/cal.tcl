# cal.tcl: bench cal, one full calibration without mismatch against its nulling code.
#
# The macro's transient (benches/cal_macro.sp) and the reference sweep of all 128 codes
# (benches/cal_ref.sp) are two ngspice runs, because d_cosim starts Icarus once per run
# and a second analysis in the same run finds no co-simulator. Each deck is made here from
# signoff's header (models, corner, seed) and netlist (the cells), the upper levels under
# netlist/ and the bench deck. Prints code_final, code_null, code_error_lsb and rdy_us;
# exits 1 when a simulation fails or a figure is missing.
source [file join [file dirname [info script]] measure.tcl]

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# inline: a deck's text with its `.include netlist/...` lines replaced by the files, and
# $ROOT by the project's root, so that it runs from any folder.
proc inline {text root} {
    set out ""
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+(netlist/\S+)\s*$} $line -> path]} {
            append out [inline [slurp [file join $root $path]] $root] "\n"
        } else {
            append out [string map [list {$ROOT} $root] $line] "\n"
        }
    }
    return $out
}

# run: one deck through ngspice in dir; returns the "name = number" figures it printed.
proc run {name root dir} {
    set body [inline [slurp [file join $root benches $name.sp]] $root]
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts $fh "* $name, made by scripts/cal.tcl"
    puts $fh ".include [measure::env SIGNOFF_HEADER]"
    puts $fh ".include [measure::env SIGNOFF_NETLIST]"
    # the bench's own title line is a comment here
    puts $fh $body
    close $fh
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $deck >$log 2>@1} msg]} {
        error "$name: ngspice failed ($msg); see $log"
    }
    set text [slurp $log]
    foreach pat {{(?n)^Error.*$} {(?n)^.*[Ww]arning.*co-simulator.*$}} {
        if {[regexp $pat $text bad]} {
            error "$name: $bad; see $log"
        }
    }
    set figs [dict create]
    foreach {-> k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figs $k $v
    }
    return $figs
}

proc need {figs name deck} {
    if {![dict exists $figs $name] || ![string is double -strict [dict get $figs $name]]} {
        error "$deck printed no number for $name"
    }
    return [dict get $figs $name]
}

measure::post_main {
    set root [pwd]
    set dir [measure::env SIGNOFF_DIR]
    set macro [run cal_macro $root $dir]
    set ref [run cal_ref $root $dir]
    set final [need $macro code_final cal_macro]
    set rdy [need $macro rdy_us cal_macro]
    set null [need $ref code_null cal_ref]
    measure::figure code_final $final
    measure::figure code_null $null
    measure::figure code_error_lsb [expr {abs($final - $null)}]
    measure::figure rdy_us $rdy
}
