# Output noise of the section at tt: noise bench against the hand estimate, to 20%

source [file join $harness::root tests study.tcl]

proc noise_error {output} {
    if {![regexp {^total: bench \S+ nA rms, hand \S+ nA rms, error (\S+)%$} [study_line $output "total:"] - error]} {
        error "no total in: $output"
    }
    return $error
}

proc noise_part {output name} {
    if {![regexp "^$name: (\\S+) nA rms" [study_line $output "$name:"] - value]} {
        error "no $name line in: $output"
    }
    return $value
}

# Drawn netlist at tt
lassign [study noise.py] code output
check noise.tt.runs {expr {$code in {0 1}}} 1
check noise.tt.total {expr {abs([noise_error $output]) <= 20}} 1

# Output transistors alone: 2q I_O on each side, white up to 2 fc
set measured [file join $study_runs noise measured.txt]
proc measured_value {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)$" $text - value]} {
        error "no $name in $path"
    }
    return $value
}
set i_o [measured_value $measured i_o]
set band [expr {2 * [measured_value $measured fc] - 1e3}]
set shot [expr {1e9 * sqrt(2 * 2 * 1.602176634e-19 * $i_o * $band)}]
check noise.tt.output {expr {abs([noise_part $output "output transistors"] / $shot - 1) < 0.005}} 1

# Fixed numbers either side of the limit, and a bench that reads one half only
check noise.agree {lindex [study noise.py --measured [study_case noise_agree]] 0} 0
check noise.high.inside {lindex [study noise.py --measured [study_case noise_high_inside]] 0} 0
check noise.high.past {lindex [study noise.py --measured [study_case noise_high_past]] 0} 1
check noise.low.inside {lindex [study noise.py --measured [study_case noise_low_inside]] 0} 0
check noise.low.past {lindex [study noise.py --measured [study_case noise_low_past]] 0} 1
check noise.one.half {lindex [study noise.py --measured [study_case noise_one_half]] 0} 1

# Missing and garbled input
check noise.missing.file {study noise.py --measured [file join $study_cases none.txt]} \
    [list 2 "noise: no file [file join $study_cases none.txt]"]
check_error noise.garbled {
    lassign [study noise.py --measured [study_case noise_garbled]] code output
    if {$code != 0} {error $output}
} "*line 7: unparsed line 'c1 = 2.92 pF'"
check noise.no.value {study noise.py --measured [study_case noise_no_value]} {2 {noise: no value mos_sink}}
check_error noise.missing.bench {
    lassign [study noise.py --bench [file join $study_runs none.spice]] code output
    if {$code == 2} {error $output}
} "noise: no bench *none.spice*"
