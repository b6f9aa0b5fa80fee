# Common-centroid array of MIM capacitor units (kit PCell cmim, library SG13_dev) in a ring of dummies
#
# Every unit is its own cmim instance on one pitch. Each map row carries two TopMetal2 tracks, a
# quarter pitch either side of the row's centre line; a unit joins the track of its capacitor
# through TopVia2 on its own top plate. Tracks leave the array sideways to a spine per capacitor:
# a TopMetal2 spine over the dummy column where a side serves one capacitor, else TopMetal1 spines
# outside the ring that the tracks cross over. Bottom plates lie on one Metal5 sheet, and the
# dummies' top plates are strapped in TopMetal1 across the ring's gaps to TopVia1 onto that sheet.
# A map is refused when its capacitors would carry unequal wiring per unit (tl::cap_balance).

namespace eval tl {
    # cmim outline, read off the kit's PCell (nm, origin at the MIM corner): Metal5 reaches
    # bottom_margin beyond the MIM; the TopMetal1 plate covers a grid of Vmim squares, see
    # tl::cmim_plate. Sizes as devices.py holds them: 1.14 um at least, 8 pF at most at 1.5 fF/um2.
    variable cmim {
        min 1140 grid 10 max_c_ff 8000 c_area 1.5 c_perimeter 0.04
        bottom_margin 600
        via 420 via_space 840 via_margin 360 plate_over 420
    }

    # Kit rules that set the pitch and the wiring (nm). The via areas are Magic's contact areas,
    # which hold one cut inside a border: TopVia1 420 in 620, TopVia2 900 in 1900.
    variable cmim_rules {
        min_area 1300000 mim_space 600 mim_tm1 600
        tm1_width 1640 tm1_space 1640
        tm2_width 2000 tm2_space 2000
        tv1_area 620 tv2 900 tv2_space 1060 tv2_area 1900
    }

    # Wiring estimate in fF: per unit, and per um of plate edge facing another net's plate, of
    # track in a row shared with another capacitor or alone in its row, of track beside another
    # net's track (or the ring) across a row boundary, of track beyond the array, and of spine.
    # The figures were fitted to Magic's extraction of test arrays of 8 um units. The limit on the
    # spread of wiring per unit, in % of a unit, is half the 1% ratio row, which leaves the rest
    # for the estimate's own error and for mismatch.
    variable cmim_wiring {
        unit 0.960 edge 0.0804 shared 0.0879 alone 0.0168 beside 0.0577 reach 0.0736 spine_tm2 0.105 spine_tm1 0.344
        limit 0.5
    }
}

proc tl::cmim_rule {name} {
    variable cmim_rules
    return [dict get $cmim_rules $name]
}

# The PCell's TopMetal1 plate along one side of the MIM: {low high} from the MIM corner.
# As the PCell's generateVias: as many Vmim as fit with via_margin, centred, and the plate
# plate_over beyond the outer vias.
proc tl::cmim_plate {size} {
    variable cmim
    dict with cmim {
        set step [expr {$via + $via_space}]
        set count [expr {($size - 2 * $via_margin + $via_space) / $step}]
        set offset [expr {($size - ($count * $step - $via_space + 2 * $via_margin)) / 2}]
        set low [expr {$via_margin - $plate_over + $offset}]
    }
    return [list $low [expr {$size - $low}]]
}

proc tl::cmim_variant {w l} {
    return cmim_w[tl::micron_name $w]_l[tl::micron_name $l]
}

# Checks w and l against the PCell's range and the kit's MIM area rule
proc tl::cmim_check {w l} {
    variable cmim
    foreach name {w l} value [list $w $l] {
        if {![string is integer -strict $value]} {
            tl::fail "cmim $name must be an integer in nm, got '$value'"
        }
        if {$value < [dict get $cmim min]} {
            tl::fail "cmim $name must be at least [dict get $cmim min] nm, the PCell's minimum, got '$value'"
        }
        if {$value % [dict get $cmim grid]} {
            tl::fail "cmim $name must be a multiple of [dict get $cmim grid] nm, got '$value'"
        }
    }
    set c [expr {$w * $l * 1e-6 * [dict get $cmim c_area]}]
    if {$c > [dict get $cmim max_c_ff]} {
        tl::fail [format "cmim %s x %s nm is %.5g pF, above the PCell's %g pF" $w $l [expr {$c / 1000}] \
                      [expr {[dict get $cmim max_c_ff] / 1000.0}]]
    }
    if {$w * $l < [tl::cmim_rule min_area]} {
        tl::fail [format "cmim %s x %s nm is %.4f um2, below the kit's MIM area of %.2f um2 (MIM.f)" $w $l \
                      [expr {$w * $l * 1e-6}] [expr {[tl::cmim_rule min_area] * 1e-6}]]
    }
}

