# tl::mirror: parameter limits, unit grid, strap clearance and centroids, in listing mode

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
check mirror.ng.32 {built -ng 32 -w 32000 -rows 1} ok
check_error mirror.l.pmos.below {tl::mirror -type pmos -l 390 -rows 1} "l must be a multiple of 10 nm from 400 to 20000 nm for sg13_hv_pmos, got '390'"
check mirror.l.pmos.min {built -type pmos -l 400 -rows 1} ok
check_error mirror.l.nmos.below {tl::mirror -type nmos -l 440 -rows 1} "l must be a multiple of 10 nm from 450 to 20000 nm for sg13_hv_nmos, got '440'"
check mirror.l.nmos.min {built -type nmos -l 450 -rows 1} ok
check mirror.l.max {built -l 20000} ok
check_error mirror.l.above {tl::mirror -l 20010} "l must be a multiple of 10 nm*got '20010'"
check_error mirror.l.offgrid {tl::mirror -l 1005} "l must be a multiple of 10 nm*got '1005'"
check_error mirror.l.garbled {tl::mirror -l 1u} "l must be a multiple of 10 nm*got '1u'"

# Widths: fingers on the grid, 300 nm at least
check mirror.w.finger.min {built -w 600 -ng 2} ok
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
check_error mirror.rows.three {tl::mirror -rows 3} "rows must be an integer from 1 to 2, got '3'"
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
check_error mirror.rows.short {tl::mirror -type pmos -w 4000 -l 610 -ratios {1 1}} "no shift of the second row keeps its straps 210 nm from the first row's; use one row"
check mirror.rows.short.inside {built -type pmos -w 4000 -l 620 -ratios {1 1}} ok
check mirror.rows.short.one {built -type pmos -w 4000 -l 610 -ratios {1 1} -rows 1} ok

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
set sources [tl::mirror -type pmos -w 40000 -l 2000 -ng 4 -ratios {1 1 1 1 1 1 1 1} -units 4]
set sinks [tl::mirror -type nmos -w 30000 -l 4000 -ng 2 -ratios {1 1 1 1 1} -units 4 -bulk VSS]
check mirror.p.units {lmap name {REF OUT1 OUT7} {count $sources $name}} {4 4 4}
check mirror.p.devices {llength [dict get $sources devices]} 36
check mirror.n.devices {llength [dict get $sinks devices]} 24
check mirror.p.centroid {tl::check_centroid $sources} ok
check mirror.n.centroid {tl::check_centroid $sinks} ok
check mirror.p.ratio.centroid {tl::check_centroid [tl::mirror -type pmos -w 4000 -l 2000 -ratios {1 1 2 4}]} ok
check_error mirror.n.swapped {tl::check_centroid [swapped $sinks REF OUT2]} "device * has its centroid * nm off the array centre"
check mirror.n.labels {lsort [lmap label [dict get $sinks labels] {lindex $label 0}]} {OUT1 OUT2 OUT3 OUT4 REF S VSS}
check mirror.listing.line {
    set tl::devices {}
    tl::draw $sources
    tl::device_line pmosHV_w40p0_l2p0_ng4
} {pmosHV_w40p0_l2p0_ng4 pmosHV w=40u l=2u ng=4}
