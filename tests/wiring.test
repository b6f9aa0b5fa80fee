# Wiring capacitance per net: a hand calculation, the largest coupling in both orders, refused inputs

source [file join $harness::root tests study.tcl]

proc wiring {args} {
    study wiring.py {*}[lmap item $args {
        if {[string match *=* $item]} {
            lassign [split $item =] name file
            string cat $name = [file join $::study_cases wiring $file.spice]
        } else {
            set item
        }
    }]
}

proc net_row {output net} {
    if {![regexp -line "^\\| $net \\| (.*) \\|$" $output - cells]} {
        error "no row for $net in: $output"
    }
    return [lmap cell [split $cells |] {string trim $cell}]
}

# A = 1 + 2, B = 1 + 3.5, VSS = 2 + 3.5 fF, 6.5 fF in all
lassign [wiring one=hand] code output
check wiring.hand.runs {set code} 0
check wiring.hand.a {net_row $output A} 3.00
check wiring.hand.b {net_row $output B} 4.50
check wiring.hand.vss {net_row $output VSS} 5.50
check wiring.hand.total {study_line $output "one:"} "one: wiring_fF = 6.500, largest B-VSS 3.50 fF"

# Side by side, and the largest coupling whichever order the capacitors come in
lassign [wiring first=hand second=reversed --couplings] code output
check wiring.columns {net_row $output B} {4.50 4.50}
check wiring.coupling.row {net_row $output A-VSS} {2.00 2.00}
check wiring.largest.first {study_line $output "first:"} "first: wiring_fF = 6.500, largest B-VSS 3.50 fF"
check wiring.largest.reversed {study_line $output "second:"} "second: wiring_fF = 6.500, largest B-VSS 3.50 fF"

# Refused inputs
check wiring.garbled {wiring one=garbled} [list 2 "wiring: [file join $study_cases wiring garbled.spice]:2: '1e-15x' is not a capacitance"]
check wiring.short {lindex [wiring one=short] 0} 2
check wiring.self {lindex [wiring one=self] 0} 2
check wiring.none {lindex [wiring one=none] 1} "wiring: [file join $study_cases wiring none.spice]: no wiring capacitor"
check wiring.two {lindex [wiring one=two] 1} "wiring: [file join $study_cases wiring two.spice]: expected one subcircuit, found 2"
check wiring.cut {lindex [wiring one=cut] 0} 2
check wiring.missing {lindex [wiring one=absent] 0} 2
check wiring.no.name {lindex [study wiring.py [file join $study_cases wiring hand.spice]] 0} 2
