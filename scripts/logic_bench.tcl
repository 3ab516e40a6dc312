#------------------------------------------------------------------------------
# logic_bench.tcl           bench logic: the Icarus bench's counts
#------------------------------------------------------------------------------
set dir [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : "build/logic"}]
file mkdir $dir
set vvp [file join $dir brisqm_ctrl_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $vvp rtl/brisqm_ctrl.sv rtl/tb/brisqm_ctrl_tb.sv 2>@1} msg]} {
    puts stderr "logic_bench: iverilog failed: $msg"
    exit 1
}
# vvp exits 0 whatever the cases did; the count decides.
if {[catch {exec vvp -n $vvp} out]} {
    puts stderr "logic_bench: vvp failed: $out"
    exit 1
}
puts $out
if {![regexp -line {^(\d+) passed, (\d+) failed$} $out -> p f]} {
    puts stderr "logic_bench: the bench printed no count"
    exit 1
}
puts "failures = $f"
puts "passes = $p"

# noisy comparator and check phase: printed figures, no pass or fail of their own
foreach name {noisy_cases searches_repeated rdy_low checked_code_error_max
              check_strobes check_strobes_off ready_violations} {
    if {![regexp -line "^$name = (\\d+)\$" $out -> v($name)]} {
        puts stderr "logic_bench: the bench printed no $name"
        exit 1
    }
}

# A bench that never saw a check strobe checked no guard band.
if {$v(check_strobes) == 0} {
    puts stderr "logic_bench: the bench saw no check strobe"
    exit 1
}
