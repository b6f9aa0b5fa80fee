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

# Earlier state level on the netlist of the first layout, which the study ran on: outputs and pair
# back to Nx=4, the rest untouched
set drawn_netlist [file join $mismatch_cases first_layout.spice]
set earlier [exec python3 [file join $harness::root study mismatch.py] variant $drawn_netlist --earlier 2>@1]
check variant.earlier.counts {lmap {cell array} {log_input QD antilog QO integrator QPA integrator QPB eplus_shift QL} {
    instances $earlier $cell $array
}} {8 8 16 16 16}
check variant.earlier.nx {regexp -all -line {^XQP[AB]\[\d+\] \S+ \S+ VSS VSS npn13G2 Nx=4$} $earlier} 32

check_error variant.mixed {variant mixed.spice 3} "*eplus_shift/XQL: the instances differ in nets or parameters*"
check_error variant.zero {variant small.spice 0} "*count must be at least 1, got 0*"
check_error variant.missing {variant absent.spice 4} "*absent.spice: No such file or directory*"

# Second and third harmonic from the thd bench's Fourier table
proc harmonics {args} {
    set files [lmap name $args {file join $::mismatch_cases $name}]
    return [exec python3 [file join $harness::root study mismatch.py] harmonics {*}$files 2>@1]
}

check harmonics.fixed {harmonics thd_fourier.out} {h2_dbc=-48.61 h3_dbc=-50.70 thd_fourier.out}
check_error harmonics.garbled {harmonics thd_fourier.out thd_fourier_garbled.out} "*harmonic 3 = 2.9l845e-03 is not a number*"
check_error harmonics.no.rows {harmonics thd_m45.out} "*thd_m45.out: the Fourier table has no harmonic 2*"
check_error harmonics.no.table {harmonics sample.out} "*sample.out: no Fourier table*"
check_error harmonics.missing {harmonics absent.out} "*absent.out: No such file or directory*"

# Signed offset from the op bench's output currents, in either order
proc offset {args} {
    set files [lmap name $args {file join $::mismatch_cases $name}]
    return [exec python3 [file join $harness::root study mismatch.py] offset {*}$files 2>@1]
}

check offset.first {offset op_p2.out op_m3.out} {offset_pct min=-3.000 max=2.000 sigma=3.536 of 2}
check offset.last {offset op_m3.out op_p2.out} {offset_pct min=-3.000 max=2.000 sigma=3.536 of 2}
check_error offset.no.bias {offset op_p2.out op_zero_ib.out} "*op_zero_ib.out: i_b_ua = 0.0 is not a positive current*"
check_error offset.ac.output {offset sample.out} "*sample.out: iout_p_ua printed 0 times, expected once*"

# Mismatch in one junction group: every instance gets its own cell, and mm_ok=0 goes on every device outside the group
proc rewrite {netlist args} {
    return [exec python3 [file join $harness::root study mismatch.py] variant $netlist {*}$args 2>@1]
}

