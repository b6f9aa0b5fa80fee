# Parameter limits, placement and centroids of the primitives, in listing mode

source [file join $harness::root layout library.tcl]
set tl::mode list

proc ok {script} {
    uplevel 1 $script
    return ok
}

# quad limits
check_error quad.nx.below {tl::quad -nx 0} "Nx must be an integer from 1 to 10, got '0'"
check quad.nx.1 {ok {tl::quad -nx 1}} ok
check quad.nx.10 {ok {tl::quad -nx 10}} ok
check_error quad.nx.above {tl::quad -nx 11} "Nx must be an integer from 1 to 10, got '11'"
check_error quad.nx.garbled {tl::quad -nx two} "Nx must be an integer*got 'two'"
check_error quad.units.odd {tl::quad -units 3} "units must be an even count*got '3'"
check_error quad.units.below {tl::quad -units 0} "units must be an even count*got '0'"
check quad.units.2 {ok {tl::quad -units 2}} ok
check quad.units.6 {ok {tl::quad -units 6 -rows 3}} ok
check_error quad.rows.nodivide {tl::quad -units 6 -rows 2} "rows must divide units/2 = 3, got '2'"
check_error quad.rows.zero {tl::quad -units 4 -rows 0} "rows must divide*got '0'"
check_error quad.nets.unknown {tl::quad -nets {E {C x}}} "quad devices are A B C D, got 'E'"

# quad default rows, against the squarest of the candidate plans built with -rows
proc row_count {plan} {
    return [llength [lsort -unique [lmap device [dict get $plan devices] {dict get $device y}]]]
}
proc squarest_rows {nx units {nets {}}} {
    set best {}
    for {set rows 1} {$rows <= $units / 2} {incr rows} {
        if {($units / 2) % $rows} {
            continue
        }
        lassign [tl::bbox [tl::quad -nx $nx -units $units -rows $rows -nets $nets]] left bottom right top
        set width [expr {$right - $left}]
        set height [expr {$top - $bottom}]
        set ratio [expr {double(max($width, $height)) / min($width, $height)}]
        if {$best eq "" || $ratio < [lindex $best 1]} {
            set best [list $rows $ratio]
        }
    }
    return [lindex $best 0]
}
foreach {nx units} {1 2 2 4 5 8 1 12 1 16 2 24 10 36} {
    check quad.rows.default.nx$nx.u$units {row_count [tl::quad -nx $nx -units $units]} [squarest_rows $nx $units]
}
set tail {A {E tail} B {E tail} C {E tail} D {E tail}}
check quad.rows.default.nets {row_count [tl::quad -nx 2 -units 24 -nets $tail]} [squarest_rows 2 24 $tail]
check quad.rows.nx5.u8 {row_count [tl::quad -nx 5 -units 8]} 4
check quad.rows.same.plan {expr {[tl::quad -nx 5 -units 8] eq [tl::quad -nx 5 -units 8 -rows 4]}} 1
check quad.rows.given.2 {row_count [tl::quad -nx 5 -units 8 -rows 2]} 2
check quad.rows.given.1 {row_count [tl::quad -nx 5 -units 8 -rows 1]} 1

# quad -keep: units kept, places handed over, centroids, limits
proc unit_count {plan name} {
    llength [lsearch -all -index 0 [dict get $plan units] $name]
}
proc unit_rows {plan name} {
    lsort -unique -integer [lmap unit [dict get $plan units] {
        if {[lindex $unit 0] ne $name} continue
        lindex $unit 2
    }]
}
set kept [tl::quad -nx 1 -units 16 -rows 4 -keep {B 4 D}]
set full [tl::quad -nx 1 -units 16 -rows 4]
check quad.keep.counts {lmap name {A B C D} {unit_count $kept $name}} {16 4 16 28}
check quad.keep.centroid {tl::check_centroid $kept} ok
check quad.keep.middle.rows {unit_rows $kept B} [lrange [unit_rows $full B] 1 2]
check quad.keep.eight {tl::check_centroid [tl::quad -units 16 -rows 4 -keep {B 8 D}]} ok
check quad.keep.twelve {lmap name {A B C D} {unit_count [tl::quad -units 16 -rows 4 -keep {B 12 D}] $name}} {16 12 16 20}
check quad.keep.odd.rows {lmap name {A B} {unit_count [tl::quad -units 12 -rows 3 -keep {A 2 B}] $name}} {2 22}
check quad.keep.odd.rows.centroid {tl::check_centroid [tl::quad -units 12 -rows 3 -keep {A 4 B}]} ok
check_error quad.keep.all {tl::quad -units 4 -keep {B 4 D}} "keep must leave an even count of at least 2 and fewer than the 4 units, got '4'"
check_error quad.keep.odd {tl::quad -units 8 -keep {B 3 D}} "keep must leave an even count*got '3'"
check_error quad.keep.zero {tl::quad -units 8 -keep {B 0 D}} "keep must leave an even count*got '0'"
check_error quad.keep.self {tl::quad -units 8 -keep {B 2 B}} "keep gives the places of B to itself"
check_error quad.keep.device {tl::quad -units 8 -keep {E 2 D}} "quad devices are A B C D, got 'E'"
check_error quad.keep.short {tl::quad -units 8 -keep {B 2}} "keep is a device, a unit count and the device that takes the other places, got 'B 2'"
check_error quad.keep.uneven {tl::quad -units 16 -rows 4 -keep {B 2 D}} \
    "device B cannot keep 2 units in places that share out evenly over the rows"
