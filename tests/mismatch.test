# Statistics of the mismatch study on stored ngspice outputs, and its netlist variants

set mismatch_cases [file join $harness::root tests cases mismatch]

proc summary {args} {
    set files [lmap name $args {file join $::mismatch_cases $name}]
    set output [exec python3 [file join $harness::root study mismatch.py] summary {*}$files 2>@1]
    return [lindex [split $output \n] 0]
}

# Fixed inputs
check stats.fixed {summary q_1p000.out q_1p100.out q_1p200.out} {q min=1.0000 max=1.2000 mean=1.1000 sigma=0.1000 outside=0 of 3}
check stats.sample {summary sample.out} {q min=1.0922 max=1.0922 mean=1.0922 sigma=0.0000 outside=0 of 1}
check stats.other.figures {lrange [split [exec python3 [file join $harness::root study mismatch.py] summary \
    [file join $mismatch_cases sample.out] 2>@1] \n] 1 2} {{fc_mhz min=19.349 max=19.349 mean=19.349} {dc_gain_db min=1.033 max=1.033 mean=1.033}}

# THD: the worst sample is the highest, a sample at the limit passes, in either order
proc thd {args} {
    set files [lmap name $args {file join $::mismatch_cases $name}]
    return [exec python3 [file join $harness::root study mismatch.py] summary --bench thd {*}$files 2>@1]
}

check thd.fixed {thd thd_m52.out thd_m45.out} {thd_dbc worst=-45.00 above=0 of 2 (limit -40)}
check thd.limit.inside {thd thd_m52.out thd_m40.out} {thd_dbc worst=-40.00 above=0 of 2 (limit -40)}
check thd.past.first {thd thd_m39p99.out thd_m52.out} {thd_dbc worst=-39.99 above=1 of 2 (limit -40)}
check thd.past.last {thd thd_m52.out thd_m45.out thd_m39p99.out} {thd_dbc worst=-39.99 above=1 of 3 (limit -40)}
check_error thd.no.figure {thd thd_m52.out thd_small_swing.out} "*thd_small_swing.out: thd_dbc printed 0 times, expected once*"
check_error thd.ac.output {thd sample.out} "*sample.out: thd_dbc printed 0 times, expected once*"

# The limits themselves are inside, a value just past either one is outside, in either order
proc extremes {args} {
    regsub { mean=\S+ sigma=\S+} [summary {*}$args] {} line
    return $line
}

check stats.limits.inside {summary q_0p999.out q_1p221.out} {q min=0.9990 max=1.2210 mean=1.1100 sigma=0.1570 outside=0 of 2}
check stats.low.first {extremes q_0p9989.out q_1p100.out} {q min=0.9989 max=1.1000 outside=1 of 2}
check stats.low.last {extremes q_1p100.out q_0p9989.out} {q min=0.9989 max=1.1000 outside=1 of 2}
check stats.high.first {extremes q_1p2211.out q_1p100.out} {q min=1.1000 max=1.2211 outside=1 of 2}
check stats.high.last {extremes q_1p100.out q_1p2211.out} {q min=1.1000 max=1.2211 outside=1 of 2}
check stats.both {extremes q_1p2211.out q_1p100.out q_0p9989.out} {q min=0.9989 max=1.2211 outside=2 of 3}

# Outputs that give no figure
check_error stats.missing {summary sample.out absent.out} "*absent.out: No such file or directory*"
check_error stats.garbled {summary sample.out garbled.out} "*garbled.out: q = 1.1O9e+00 is not a number*"
check_error stats.nan {summary nan.out} "*nan.out: q = nan is not finite*"
check_error stats.measure.failed {summary sample.out meas_failed.out} "*meas_failed.out: fc_mhz printed 0 times, expected once*"
check_error stats.twice {summary twice.out} "*twice.out: q printed 2 times, expected once*"

# Netlist variants
proc variant {netlist count args} {
    return [exec python3 [file join $harness::root study mismatch.py] variant [file join $::mismatch_cases $netlist] $count {*}$args 2>@1]
}

# Instances of an array inside one subcircuit
proc instances {text cell array} {
    set inside 0
    set count 0
    foreach line [split $text \n] {
        set words [split [string trim $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$inside && [string match "X${array}\\\[*\\\] *" $line]} {
            incr count
        }
    }
    return $count
}

set uniform [variant small.spice 3]
check variant.level.shift {instances $uniform eplus_shift QL} 3
check variant.replica {instances $uniform log_lowpass_bias QLR} 3
check variant.eplus {lmap array {QEAP QEFP QEAN QEFN} {instances $uniform integrator $array}} {3 3 3 3}
check variant.pair.kept {instances $uniform integrator QPA} 2
check variant.indices {regexp -all -line {^XQL\[[0-2]\] B B U VSS npn13G2 Nx=1$} $uniform} 3

set damping [variant small.spice 32 --damping]
check variant.damping.x2 {instances $damping eplus_shift_x2 QL} 32
check variant.damping.shift {instances $damping eplus_shift QL} 2
check variant.damping.eplus {lmap array {QEAP QEFP QEAN QEFN} {instances $damping integrator $array}} {2 32 2 32}
check variant.damping.retarget {regexp -all -line {^xsx2[pn] BX2[PN] X2[PN] VSS eplus_shift_x2$} $damping} 2
check variant.damping.x1 {regexp -all -line {^xsx1[pn] BX1[PN] X1[PN] VSS eplus_shift$} $damping} 2

check_error variant.missing.array {variant no_damping.spice 3} "*lacks the Q-setting arrays integrator/XQEFN*"

# Earlier state level on the drawn netlist: outputs and pair back to Nx=4, the rest untouched
set drawn_netlist [file join $harness::root build netlist log_lowpass.spice]
set earlier [exec python3 [file join $harness::root study mismatch.py] variant $drawn_netlist --earlier 2>@1]
check variant.earlier.counts {lmap {cell array} {log_input QD antilog QO integrator QPA integrator QPB eplus_shift QL} {
    instances $earlier $cell $array
}} {8 8 16 16 16}
check variant.earlier.nx {regexp -all -line {^XQP[AB]\[\d+\] \S+ \S+ VSS VSS npn13G2 Nx=4$} $earlier} 32

check_error variant.mixed {variant mixed.spice 3} "*eplus_shift/XQL: the instances differ in nets or parameters*"
check_error variant.zero {variant small.spice 0} "*count must be at least 1, got 0*"
check_error variant.missing {variant absent.spice 4} "*absent.spice: No such file or directory*"
