# Units of the trimmed capacitors, and the trim's refusals

proc trim {args} {
    set command [list python3 [file join $harness::root study cascade_trim.py] {*}$args]
    if {![catch {exec {*}$command 2>@1} output options]} {
        return [list 0 $output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

set trim_cases [file join $harness::root tests cases cascade_trim]

# The trim's output of the schematic: 70 units of 5.3824 um hold 3102.2 fF, which 32 units of 7.99 um
# (97.04 fF each, 3105.2 fF) give within 0.10%; the middle's C1 and C2 come out 16 and 13 of 7.70 um
lassign [trim units [file join $trim_cases trimmed.json]] code output
check cascade_trim.units.code {set code} 0
check cascade_trim.units.pole {lindex [split $output \n] 0} {pole: 7.99 um, C 32, largest error 0.10%}
check cascade_trim.units.low {lindex [split $output \n] 1} {low: 8.34 um, C1 35, C2 12, largest error 0.15%}
check cascade_trim.units.middle {lindex [split $output \n] 2} {middle: 7.70 um, C1 16, C2 13, largest error 0.09%}
check cascade_trim.units.high {lindex [split $output \n] 3} {high: 7.00 um, C1 8, C2 14, largest error 0.05%}

# Missing and short input, a base without runs, an unknown option
check cascade_trim.missing {lindex [trim units [file join $trim_cases none.json]] 0} 1
check_error cascade_trim.short {
    lassign [trim units [file join $trim_cases short.json]] code output
    if {$code} {error $output}
} "cascade_trim: *short.json: no sizes of the seven capacitor nodes*"
check_error cascade_trim.base {
    lassign [trim trim [file join $trim_cases none] [file join $trim_cases trimmed.json] \
        [file join $harness::root build tests cascade_trim]] code output
    if {$code} {error $output}
} "cascade_trim: no *none/spec/ac/tt/cells.spice"
check_error cascade_trim.option {
    lassign [trim trim a b c --speed 2] code output
    if {$code} {error $output}
} "cascade_trim: unknown option --speed"
