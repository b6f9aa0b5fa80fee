# tl::mirror: parameter limits, unit grid, both forms' wiring, strap clearance and centroids, in listing mode

source [file join $harness::root layout library.tcl]
set tl::mode list

proc built {args} {
    tl::mirror {*}$args
    return ok
}

# Type, fingers and lengths
check_error mirror.type {tl::mirror -type npn} "type must be nmos or pmos, got 'npn'"
check_error mirror.ng.below {tl::mirror -ng 0} "ng must be an integer from 1 to 32, got '0'"
check_error mirror.ng.above {tl::mirror -ng 33 -w 33000} "ng must be an integer from 1 to 32, got '33'"
check mirror.ng.32 {built -ng 32 -w 32000 -rows 1 -form channel} ok
check_error mirror.l.pmos.below {tl::mirror -type pmos -l 390 -rows 1} "l must be a multiple of 10 nm from 400 to 20000 nm for sg13_hv_pmos, got '390'"
check mirror.l.pmos.min {built -type pmos -l 400 -rows 1} ok
check_error mirror.l.nmos.below {tl::mirror -type nmos -l 440 -rows 1} "l must be a multiple of 10 nm from 450 to 20000 nm for sg13_hv_nmos, got '440'"
check mirror.l.nmos.min {built -type nmos -l 450 -rows 1} ok
check mirror.l.max {built -l 20000} ok
check_error mirror.l.above {tl::mirror -l 20010} "l must be a multiple of 10 nm*got '20010'"
check_error mirror.l.offgrid {tl::mirror -l 1005} "l must be a multiple of 10 nm*got '1005'"
check_error mirror.l.garbled {tl::mirror -l 1u} "l must be a multiple of 10 nm*got '1u'"

# Widths: fingers on the grid, 300 nm at least
check mirror.w.finger.min {built -w 600 -ng 2 -form channel} ok
check_error mirror.w.finger.below {tl::mirror -w 580 -ng 2} "finger width w/ng must be 300 to 50000 nm, got 290"
check mirror.w.finger.max {built -w 100000 -ng 2} ok
check_error mirror.w.finger.above {tl::mirror -w 100020 -ng 2} "finger width w/ng must be 300 to 50000 nm, got 50010"
check_error mirror.w.split {tl::mirror -w 10010 -ng 2} "w must be an integer in nm that splits into 2 fingers on the 10 nm grid, got '10010'"
check_error mirror.w.garbled {tl::mirror -w ten} "w must be an integer in nm*got 'ten'"

# Ratio list
check_error mirror.ratios.empty {tl::mirror -ratios {}} "ratios must list the reference and at least one output, got an empty list"
check_error mirror.ratios.one {tl::mirror -ratios {1}} "ratios must list the reference and at least one output, got '1'"
check_error mirror.ratios.zero {tl::mirror -ratios {1 0}} "ratio must be an integer from 1 to 16, got '0'"
check_error mirror.ratios.above {tl::mirror -ratios {1 17}} "ratio must be an integer from 1 to 16, got '17'"
check mirror.ratios.16 {built -ratios {1 16}} ok
check_error mirror.ratios.garbled {tl::mirror -ratios {1 two}} "ratio must be an integer*got 'two'"
check_error mirror.units.zero {tl::mirror -units 0} "units must be an integer from 1 to 16, got '0'"
check_error mirror.rows.three {tl::mirror -form channel -rows 3} "rows must be an integer from 1 to 2, got '3'"
check_error mirror.nets.count {tl::mirror -ratios {1 1} -nets {A B}} "nets renames REF, the outputs and S (3 names), got 'A B'"
check_error mirror.option.unknown {tl::mirror -ratio {1 1}} "unknown option -ratio*"

# Common centroid: one odd count fits only the middle unit of one row
check mirror.odd.middle {built -ratios {1 2} -units 1 -rows 1} ok
check_error mirror.odd.two {tl::mirror -ratios {1 1} -units 1 -rows 1} "unit counts {1 1} cannot share one centroid on 1 x 2 units: REF, OUT1 odd"
check_error mirror.odd.rows {tl::mirror -ratios {1 3} -units 1 -rows 2} "unit counts {1 3} cannot share one centroid on 2 x 2 units: REF, OUT1 odd"
check_error mirror.odd.fill {tl::mirror -ratios {1 2} -units 1 -rows 2} "3 units do not fill 2 rows"
check mirror.fill.point {tl::symmetric_fill {A 2 B 4 C 2} 2 4} {{B A C B} {B C A B}}
check mirror.fill.spread {tl::symmetric_fill {A 2 B 2 C 4 D 8} 2 8} {{D C D A B D C D} {D C D B A D C D}}
check mirror.fill.odd {tl::symmetric_fill {A 1 B 2} 1 3} {{B A B}}

