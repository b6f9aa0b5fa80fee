# tl::caparray: limits, placement and pitch in listing mode; the outline and the pitch rules against
# the kit's PCell and rule tables; one extracted capacitance against a hand calculation

source [file join $harness::root layout library.tcl]
set tl::mode list

proc ok {script} {
    uplevel 1 $script
    return ok
}

proc letters {plan} {
    set counts {}
    foreach unit [dict get $plan units] {
        dict incr counts [lindex $unit 0]
    }
    return [lsort -stride 2 $counts]
}

proc layers {plan layer} {
    return [llength [lsearch -all -index 0 [dict get $plan shapes] $layer]]
}

set map24 {ABBAABBAABBA DCCDDCCDDCCD BAABBAABBAAB CDDCCDDCDCCD ABBAABBAABBA CDDCCDDCCDDC BAABBAABBAAB}
set map8 {ABBA BAAB ABBA BAAB}

# Unit size: the PCell's 1.14 um, the kit's 1.3 um2 MIM area (MIM.f) and the PCell's 8 pF
check_error caparray.w.below {tl::caparray -w 1130 -l 8000 -map AB} "cmim w must be at least 1140 nm, the PCell's minimum, got '1130'"
check caparray.w.min {ok {tl::caparray -w 1140 -l 1150 -map AB}} ok
check_error caparray.l.below {tl::caparray -w 8000 -l 1130 -map AB} "cmim l must be at least 1140 nm*got '1130'"
check_error caparray.area.below {tl::caparray -w 1140 -l 1140 -map AB} "cmim 1140 x 1140 nm is 1.2996 um2, below the kit's MIM area of 1.30 um2 (MIM.f)"
check caparray.area.max {ok {tl::caparray -w 73000 -l 73050 -map AB}} ok
check_error caparray.area.above {tl::caparray -w 73000 -l 73060 -map AB} "cmim 73000 x 73060 nm is 8.0001 pF, above the PCell's 8 pF"
check_error caparray.w.grid {tl::caparray -w 8005 -map AB} "cmim w must be a multiple of 10 nm, got '8005'"
check_error caparray.w.garbled {tl::caparray -w 8u -map AB} "cmim w must be an integer in nm, got '8u'"

# Map
check_error caparray.map.empty {tl::caparray -map {}} "the map is empty*"
check_error caparray.map.empty.row {tl::caparray -map {{}}} "the map is empty*"
check_error caparray.map.unequal {tl::caparray -map {ABBA BAA}} "map rows must be of equal length: row 1 holds 4 units, row 2 'BAA' holds 3"
check_error caparray.map.lower {tl::caparray -map {ABBA BaAB}} "map row 2 'BaAB' holds 'a', which is not a capacitor letter (A to Z)"
check_error caparray.map.digit {tl::caparray -map {AB1}} "map row 1 'AB1' holds '1', which is not a capacitor letter*"
check_error caparray.map.three {tl::caparray -map {ABCA}} "map row 1 'ABCA' holds capacitors A, B, C; a row carries two top-plate tracks*"
check caparray.map.one {letters [tl::caparray -map {AA}]} {A 2}

# Common centroid: half a pitch off is the limit
check caparray.centroid.half {ok {tl::caparray -map {AB}}} ok
check_error caparray.centroid.past {tl::caparray -map {AAAB BAAB}} "capacitor B has its unit centroid 0.527 pitches off the centre of all units, more than half a pitch*"
check_error caparray.centroid.far {tl::caparray -map {AAAB}} "capacitor B has its unit centroid 1.500 pitches off*"

# Wiring per unit: capacitors at most half a percent of a unit apart
proc spread {map} {
    set values [dict values [dict get [tl::caparray -map $map] wiring]]
    return [format %.4f [expr {100 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / 97.28}]]
}
check caparray.wiring.inside {spread {ABABA ABBBA}} 0.4999
check caparray.wiring.inside.swapped {spread {BABAB BAAAB}} 0.4999
check_error caparray.wiring.past {tl::caparray -map {BAAB BAAB BABB}} \
    "capacitors A and B differ by 0.52% of a 97.28 fF unit in wiring per unit (5.15 and 4.64 fF), more than 0.5%. A has 5 units on tracks in rows 1, 2, 3 with 2, 2, 1 units, and B has 7 units on tracks in rows 1, 2, 3 with 2, 2, 3 units. *"
check_error caparray.wiring.past.swapped {tl::caparray -map {ABBA ABBA ABAA}} \
    "capacitors B and A differ by 0.52% *. B has 5 units *, and A has 7 units *"
check_error caparray.wiring.four.high.last {tl::caparray -map {AABAB ABBAA ABBAA CCDDC CDDCD ABBBA ABBBA AABAA}} \
    "capacitors C and A differ by *. C has 5 units on tracks in rows 4, 5 with 3, 2 units, and A has 17 units *"
check_error caparray.wiring.four.low.last {tl::caparray -map {BABBAA CCDCDD AAABAA DDCDDC ABABAB DCCDCD BAABBB}} \
    "capacitors C and D differ by *"
