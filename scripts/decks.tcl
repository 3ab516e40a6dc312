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

# run: the decks benches/NAME.sp of names, one ngspice each (one thread each), in dir;
# returns a dict name -> its figures. lanes: at most this many at once (0: all at once).
# shared: a dict NAME -> BENCH, another bench of this signoff run that runs deck NAME at
# the same point; its log is read where decks::reuse finds it the same run.
proc decks::run {names root dir {lanes 0} {shared {}}} {
    set decks {}
    set reused {}
    foreach name $names {
        set deck [write $name $root $dir]
        if {[dict exists $shared $name]} {
            set other [file join [file dirname [file dirname $dir]] [dict get $shared $name] \
                           [file tail $dir]]
            if {[reuse $name $dir $other]} {
                lappend reused $name
                continue
            }
        }
        lappend decks $name $deck
    }
    set out [launch $decks $dir $lanes]
    foreach name $reused {
        dict set out $name [figures $name [file join $dir $name.log]]
    }
    return $out
}

# launch: written decks, a list of name and path, in dir, at most lanes at once (0: all at
# once), started in the list's order; returns a dict name -> its figures. ngspice starts
# in dir, so that wrdata writes there; its output goes to dir/NAME.log.
proc decks::launch {decks dir {lanes 0}} {
    variable running
    variable ended
    set dir [file normalize $dir]
    set queue {}
    foreach {name deck} $decks { lappend queue $name [file normalize $deck] }
    set count [expr {[llength $queue] / 2}]
    if {$lanes <= 0 || $lanes > $count} { set lanes $count }
    set running 0
    set ended [dict create]
    while {[llength $queue] || $running} {
        while {$running < $lanes && [llength $queue]} {
            set queue [lassign $queue name deck]
            start $name $deck $dir
            incr running
        }
        vwait [namespace current]::running
    }
    set out [dict create]
    set failed {}
    foreach {name deck} $decks {
        set log [file join $dir $name.log]
        if {[dict get $ended $name] ne ""} {
            lappend failed "$name: ngspice failed ([dict get $ended $name]); see $log"
            continue
        }
        dict set out $name [figures $name $log]
    }
    if {[llength $failed]} {
        error [join $failed "\n"]
    }
    return $out
}

# start: one ngspice on deck, in dir, its output copied to dir/NAME.log as it comes
proc decks::start {name deck dir} {
    set log [file join $dir $name.log]
    set fh [open $log w]
    set here [pwd]
    cd $dir
    set failed [catch {open [list | ngspice -b $deck 2>@1] r} chan]
    cd $here
    if {$failed} {
        close $fh
        error "$name: ngspice did not start: $chan"
    }
    fconfigure $chan -translation binary
    fconfigure $fh -translation binary
    fcopy $chan $fh -command [list decks::finish $name $chan $fh $dir]
}

# finish: a deck's output has ended; its exit status ("" for none) goes into ended, and
# a clean end leaves dir/NAME.done beside the log
proc decks::finish {name chan fh dir bytes {problem ""}} {
    variable running
    variable ended
    close $fh
    fconfigure $chan -blocking 1
    # close waits for the process and raises its non-zero exit
    if {[catch {close $chan} msg]} {
        set problem $msg
    } elseif {$problem ne ""} {
        set problem "output not read: $problem"
    }
    if {$problem eq ""} {
        close [open [file join $dir $name.done] w]
    }
    dict set ended $name $problem
    incr running -1
}

# cards: a SPICE text without its comment lines (signoff titles each bench's netlist)
proc decks::cards {text} {
    return [lsearch -all -inline -not -regexp [split $text "\n"] {^\*}]
}

# reuse: where another bench's run folder of this signoff run (other) holds deck NAME
# ended cleanly, with the same deck body, header and netlist as dir's, its log is
# copied to dir/NAME.log and 1 returned; else 0, and nothing is written. The same
# inputs give the same simulation; only a log made after the run's start counts.
proc decks::reuse {name dir other} {
    set start [file join [file dirname [file dirname [file dirname $dir]]] .signoff]
    set done [file join $other $name.done]
    if {![file exists $start] || ![file exists $done]
        || [file mtime $done] < [file mtime $start]} {
        return 0
    }
    foreach file [list $name.sp header.spice cells.spice] {
        if {![file exists [file join $other $file]]} { return 0 }
    }
    # the written decks differ only in the paths of their header and netlist lines
    set mine [lrange [split [measure::slurp [file join $dir $name.sp]] "\n"] 3 end]
    set theirs [lrange [split [measure::slurp [file join $other $name.sp]] "\n"] 3 end]
    if {$mine ne $theirs} { return 0 }
    foreach {file mine} [list header.spice [measure::env SIGNOFF_HEADER] \
                             cells.spice [measure::env SIGNOFF_NETLIST]] {
        if {[cards [measure::slurp $mine]] ne [cards [measure::slurp [file join $other $file]]]} {
            return 0
        }
    }
    file copy -force [file join $other $name.log] [file join $dir $name.log]
    puts "$name: the log of [file normalize $other], same deck, header and netlist"
    return 1
}

# need: a figure that a deck must have printed as a number.
proc decks::need {figs name deck} {
    if {![dict exists $figs $name] || ![string is double -strict [dict get $figs $name]]} {
        error "$deck printed no number for $name"
    }
    return [dict get $figs $name]
}