# Two rows share the channel only where the shifted straps keep clear of each other
check_error mirror.rows.short {tl::mirror -form channel -type pmos -w 4000 -l 610 -ratios {1 1}} "no shift of the second row keeps its straps 210 nm from the first row's; use one row"
check mirror.rows.short.inside {built -form channel -type pmos -w 4000 -l 620 -ratios {1 1}} ok
check mirror.rows.short.one {built -form channel -type pmos -w 4000 -l 610 -ratios {1 1} -rows 1} ok

# Strap clearance between rows: row 0 rises to track 1000, row 1 comes down to track 300
set tracks {A 1000 B 300}
check mirror.straps.clear {tl::check_straps {{A 0 0 below 0} {B 500 9000 above 1}} $tracks 2} {}
check_error mirror.straps.close {tl::check_straps {{A 0 0 below 0} {B 499 9000 above 1}} $tracks 2} "straps of A and B at x = 0 and 499 nm overlap in the channel"
check_error mirror.straps.close.order {tl::check_straps {{B 499 9000 above 1} {A 0 0 below 0}} $tracks 2} "straps of A and B at x = 0 and 499 nm overlap in the channel"
check mirror.straps.apart {tl::check_straps {{A 0 0 below 0} {B 100 9000 above 1}} {A 300 B 1000} 2} {}

# The section's arrays: unit counts, dummies, centroids and a swapped pair of units
proc count {plan name} {
    return [llength [lsearch -all -index 0 [dict get $plan units] $name]]
}
set sources [tl::mirror -form channel -type pmos -w 40000 -l 2000 -ng 4 -ratios {1 1 1 1 1 1 1 1} -units 4]
set sinks [tl::mirror -form channel -type nmos -w 30000 -l 4000 -ng 2 -ratios {1 1 1 1 1} -units 4 -bulk VSS]
check mirror.p.units {lmap name {REF OUT1 OUT7} {count $sources $name}} {4 4 4}
check mirror.p.devices {llength [dict get $sources devices]} 36
check mirror.n.devices {llength [dict get $sinks devices]} 24
check mirror.p.centroid {tl::check_centroid $sources} ok
check mirror.n.centroid {tl::check_centroid $sinks} ok
check mirror.p.ratio.centroid {tl::check_centroid [tl::mirror -form channel -type pmos -w 4000 -l 2000 -ratios {1 1 2 4}]} ok
check_error mirror.n.swapped {tl::check_centroid [swapped $sinks REF OUT2]} "device * has its centroid * nm off the array centre"
check mirror.n.labels {lsort [lmap label [dict get $sinks labels] {lindex $label 0}]} {OUT1 OUT2 OUT3 OUT4 REF S VSS}
check mirror.listing.line {
    set tl::devices {}
    tl::draw $sources
    tl::device_line pmosHV_w40p0_l2p0_ng4
} {pmosHV_w40p0_l2p0_ng4 pmosHV w=40u l=2u ng=4}

# Helpers for the wiring cases

proc row_count {plan} {
    llength [lsort -unique -integer [lmap device [dict get $plan devices] {dict get $device y}]]
}

# Via2 of a net's tracks beyond the units, as {side distance from the outer unit edge}
proc riser_sides {plan net} {
    set left [tcl::mathfunc::min {*}[lmap device [dict get $plan devices] {lindex [dict get $device box] 0}]]
    set right [tcl::mathfunc::max {*}[lmap device [dict get $plan devices] {lindex [dict get $device box] 2}]]
    set found {}
    foreach track [dict get $plan tracks] {
        lassign $track name - y1 - y2
        if {$name ne $net} {
            continue
        }
        foreach shape [dict get $plan shapes] {
            lassign $shape layer x1 low x2 high
            if {$layer ne "via2" || $low != $y1 || $high != $y2} {
                continue
            }
            if {$x2 <= $left} {
                lappend found [list left [expr {$left - $x2}]]
            } elseif {$x1 >= $right} {
                lappend found [list right [expr {$x1 - $right}]]
            }
        }
    }
    return [lsort -unique $found]
}

# Nets whose tracks meet a Via2 on the tap riser
proc tied_nets {plan} {
    lassign [dict get $plan tap_riser] rx1 ry1 rx2 ry2
    set nets {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "via2" || $x1 < $rx1 || $x2 > $rx2 || $y1 < $ry1 || $y2 > $ry2} {
            continue
        }
        foreach track [dict get $plan tracks] {
            if {[lindex $track 2] == $y1 && [lindex $track 4] == $y2} {
                lappend nets [lindex $track 0]
            }
        }
    }
    return [lsort -unique $nets]
}