check caparray.wiring.24 {spread $map24} 0.0012
check caparray.wiring.8 {spread $map8} 0.0000
set handle [open [file join $harness::root layout cells log_lowpass.tcl]]
regexp {variable capacitor_map \{([A-Z\s]+)\}} [read $handle] - section_map
close $handle
check caparray.wiring.section {spread $section_map} 0.3626

# 2:3 maps whose ratio error was measured: refused above the 1% ratio row, accepted below
set handle [open [file join $harness::root tests cases caparray_2to3.txt]]
set index 0
foreach line [split [string trim [read $handle]] \n] {
    if {[string match #* $line]} {
        continue
    }
    incr index
    set map [lrange $line 0 end-1]
    set refused [expr {[lindex $line end] > 1.0}]
    check caparray.wiring.measured.$index {catch {tl::caparray -map $map}} $refused
}
close $handle
check caparray.wiring.measured.count {set index} 4

# Options
check_error caparray.ring.above {tl::caparray -map AB -dummy_ring 2} "dummy_ring must be an integer from 0 to 1, got '2'"
check caparray.ring.none {llength [dict get [tl::caparray -map {AB BA} -dummy_ring 0] devices]} 4
check_error caparray.option.unknown {tl::caparray -map AB -pitch 9000} "unknown option -pitch; the options are -w, -l, -map, -dummy_ring"

# The two test cells: units, dummies, centroids, ties and ports
set plan24 [tl::caparray -w 8000 -l 8000 -map $map24]
set plan8 [tl::caparray -w 8000 -l 8000 -map $map8]
check caparray.units.24 {letters $plan24} {A 24 B 24 C 18 D 18}
check caparray.units.8 {letters $plan8} {A 8 B 8}
check caparray.devices.24 {llength [dict get $plan24 devices]} [expr {14 * 9}]
check caparray.devices.8 {llength [dict get $plan8 devices]} 36
check caparray.centroid.24 {tl::check_centroid $plan24} ok
check caparray.centroid.8 {tl::check_centroid $plan8} ok
check_error caparray.centroid.swapped {
    set units [dict get $plan24 units]
    lset units 0 0 C
    tl::check_centroid [dict replace $plan24 units $units]
} "device * has its centroid * nm off the array centre"
# One TopVia1 in each gap of the ring: 2 x 13 along the rows and 2 x 8 along the columns
check caparray.ties.24 {layers $plan24 via5} 42
# Two TopVia2 cuts on each unit, and one where each track meets a TopMetal1 spine
check caparray.vias.24 {layers $plan24 via6} [expr {84 + 14}]
check caparray.vias.8 {layers $plan8 via6} 16
check caparray.ports.24 {lsort [lmap label [dict get $plan24 labels] {lindex $label 0}]} {BOT TA TB TC TD}
check caparray.ports.8 {lmap label [dict get $plan8 labels] {lrange $label 0 1}} {{TA m7} {TB m7} {BOT m5}}
check caparray.area.24 {lrange [tl::bbox $plan24] 0 end} {-7460 -600 135060 82200}
set tl::devices {}
tl::draw $plan8
check caparray.listing {tl::device_line cmim_w8p0_l8p0} {cmim_w8p0_l8p0 cmim w=8.0u l=8.0u}
check caparray.variant {tl::cmim_variant 1140 12500} cmim_w1p14_l12p5

# Pitch: the plates TopMetal1 space (1.64 um) apart, or the MIMs 0.6 um apart
check caparray.pitch.8 {dict get $plan8 pitch} {9200 9200}
check caparray.pitch.8p6 {dict get [tl::caparray -w 8600 -l 9000 -map AB] pitch} {9200 10460}
check caparray.pitch.small {dict get [tl::caparray -w 1140 -l 1150 -map AB] pitch} {3540 8000}

# The outline numbers against the kit's PCell
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
set env(KLAYOUT_PATH) [file join $kit klayout]
set scratch_cap [file join $harness::root build tests caparray]
file delete -force $scratch_cap
file mkdir $scratch_cap

proc pcell {mode args} {
    set command [list klayout -zz -r [file join $harness::root tests cmim.py] -rd mode=$mode]
    foreach {key value} $args {
        lappend command -rd $key=$value
    }
    exec {*}$command 2>@1
}

set sizes {{8000 8000} {8600 9000} {1140 1150} {20000 12340}}
pcell outline sizes [join [lmap size $sizes {join $size ,}]] out [file join $scratch_cap outline.txt]
set handle [open [file join $scratch_cap outline.txt]]
set dumped [split [string trim [read $handle]] \n]
close $handle
foreach size $sizes line $dumped {
    lassign $size w l
    set margin [dict get $tl::cmim bottom_margin]
    lassign [tl::cmim_plate $w] x1 x2
    lassign [tl::cmim_plate $l] y1 y2
    check caparray.outline.${w}x$l {set line} \
        "$w $l mim 0 0 $w $l m5 -$margin -$margin [expr {$w + $margin}] [expr {$l + $margin}] tm1 $x1 $y1 $x2 $y2"
}

# The rule numbers that set the pitch, against the kit's own tables
proc rule {file name} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp "\"$name\": *(\[0-9.\]+)" $text - value]} {
        return "no $name in [file tail $file]"
    }
    return [expr {round($value * 1000)}]
}
set drc_rules [file join $kit klayout tech drc rule_decks sg13g2_tech_default.json]
set pcell_rules [file join $kit klayout python sg13g2_pycell_lib sg13g2_tech.json]
check caparray.rule.tm1 {rule $drc_rules TM1_b} [tl::cmim_rule tm1_space]
check caparray.rule.tm2.width {rule $drc_rules TM2_a} [tl::cmim_rule tm2_width]
check caparray.rule.tm2.space {rule $drc_rules TM2_b} [tl::cmim_rule tm2_space]
check caparray.rule.mim {rule $pcell_rules Mim_b} [tl::cmim_rule mim_space]
check caparray.rule.missing {rule $drc_rules TM9_b} "no TM9_b in sg13g2_tech_default.json"