check quad.keep.default.rows {row_count [tl::quad -units 16 -keep {B 2 D}]} 1
check_error quad.keep.uneven.odd.rows {tl::quad -units 12 -rows 3 -keep {A 6 B}} "device A cannot keep 6 units*"

# Squarest box: candidates in both orders, one nanometre either side of a tie, and a tie
set one [tl::bbox [tl::quad -nx 2 -units 4 -rows 1]]
set two [tl::bbox [tl::quad -nx 2 -units 4 -rows 2]]
check squarest.quad.order.a {tl::squarest [list 1 $one 2 $two]} 2
check squarest.quad.order.b {tl::squarest [list 2 $two 1 $one]} 2
check squarest.wide.order.a {tl::squarest {1 {0 0 2000 1000} 2 {0 0 1000 2001}}} 1
check squarest.wide.order.b {tl::squarest {2 {0 0 1000 2001} 1 {0 0 2000 1000}}} 1
check squarest.tall.order.a {tl::squarest {1 {0 0 2001 1000} 2 {0 0 1000 2000}}} 2
check squarest.tall.order.b {tl::squarest {2 {0 0 1000 2000} 1 {0 0 2001 1000}}} 2
check squarest.tie.order.a {tl::squarest {1 {0 0 2000 1000} 2 {-500 -500 500 1500}}} 1
check squarest.tie.order.b {tl::squarest {2 {-500 -500 500 1500} 1 {0 0 2000 1000}}} 1
check squarest.single {tl::squarest {3 {0 0 10 10}}} 3
check_error squarest.none {tl::squarest {}} "no candidate boxes to choose from*"
check_error squarest.garbled {tl::squarest {1}} "no candidate boxes to choose from, got '1'"
check_error squarest.box.short {tl::squarest {1 {0 0 10}}} "a box is four integers in nm, got '0 0 10' for 1 rows"
check_error squarest.box.text {tl::squarest {1 {0 0 ten 10}}} "a box is four integers in nm*"
check_error squarest.box.empty {tl::squarest {1 {0 0 0 10}}} "the box for 1 rows is empty*"