# Via2 counts over the units, each count once
proc vias_per_unit {plan} {
    set counts {}
    foreach device [dict get $plan devices] {
        lassign [dict get $device box] bx1 by1 bx2 by2
        set count 0
        foreach shape [dict get $plan shapes] {
            lassign $shape layer x1 y1 x2 y2
            if {$layer eq "via2" && $x1 >= $bx1 && $x2 <= $bx2 && $y1 >= $by1 && $y2 <= $by2} {
                incr count
            }
        }
        lappend counts $count
    }
    return [lsort -unique -integer $counts]
}

# Largest distance from any part of a unit's Activ to the nearest tap that spans it
proc tap_reach {plan} {
    set taps [lmap shape [dict get $plan shapes] {
        expr {[lindex $shape 0] in {psd nsd} ? [lrange $shape 1 4] : [continue]}
    }]
    set worst 0
    foreach device [dict get $plan devices] {
        lassign [dict get $device box] bx1 by1 bx2 by2
        set nearest {}
        foreach tap $taps {
            lassign $tap tx1 ty1 tx2 ty2
            if {$tx1 > $bx1 || $tx2 < $bx2} {
                continue
            }
            set reach [expr {$ty1 >= $by2 ? $ty1 - $by1 : $by2 - $ty2}]
            if {$nearest eq "" || $reach < $nearest} {
                set nearest $reach
            }
        }
        if {$nearest eq ""} {
            return "no tap spans the unit at $bx1 $by1"
        }
        set worst [expr {max($worst, $nearest)}]
    }
    return $worst
}

# Forms
check_error mirror.form.unknown {tl::mirror -form tight} "form must be dense or channel, got 'tight'"
check mirror.form.channel.rows {row_count [tl::mirror -form channel -ratios {1 1 2 4} -w 4000]} 2
check_error mirror.dense.rows.above {tl::mirror -rows 9} "rows must be an integer from 1 to 8, got '9'"
check mirror.dense.rows.8 {row_count [tl::mirror -ratios {1 1 2 4} -units 2 -rows 8]} 8

# Dense stacks: every row beside a tap, the same spacings read from either end, the lowest stack
check mirror.stack.1 {tl::mirror_stack 1} {none tap}
check mirror.stack.2 {tl::mirror_stack 2} {none tap none}
check mirror.stack.3 {tl::mirror_stack 3} {none tap tap none}
check mirror.stack.4 {tl::mirror_stack 4} {none tap none tap none}
check mirror.stack.5 {tl::mirror_stack 5} {tap none tap tap none tap}
check_error mirror.stack.garbled {tl::mirror_stack two} "rows must be an integer from 1 to 8, got 'two'"

# Dense rows, explicit and by default the squarest
set ratio {-type pmos -w 10000 -l 2000 -ng 2 -ratios {1 1 2 4} -units 2}
foreach rows {1 2 4} {
    check mirror.dense.rows.$rows {row_count [tl::mirror {*}$ratio -rows $rows]} $rows
    check mirror.dense.centroid.$rows {tl::check_centroid [tl::mirror {*}$ratio -rows $rows]} ok
}
set grounded {-type nmos -w 30000 -l 4000 -ng 2 -ratios {1 2} -units 2 -nets {REF OUT1 VSS} -bulk VSS}
foreach rows {3 6} {
    check mirror.dense.rows.$rows {row_count [tl::mirror {*}$grounded -rows $rows]} $rows
    check mirror.dense.centroid.$rows {tl::check_centroid [tl::mirror {*}$grounded -rows $rows]} ok
}
check_error mirror.dense.fill {tl::mirror {*}$grounded -rows 4} "6 units do not fill 4 rows"
check mirror.dense.default {expr {[tl::mirror {*}$ratio] eq [tl::mirror {*}$ratio -rows 4]}} 1
check mirror.dense.default.135 {row_count [tl::mirror -type nmos -w 30000 -l 4000 -ng 2 -ratios {1 3 5} -units 2]} 3
check mirror.dense.dummies {llength [dict get [tl::mirror {*}$ratio -rows 2 -dummies 0] devices]} 16
check mirror.dense.dummies.ends {llength [dict get [tl::mirror {*}$ratio -rows 2] devices]} 20

# Tracks over a row: one per 700 nm of finger width; by default the rows that carry fewer nets
check mirror.dense.tracks.inside {built -w 4200 -ng 2 -ratios {1 1} -rows 1} ok
check_error mirror.dense.tracks.past {tl::mirror -w 4180 -ng 2 -ratios {1 1} -rows 1} "a row of the dense form carries 3 Metal3 tracks over its 2090 nm fingers, one per 700 nm at most; use wider fingers or -form channel"
check mirror.dense.tracks.fewer {row_count [tl::mirror -w 4180 -ng 2 -ratios {1 1}]} 4
check_error mirror.dense.tracks.none {tl::mirror -w 1000 -ng 2 -ratios {1 1}} "a row of the dense form carries 3 Metal3 tracks over its 500 nm fingers*"

