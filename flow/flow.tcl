#------------------------------------------------------------------------------
# flow.tcl                    brisqm_ctrl routed by ORFS, timed by OpenSTA
#------------------------------------------------------------------------------
#   tclsh flow/flow.tcl [-timing-only]
# From the project's root; works in $SIGNOFF_DIR, else build/flow.
package require json

proc die {msg} {
    puts stderr "flow: $msg"
    exit 1
}

# ---------------------------------------------------------------- set-up
set root [pwd]
set cfg  [file join $root flow config.mk]
if {![file exists $cfg]} { die "no flow/config.mk here: run from the project's root" }
set timing_only [expr {[lindex $argv 0] eq "-timing-only"}]

set work build/flow
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set work $env(SIGNOFF_DIR) }
set work [file normalize $work]
file mkdir $work

foreach {var dflt} {FLOW_HOME /opt/orfs/flow  PDK_ROOT /opt/pdk} {
    if {![info exists env($var)] || $env($var) eq ""} { set env($var) $dflt }
}
if {![file exists $env(FLOW_HOME)/Makefile]} { die "no ORFS Makefile in $env(FLOW_HOME)" }
# yosys-abc hangs with a long TMPDIR
set env(TMPDIR) /tmp

set lib_dir  $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libs     {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95}
set derate   {0.95 1.05}
set sub      sky130hd/brisqm_ctrl/base
set results  $work/results/$sub
set reports  $work/reports/$sub
set logs     $work/logs/$sub

# ---------------------------------------------------------------- flow
set t0 [clock milliseconds]
if {!$timing_only} {
    # a fresh run: ORFS does not track config.mk or the SDC
    foreach d {results logs reports objects} { file delete -force $work/$d/$sub }
    set mlog $work/flow_make.log
    cd $work
    set rc [catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$cfg \
                       WORK_HOME=$work finish >& $mlog}]
    cd $root
    if {$rc} {
        set f [open $mlog]
        set tail [lrange [split [read $f] \n] end-25 end]
        close $f
        puts stderr [join $tail \n]
        die "the ORFS flow failed (log $mlog)"
    }
}
set t_flow [expr {([clock milliseconds] - $t0) / 1000.0}]

foreach f [list $results/6_final.v $results/6_final.spef $results/6_final.sdc \
               $reports/5_route_drc.rpt $logs/5_2_route.json] {
    if {![file exists $f]} { die "the flow left no [file tail $f] ($f)" }
}

# ---------------------------------------------------------------- violations
proc slurp {path} {
    set f [open $path]
    set s [read $f]
    close $f
    return $s
}

if {[catch {json::json2dict [slurp $logs/5_2_route.json]} route]} {
    die "5_2_route.json does not parse: $route"
}
foreach {name key} {
    drc      detailedroute__route__drc_errors
    ant_nets detailedroute__antenna__violating__nets
    ant_pins detailedroute__antenna__violating__pins
} {
    if {![dict exists $route $key] || ![string is integer -strict [dict get $route $key]]} {
        die "5_2_route.json has no count $key"
    }
    set $name [dict get $route $key]
}
# the DRC report must agree with the metric
set drc_rpt [regexp -all -line {^violation type:} [slurp $reports/5_route_drc.rpt]]
if {$drc_rpt != $drc} {
    die "5_route_drc.rpt lists $drc_rpt violations, 5_2_route.json $drc"
}
set violations [expr {$drc + $ant_nets}]

# ---------------------------------------------------------------- timing
# One OpenSTA session per library, as sign-off judges it.
set sta_template {
if {[catch {
    read_liberty @LIB@
    read_verilog @RES@/6_final.v
    link_design brisqm_ctrl
    read_spef @RES@/6_final.spef
    read_sdc @RES@/6_final.sdc
    set_propagated_clock [all_clocks]
    set_timing_derate -early @EARLY@
    set_timing_derate -late  @LATE@
    with_output_to_variable chk { check_setup -verbose }
    if {[string trim $chk] ne ""} { error "check_setup: $chk" }
    # unannotated drivers must be unconnected pins
    with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
    set wired 0
    foreach line [split $ann \n] {
        if {[regexp {^\s+(\S+)$} $line -> name] && [[get_pins $name] net] ne "NULL"} {
            incr wired
        }
    }
    puts "STA unannotated $wired"
    with_output_to_variable s { report_worst_slack -max -digits 4 }
    puts "STA $s"
    with_output_to_variable s { report_worst_slack -min -digits 4 }
    puts "STA $s"
    report_checks -path_delay min_max -digits 3 > @RPT@
} err]} {
    puts "STA error: $err"
    exit 1
}
exit 0
}

set t0 [clock milliseconds]
foreach lib $libs {
    set name sky130_fd_sc_hd__$lib
    set path $lib_dir/$name.lib
    if {![file exists $path]} { die "no Liberty $path" }
    set script $work/sta_$lib.tcl
    set f [open $script w]
    puts $f [string map [list @LIB@ $path @RES@ $results @RPT@ $work/sta_$lib.rpt \
                             @EARLY@ [lindex $derate 0] @LATE@ [lindex $derate 1]] \
                 $sta_template]
    close $f
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} out]} {
        die "OpenSTA failed at $lib: $out"
    }
    if {![regexp -line {^STA unannotated (\d+)$} $out -> wired] || $wired != 0} {
        die "$lib: parasitics missing on connected drivers: $out"
    }
    foreach kind {max min} {
        if {![regexp -line "^STA worst slack $kind (\\S+)\$" $out -> v]
            || ![string is double -strict $v] || [string match -nocase *inf* $v]} {
            die "$lib: no $kind slack (nothing timed?): $out"
        }
        dict set slack $lib $kind $v
    }
}
set t_sta [expr {([clock milliseconds] - $t0) / 1000.0}]

# worst over all three libraries, setup and hold each
proc worst {slack kind} {
    set best ""
    dict for {lib d} $slack {
        set v [dict get $d $kind]
        if {$best eq "" || $v < [lindex $best 0]} { set best [list $v $lib] }
    }
    return $best
}
lassign [worst $slack max] setup setup_lib
lassign [worst $slack min] hold  hold_lib

# ---------------------------------------------------------------- figures
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "violations = $violations"
puts "setup_lib: sky130_fd_sc_hd__$setup_lib"
puts "hold_lib: sky130_fd_sc_hd__$hold_lib"
dict for {lib d} $slack {
    puts "# $lib: setup [dict get $d max] ns, hold [dict get $d min] ns, derate $derate"
}
puts "# route: $drc DRC, antenna $ant_nets nets and $ant_pins pins"
puts "# wall: flow [format %.0f $t_flow] s, timing [format %.1f $t_sta] s, in $work"
