# Runs the study scripts for handcalc.test and headroom.test

set study_cases [file join $harness::root tests cases]
set study_runs [file join $harness::root build tests study]

# Returns {exit-code output}; a script that cannot be started is an error
proc study {script args} {
    set command [list python3 [file join $harness::root study $script] --runs $::study_runs {*}$args]
    if {![catch {exec {*}$command 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "$script did not run: $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

proc study_case {name} {
    return [file join $::study_cases $name.txt]
}

# The line of the output that starts with prefix, or an error
proc study_line {output prefix} {
    foreach line [split $output \n] {
        if {[string match "$prefix*" $line]} {
            return $line
        }
    }
    error "no line '$prefix' in: $output"
}