# One extracted capacitance against the hand calculation: units x (area x CJ + perimeter x CJSW),
# with CJ and CJSW read from the kit's typical model. The wiring adds up to 10%.
set models [file join $kit ngspice models]
set handle [open [file join $models cornerCAP.lib]]
regexp {\.LIB cap_typ\s+\.param cap_carea = (\S+)} [read $handle] - carea
close $handle
set handle [open [file join $models capacitors_mod.lib]]
regexp {\.model cmim_core C \([^)]*CJSW=(\S+)\)} [read $handle] - cjsw
close $handle
set hand_pf [expr {24 * (8.0 * 8.0 * $carea + 2 * (8.0 + 8.0) * $cjsw) * 1e12}]
check caparray.handcalc.model {format %.4f $hand_pf} 2.3347

set here [pwd]
cd $harness::root
catch {exec signoff extract signoff/primitives.toml cap_24a_24b_18c_18d 2>@1} extracted
cd $here
set netlist [file join $harness::root build extracted cap_24a_24b_18c_18d.spice]
set handle [open [file join $harness::root bench cap_24a_24b_18c_18d_ac.spice]]
set bench [split [read $handle] \n]
close $handle
set deckfile [file join $scratch_cap handcalc.spice]
set handle [open $deckfile w]
puts $handle [join [list [lindex $bench 0] ".lib [file join $models cornerCAP.lib] cap_typ" ".include $netlist" \
                        {*}[lrange $bench 1 end]] \n]
close $handle
catch {exec ngspice -b $deckfile 2>@1} output
set figures {}
foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
    dict set figures $name $value
}
proc share {figures name hand} {
    if {![dict exists $figures $name]} {
        return "no $name printed"
    }
    set excess [expr {[dict get $figures $name] / $hand - 1}]
    return [expr {$excess >= 0 && $excess <= 0.10 ? "within 0 to 10% above" : [format "%+.1f%% off" [expr {100 * $excess}]]}]
}
check caparray.handcalc.c1p {share $figures c_a_pf $hand_pf} {within 0 to 10% above}
check caparray.handcalc.c2p {share $figures c_c_pf [expr {$hand_pf * 18 / 24}]} {within 0 to 10% above}

# Wiring per unit from the extracted netlist: every capacitor within 1% of the others
proc net_sums {netlist} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set sums {}
    foreach {- a b value} [regexp -all -inline -line {^Cw\d+ (\S+) (\S+) (\S+)$} $text] {
        foreach net [list $a $b] {
            dict set sums $net [expr {[dict exists $sums $net] ? [dict get $sums $net] + $value : $value}]
        }
    }
    return $sums
}

proc wiring {netlist counts} {
    set sums [net_sums $netlist]
    set per {}
    dict for {net count} $counts {
        lappend per [expr {[dict get $sums $net] / $count}]
    }
    set low [tcl::mathfunc::min {*}$per]
    set high [tcl::mathfunc::max {*}$per]
    return [expr {$high <= 1.01 * $low ? "within 1%" : [format "%.2f to %.2f fF" [expr {$low * 1e15}] [expr {$high * 1e15}]]}]
}
check caparray.wiring.balance {wiring $netlist {TA 24 TB 24 TC 18 TD 18}} {within 1%}

# The wiring estimate against the extraction, within 0.1 fF per unit
proc estimate_off {netlist plan counts} {
    set sums [net_sums $netlist]
    lmap {letter count} $counts {
        if {![dict exists $sums T$letter]} {
            return "no T$letter in the netlist"
        }
        format %.2f [expr {abs([dict get $sums T$letter] * 1e15 / $count - [dict get $plan wiring $letter])}]
    }
}
check caparray.wiring.estimate {
    lmap off [estimate_off $netlist $plan24 {A 24 B 24 C 18 D 18}] {expr {$off <= 0.1}}
} {1 1 1 1}
