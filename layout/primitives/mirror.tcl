# sg13_hv current mirror array: unit transistors in one or two rows around a shared channel
#
# Units of all devices sit on one grid filled point-symmetrically, so every device's
# centroid lies on the reference's. Each unit's gate fingers join in a poly bar on the
# outer side of its row, and its source and drain strips run on Metal2 straps to Metal3
# tracks in the channel. The second row is shifted in x so that its straps fall between
# those of the first row and both rows can share one track per net.

namespace eval tl {
    # sg13_hv PCell outline, read off the kit's pmosHV and nmosHV (Activ corner at the origin)
    variable mos {
        strip_x 70 strip_width 160 poly_x 340 poly_space 380 activ_extra 300 poly_overhang 180
        pmos {pcell pmosHV lmin 400 tgo_x 620 tgo_y 620 well 620 gap 700}
        nmos {pcell nmosHV lmin 450 tgo_x 270 tgo_y 520 well 0 gap 500}
    }
    variable strap_width 290
    variable metal_space 210
}

proc tl::mos_variant {type w l ng} {
    variable mos
    set pcell [dict get $mos $type pcell]
    set name [format "%s_w%s_l%s_ng%d" $pcell [tl::micron_name $w] [tl::micron_name $l] $ng]
    return [list $name $pcell [list w [tl::micron $w]u l [tl::micron $l]u ng $ng]]
}

# Strip and finger places of one unit, along x from its Activ corner
proc tl::mos_strips {l ng} {
    variable mos
    set step [expr {$l + [dict get $mos poly_space]}]
    set strips {}
    for {set k 0} {$k <= $ng} {incr k} {
        lappend strips [expr {[dict get $mos strip_x] + $k * $step + [dict get $mos strip_width] / 2}]
    }
    set fingers {}
    for {set k 0} {$k < $ng} {incr k} {
        lappend fingers [expr {[dict get $mos poly_x] + $k * $step}]
    }
    return [list $strips $fingers [expr {$ng * $step + [dict get $mos activ_extra]}]]
}