# Checks the map; returns {rows columns} and leaves the letters per row to the caller
proc tl::cap_map {map} {
    if {[catch {llength $map} count] || $count == 0} {
        tl::fail "the map is empty; give a list of rows of capacitor letters such as {ABBA BAAB}"
    }
    set columns [string length [lindex $map 0]]
    if {$columns == 0} {
        tl::fail "the map is empty; give a list of rows of capacitor letters such as {ABBA BAAB}"
    }
    set index 0
    foreach row $map {
        incr index
        if {[string length $row] != $columns} {
            tl::fail "map rows must be of equal length: row 1 holds $columns units, row $index '$row' holds [string length $row]"
        }
        if {![regexp {^[A-Z]+$} $row]} {
            regexp {[^A-Z]} $row bad
            tl::fail "map row $index '$row' holds '$bad', which is not a capacitor letter (A to Z)"
        }
        set letters [lsort -unique [split $row {}]]
        if {[llength $letters] > 2} {
            tl::fail "map row $index '$row' holds capacitors [join $letters {, }]; a row carries two top-plate tracks, so two capacitors at most"
        }
    }
    return [list $count $columns]
}

# Fails when a capacitor's unit centroid lies more than half a pitch off the centre of all units
proc tl::cap_centroid {map} {
    set units {}
    set r 0
    foreach row $map {
        set c 0
        foreach letter [split $row {}] {
            lappend units [list $letter $c $r]
            incr c
        }
        incr r
    }
    set offsets [tl::centroid_offsets [dict create units $units]]
    foreach letter [lsort [dict keys $offsets]] {
        set offset [dict get $offsets $letter]
        if {$offset > 0.5 + 1e-9} {
            tl::fail [format "capacitor %s has its unit centroid %.3f pitches off the centre of all units, more than half a pitch, so the map cannot be common-centroid" $letter $offset]
        }
    }
}

# Fails when the estimated wiring per unit of two capacitors differs by more than the limit, and
# returns {letter fF ...}, the wiring per unit. counts holds letter,units and letter,KIND in nm;
# rows holds {map_row units} for each track of a letter.
proc tl::cap_balance {counts rows w l} {
    variable cmim
    variable cmim_wiring
    set unit_ff [expr {$w * $l * 1e-6 * [dict get $cmim c_area] + 2 * ($w + $l) * 1e-3 * [dict get $cmim c_perimeter]}]
    set per_unit {}
    foreach letter [lsort [dict keys $rows]] {
        set units [dict get $counts $letter,units]
        set sum [expr {[dict get $cmim_wiring unit] * $units}]
        foreach kind {edge shared alone beside reach spine_tm2 spine_tm1} {
            if {[dict exists $counts $letter,$kind]} {
                set sum [expr {$sum + [dict get $cmim_wiring $kind] * [dict get $counts $letter,$kind] * 1e-3}]
            }
        }
        dict set per_unit $letter [expr {$sum / $units}]
    }

    set high [lindex [lsort -real -stride 2 -index 1 -decreasing $per_unit] 0]
    set low [lindex [lsort -real -stride 2 -index 1 $per_unit] 0]
    set spread [expr {100 * ([dict get $per_unit $high] - [dict get $per_unit $low]) / $unit_ff}]
    if {$spread > [dict get $cmim_wiring limit]} {
        set told {}
        foreach letter [list $high $low] {
            set tracks [lsort -integer -index 0 [dict get $rows $letter]]
            lappend told [format "%s has %d units on tracks in rows %s with %s units" $letter \
                              [dict get $counts $letter,units] [join [lmap track $tracks {lindex $track 0}] {, }] \
                              [join [lmap track $tracks {lindex $track 1}] {, }]]
        }
        tl::fail [format "capacitors %s and %s differ by %.2f%% of a %.2f fF unit in wiring per unit (%.2f and %.2f fF), more than %s%%. %s, and %s. Every capacitor needs the same share per unit of shared rows, unlike neighbours and spine" \
                      $high $low $spread $unit_ff [dict get $per_unit $high] [dict get $per_unit $low] \
                      [dict get $cmim_wiring limit] [lindex $told 0] [lindex $told 1]]
    }
    return $per_unit
}

