# Lists the emitter and base leads of the section's npn13G2 arrays with their Metal3 tracks and
# the trunk vias on them, one record a line, for study/leads.py: lead ARRAY DEVICE TERMINAL NET
# X1 Y1 X2 Y2 (the Metal2 strap), track ARRAY NET X1 Y1 X2 Y2, via ARRAY NET X1 Y1 X2 Y2 (nm)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout library.tcl]
set tl::mode list
source [file join $root layout cells log_lowpass.tcl]

dict for {array plan} $section::placed {
    if {![dict exists $plan leads]} {
        continue
    }
    foreach lead [dict get $plan leads] {
        lassign $lead device terminal net x1 y1 x2 y2
        if {$terminal in {E B} && $device ne "dummy"} {
            puts "lead $array $device $terminal $net $x1 $y1 $x2 $y2"
        }
    }
    foreach track [dict get $plan tracks] {
        puts "track $array [join $track]"
    }
}
foreach via $section::vias {
    puts "via [join $via]"
}