# Risers: the gate on the innermost pair, every net of several rows mirrored about the array
set plan [tl::mirror {*}$ratio -rows 4]
check mirror.dense.risers.gate {riser_sides $plan REF} {{left 300} {right 300}}
check mirror.dense.risers.out1 {riser_sides $plan OUT1} {{left 800} {right 800}}
check mirror.dense.risers.out3 {riser_sides $plan OUT3} {{left 1800} {right 1800}}
check mirror.dense.risers.source {riser_sides $plan S} {{left 2300} {right 2300}}
check mirror.dense.risers.one.row {riser_sides [tl::mirror {*}$ratio -rows 1] OUT3} {}
check mirror.dense.risers.one.gate {riser_sides [tl::mirror {*}$ratio -rows 1] REF} {{left 300} {right 300}}
check mirror.dense.vias {vias_per_unit $plan} 3
check mirror.dense.labels {lsort [lmap label [dict get $plan labels] {lindex $label 0}]} {B OUT1 OUT2 OUT3 REF S}

# Latch-up: the furthest Activ from a tap, 15 um fingers plus the 1.1 um to the tap, as in the channel form
check mirror.dense.latchup {lmap rows {1 2 3 6} {tap_reach [tl::mirror {*}$grounded -rows $rows]}} {16100 16100 16100 16100}
check mirror.channel.latchup {tap_reach $sinks} 16100

# Bulk tie: exactly when the source net is the bulk net, in both forms
check mirror.tie.dense {lmap rows {1 2 3 6} {tied_nets [tl::mirror {*}$grounded -rows $rows]}} {VSS VSS VSS VSS}
check mirror.tie.dense.none {tied_nets [tl::mirror {*}$ratio -rows 4]} {}
check mirror.tie.dense.bulk.other {tied_nets [tl::mirror {*}$grounded -rows 3 -bulk B]} {}
check mirror.tie.dense.one.row {riser_sides [tl::mirror {*}$grounded -rows 1] VSS} {{left 800} {right 800}}
check mirror.tie.channel {tied_nets [tl::mirror -form channel -type nmos -w 30000 -l 4000 -ratios {1 1 1 1 1} -units 4 -nets {UR X1P X2P X1N X2N VSS} -bulk VSS]} VSS
check mirror.tie.channel.none {tied_nets $sinks} {}
check mirror.tie.channel.one.row {tied_nets [tl::mirror -form channel -rows 1 -nets {REF OUT1 VSS} -bulk VSS]} VSS

# Odd counts with the default rows are named, whatever row count would come first
check_error mirror.odd.default.two {tl::mirror -ratios {1 1 2} -units 1} "unit counts {1 1 2} cannot share one centroid in any number of rows: REF, OUT1 odd"
check_error mirror.odd.default.three {tl::mirror -ratios {1 1 1} -units 1} "unit counts {1 1 1} cannot share one centroid in any number of rows: REF, OUT1, OUT2 odd"
check mirror.odd.default.one {row_count [tl::mirror -ratios {1 2} -units 1]} 3
check mirror.odd.default.135 {built -ratios {1 3 5} -units 2} ok
check_error mirror.odd.default.135.units {tl::mirror -ratios {1 3 5} -units 1} "unit counts {1 3 5} cannot share one centroid in any number of rows: REF, OUT1, OUT2 odd"
check_error mirror.odd.channel {tl::mirror -form channel -ratios {1 2} -units 1} "unit counts {1 2} cannot share one centroid on the channel form's 2 rows: REF odd"
check mirror.odd.channel.even {built -form channel -ratios {1 2} -units 2} ok

# Every Metal2 piece of a dense mirror meets the area rule (M2.d) on its own, also the tap riser of
# a two-row array, which spans a single tap
proc smallest_metal2 {plan} {
    set least {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "m2"} {
            set area [expr {($x2 - $x1) * ($y2 - $y1)}]
            set least [expr {$least eq "" ? $area : min($least, $area)}]
        }
    }
    return [expr {$least >= 144000}]
}
check mirror.dense.metal2.area.rows2 {smallest_metal2 [tl::mirror -type nmos -w 30000 -l 4000 -ng 2 -ratios {1 1 1 1 1} -units 4 -rows 2 -bulk VSS]} 1
check mirror.dense.metal2.area.rows1 {smallest_metal2 [tl::mirror -type pmos -w 10000 -l 2000 -ng 2 -ratios {1 1 2 4} -units 2 -rows 1]} 1
check mirror.dense.metal2.area.tied {smallest_metal2 [tl::mirror -type nmos -w 30000 -l 4000 -ng 2 -ratios {1 3 5} -units 2 -rows 2 -nets {REF OUT1 OUT2 VSS} -bulk VSS]} 1