# pair limits
check_error pair.nx.below {tl::pair -nx 0} "Nx must be an integer from 1 to 10, got '0'"
check_error pair.nx.above {tl::pair -nx 11} "Nx must be*got '11'"
check pair.nx.10 {ok {tl::pair -nx 10}} ok
check_error pair.units.bothodd {tl::pair -units {1 1}} "units 1 and 1 are both odd*"
check pair.units.2to1 {ok {tl::pair -units {2 1}}} ok
check pair.units.1to2 {ok {tl::pair -units {1 2}}} ok
check_error pair.units.zero {tl::pair -units {0 2}} "each side needs 1 to 32 units, got '0'"
check_error pair.units.above {tl::pair -units {33 2}} "each side needs 1 to 32 units, got '33'"
check pair.units.32 {ok {tl::pair -units {32 2}}} ok
check pair.nx.sides {ok {tl::pair -nx {2 1}}} ok
check_error pair.nx.side.above {tl::pair -nx {2 11}} "Nx must be*got '11'"
check_error pair.nx.three {tl::pair -nx {1 2 3}} "nx gives one Nx or those of sides P and N, got '1 2 3'"
check_error pair.nets.two {tl::pair -nets {CP CN}} "nets names the collector of P*got 'CP CN'"
check pair.rows.2 {tl::check_centroid [tl::pair -nx 2 -units {16 16} -rows 2]} ok
check pair.rows.8 {tl::check_centroid [tl::pair -units {16 8} -rows 8]} ok
check_error pair.rows.above {tl::pair -units {9 9} -rows 9} "rows must be an integer from 1 to 8, got '9'"
check_error pair.rows.zero {tl::pair -rows 0} "rows must be an integer from 1 to 8, got '0'"
check_error pair.rows.nodivide {tl::pair -units {16 16} -rows 3} "rows must divide both unit counts 16 and 16, got '3'"
check_error pair.rows.bothodd {tl::pair -units {2 2} -rows 2} "units 1 and 1 per row are both odd*"
check pair.rows.height {
    lassign [tl::bbox [tl::pair -units {4 4}]] - b1 - t1
    lassign [tl::bbox [tl::pair -units {4 4} -rows 2]] - b2 - t2
    expr {$t2 - $b2 > $t1 - $b1}
} 1
check_error quad.nets.garbled {tl::quad -nets {A}} "nets must map devices to terminals, got 'A'"
check_error quad.nets.terminal {tl::quad -nets {A {C x S y}}} "device A maps terminals C, B and E to nets*"
check quad.nets.given {lsort [lmap label [dict get [tl::quad -nets {A {E tail}}] labels] {lindex $label 0}]} {BA BB BC BD CA CB CC CD EB EC ED tail}
check_error pair.units.three {tl::pair -units {2 2 2}} "units gives the counts of sides P and N*"

# guard limits
set quad [tl::quad]
lassign [tl::bbox $quad] left bottom right top
check_error guard.width.below {tl::guard $quad -width 699} "ring width must be at least 700 nm, got '699'"
check guard.width.700 {ok {tl::guard $quad -width 700}} ok
check guard.box.inside {ok {tl::guard $quad -box [list [expr {$left - 500}] [expr {$bottom - 500}] [expr {$right + 500}] [expr {$top + 500}]]}} ok
check_error guard.box.left {tl::guard $quad -box [list [expr {$left - 499}] [expr {$bottom - 500}] [expr {$right + 500}] [expr {$top + 500}]]} "ring box * is smaller than its contents*"
check_error guard.box.top {tl::guard $quad -box [list [expr {$left - 500}] [expr {$bottom - 500}] [expr {$right + 500}] [expr {$top + 499}]]} "ring box * is smaller than its contents*"
check guard.margin.500 {ok {tl::guard $quad -margin 500}} ok
check_error guard.margin.below {tl::guard $quad -margin 499} "margin must be an integer from 500 to 100000, got '499'"
check_error guard.margin.above {tl::guard $quad -margin 100001} "margin must be an integer from 500 to 100000, got '100001'"
check_error guard.box.garbled {tl::guard $quad -box {0 0 ten 10}} "ring box must be four integers in nm, got '0 0 ten 10'"
check_error guard.option.unknown {tl::guard $quad -nets VSS} "unknown option -nets*"
check_error quad.option.unknown {tl::quad -unit 2} "unknown option -unit; the options are -nx, -units, -rows, -nets, -dummies, -form, -keep"
check_error pair.option.odd {tl::pair -nx} "options come in pairs, got '-nx'"
check_error guard.empty {tl::guard [dict create devices {} shapes {} labels {} units {}]} "the plan holds nothing"

# Unit counts and dummies
proc count {plan name} {
    return [llength [lsearch -all -index 0 [dict get $plan units] $name]]
}
set quad4 [tl::quad -nx 2 -units 4]
check quad.units.counted {list [count $quad4 A] [count $quad4 B] [count $quad4 C] [count $quad4 D]} {4 4 4 4}
check quad.devices.with.dummies {llength [dict get $quad4 devices]} 20
set pair21 [tl::pair -nx 1 -units {2 1}]
check pair.units.counted {list [count $pair21 P] [count $pair21 N]} {2 1}
check pair.ties {llength [dict get $pair21 ties]} 2