# Device lines of one subcircuit with mm_ok=0 and without
proc switched {text cell} {
    set inside 0
    set off 0
    set on 0
    foreach line [split $text \n] {
        set words [split [string trim $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$inside && [string match {X*\[*\] *} $line]} {
            if {[string match "* mm_ok=0" $line]} {incr off} else {incr on}
        }
    }
    return [list $off $on]
}

set only [rewrite [file join $mismatch_cases small.spice] --only "X1 level shift"]
check only.kept {lmap cell {eplus_shift_xsx1p eplus_shift_xsx1n} {switched $only $cell}} {{0 2} {0 2}}
check only.off {lmap cell {eplus_shift_xsinp eplus_shift_xsx2n log_lowpass_bias_xbias integrator_xi1 integrator_xi2} {
    switched $only $cell
}} {{2 0} {2 0} {2 0} {10 0} {10 0}}
check only.retarget {regexp -all -line {^xsx1[pn] BX1[PN] X1[PN] VSS eplus_shift_xsx1[pn]$} $only} 2

set pair [rewrite [file join $mismatch_cases small.spice] --only "connection pair 1"]
check only.pattern {lmap cell {integrator_xi1 integrator_xi2} {switched $pair $cell}} {{8 2} {10 0}}

check_error only.unknown {rewrite [file join $mismatch_cases small.spice] --only nosuch} "*no junction group 'nosuch'*"
check_error only.missing.group {rewrite [file join $mismatch_cases small.spice] --only QO} \
    "*the section has no device array xoutp/XQO, xoutn/XQO*"
check_error only.set.already {rewrite [file join $mismatch_cases switched.spice] --only "X1 level shift"} \
    "*eplus_shift_xsx1p/XQL already sets mm_ok*"
check_error only.no.switch {rewrite [file join $mismatch_cases resistor.spice] --only "X1 level shift"} \
    "*log_lowpass/XR1: no mismatch switch known for rppd*"

set drawn_pair [rewrite $drawn_netlist --only "connection pair 2"]
check only.drawn {lmap cell {integrator_xi2 integrator_xi1 log_lowpass_bias_xbias log_lowpass} {switched $drawn_pair $cell}} \
    {{64 32} {96 0} {84 0} {40 0}}

# Count candidates on the drawn netlist
set candidate_b [rewrite $drawn_netlist --candidate b]
check candidate.b {lmap {cell array} {eplus_shift QL log_lowpass_bias QLR integrator QEAP integrator QEFN integrator QPA} {
    instances $candidate_b $cell $array
}} {12 12 12 12 16}
set candidate_c [rewrite $drawn_netlist --candidate c]
check candidate.c {lmap {cell array} {eplus_shift QL eplus_shift_x2 QL integrator QEAP integrator QEFP integrator QEFN} {
    instances $candidate_c $cell $array
}} {12 16 12 16 16}
set candidate_d [rewrite $drawn_netlist --candidate d]
check candidate.d {lmap {cell array} {log_lowpass_bias MPT log_lowpass_bias MPBX2N log_lowpass_bias MNR log_lowpass_bias MKX1P
    integrator QEFP eplus_shift QL} {instances $candidate_d $cell $array}} {2 2 2 2 16 12}
check candidate.d.unit {regexp -all -line {^XMPBX2N\[[01]\] BX2N ITUNE VDD VDD sg13_hv_pmos w=40u l=2u ng=4 m=1$} $candidate_d} 2
check_error candidate.odd {rewrite [file join $mismatch_cases odd_mos.spice] --candidate d} \
    "*log_lowpass_bias/XMPBX1P: 3 units cannot be halved*"
check_error candidate.no.mos {rewrite [file join $mismatch_cases small.spice] --candidate d} "*log_lowpass_bias has no array MP\\**"

# THD levers on the drawn netlist
set lever_pairs [rewrite $drawn_netlist --lever pairs_nx1]
check lever.pairs {regexp -all -line {^XQP[AB]\[\d+\] \S+ \S+ VSS VSS npn13G2 Nx=1$} $lever_pairs} 32
set lever_retuned [rewrite $drawn_netlist --lever pairs_nx1_retuned]
check lever.retuned {list [instances $lever_retuned log_lowpass C1P] [instances $lever_retuned log_lowpass C2N] \
    [regexp -all -line {^XQPA\[\d+\] .* Nx=1$} $lever_retuned]} {17 8 16}
set lever_c2 [rewrite $drawn_netlist --lever c2x2]
check lever.c2 {list [instances $lever_c2 log_lowpass C2P] [instances $lever_c2 log_lowpass C1N] \
    [regexp -all -line {^XC1[PN]\[\d+\] X1[PN] VSS cap_cmim w=7.746e-6 l=7.746e-6 m=1$} $lever_c2]} {10 8 16}
set lever_qo [rewrite $drawn_netlist --lever qo_nx8]
check lever.qo {regexp -all -line {^XQO\[\d+\] OUT X VSS VSS npn13G2 Nx=8$} $lever_qo} 16
check_error lever.rectangle {rewrite [file join $mismatch_cases rect_cap.spice] --lever c2x2} \
    "*log_lowpass/XC1P: the unit is not square*"