# Point-symmetric fill of a rows x columns grid; counts: device -> unit count
proc tl::symmetric_fill {counts rows columns} {
    set cells [expr {$rows * $columns}]
    set odd {}
    dict for {name count} $counts {
        if {$count % 2} {
            lappend odd $name
        }
    }
    if {[llength $odd] > 1} {
        tl::fail "unit counts {[dict values $counts]} cannot share one centroid on $rows x $columns units: [join $odd {, }] odd"
    }

    # Spread each device's pairs evenly along the first half, so that the devices interleave
    set slots {}
    set index 0
    dict for {name count} $counts {
        set pairs [expr {$count / 2}]
        for {set k 0} {$k < $pairs} {incr k} {
            lappend slots [list [expr {($k + 0.5) / $pairs}] $index $name]
        }
        incr index
    }
    set order [lmap slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {lindex $slot 2}]
    set grid [lrepeat $cells {}]
    for {set i 0} {$i < $cells / 2} {incr i} {
        lset grid $i [lindex $order $i]
        lset grid [expr {$cells - 1 - $i}] [lindex $order $i]
    }
    if {$cells % 2} {
        lset grid [expr {$cells / 2}] [lindex $odd 0]
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result [lrange $grid [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $result
}

proc tl::mirror {args} {
    variable mos
    variable strap_width
    variable metal_space
    variable track_pitch
    variable track_width

    set options [tl::options {-type nmos -w 10000 -l 2000 -ng 2 -ratios {1 1} -units 2 -rows 2 -dummies 1 -nets {} -bulk B} $args]
    set type [dict get $options -type]
    if {$type ni {nmos pmos}} {
        tl::fail "type must be nmos or pmos, got '$type'"
    }
    set ng [tl::integer ng [dict get $options -ng] 1 32]
    set w [dict get $options -w]
    set l [dict get $options -l]
    set lmin [dict get $mos $type lmin]
    if {![string is integer -strict $l] || $l < $lmin || $l > 20000 || $l % 10} {
        tl::fail "l must be a multiple of 10 nm from $lmin to 20000 nm for sg13_hv_$type, got '$l'"
    }
    if {![string is integer -strict $w] || $w % $ng || ($w / $ng) % 10} {
        tl::fail "w must be an integer in nm that splits into $ng fingers on the 10 nm grid, got '$w'"
    }
    set height [expr {$w / $ng}]
    if {$height < 300 || $height > 50000} {
        tl::fail "finger width w/ng must be 300 to 50000 nm, got $height"
    }
    set ratios [dict get $options -ratios]
    if {![llength $ratios]} {
        tl::fail "ratios must list the reference and at least one output, got an empty list"
    }
    if {[llength $ratios] < 2} {
        tl::fail "ratios must list the reference and at least one output, got '$ratios'"
    }
    foreach ratio $ratios {
        tl::integer ratio $ratio 1 16
    }
    set units [tl::integer units [dict get $options -units] 1 16]
    set rows [tl::integer rows [dict get $options -rows] 1 2]
    set dummies [tl::integer dummies [dict get $options -dummies] 0 1]

    # Net names in port order REF OUT1 ... OUTn S
    set names [list REF]
    for {set k 1} {$k < [llength $ratios]} {incr k} {
        lappend names OUT$k
    }
    lappend names S
    set given [dict get $options -nets]
    if {$given ne ""} {
        if {[llength $given] != [llength $names]} {
            tl::fail "nets renames REF, the outputs and S ([llength $names] names), got '$given'"
        }
        set names $given
    }
    set bulk [dict get $options -bulk]

    # Unit grid
    set counts {}
    foreach ratio $ratios name [lrange $names 0 end-1] {
        dict set counts $name [expr {$ratio * $units}]
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total % $rows} {
        tl::fail "$total units do not fill $rows rows"
    }
    set columns [expr {$total / $rows}]
    set grid [tl::symmetric_fill $counts $rows $columns]
    if {$dummies} {
        set grid [lmap row $grid {list dummy {*}$row dummy}]
    }

    lassign [tl::mos_strips $l $ng] strips fingers activ
    set gap [dict get $mos $type gap]
    set pitch [expr {$activ + $gap}]
    lassign [tl::mos_variant $type $w $l $ng] variant pcell parameters
    set source [lindex $names end]
    set reference [lindex $names 0]

    # Second row shift: the place that keeps its straps furthest from the first row's
    set shift 0
    if {$rows == 2} {
        set best -1
        for {set s 0} {$s < $pitch} {incr s 10} {
            set near $pitch
            foreach a $strips {
                foreach b $strips {
                    set d [expr {($a - $b - $s) % $pitch}]
                    set near [expr {min($near, $d, $pitch - $d)}]
                }
            }
            if {$near > $best} {
                set best $near
                set shift $s
            }
        }
        if {$best < $strap_width + $metal_space} {
            tl::fail "no shift of the second row keeps its straps $metal_space nm from the first row's; use one row"
        }
    }

    # Vertical stack, from the bottom: (tap, bar) row 0, channel, row 1 (bar, tap)
    set bar_low 250
    set bar_high 600
    set tap_low 1100
    set tap_high 1800
    set clear 700
    set tracks [list $reference $source {*}[lrange $names 1 end-1]]
    set channel [expr {([llength $tracks] - 1) * $track_pitch + $track_width}]
    if {$rows == 2} {
        set channel_y [expr {$height + $clear}]
        set row_y [list 0 [expr {$channel_y + $channel + $clear}]]
        set bar_side {below above}
    } else {
        set channel_y 0
        set row_y [list [expr {$channel + $clear}]]
        set bar_side {above}
    }
    set track_y {}
    set index 0
    foreach net $tracks {
        dict set track_y $net [expr {$channel_y + $index * $track_pitch}]
        incr index
    }

    set plan [dict create devices {} shapes {} labels {} units {} ties {} tracks {}]
    set straps {}
    set gate_lines {}
    set taps {}
    set right -1000000000
    set left 1000000000
    for {set r 0} {$r < [llength $grid]} {incr r} {
        set y [lindex $row_y $r]
        set side [lindex $bar_side $r]
        set sense [expr {$side eq "below" ? -1 : 1}]
        set edge [expr {$side eq "below" ? $y : $y + $height}]
        set x0 [expr {$r == 1 ? $shift : 0}]
        set active {}
        set column 0
        foreach name [lindex $grid $r] {
            set x [expr {$x0 + $column * $pitch}]
            set left [expr {min($left, $x)}]
            set right [expr {max($right, $x + $activ)}]
            dict lappend plan devices [dict create variant $variant pcell $pcell x $x y $y flip 0 \
                                           box [list $x $y [expr {$x + $activ}] [expr {$y + $height}]] parameters $parameters]

            # Gate fingers to the bar, one contact each
            foreach finger $fingers {
                set fx [expr {$x + $finger}]
                dict lappend plan shapes [tl::rect poly $fx [expr {$edge + $sense * 170}] [expr {$fx + $l}] [expr {$edge + $sense * $bar_low}]]
            }
            set bar_x1 [expr {$x + [lindex $fingers 0]}]
            set bar_x2 [expr {$x + [lindex $fingers end] + $l}]
            dict lappend plan shapes [tl::rect poly $bar_x1 [expr {$edge + $sense * $bar_low}] $bar_x2 [expr {$edge + $sense * $bar_high}]]
            set middle [expr {$edge + $sense * ($bar_low + $bar_high) / 2}]
            foreach finger $fingers {
                set cx [expr {$x + $finger + $l / 2}]
                dict lappend plan shapes [tl::rect pc [expr {$cx - 150}] [expr {$middle - 150}] [expr {$cx + 150}] [expr {$middle + 150}]]
            }

            # Source and drain strips: sources on even strips, so the outer ones
            set k 0
            foreach strip $strips {
                set sx [expr {$x + $strip}]
                if {$name eq "dummy" || $k % 2 == 0} {
                    set net $source
                } else {
                    set net $name
                }
                dict lappend plan shapes [tl::rect m1 [expr {$sx - 145}] $y [expr {$sx + 145}] [expr {$y + $height}]]
                dict lappend plan shapes [tl::rect via1 [expr {$sx - 145}] [expr {$y + 200}] [expr {$sx + 145}] [expr {$y + $height - 200}]]
                lappend straps [list $net [expr {$sx - 145}] $y $side $r]
                incr k
            }

            if {$name eq "dummy"} {
                # Dummy gate bar on its own, tied to the first source strip
                set sx [expr {$x + [lindex $strips 0]}]
                dict lappend plan shapes [tl::rect m1 $x [expr {$edge + $sense * 275}] [expr {$x + $activ}] [expr {$edge + $sense * 600}]]
                dict lappend plan shapes [tl::rect m1 [expr {$sx - 145}] $edge [expr {$sx + 145}] [expr {$edge + $sense * 275}]]
            } else {
                dict lappend plan units [list $name [expr {$x + $activ / 2}] [expr {$y + $height / 2}]]
                lappend active $x
            }
            incr column
        }

        # Gate bar across the active units, with a Metal2 line above it that passes the dummies
        set low [expr {min($edge + $sense * 275, $edge + $sense * 600)}]
        set high [expr {max($edge + $sense * 275, $edge + $sense * 600)}]
        set first [lindex $active 0]
        set last [expr {[lindex $active end] + $activ}]
        dict lappend plan shapes [tl::rect m1 $first $low $last $high]
        foreach x $active {
            set cx [expr {$x + $activ / 2}]
            dict lappend plan shapes [tl::rect via1 [expr {$cx - 145}] $low [expr {$cx + 145}] $high]
        }
        lappend gate_lines [list $first $low $high]

        # Tap along the outer side
        set t1 [expr {$edge + $sense * $tap_low}]
        set t2 [expr {$edge + $sense * $tap_high}]
        lappend taps [list [expr {min($t1, $t2)}] [expr {max($t1, $t2)}]]
    }

    # Straps from each strip to its track
    foreach strap $straps {
        lassign $strap net x1 y side r
        set ty [dict get $track_y $net]
        if {$side eq "below"} {
            set start $y
            set end [expr {$ty + $track_width}]
        } else {
            set start $ty
            set end [expr {$y + $height}]
        }
        dict lappend plan shapes [tl::rect m2 $x1 $start [expr {$x1 + $strap_width}] $end]
        dict lappend plan shapes [tl::rect via2 $x1 $ty [expr {$x1 + $strap_width}] [expr {$ty + $track_width}]]
        dict lappend extent $net $x1 [expr {$x1 + $strap_width}]
    }

    # Same-row straps sit on their strips; check the rows against each other
    tl::check_straps $straps $track_y $rows

    # Gate riser at the right: gate lines of both rows and the reference track
    set riser [expr {$right + 800}]
    set levels {}
    foreach line $gate_lines {
        lassign $line first low high
        dict lappend plan shapes [tl::rect m2 $first $low [expr {$riser + $strap_width}] $high]
        lappend levels $low $high
    }
    set ref_y [dict get $track_y $reference]
    lappend levels $ref_y [expr {$ref_y + $track_width}]
    set levels [lsort -integer $levels]
    dict lappend plan shapes [tl::rect m2 $riser [lindex $levels 0] [expr {$riser + $strap_width}] [lindex $levels end]]
    dict lappend plan shapes [tl::rect via2 $riser $ref_y [expr {$riser + $strap_width}] [expr {$ref_y + $track_width}]]
    dict lappend extent $reference $riser [expr {$riser + $strap_width}]

    # Tracks and their labels at the left end
    dict for {net xs} $extent {
        set xs [lsort -integer $xs]
        set ty [dict get $track_y $net]
        dict lappend plan shapes [tl::rect m3 [lindex $xs 0] $ty [lindex $xs end] [expr {$ty + $track_width}]]
        dict lappend plan tracks [list $net [lindex $xs 0] $ty [lindex $xs end] [expr {$ty + $track_width}]]
        dict lappend plan labels [list $net m3 [lindex $xs 0] $ty [expr {[lindex $xs 0] + $strap_width}] [expr {$ty + $track_width}]]
    }

    # Taps joined by a Metal2 riser at the left; n+ in the well for pmos, p+ for nmos
    set tap_left [expr {$left - 1200}]
    set tap_right [expr {$right}]
    set diffusion [expr {$type eq "pmos" ? "nsd" : "psd"}]
    set contact [expr {$type eq "pmos" ? "nsc" : "psc"}]
    set levels {}
    foreach tap $taps {
        lassign $tap t1 t2
        dict lappend plan shapes [tl::rect $diffusion $tap_left $t1 $tap_right $t2]
        dict lappend plan shapes [tl::rect $contact [expr {$tap_left + 200}] [expr {$t1 + 200}] [expr {$tap_right - 200}] [expr {$t2 - 200}]]
        dict lappend plan shapes [tl::rect m1 [expr {$tap_left + 150}] [expr {$t1 + 150}] [expr {$tap_right - 150}] [expr {$t2 - 150}]]
        dict lappend plan shapes [tl::rect via1 [expr {$tap_left + 150}] [expr {$t1 + 150}] [expr {$tap_left + 440}] [expr {$t2 - 150}]]
        lappend levels [expr {$t1 + 150}] [expr {$t2 - 150}]
    }
    set levels [lsort -integer $levels]
    set riser [tl::rect m2 [expr {$tap_left + 150}] [lindex $levels 0] [expr {$tap_left + 440}] [lindex $levels end]]
    dict lappend plan shapes $riser
    dict set plan tap_riser [lrange $riser 1 4]
    lassign [lindex $taps 0] t1 t2
    dict lappend plan labels [list $bulk m1 [expr {$tap_left + 600}] [expr {$t1 + 150}] [expr {$tap_left + 1000}] [expr {$t2 - 150}]]

    # The well covers every unit and tap
    if {$type eq "pmos"} {
        set margin [dict get $mos pmos well]
        set bottom [expr {min([lindex [lindex $taps 0] 0], [lindex $row_y 0] - $margin)}]
        set top [expr {max([lindex [lindex $taps end] 1], [lindex $row_y end] + $height + $margin)}]
        dict lappend plan shapes [tl::rect nwell [expr {$tap_left - 300}] [expr {$bottom - 300}] [expr {$right + $margin}] [expr {$top + 300}]]
    }
    return $plan
}

# Straps of different nets from the two rows must keep the metal space where their spans overlap
proc tl::check_straps {straps track_y rows} {
    variable strap_width
    variable metal_space
    if {$rows < 2} {
        return
    }
    set spans {0 {} 1 {}}
    foreach strap $straps {
        lassign $strap net x1 y side r
        set ty [dict get $track_y $net]
        dict lappend spans $r [list $net $x1 $ty]
    }
    foreach a [dict get $spans 0] {
        lassign $a net_a xa ya
        foreach b [dict get $spans 1] {
            lassign $b net_b xb yb
            # Row 0 straps rise to their track, row 1 straps come down to theirs
            if {$net_a eq $net_b || $yb > $ya} {
                continue
            }
            if {abs($xa - $xb) < $strap_width + $metal_space} {
                tl::fail "straps of $net_a and $net_b at x = $xa and $xb nm overlap in the channel"
            }
        }
    }
}
