#------------------------------------------------------------------------------
# records.tcl                 doc/records pages from signoff sim runs
#------------------------------------------------------------------------------
#   tclsh scripts/records.tcl calmc     OUT.md COMMAND VALUES_CSV
#   tclsh scripts/records.tcl crossings OUT.md COMMAND SIM_LOG ...
# A missing file, a line that cannot be read, or a run with no figures is an error.
source [file join [file dirname [info script]] measure.tcl]

namespace eval records {}

#------------------------------------------------------------------------------
# common
#------------------------------------------------------------------------------
# run's commit, with a mark where the tree differed from it
proc records::commit {} {
    set rev [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
        append rev " with uncommitted changes"
    }
    return $rev
}

proc records::header {title command {script scripts/records.tcl}} {
    return "# $title\n\nWritten by `$script` from `$command` at commit\n[commit], [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n"
}

proc records::write {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# gnuplot SCRIPT into PNG, vars a list of name and value; a failed or empty plot is an error
proc records::plot {gp png vars} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is missing: apt-get install -y gnuplot-nox"
    }
    set e ""
    foreach {name value} $vars { append e "$name=$value; " }
    file delete $png
    if {[catch {exec -ignorestderr gnuplot -e $e $gp 2>@1} msg]} {
        error "gnuplot $gp failed: $msg"
    }
    if {![file exists $png] || [file size $png] == 0} { error "gnuplot wrote no $png" }
}

#------------------------------------------------------------------------------
# calmc: one line a seed from signoff's values.csv
#------------------------------------------------------------------------------
# column figure of each calmc row
set records::calmc_cols {
    calmc_code_final    final
    calmc_code_null     null
    calmc_rdy           rdy
    calmc_release_mv    release_mv
    calmc_code64_mv     code64_mv
    calmc_code64_ref_mv code64_ref_mv
}

# table: dict {corner sample} -> dict column -> value
proc records::calmc_table {csv} {
    variable calmc_cols
    set lines [split [string trim [measure::slurp $csv]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$csv: not a signoff values.csv (header [lindex $lines 0])"
    }
    set tab [dict create]
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        if {[llength $f] != 5} { error "$csv: cannot read line: $line" }
        lassign $f row where value
        if {![dict exists $calmc_cols $row]} continue
        if {![regexp {^(\S+) sample (\d+)$} $where -> corner sample]} {
            error "$csv: row $row has no sample in '$where'"
        }
        if {![string is double -strict $value]} {
            error "$csv: row $row at $where is no number: $value"
        }
        dict set tab [list $corner $sample] [dict get $calmc_cols $row] $value
    }
    if {[dict size $tab] == 0} { error "$csv: no calmc rows" }
    return $tab
}

proc records::calmc {out command csv} {
    variable calmc_cols
    set tab [calmc_table $csv]
    set cols [dict values $calmc_cols]
    set text [header "Calibration over mismatch (make cal-mc)" $command]
    append text "\nEach line is one mismatch sample of the whole macro (logic in d_cosim): its final\n"
    append text "code after the search, the nulling code of the same sample from a sweep of all 128\n"
    append text "codes, RDY, and V(VO) − V(VREF) after release with Vx = Vy = 0. The two code-64\n"
    append text "outputs (the macro's first trial and the sweep) show that both decks drew the same\n"
    append text "sample. A miss is an error of more than 1 LSB, RDY low, or an output beyond 8 mV.\n\n"
    append text "| corner | sample | final | null | error | RDY | after release (mV) | code 64, macro / sweep (mV) | |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    set misses {}
    foreach key [lsort -dictionary [dict keys $tab]] {
        lassign $key corner sample
        set r [dict get $tab $key]
        foreach c $cols {
            if {![dict exists $r $c]} { error "$csv: $corner sample $sample has no $c" }
        }
        set err [expr {abs([dict get $r final] - [dict get $r null])}]
        set miss [expr {$err > 1 || [dict get $r rdy] < 0.5 || abs([dict get $r release_mv]) > 8}]
        if {$miss} { lappend misses "$corner sample $sample" }
        append text [format "| %s | %d | %d | %d | %d | %d | %.2f | %.2f / %.2f | %s |\n" \
            $corner $sample [expr {int([dict get $r final])}] [expr {int([dict get $r null])}] \
            [expr {int($err)}] [expr {int([dict get $r rdy])}] [dict get $r release_mv] \
            [dict get $r code64_mv] [dict get $r code64_ref_mv] [expr {$miss ? "miss" : ""}]]
    }
    append text "\nMisses: [expr {[llength $misses] ? [join $misses {, }] : {none}}].\n"
    write $out $text
}

#------------------------------------------------------------------------------
# crossings: every bench's figures and rows from signoff sim's printout
#------------------------------------------------------------------------------
proc records::crossings {out command logs} {
    set text [header "Crossings of the specification's ranges (make crossings)" $command]
    append text "\nEach block's shortest bench and the macro's short benches at corners that cross\n"
    append text "process, resistor and capacitor corners, supply and temperature\n"
    append text "(`signoff/records.toml`). Rows that signoff judged are listed under each bench;\n"
    append text "a miss there is a case to mend or list.\n"
    set misses {}
    set broken {}
    foreach log $logs {
        set figs {}
        set rows {}
        foreach line [split [measure::slurp $log] "\n"] {
            if {[regexp {^(\w+) (\S+): (\w+=.*)$} $line -> bench corner rest]} {
                lappend figs $bench $corner $rest
            } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row status rest]} {
                lappend rows "$row, $status: $rest"
                if {[string match *miss* $status] || [string match *fail* $status]} {
                    lappend misses "$row: $rest"
                }
            }
        }
        if {[llength $figs] == 0} {
            set tail [lrange [split [string trim [measure::slurp $log]] "\n"] end-2 end]
            append text "\n## [file rootname [file tail $log]]\n\nDid not run: [join $tail { }]\n"
            lappend broken $log
            lappend misses "[file tail $log]: did not run"
            continue
        }
        append text "\n## [lindex $figs 0]\n\n"
        foreach {bench corner rest} $figs {
            append text "- $corner: $rest\n"
        }
        if {[llength $rows]} {
            append text "\nRows:\n\n"
            foreach r $rows { append text "- $r\n" }
        }
    }
    append text "\n## Misses\n\n"
    append text [expr {[llength $misses] ? "- [join $misses "\n- "]\n" : "None.\n"}]
    write $out $text
    if {[llength $broken]} { error "no figures in [join $broken {, }]" }
}

#------------------------------------------------------------------------------
# main (when run, not sourced)
#------------------------------------------------------------------------------
if {[file normalize [info script]] eq [file normalize $argv0]} {
    measure::post_main {
        lassign $argv mode out command
        switch -- $mode {
            calmc     { records::calmc $out $command [lindex $argv 3] }
            crossings { records::crossings $out $command [lrange $argv 3 end] }
            default   { error "usage: records.tcl calmc|crossings OUT.md COMMAND FILE ..." }
        }
    }
}
