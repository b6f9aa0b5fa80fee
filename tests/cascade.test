# Cascade order and group-delay study

set cascade_script [file join $harness::root study cascade.py]

# Runs the script; returns its stdout, or fails with what it wrote to stderr
proc cascade {args} {
    set errors [file join $harness::root build tests cascade_stderr.txt]
    file mkdir [file dirname $errors]
    set failed [catch {exec python3 $::cascade_script {*}$args 2> $errors} output]
    set handle [open $errors]
    set message [string trim [read $handle]]
    close $handle
    if {$failed} {
        error [expr {$message eq "" ? $output : $message}]
    }
    return $output
}

# Runs python code with the study folder on the path; returns its stdout
proc cascade_python {code} {
    set setup "import sys; sys.path.insert(0, '[file join $harness::root study]'); import cascade\n"
    return [string trim [exec python3 -c $setup$code 2>@1]]
}

proc cascade_case {name} {
    return [file join $harness::root tests cases cascade_$name.csv]
}

proc cascade_line {output prefix} {
    foreach line [split $output \n] {
        if {[string match "$prefix*" $line]} {
            return $line
        }
    }
    error "no line starting '$prefix'"
}

# Closed-form delay against the phase slope of the cascade's output, both from the same poles
set slope [cascade_python {
import math
import numpy as np
sections = cascade.prototype_sections()
fc = 10e6
omega = 2 * math.pi * 13e6
step = omega * 1e-5
ends = 1j * np.array([omega - step, omega + step]) / (2 * math.pi * fc)
_, out = cascade.cascade(sections, ends)
numeric = -np.diff(np.unwrap(np.angle(out)))[0] / (2 * step)
closed = cascade.delay(cascade.poles(sections, fc), omega)
print(f"{closed:.9e} {numeric:.9e}")
}]
check cascade.delay.slope {
    lassign $slope closed numeric
    expr {abs($closed / $numeric - 1) < 1e-6}
} 1
check cascade.delay.factor {
    lassign $slope closed numeric
    expr {$closed > 40e-9 && $closed < 60e-9}
} 1

# X1 of one biquad (f0 1, Q 2) peaks near Q sqrt(Q^2 + 1) at w0
set biquad [cascade order --sections [cascade_case biquad]]
check cascade.x1.peak {
    lassign [cascade_line $biquad "biquad   X1"] _ _ peak where
    expr {abs($peak / (2 * sqrt(5)) - 1) < 0.01 && abs($where - 1) < 0.05}
} 1

# Least largest peak with the better order listed first and last
check cascade.order.first {cascade_line [cascade order --sections [cascade_case order_first]] "least"} \
    "least largest peak: lower, upper, 4.4778 (lower X1)"
check cascade.order.last {cascade_line [cascade order --sections [cascade_case order_last]] "least"} \
    "least largest peak: lower, upper, 4.4778 (lower X1)"

# Largest node of an order, first and inside the table
set largest [cascade order --sections [cascade_case largest]]
check cascade.largest.inside {lindex [regexp -all -inline -line {^largest .*$} $largest] 0} \
    "largest 4.4562 (biquad X1)"
check cascade.largest.first {lindex [regexp -all -inline -line {^largest .*$} $largest] 1} \
    "largest 4.4778 (biquad X1)"

# Prototype order
set order [cascade order]
check cascade.order.prototype {cascade_line $order "least"} \
    "least largest peak: pole, low, high, middle, 1.0000 (pole X)"
check cascade.order.schematic {cascade_line $order "pole, low, middle, high "} \
    "pole, low, middle, high  1.0016 high X1 at 0.411 fc"
check cascade.order.reverse {cascade_line $order "high, middle, low, pole "} \
    "high, middle, low, pole  4.5719 high X1 at 2.291 fc"

# Delay figures, the largest deviation above and below
set delay [cascade delay]
check cascade.delay.dc {cascade_line $delay "DC delay"} \
    "DC delay 50.550 ns, largest deviation up to 2 fc -0.529% at 17.78 MHz"
check cascade.delay.high.low {cascade_line $delay "high f0 -2%"} \
    "high f0 -2%              +3.304%   +2.775   20.01  1.0107"
check cascade.delay.high.high {cascade_line $delay "high f0 +2%"} \
    "high f0 +2%              -3.191%   +2.662   18.83  0.9903"
check cascade.delay.middle.q {cascade_line $delay "middle Q +9%"} \
    "middle Q +9%             +4.906%   +4.377   16.03  1.0485"
check cascade.delay.common {cascade_line $delay "every f0"} \
    "every f0 +5%             -0.529%   +0.000   18.67  1.0500"
check cascade.delay.added {cascade_line $delay "added delay 5 ns"} \
    "added delay 5 ns         -0.481%   -0.048   17.78  1.0000"

# Allowance at the edge of a share and just past it
set edge [cascade_python {
sections = cascade.prototype_sections()
base = cascade.figure(sections, 10e6)
step = cascade.allowance(sections, 10e6, base + 1.5, "high", "f0", -1)
at = cascade.figure(cascade.moved(sections, "high", f0_step=-step), 10e6) - base
past = cascade.figure(cascade.moved(sections, "high", f0_step=-step * 1.01), 10e6) - base
print(f"{step:.6f} {at:.6f} {past:.6f}")
}]
check cascade.allowance.edge {lassign $edge step at past; expr {abs($at - 1.5) < 1e-4}} 1
check cascade.allowance.past {lassign $edge step at past; expr {$past > 1.5}} 1

# Missing and garbled input
check_error cascade.missing.command {cascade} "cascade: the following arguments are required: command*"
check_error cascade.unknown.command {cascade sweep} "cascade: argument command: invalid choice: 'sweep'*"
check_error cascade.missing.sections {cascade order --sections} "cascade: argument --sections: expected one argument*"
check_error cascade.missing.file {cascade order --sections [cascade_case none]} \
    "cascade: cannot read *cascade_none.csv: *No such file*"
check_error cascade.garbled.number {cascade order --sections [cascade_case garbled_number]} \
    "cascade: *line 3: f0 '1.l5' is not a number"
check_error cascade.garbled.q {cascade order --sections [cascade_case negative_q]} \
    "cascade: *line 3: Q '-0.68' must be a positive number"
check_error cascade.garbled.header {cascade order --sections [cascade_case garbled_header]} \
    "cascade: *line 1: header must be 'section,f0,q'*"
check_error cascade.garbled.fields {cascade order --sections [cascade_case garbled_fields]} \
    "cascade: *line 2: expected 3 fields, got 2*"
check_error cascade.garbled.twice {cascade order --sections [cascade_case twice]} \
    "cascade: *line 3: section 'low' given twice"
check_error cascade.missing.rows {cascade order --sections [cascade_case empty]} \
    "cascade: *expected 1 to 6 sections, got 0"
check_error cascade.rows.past {cascade order --sections [cascade_case seven]} \
    "cascade: *expected 1 to 6 sections, got 7"
check_error cascade.missing.fc {cascade delay --fc} "cascade: argument --fc: expected one argument*"
check_error cascade.garbled.fc {cascade delay --fc 1O} "cascade: argument --fc: fc '1O' is not a number*"
check_error cascade.negative.fc {cascade budget --fc -10} \
    "cascade: argument --fc: fc '-10' must be a positive number of MHz*"
check_error cascade.zero.fc {cascade budget --fc 0} "cascade: argument --fc: fc '0' must be a positive number of MHz*"
check_error cascade.unknown.option {cascade order --fc 10} "cascade: unrecognized arguments: --fc 10*"
