# Source headroom, sink tracking and excess-phase scripts on fixed inputs and on the drawn netlist

source [file join $harness::root tests study.tcl]

proc headroom {args} {
    set files {}
    foreach name $args {
        lappend files [study_case $name]
    }
    return [study headroom.py --measured {*}$files]
}

proc excess {name} {
    return [study excess_phase.py --measured [study_case $name]]
}

# Drawn netlist at every corner
lassign [study headroom.py --output [file join $study_runs headroom.md]] code output
check headroom.section.runs {list [expr {$code in {0 1}}] [string match "worst source: *" [study_line $output "worst source:"]]} {1 1}
check headroom.section {lindex [split [string trim $output] \n] end} {headroom: no misses}

# Source share either side of 95%
check headroom.inside {headroom headroom_inside} {0 {headroom_inside: least share BX1N 95.01%, least headroom BINP 212.8 mV, largest sink error X2P +0.99%
worst source: BX1N 95.01% in headroom_inside
headroom: no misses}}
lassign [headroom headroom_share_past] code output
check headroom.share.past {list $code [study_line $output MISS]} \
    {1 {MISS headroom_share_past: source BX1N delivers 94.99% of ITUNE (limit 95%)}}

# Sink error either side of 1%, both signs
lassign [headroom headroom_sink_high_past] code output
check headroom.sink.high.past {list $code [study_line $output MISS]} \
    {1 {MISS headroom_sink_high_past: sink at X2P is +1.01% off its Q_L current (limit 1%)}}
lassign [headroom headroom_sink_low_past] code output
check headroom.sink.low.past {list $code [study_line $output MISS]} \
    {1 {MISS headroom_sink_low_past: sink at X2P is -1.01% off its Q_L current (limit 1%)}}
check headroom.sink.low.inside {lindex [headroom headroom_sink_low_inside] 0} 0

# Worst branch first or last in a case, and cases in either order
check headroom.worst.first {study_line [lindex [headroom headroom_worst_first] 1] "worst source:"} \
    {worst source: BINP 96.00% in headroom_worst_first}
check headroom.worst.last {study_line [lindex [headroom headroom_worst_last] 1] "worst source:"} \
    {worst source: BR 95.50% in headroom_worst_last}
check headroom.worst.order.ab {study_line [lindex [headroom headroom_worst_first headroom_worst_last] 1] "worst source:"} \
    {worst source: BR 95.50% in headroom_worst_last}
check headroom.worst.order.ba {study_line [lindex [headroom headroom_worst_last headroom_worst_first] 1] "worst source:"} \
    {worst source: BR 95.50% in headroom_worst_last}

# Missing and garbled input
check headroom.missing.file {headroom none} [list 2 "headroom: no file [study_case none]"]
check headroom.garbled {headroom headroom_garbled} \
    [list 2 "headroom: [study_case headroom_garbled]: line 34: unparsed line 'src_binp = 9.93e-06 uA'"]
check headroom.no.value {headroom headroom_no_value} {2 {headroom: headroom_no_value: no value snk_x1p}}
check headroom.no.end {headroom headroom_no_end} \
    [list 2 "headroom: [study_case headroom_no_end]: no 'headroom end' line in the output"]
check headroom.missing.netlist {lindex [study headroom.py --netlist [file join $study_runs none.spice]] 0} 2

# A netlist that ngspice refuses
file mkdir $study_runs
set handle [open [file join $harness::root build netlist log_lowpass.spice]]
set text [read $handle]
close $handle
set handle [open [file join $study_runs garbled.spice] w]
puts $handle [regsub {w=40u} $text {w=abc}]
close $handle
file delete [file join $study_runs garbled.md]
lassign [study headroom.py --netlist [file join $study_runs garbled.spice] --output [file join $study_runs garbled.md]] code output
check headroom.ngspice.error {list $code [string match "*ngspice exited with 1" $output] [file exists [file join $study_runs garbled.md]]} {2 1 0}

# A netlist without one of the sinks that the drawn section must have
set handle [open [file join $study_runs no_sink.spice] w]
puts $handle [regsub -all -line {^XMKX1P\[\d+\] .*$} $text {}]
close $handle
check headroom.missing.sink {study headroom.py --netlist [file join $study_runs no_sink.spice]} \
    {2 {headroom: netlist lacks device groups snk_x1p}}

# Formula Q with the drawn capacitors either side of the Q row
check excess.low.inside {lindex [excess excess_low_inside] 0} 0
lassign [excess excess_low_past] code output
check excess.low.past {list $code [study_line $output MISS]} \
    {1 {MISS excess_low_past: the formula gives Q = 0.998 with the drawn capacitors, outside 0.999 to 1.221}}
check excess.high.inside {lindex [excess excess_high_inside] 0} 0
lassign [excess excess_high_past] code output
check excess.high.past {list $code [study_line $output MISS]} \
    {1 {MISS excess_high_past: the formula gives Q = 1.222 with the drawn capacitors, outside 0.999 to 1.221}}

# Missing and garbled input to the excess-phase script
check excess.missing.file {excess none} [list 2 "excess_phase: no file [study_case none]"]
check excess.garbled {excess excess_garbled} \
    [list 2 "excess_phase: [study_case excess_garbled]: line 12: unparsed line 'c_x1 = 2.95 pF'"]
check excess.no.value {excess excess_no_value} {2 {excess_phase: excess_no_value: no value c_in}}
check excess.missing.netlist {lindex [study excess_phase.py --netlist [file join $study_runs none.spice]] 0} 2
