#------------------------------------------------------------------------------
# vamodel.tcl               compiled Verilog-A model and its parameter lines
#------------------------------------------------------------------------------
namespace eval vamodel {}

# osdi: the compiled model, build/model/brisqm.osdi when newer than model/brisqm.va, else
# compiled into the run's own folder (corners and samples run at once share no file).
proc vamodel::osdi {root dir} {
    set va    [file join $root model brisqm.va]
    set built [file join $root build model brisqm.osdi]
    if {![file exists $va]} {
        error "no model source $va"
    }
    if {[file exists $built] && [file mtime $built] > [file mtime $va]} {
        return $built
    }
    set out [file join $dir brisqm.osdi]
    file delete $out
    if {[catch {exec openvaf $va -o $out 2>@1} msg] || ![file exists $out]} {
        error "openvaf failed on $va: $msg"
    }
    return $out
}

# line: the one-line parameter set `.model NAME brisqm_va k=...` of the dict p, in the
# order of names.
proc vamodel::line {name p names} {
    set line ".model $name brisqm_va"
    foreach n $names {
        set v [dict get $p $n]
        if {![string is double -strict $v]} {
            error "vamodel: parameter $n of $name is not a number: '$v'"
        }
        append line [format " %s=%.8g" $n $v]
    }
    return $line
}

# write: that line as the file path.
proc vamodel::write {path name p names} {
    set fh [open $path w]
    puts $fh [line $name $p $names]
    close $fh
    return $path
}