proc tl::caparray {args} {
    variable cmim
    set options [tl::options {-w 8000 -l 8000 -map {} -dummy_ring 1} $args]
    set w [dict get $options -w]
    set l [dict get $options -l]
    tl::cmim_check $w $l
    set map [dict get $options -map]
    lassign [tl::cap_map $map] rows columns
    set ring [tl::integer dummy_ring [dict get $options -dummy_ring] 0 1]
    tl::cap_centroid $map

    # Top plate and the TopMetal1 landing of the TopVia2 areas; pitch from the plate and the rules
    set tv2_area [tl::cmim_rule tv2_area]
    set tv2_step [expr {[tl::cmim_rule tv2] + [tl::cmim_rule tv2_space]}]
    lassign [tl::cmim_plate $w] px1 px2
    lassign [tl::cmim_plate $l] py1 py2
    set cuts [expr {max(1, min(2, ($px2 - $px1 - $tv2_area + $tv2_step) / $tv2_step))}]
    set via_length [expr {$tv2_area + ($cuts - 1) * $tv2_step}]
    set lx1 [expr {min($px1, ($w - $via_length) / 2)}]
    set lx2 [expr {$w - $lx1}]
    set tm1_space [tl::cmim_rule tm1_space]
    set tm2_width [tl::cmim_rule tm2_width]
    set tm2_space [tl::cmim_rule tm2_space]
    set pitch_x [expr {max($w + [tl::cmim_rule mim_space], $lx2 - $lx1 + $tm1_space)}]
    set pitch_y [expr {max($l + [tl::cmim_rule mim_space], $py2 - $py1 + $tm1_space, 2 * ($tm2_width + $tm2_space))}]
    # Two tracks a quarter pitch off the centre line, on the 5 nm grid
    set track [expr {5 * ($pitch_y / 20)}]
    set ly1 [expr {min($py1, $l / 2 - $track - $tv2_area / 2)}]
    set ly2 [expr {$l - $ly1}]

    set margin [dict get $cmim bottom_margin]
    set count_x [expr {$columns + 2 * $ring}]
    set count_y [expr {$rows + 2 * $ring}]
    set size [list w [string map {p .} [tl::micron_name $w]]u l [string map {p .} [tl::micron_name $l]]u]
    set variant [tl::cmim_variant $w $l]

    # Units: grid row 0 at the bottom, so the first map row is the top row
    set plan [dict create devices {} shapes {} labels {} units {} pitch [list $pitch_x $pitch_y]]
    set letter_at {}
    for {set gy 0} {$gy < $count_y} {incr gy} {
        for {set gx 0} {$gx < $count_x} {incr gx} {
            set x [expr {$gx * $pitch_x}]
            set y [expr {$gy * $pitch_y}]
            dict lappend plan devices [dict create variant $variant pcell cmim x $x y $y flip 0 \
                                           box [list [expr {$x - $margin}] [expr {$y - $margin}] \
                                                    [expr {$x + $w + $margin}] [expr {$y + $l + $margin}]] \
                                           parameters $size]
            set row [expr {$rows - 1 - ($gy - $ring)}]
            set column [expr {$gx - $ring}]
            if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
                set letter [string index [lindex $map $row] $column]
                dict set letter_at $gx,$gy $letter
                dict lappend plan units [list $letter [expr {$x + $w / 2}] [expr {$y + $l / 2}]]
            }
        }
    }

    # Wiring counts: units, and plate edges facing another net (a dummy is BOT)
    set counts {}
    set plate_x [expr {$px2 - $px1}]
    set plate_y [expr {$py2 - $py1}]
    dict for {at letter} $letter_at {
        lassign [split $at ,] gx gy
        dict incr counts $letter,units
        foreach {dx dy length} [list 1 0 $plate_y -1 0 $plate_y 0 1 $plate_x 0 -1 $plate_x] {
            set next [expr {$gx + $dx}],[expr {$gy + $dy}]
            set unlike [expr {[dict exists $letter_at $next] ? [dict get $letter_at $next] ne $letter : $ring}]
            if {$unlike} {
                dict incr counts $letter,edge $length
            }
        }
    }

    # Shapes by layer; they are painted sheet first, then TopMetal1, vias over the metals they join
    set m6 {}
    set v5 {}
    set m7 {}
    set v6 {}

    # Landings where the TopVia2 areas reach past the PCell's plate
    if {$lx1 < $px1 || $ly1 < $py1} {
        for {set gy 0} {$gy < $count_y} {incr gy} {
            for {set gx 0} {$gx < $count_x} {incr gx} {
                set x [expr {$gx * $pitch_x}]
                set y [expr {$gy * $pitch_y}]
                lappend m6 [tl::rect m6 [expr {$x + $lx1}] [expr {$y + $ly1}] [expr {$x + $lx2}] [expr {$y + $ly2}]]
            }
        }
    }

    # Dummy ties: a TopMetal1 strap across each gap of the ring, TopVia1 onto Metal5 in the gap
    if {$ring} {
        set half [expr {$tm1_space / 2}]
        set cut [expr {[tl::cmim_rule tv1_area] / 2}]
        set gaps {}
        for {set gx 0} {$gx < $count_x - 1} {incr gx} {
            foreach gy [lsort -unique [list 0 [expr {$count_y - 1}]]] {
                lappend gaps [list $gx $gy 1 0]
            }
        }
        for {set gy 0} {$gy < $count_y - 1} {incr gy} {
            foreach gx [lsort -unique [list 0 [expr {$count_x - 1}]]] {
                lappend gaps [list $gx $gy 0 1]
            }
        }
        foreach gap_at $gaps {
            lassign $gap_at gx gy dx dy
            set x [expr {$gx * $pitch_x}]
            set y [expr {$gy * $pitch_y}]
            if {$dx} {
                set cy [expr {$y + $l / 2}]
                set gap [expr {$x + ($w + $pitch_x) / 2}]
                lappend m6 [tl::rect m6 [expr {$x + $lx2 - $half}] [expr {$cy - $half}] \
                                [expr {$x + $pitch_x + $lx1 + $half}] [expr {$cy + $half}]]
                lappend v5 [tl::rect via5 [expr {$gap - $cut}] [expr {$cy - $cut}] [expr {$gap + $cut}] [expr {$cy + $cut}]]
            } else {
                set cx [expr {$x + $w / 2}]
                set gap [expr {$y + ($l + $pitch_y) / 2}]
                lappend m6 [tl::rect m6 [expr {$cx - $half}] [expr {$y + $ly2 - $half}] \
                                [expr {$cx + $half}] [expr {$y + $pitch_y + $ly1 + $half}]]
                lappend v5 [tl::rect via5 [expr {$cx - $cut}] [expr {$gap - $cut}] [expr {$cx + $cut}] [expr {$gap + $cut}]]
            }
        }
    }

    # Tracks: in a row and in its mirror row about the array's centre line, the first capacitor in
    # letter order takes the same slot, lower in the outermost pair of rows and alternating inwards.
    # Mirror rows that swap the capacitors, such as ABBA and BAAB, then give each the other's tracks.
    set letters [lsort -unique [split [join $map {}] {}]]
    set tracks {}
    set track_rows {}
    set slots {}
    set row_length [expr {$columns * $pitch_x}]
    for {set r 0} {$r < $rows} {incr r} {
        set gy [expr {$ring + $r}]
        set text [lindex $map [expr {$rows - 1 - $r}]]
        set names [lsort -unique [split $text {}]]
        set slot [expr {min($r, $rows - 1 - $r) % 2}]
        set kind [expr {[llength $names] == 2 ? "shared" : "alone"}]
        foreach name $names {
            set ty [expr {$gy * $pitch_y + $l / 2 + ($slot ? $track : -$track)}]
            dict lappend tracks $name [list $gy $ty]
            dict lappend track_rows $name [list [expr {$rows - $r}] [regexp -all $name $text]]
            dict set slots [expr {2 * $r + $slot}] $name
            dict incr counts $name,$kind $row_length
            set slot [expr {1 - $slot}]
        }
    }

    # A track's neighbours across the row boundaries: another net's track, or the ring
    dict for {position name} $slots {
        foreach other [list [expr {$position - 1}] [expr {$position + 1}]] {
            if {$other / 2 == $position / 2} {
                continue
            }
            if {$other < 0 || $other >= 2 * $rows} {
                set unlike $ring
            } else {
                set unlike [expr {[dict exists $slots $other] && [dict get $slots $other] ne $name}]
            }
            if {$unlike} {
                dict incr counts $name,beside $row_length
            }
        }
    }

    # Sides: letters alternate left and right; a side of one capacitor has a TopMetal2 spine
    set first_x [expr {$ring * $pitch_x + $lx1}]
    set last_x [expr {($ring + $columns - 1) * $pitch_x + $lx2}]
    set outer_left [expr {min($lx1 - $tm1_space, -[tl::cmim_rule mim_tm1])}]
    set outer_right [expr {($count_x - 1) * $pitch_x + $w - $outer_left}]
    set sides [dict create left {} right {}]
    set index 0
    foreach letter $letters {
        dict lappend sides [expr {$index % 2 ? "right" : "left"}] $letter
        incr index
    }
    set sheet_x1 [expr {-$margin}]
    set sheet_x2 [expr {($count_x - 1) * $pitch_x + $w + $margin}]
    set spine_width $tv2_area
    foreach side {left right} {
        set names [dict get $sides $side]
        set k 0
        foreach name $names {
            # A spine spans its own tracks only, so that its length follows the capacitor's rows
            set levels [lsort -integer [lmap entry [dict get $tracks $name] {lindex $entry 1}]]
            set low [expr {[lindex $levels 0] - $tm2_width / 2}]
            set high [expr {[lindex $levels end] + $tm2_width / 2}]
            if {[llength $names] == 1} {
                # TopMetal2 spine a track space beyond the other capacitors' track ends
                if {$side eq "left"} {
                    set s2 [expr {$first_x - $tm2_space}]
                    set s1 [expr {$s2 - $tm2_width}]
                } else {
                    set s1 [expr {$last_x + $tm2_space}]
                    set s2 [expr {$s1 + $tm2_width}]
                }
                lappend m7 [tl::rect m7 $s1 $low $s2 $high]
                dict incr counts $name,spine_tm2 [expr {$high - $low}]
                set label_layer m7
                set sheet_x1 [expr {min($sheet_x1, $s1 - $margin)}]
                set sheet_x2 [expr {max($sheet_x2, $s2 + $margin)}]
            } else {
                # TopMetal1 spines outside the ring, TopMetal1 space apart
                if {$side eq "left"} {
                    set s2 [expr {$outer_left - $k * ($spine_width + $tm1_space)}]
                    set s1 [expr {$s2 - $spine_width}]
                } else {
                    set s1 [expr {$outer_right + $k * ($spine_width + $tm1_space)}]
                    set s2 [expr {$s1 + $spine_width}]
                }
                lappend m6 [tl::rect m6 $s1 $low $s2 $high]
                dict incr counts $name,spine_tm1 [expr {$high - $low}]
                foreach ty $levels {
                    lappend v6 [tl::rect via6 $s1 [expr {$ty - $tv2_area / 2}] $s2 [expr {$ty + $tv2_area / 2}]]
                }
                set label_layer m6
                set sheet_x1 [expr {min($sheet_x1, $s1 - $margin)}]
                set sheet_x2 [expr {max($sheet_x2, $s2 + $margin)}]
            }
            foreach entry [dict get $tracks $name] {
                lassign $entry gy ty
                if {$side eq "left"} {
                    lappend m7 [tl::rect m7 $s1 [expr {$ty - $tm2_width / 2}] $last_x [expr {$ty + $tm2_width / 2}]]
                    dict incr counts $name,reach [expr {$first_x - $s1}]
                } else {
                    lappend m7 [tl::rect m7 $first_x [expr {$ty - $tm2_width / 2}] $s2 [expr {$ty + $tm2_width / 2}]]
                    dict incr counts $name,reach [expr {$s2 - $last_x}]
                }
                # TopVia2 on each unit of the capacitor in the row
                for {set gx $ring} {$gx < $ring + $columns} {incr gx} {
                    if {[dict get $letter_at $gx,$gy] eq $name} {
                        set cx [expr {$gx * $pitch_x + $w / 2}]
                        lappend v6 [tl::rect via6 [expr {$cx - $via_length / 2}] [expr {$ty - $tv2_area / 2}] \
                                        [expr {$cx + $via_length / 2}] [expr {$ty + $tv2_area / 2}]]
                    }
                }
            }
            dict lappend plan labels [list T$name $label_layer $s1 $low $s2 [expr {$low + $spine_width}]]
            incr k
        }
    }

    dict set plan wiring [tl::cap_balance $counts $track_rows $w $l]

    set sheet_y1 [expr {-$margin}]
    set sheet_y2 [expr {($count_y - 1) * $pitch_y + $l + $margin}]
    set sheet [tl::rect m5 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2]
    dict set plan shapes [list $sheet {*}$m6 {*}$v5 {*}$m7 {*}$v6]
    dict lappend plan labels [list BOT m5 $sheet_x1 $sheet_y1 [expr {$sheet_x1 + 1000}] [expr {$sheet_y1 + 1000}]]
    return $plan
}
