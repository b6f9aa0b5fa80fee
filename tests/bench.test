# Bench measurements on stand-in cells with known currents

set scratch [file join $harness::root build tests bench]
file mkdir $scratch

# Runs a bench deck with its cell replaced by current sinks; returns {name value ...} as printed
proc measure {bench cell currents} {
    set handle [open [file join $harness::root bench $bench]]
    set deck [split [read $handle] \n]
    close $handle
    if {[llength $currents]} {
        set ports [expr {[string match quad* $cell] ? {CA CB CC CD} : {CP CN}}]
        set all [expr {[string match quad* $cell] ? {CA CB CC CD BA BB BC BD EA EB EC ED VSS} : {CP CN E VSS}}]
        set stand [list ".subckt $cell $all"]
        foreach port $ports current $currents {
            lappend stand "I$port $port VSS ${current}u"
        }
        lappend stand ".ends"
    } else {
        set stand {}
    }
    set text [join [list [lindex $deck 0] {.param vdd=1.5} {*}$stand {*}[lrange $deck 1 end]] \n]
    set path [file join $::scratch $bench]
    set handle [open $path w]
    puts $handle $text
    close $handle
    catch {exec ngspice -b $path 2>@1} output
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name [format %.4g $value]
    }
    return $figures
}

# Spread picks the greatest and least current in any order
check spread.rising {dict get [measure quad_nx1_u2_dc.spice quad_nx1_u2 {1 2 3 4}] spread_pct} 120
check spread.falling {dict get [measure quad_nx1_u2_dc.spice quad_nx1_u2 {4 3 2 1}] spread_pct} 120
check spread.mixed {dict get [measure quad_nx2_u4_dc.spice quad_nx2_u4 {2 4 1 3}] spread_pct} 120
check spread.equal {dict get [measure quad_nx1_u2_dc.spice quad_nx1_u2 {5 5 5 5}] spread_pct} 0
check spread.mean {dict get [measure quad_nx1_u2_dc.spice quad_nx1_u2 {1 2 3 4}] ic_ua} 2.5

# Ratio is side P over side N
check ratio.p.high {dict get [measure pair_2to1_nx1_dc.spice pair_2to1_nx1 {2 1}] ratio} 2
check ratio.p.low {dict get [measure pair_1to1_nx2_u2_dc.spice pair_1to1_nx2_u2 {1 2}] ratio} 0.5
check ratio.current {dict get [measure pair_2to1_nx1_dc.spice pair_2to1_nx1 {2 1}] ic_ua} 1

# A missing cell prints no figure
check spread.missing.cell {measure quad_nx1_u2_dc.spice quad_nx1_u2 {}} {}
check ratio.missing.cell {measure pair_2to1_nx1_dc.spice pair_2to1_nx1 {}} {}