# Common centroid, two sizes each, and swapped units
check centroid.quad.u2 {tl::check_centroid [tl::quad -nx 1 -units 2]} ok
check centroid.quad.u4 {tl::check_centroid $quad4} ok
check centroid.quad.u8 {tl::check_centroid [tl::quad -nx 3 -units 8 -rows 2]} ok
check centroid.pair.2to2 {tl::check_centroid [tl::pair -nx 2 -units {2 2}]} ok
check centroid.pair.2to1 {tl::check_centroid $pair21} ok
check centroid.pair.4to3 {tl::check_centroid [tl::pair -units {4 3}]} ok
check centroid.pair.nx2to1 {tl::check_centroid [tl::pair -nx {2 1} -units {2 2}]} ok
check_error centroid.quad.swapped.ab {tl::check_centroid [swapped $quad4 A B]} "device * has its centroid * nm off the array centre"
check_error centroid.quad.swapped.dc {tl::check_centroid [swapped $quad4 D C]} "device * has its centroid * nm off the array centre"
check_error centroid.pair.swapped {tl::check_centroid [swapped [tl::pair -units {2 2}] P N]} "device * has its centroid*"

# The worst device is named, whichever order the offsets come in
# Centre at x = 80 nm: X is 80 off, Y 220 and Z 140
set spread {{Y 300 0} {X 0 0} {Z -60 0}}
check_error centroid.worst.first {tl::check_centroid [dict create units $spread]} "device Y has its centroid 220 nm off*"
check_error centroid.worst.last {tl::check_centroid [dict create units [lreverse $spread]]} "device Y has its centroid 220 nm off*"
check_error centroid.empty {tl::check_centroid [dict create units {}]} "the plan has no units"

# Bounding box in both orders
check bbox.order.a {tl::bbox [dict create devices {} shapes {{m1 0 0 10 10} {m1 -5 3 2 40}}]} {-5 0 10 40}
check bbox.order.b {tl::bbox [dict create devices {} shapes {{m1 -5 3 2 40} {m1 0 0 10 10}}]} {-5 0 10 40}

# Device listing
set tl::devices {}
tl::draw [tl::quad -nx 3]
tl::draw [tl::pair -nx 1]
check listing.variants {lsort [dict keys $tl::devices]} {npn13G2_nx1 npn13G2_nx3}
check listing.line {tl::device_line npn13G2_nx3} {npn13G2_nx3 npn13G2 Nx=3 le=0.9u we=0.07u}

# Dense and channel forms
check_error form.unknown {tl::quad -form tight} "form must be dense or channel, got 'tight'"
check_error pair.form.unknown {tl::pair -form {}} "form must be dense or channel, got ''"
set plain [dict map {name -} {A - B - C - D -} {dict create C C$name B B$name E E$name}]
check form.channel.same {expr {[tl::quad -nx 2 -units 4 -rows 2 -form channel] eq [tl::hbt_rows {
    {dummy A B C D D C B A dummy} {dummy C D A B B A D C dummy}} $plain {A 2 B 2 C 2 D 2}]}} 1
check_error dummies.above {tl::quad -dummies 2} "dummies must be an integer from 0 to 1, got '2'"
check dummies.none.quad {llength [dict get [tl::quad -nx 2 -units 4 -dummies 0] devices]} 16
check dummies.none.ties {llength [dict get [tl::quad -nx 2 -units 4 -dummies 0] ties]} 0
check dummies.none.pair {llength [dict get [tl::pair -units {2 1} -dummies 0] devices]} 3
check dummies.none.centroid {tl::check_centroid [tl::quad -nx 1 -units 8 -rows 2 -dummies 0]} ok

# Dense rows share their substrate rings while the tracks fit between the emitter plates
proc origins {plan} {
    return [lsort -integer -unique [lmap device [dict get $plan devices] {dict get $device y}]]
}
check dense.rows.shared {origins [tl::quad -nx 1 -units 8 -rows 4]} {0 6660 12420 19080}
check channel.rows.apart {expr {[lindex [origins [tl::quad -nx 1 -units 8 -rows 4 -form channel]] 1] > 6660}} 1

