# Prototype recomputation and its comparison with thesis table 5.1

set prototype [file join $harness::root study prototype.py]
set scratch [file join $harness::root build tests study]
file mkdir $scratch

# Runs the script; returns its last stdout line, or fails with what it wrote to stderr
proc study {args} {
    set errors [file join $::scratch stderr.txt]
    set failed [catch {exec python3 $::prototype {*}$args 2> $errors} output]
    set handle [open $errors]
    set message [string trim [read $handle]]
    close $handle
    if {$failed} {
        error [expr {$message eq "" ? $output : $message}]
    }
    return [lindex [split [string trim $output] \n] end]
}

proc case {name} {
    return [file join $harness::root tests cases $name.csv]
}

# Middle section near 1.11
proc middle {} {
    set errors [file join $::scratch stderr.txt]
    set output [exec python3 $::prototype 2> $errors]
    set rows [regexp -all -inline -line {^middle\s+2\s+\S+\s+\S+\s+(\S+)$} $output]
    if {[llength $rows] != 2} {
        error "no single middle row in the output"
    }
    return [lindex $rows 1]
}
check study.middle.q {expr {abs([middle] / 1.11 - 1) <= 0.02}} 1

# Thesis table 5.1 as printed, and with the low section at 1.147
check study.thesis.table {study --compare [file join $harness::root tests fixtures thesis_table_5_1.csv]} \
    "compare: 7 figures within tolerance, worst -0.38% against 2% (Q on line 8, middle)"
check study.thesis.corrected {study --compare [case study_corrected]} \
    "compare: 7 figures within tolerance, worst -0.38% against 2% (Q on line 5, middle)"

# Frequency tolerance of 1%
check_error study.fc.above.past {study --compare [case study_fc_above_past]} \
    "*line 5 (middle): fc 1.73531 is +1.02% off the recomputed 1.71779, tolerance 1%*1 of 7 figures off*"
check study.fc.above.inside {study --compare [case study_fc_above_inside]} \
    "compare: 7 figures within tolerance, worst +0.98% against 1% (fc on line 5, middle)"
check_error study.fc.below.past {study --compare [case study_fc_below_past]} \
    "*line 5 (middle): fc 1.70027 is -1.02% off*tolerance 1%*1 of 7 figures off*"
check study.fc.below.inside {study --compare [case study_fc_below_inside]} \
    "compare: 7 figures within tolerance, worst -0.98% against 1% (fc on line 5, middle)"

# Q tolerance of 2%
check_error study.q.above.past {study --compare [case study_q_above_past]} \
    "*line 5 (middle): Q 1.13673 is +2.02% off the recomputed 1.11422, tolerance 2%*1 of 7 figures off*"
check study.q.above.inside {study --compare [case study_q_above_inside]} \
    "compare: 7 figures within tolerance, worst +1.98% against 2% (Q on line 5, middle)"
check_error study.q.below.past {study --compare [case study_q_below_past]} \
    "*line 5 (middle): Q 1.09171 is -2.02% off*tolerance 2%*1 of 7 figures off*"
check study.q.below.inside {study --compare [case study_q_below_inside]} \
    "compare: 7 figures within tolerance, worst -1.98% against 2% (Q on line 5, middle)"

# Worst figure in either row order, and by share of its tolerance
check_error study.worst.low {study --compare [case study_worst_low]} \
    "*2 of 7 figures off, worst +5.00% against 1% (fc on line 4, low)"
check_error study.worst.high {study --compare [case study_worst_high]} \
    "*2 of 7 figures off, worst +5.00% against 1% (fc on line 6, high)"
check_error study.worst.share {study --compare [case study_worst_share]} \
    "*2 of 7 figures off, worst +2.00% against 1% (fc on line 6, high)"

# Missing and garbled input
check_error study.missing.file {study --compare [file join $scratch none.csv]} \
    "prototype: cannot read *none.csv: *No such file*"
check_error study.garbled.number {study --compare [case study_garbled_number]} \
    "prototype: *line 5: fc '1.7l8' is not a number"
check_error study.garbled.fields {study --compare [case study_garbled_fields]} \
    "prototype: *line 5: expected 3 fields, got 2*"
check_error study.garbled.first {study --compare [case study_garbled_first]} \
    "prototype: *line 3: a first-order row has no Q, got '0.5'"
check_error study.garbled.header {study --compare [case study_garbled_header]} \
    "prototype: *line 2: header must be 'order,fc,q'*"
check_error study.missing.row {study --compare [case study_missing_row]} \
    "prototype: *expected 1 first-order and 3 second-order rows, got 1 and 2"
check_error study.option.unknown {study --table [case study_corrected]} \
    "prototype: usage: prototype.py \\\[--compare FILE\\\]*"
