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

# Every group on its own track, 16 straps 5 um long and 0.29 um wide at 100 um from a 1 um Via3
lassign [leads leads_even --measured [study_case leads_values]] code output
check leads.even.runs {set code} 0
set values [study_case leads_values]
set handle [open $values]
regexp -line {^qo_x2p = (\S+)$} [read $handle] - i_o
close $handle
set unit [expr {$i_o / 16}]
set track [expr {0.088 * 100000 / 300.0 * 16 * $unit}]
set via3 [expr {9.0 / 2 * 16 * $unit}]
set strap [expr {(0.088 * 5000 / 290.0 + 9.0) * $unit}]
set hand [expr {1e6 * ($track + $via3 + $strap)}]
lassign [lead_line $output "logs B E"] drop current
check leads.hand.output {expr {abs($drop / $hand - 1) < 1e-3}} 1
check leads.hand.current {expr {abs($current / (1e9 * $unit) - 1) < 1e-3}} 1
check leads.even.worst {study_line $output "worst input E:"} "worst input E: A against C +0.0000%"

# The worst side pair of a quad, either way round
check leads.worst.ac {lindex [split [study_line [lindex [leads leads_ac_worst --measured $values] 1] "worst input E:"]] 3} A
check leads.worst.bd {lindex [split [study_line [lindex [leads leads_bd_worst --measured $values] 1] "worst input E:"]] 3} B

# Refused inputs
check leads.short {leads leads_short --measured $values} {2 {leads: input D E has 15 leads, not 16}}
check leads.garbled {leads leads_garbled --measured $values} \
    {2 {leads: listing line 6: unparsed line 'lead input A E TinputAE 1OO355 -5000 100645 0'}}
check leads.missing.listing {lindex [leads none --measured $values] 0} 2
check leads.missing.values {lindex [leads leads_even --measured [file join $study_cases none.txt]] 0} 2

# The drawn section
lassign [study leads.py] code output
check leads.section.runs {set code} 0
check leads.section.pairs {regexp -all -line {^worst pair[12] E: P against N } $output} 2
