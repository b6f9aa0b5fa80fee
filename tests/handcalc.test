# fc and Q of the section at tt against the first-order formulas, to 10%

source [file join $harness::root tests study.tcl]

proc handcalc_error {output name} {
    if {![regexp "^$name: simulated \\S+, formula \\S+, error (\\S+)%$" [study_line $output "$name:"] - error]} {
        error "no error figure for $name in: $output"
    }
    return $error
}

proc within_limit {error} {
    return [expr {abs($error) <= 10 ? "within 10%" : "$error% off"}]
}

# Drawn netlist at tt
lassign [study handcalc.py] code output
check handcalc.tt.runs {expr {$code in {0 1}}} 1
check handcalc.tt.fc {within_limit [handcalc_error $output fc]} {within 10%}
check handcalc.tt.q {within_limit [handcalc_error $output q]} {within 10%}

# Fixed numbers either side of the limit
check handcalc.agree {lindex [study handcalc.py --measured [study_case handcalc_agree]] 0} 0
check handcalc.fc.inside {lindex [study handcalc.py --measured [study_case handcalc_fc_inside]] 0} 0
check handcalc.fc.past {lindex [study handcalc.py --measured [study_case handcalc_fc_past]] 0} 1
check handcalc.q.inside {lindex [study handcalc.py --measured [study_case handcalc_q_inside]] 0} 0
check handcalc.q.past {lindex [study handcalc.py --measured [study_case handcalc_q_past]] 0} 1

# A doubled bias current and swapped capacitors
lassign [study handcalc.py --measured [study_case handcalc_factor2]] code output
check handcalc.factor2 {list $code [handcalc_error $output fc]} {1 +100.00}
lassign [study handcalc.py --measured [study_case handcalc_swapped]] code output
check handcalc.swapped {list $code [handcalc_error $output fc] [expr {[handcalc_error $output q] > 10}]} {1 +0.00 1}

# Missing and garbled input
check handcalc.missing.file {study handcalc.py --measured [file join $study_cases none.txt]} \
    [list 2 "handcalc: no file [file join $study_cases none.txt]"]
check_error handcalc.garbled {
    lassign [study handcalc.py --measured [study_case handcalc_garbled]] code output
    if {$code != 0} {error $output}
} "*line 5: unparsed line 'c1 = 2.95 pF'"
check handcalc.no.value {study handcalc.py --measured [study_case handcalc_no_value]} {2 {handcalc: no value tau2}}
check_error handcalc.missing.netlist {
    lassign [study handcalc.py --netlist [file join $study_runs none.spice]] code output
    if {$code == 2} {error $output}
} "handcalc: no netlist *none.spice*"
