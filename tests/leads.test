# Lead resistance of the section's npn13G2 arrays: a hand calculation of one lead, the worst side
# picked in both orders, and refused inputs

source [file join $harness::root tests study.tcl]

proc leads {listing args} {
    study leads.py --listing [file join $::study_cases $listing.txt] {*}$args
}

proc lead_line {output name} {
    if {![regexp -line "^lead $name: (\\S+) uV at (\\S+) nA a unit" $output - drop current]} {
        error "no lead $name in: $output"
    }
    return [list $drop $current]
}

# Every device on its own track, its straps 5 um long and 0.29 um wide at 100 um from a 1 um Via3.
# The antilog P side spans devices A and C of 8 units each, so a unit carries a sixteenth of qo_x2p.
lassign [leads leads_even --measured [study_case leads_values]] code output
check leads.even.runs {set code} 0
set values [study_case leads_values]
set handle [open $values]
set measured [read $handle]
close $handle
regexp -line {^qo_x2p = (\S+)$} $measured - i_o
regexp -line {^pair_x1p = (\S+)$} $measured - i_pair
regexp -line {^beta = (\S+)$} $measured - beta
set unit [expr {$i_o / 16}]
set track [expr {0.088 * 100000 / 300.0 * 8 * $unit}]
set via3 [expr {9.0 / 2 * 8 * $unit}]
set strap [expr {(0.088 * 5000 / 290.0 + 9.0) * $unit}]
set hand [expr {1e6 * ($track + $via3 + $strap)}]
lassign [lead_line $output "antilogs A E"] drop current
check leads.hand.output {expr {abs($drop / $hand - 1) < 1e-3}} 1
check leads.hand.current {expr {abs($current / (1e9 * $unit) - 1) < 1e-3}} 1
check leads.even.worst {study_line $output "worst input E:"} "worst input E: A against C +0.0000%"

# The pairs are probed at the collector, so the emitter carries (beta + 1) / beta of it
lassign [lead_line $output "pairs A E"] - current
check leads.hand.pair {expr {abs($current / (1e9 * $i_pair / 16 * ($beta + 1) / $beta) - 1) < 1e-3}} 1

# The worst side pair of a quad, either way round
check leads.worst.ac {lindex [split [study_line [lindex [leads leads_ac_worst --measured $values] 1] "worst input E:"]] 3} A
check leads.worst.bd {lindex [split [study_line [lindex [leads leads_bd_worst --measured $values] 1] "worst input E:"]] 3} B

# A QD side is the mean of its two devices, with either side the far one
proc qd_error {name} {
    lassign [leads $name --measured $::values] - output
    set percent {}
    foreach device {A B C D} {
        regexp -line "^lead logs $device E: .* (\\S+)%$" $output - value
        dict set percent $device $value
    }
    regexp -line {^worst qd E: P against N (\S+)%$} $output - worst
    set hand [expr {([dict get $percent A] + [dict get $percent C] - [dict get $percent B] - [dict get $percent D]) / 2}]
    return [list [expr {abs($worst - $hand) < 2e-4}] [expr {$worst > 0}]]
}
check leads.qd.p_far {qd_error leads_qd_p_far} {1 1}
check leads.qd.n_far {qd_error leads_qd_n_far} {1 0}

# Refused inputs
check leads.short {leads leads_short --measured $values} {2 {leads: input D E has 11 leads, not 12}}
check leads.garbled {leads leads_garbled --measured $values} \
    {2 {leads: listing line 6: unparsed line 'lead input A E TinputAE 1OO355 -5000 100645 0'}}
check leads.missing.listing {lindex [leads none --measured $values] 0} 2
check leads.missing.values {lindex [leads leads_even --measured [file join $study_cases none.txt]] 0} 2

# Unit counts per array: one lead past the 8 of a log device, and the 16 of the other arrays on the input quad
check leads.units.logs {leads leads_logs_past --measured $values} {2 {leads: logs A E has 9 leads, not 8}}
check leads.units.input {leads leads_input_sixteen --measured $values} {2 {leads: input A E has 16 leads, not 12}}

# The drawn section: one line for each connection pair, and for the QD and QO sides. Every matched
# group gives both terminals. The sink replica keeps 4 of its 16 places in the shift quad and is no
# side of a group, so the shift quad has leads of A and C only.
lassign [study leads.py] code output
check leads.section.runs {set code} 0
check leads.section.pairs {regexp -all -line {^worst pair[12] E: P against N } $output} 2
check leads.section.logs {regexp -all -line {^worst q[do] E: P against N } $output} 2
check leads.section.groups {regexp -all -line {^worst \S+ [EB]: } $output} 16
check leads.section.shift {list [regexp -all -line {^lead shift [AC] [EB]: } $output] \
                               [regexp -all -line {^lead shift [BD] } $output] \
                               [regexp -all -line {^worst shift [EB]: A against C } $output]} {4 0 2}
