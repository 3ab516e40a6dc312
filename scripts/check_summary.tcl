#------------------------------------------------------------------------------
# check_summary.tcl         closing lines of make check
#------------------------------------------------------------------------------
#   tclsh scripts/check_summary.tcl TESTS LOGIC SIGNOFF ...
proc slurp {path} {
    if {![file exists $path]} { return "" }
    set fh [open $path r]; set t [read $fh]; close $fh
    return $t
}
lassign $argv tests logic
set signoffs [lrange $argv 2 end]
set passed 0; set failed 0; set bad {}
foreach {name path} [list "Tcl tests" $tests "Icarus bench" $logic] {
    set t [slurp $path]
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $t -> p f]} {
        lappend bad "$name printed no count ($path)"
        incr failed
        continue
    }
    incr passed $p; incr failed $f
    if {$f > 0} { lappend bad "$name: $f failed" }
}
if {[llength $signoffs] == 0} { lappend bad "no signoff output given" }
foreach signoff $signoffs {
    set s [string trimright [slurp $signoff]]
    set verdict [lindex [split $s "\n"] end]
    puts "signoff verdict ([file rootname [file tail $signoff]]): $verdict"
    if {![regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
        lappend bad "signoff $signoff: [expr {$verdict eq "" ? "no verdict" : $verdict}]"
    }
}
foreach b $bad { puts "check: $b" }
puts "$passed passed, $failed failed"
exit [expr {[llength $bad] > 0}]