# Collector and emitter tracks of Nx = 1 rows keep 1185 nm from each row's origin (the collector via
# at 985 nm and a 500 nm strap), which leaves 4290 nm between rings shared 6660 nm apart: eight
# tracks on a 510 nm pitch fit (3870 nm), nine need 4380 nm and part the rings by 90 nm, and ten
# need 4890 nm, 600 nm apart, inside the Activ space, so the rings part by 710 nm
proc distinct {count} {
    set nets {}
    set row dummy
    for {set k 0} {$k < $count} {incr k} {
        dict set nets U$k [dict create C C$k B B$k E E$k]
        lappend row U$k
    }
    lappend row dummy
    return [list [list $row [lreplace $row 0 0 dummy]] $nets [dict map {name terminals} $nets {set nx 1}]]
}
check dense.rows.fit {origins [tl::hbt_array dense {*}[distinct 4]]} {0 6660}
lassign [distinct 5] rows nets sizes
dict set nets U4 E E0
check dense.rows.spread {origins [tl::hbt_array dense $rows $nets $sizes]} {0 6750}
check dense.rows.ring.space {origins [tl::hbt_array dense {*}[distinct 5]]} {0 7370}

# Equal strap length for every device of a quad or pair, terminal by terminal, in an even row count
proc strap_totals {plan} {
    set sums {}
    foreach lead [dict get $plan leads] {
        lassign $lead unit terminal net x1 y1 x2 y2
        dict incr sums $terminal,$unit [expr {$y2 - $y1}]
    }
    set totals {}
    foreach terminal {C B E} {
        lappend totals [llength [lsort -unique [dict values [dict filter $sums key $terminal,*]]]]
    }
    return $totals
}
check dense.straps.equal.quad {strap_totals [tl::quad -nx 1 -units 16 -rows 4 -nets {A {E VSS} C {E VSS}}]} {1 1 1}
check dense.straps.equal.quad.nx2 {strap_totals [tl::quad -nx 2 -units 4 -rows 2]} {1 1 1}
check dense.straps.equal.pair {strap_totals [tl::pair -nx 2 -units {16 16} -rows 2]} {1 1 1}
check channel.straps.equal.quad {strap_totals [tl::quad -nx 1 -units 16 -rows 4 -form channel]} {1 1 1}

# Every strap at least 500 nm long (Metal2 area), in both forms
proc shortest {plan} {
    set least {}
    foreach lead [dict get $plan leads] {
        lassign $lead unit terminal net x1 y1 x2 y2
        set least [expr {$least eq "" ? $y2 - $y1 : min($least, $y2 - $y1)}]
    }
    return [expr {$least >= 500}]
}
check dense.straps.length.quad {shortest [tl::quad -nx 1 -units 16 -rows 4]} 1
check dense.straps.length.pair {shortest [tl::pair -nx {2 1} -units {2 2}]} 1

# Risers on both sides: every track of a net in more than one channel ends at mirrored risers
proc mirrored {plan} {
    set sums {}
    foreach track [dict get $plan tracks] {
        lassign $track net x1 y1 x2 y2
        if {[llength [lsearch -all -index 0 [dict get $plan tracks] $net]] > 1} {
            lappend sums [expr {$x1 + $x2}]
        }
    }
    return [llength [lsort -unique $sums]]
}
check dense.risers.mirrored.quad {mirrored [tl::quad -nx 1 -units 16 -rows 4 -nets {A {E VSS} C {E VSS}}]} 1
check dense.risers.mirrored.pair {mirrored [tl::pair -nx 2 -units {16 16} -rows 2]} 1
check channel.risers.right {expr {[mirrored [tl::quad -nx 1 -units 16 -rows 4 -form channel]] > 1}} 1

# Tracks on the ring's net tied to the ring on both sides, and no others
proc ties {plan} {
    set count 0
    lassign [tl::bbox $plan] left
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq "via1" && [lindex $shape 1] < $left + 700} {
            incr count
        }
    }
    return $count
}
set vss [tl::quad -nx 1 -units 16 -rows 4 -nets {A {E VSS} C {E VSS}}]
set vss_tracks [llength [lsearch -all -index 0 [dict get $vss tracks] VSS]]
check guard.tie.tracks {set vss_tracks} 2
check guard.tie.left {ties [tl::guard $vss]} 2
check guard.tie.both {expr {[llength [lsearch -all -index 0 [dict get [tl::guard $vss] shapes] via1]] - [llength [lsearch -all -index 0 [dict get $vss shapes] via1]]}} [expr {2 * $vss_tracks}]
check guard.tie.none {ties [tl::guard [tl::quad -nx 1 -units 16 -rows 4]]} 0
check guard.tie.other.net {ties [tl::guard $vss -net GND]} 0
check guard.tie.channel {ties [tl::guard [tl::pair -nx 2 -units {16 16} -rows 2 -form channel -nets {X1P X1N VSS}]]} 1
