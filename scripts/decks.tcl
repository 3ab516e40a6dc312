#------------------------------------------------------------------------------
# decks.tcl                 plain decks run as one command bench
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] measure.tcl]

namespace eval decks {}

# inline: a deck's text with its `.include netlist/...` and `benches/...` lines replaced
# by the files, and $ROOT by the project's root, so that it runs from any folder.
proc decks::inline {text root} {
    set out ""
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+((?:netlist|benches)/\S+)\s*$} $line -> path]} {
            append out [inline [measure::slurp [file join $root $path]] $root] "\n"
        } else {
            append out [string map [list {$ROOT} $root] $line] "\n"
        }
    }
    return $out
}

# write: benches/NAME.sp as a deck in dir, after signoff's header and cells; returns its path.
# map holds more words to replace (as $ROOT is); bare leaves out the header and cells.
proc decks::write {name root dir {map {}} {bare 0}} {
    set body [string map $map [inline [measure::slurp [file join $root benches $name.sp]] $root]]
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts $fh "* $name, made by scripts/decks.tcl"
    if {!$bare} {
        puts $fh ".include [measure::env SIGNOFF_HEADER]"
        puts $fh ".include [measure::env SIGNOFF_NETLIST]"
    }
    # the bench's own title line is a comment here
    puts $fh $body
    close $fh
    return $deck
}

# figures: the "name = number" lines of one deck's log, as a dict; an ngspice error, a
# co-simulator warning or a failed measure in the log is an error.
proc decks::figures {name log} {
    set text [measure::slurp $log]
    foreach pat {{(?n)^Error.*$} {(?n)^.*[Ww]arning.*co-simulator.*$} {(?n)^.*meas.* failed!.*$}} {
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

# run: the decks benches/NAME.sp of names, all at once (one ngspice each, one thread
# each), in dir; returns a dict name -> its figures.
proc decks::run {names root dir} {
    set decks {}
    foreach name $names {
        lappend decks $name [write $name $root $dir]
    }
    return [launch $decks $dir]
}

# launch: written decks, a list of name and path, all at once in dir; returns a dict
# name -> its figures. ngspice starts in dir, so that wrdata writes there.
proc decks::launch {decks dir} {
    set dir [file normalize $dir]
    set here [pwd]
    set paths {}
    foreach {name deck} $decks { lappend paths $name [file normalize $deck] }
    set chans {}
    cd $dir
    foreach {name deck} $paths {
        set log [file join $dir $name.log]
        if {[catch {open "|ngspice -b $deck >$log 2>@1" w} chan]} {
            cd $here
            error "$name: ngspice did not start: $chan"
        }
        lappend chans $name $log $chan
    }
    cd $here
    set out [dict create]
    set failed {}
    foreach {name log chan} $chans {
        # close waits for the process and raises its non-zero exit
        if {[catch {close $chan} msg]} {
            lappend failed "$name: ngspice failed ($msg); see $log"
            continue
        }
        dict set out $name [figures $name $log]
    }
    if {[llength $failed]} {
        error [join $failed "\n"]
    }
    return $out
}

# need: a figure that a deck must have printed as a number.
proc decks::need {figs name deck} {
    if {![dict exists $figs $name] || ![string is double -strict [dict get $figs $name]]} {
        error "$deck printed no number for $name"
    }
    return [dict get $figs $name]
}
