#------------------------------------------------------------------------------
# results_table.tcl         README results table from signoff's values
#------------------------------------------------------------------------------
#   tclsh scripts/results_table.tcl [-corners] VALUES_CSV COMMIT [FILE [CONFIG]]
source [file join [file dirname [info script]] measure.tcl]

# The [[spec]] rows of a TOML file: a dict name -> {max M min M stretch 0/1 unit U}.
proc spec_rows {path} {
    set rows [dict create]
    set cur ""
    foreach line [split [measure::slurp $path] "\n"] {
        set line [string trim $line]
        if {[string match {\[\[*\]\]} $line]} {
            set cur [expr {$line eq {[[spec]]} ? "new" : ""}]
            continue
        }
        if {$cur eq ""} continue
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> k v]} {
            set v [string trim $v {"}]
            if {$k eq "name"} {
                set cur $v
                dict set rows $cur [dict create max "" min "" stretch 0 unit ""]
            } elseif {$cur ne "new" && $k in {max min unit}} {
                dict set rows $cur $k $v
            } elseif {$cur ne "new" && $k eq "stretch"} {
                dict set rows $cur stretch [expr {$v eq "true"}]
            }
        }
    }
    return $rows
}

proc fmt {x} { return [format [expr {abs($x) >= 1e4 ? {%.0f} : {%.4g}}] $x] }
proc span {vals} {
    set lo [measure::worst $vals min]
    set hi [measure::worst $vals max]
    if {$lo == $hi} { return [fmt $lo] }
    return "[fmt $lo] … [fmt $hi]"
}

set percorner [expr {[lindex $argv 0] eq "-corners"}]
if {$percorner} { set argv [lrange $argv 1 end] }
lassign $argv csv commit readme config
if {$csv eq "" || $commit eq ""} {
    puts stderr "usage: tclsh scripts/results_table.tcl \[-corners\] VALUES_CSV COMMIT \[FILE \[CONFIG\]\]"
    exit 2
}
if {$config eq ""} { set config brisqm }
set rows [dict merge [spec_rows signoff/$config.limits.toml] [spec_rows signoff/$config.toml]]

set lines [split [string trim [measure::slurp $csv]] "\n"]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "results_table: $csv does not start with signoff's header"
}
set vals [dict create]
foreach line [lrange $lines 1 end] {
    lassign [split $line ","] row where value unit netlist
    if {![string is double -strict $value]} {
        error "results_table: $csv: '$value' of $row at $where is no number"
    }
    dict lappend vals $row [list $where $value $netlist]
}

# limit text and the side that judges it
proc limit_of {r} {
    set limit "reported,"
    set sense max
    if {[dict get $r max] ne ""} { set limit "≤ [dict get $r max]" }
    if {[dict get $r min] ne ""} { set limit "≥ [dict get $r min]"; set sense min }
    if {[dict get $r max] ne "" && [dict get $r min] ne ""} {
        set limit "[dict get $r min] … [dict get $r max]"; set sense both
    }
    if {[dict get $r stretch] && $limit ne "reported,"} { append limit " (stretch)" }
    return [list $limit $sense]
}

# ---------------------------------------------------------------- per corner
set corners {tt ss_cold ss_hot ff_hot}
set ptab "| row | limit | unit | [join $corners { | }] |\n|---|---|---|[string repeat ---| [llength $corners]]\n"
dict for {name r} $rows {
    lassign [limit_of $r] limit sense
    if {![dict exists $vals $name]} continue
    set cells {}
    foreach c $corners {
        set cv {}
        foreach v [dict get $vals $name] {
            if {[lindex [lindex $v 0] 0] eq $c} { lappend cv [lindex $v 1] }
        }
        if {![llength $cv]} {
            lappend cells "—"
        } elseif {$sense eq "both" || $limit eq "reported,"} {
            lappend cells [span $cv]
        } else {
            lappend cells [fmt [measure::worst $cv $sense]]
        }
    }
    # not a corner's figure (an area)
    if {[lsort -unique $cells] eq "—"} continue
    append ptab "| $name | [string trimright $limit ,] | [dict get $r unit] | [join $cells { | }] |\n"
}

set out "| row | limit | worst | where | tt | netlist |\n|---|---|---|---|---|---|\n"
dict for {name r} $rows {
    set unit [dict get $r unit]
    lassign [limit_of $r] limit sense
    if {![dict exists $vals $name]} {
        append out "| $name | $limit $unit | not measured | | | |\n"
        continue
    }
    set all {}; set tt {}
    foreach v [dict get $vals $name] {
        lassign $v where value netlist
        lappend all $value
        if {[lindex $where 0] eq "tt"} { lappend tt $value }
    }
    if {$sense eq "both" || ([dict get $r max] eq "" && [dict get $r min] eq "")} {
        # no limit, or a band: the spans, over all and at tt
        set worst [span $all]
        set wwhere "all"
        set ttv [expr {[llength $tt] ? [span $tt] : "—"}]
    } else {
        set w [measure::worst $all $sense]
        set wwhere ""
        foreach v [dict get $vals $name] {
            if {[lindex $v 1] == $w} { set wwhere [lindex $v 0]; break }
        }
        set worst [fmt $w]
        set ttv [expr {[llength $tt] ? [fmt [measure::worst $tt $sense]] : "—"}]
    }
    set nl [lsort -unique [lmap v [dict get $vals $name] {lindex $v 2}]]
    append out "| $name | $limit $unit | $worst | $wwhere | $ttv | [join $nl ,] |\n"
}
set from "\nFrom `signoff run signoff/$config.toml` (a sign-off step of `make check`) at commit $commit; "
append from "written by scripts/results_table.tcl from its spec/values.csv.\n"
append out $from
if {$percorner} {
    # worst over the samples at each corner
    set out "$ptab$from"
}

if {$readme eq ""} {
    puts -nonewline $out
    exit 0
}
set text [measure::slurp $readme]
set tag [expr {$config eq "brisqm" ? "results" : "results $config"}]
if {$percorner} { set tag "corners [expr {$config eq "" ? "brisqm" : $config}]" }
set b "<!-- $tag begin -->"
set e "<!-- $tag end -->"
set i [string first $b $text]
set j [string first $e $text]
if {$i < 0 || $j < $i} {
    error "results_table: $readme has no results markers"
}
set text "[string range $text 0 [expr {$i + [string length $b] - 1}]]\n$out[string range $text $j end]"
set fh [open $readme w]; puts -nonewline $fh $text; close $fh
