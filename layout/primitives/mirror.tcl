# sg13_hv current mirror array: unit transistors on a point-symmetric grid, in one of two forms
#
# Units of all devices sit on one grid filled point-symmetrically, so every device's centroid lies
# on the reference's. The dense form stacks its rows with no channel: each strip carries a Metal2
# strap over its own height, and the row's nets run on Metal3 tracks over the row, joined from row
# to row by risers on both sides. The channel form puts one or two rows around a channel of shared
# tracks, the second row shifted in x so that its straps fall between those of the first.

namespace eval tl {
    # sg13_hv PCell outline, read off the kit's pmosHV and nmosHV (Activ corner at the origin)
    variable mos {
        strip_x 70 strip_width 160 poly_x 340 poly_space 380 activ_extra 300 poly_overhang 180
        pmos {pcell pmosHV lmin 400 tgo_x 620 tgo_y 620 well 620 gap 700}
        nmos {pcell nmosHV lmin 450 tgo_x 270 tgo_y 520 well 0 gap 500}
    }
    variable strap_width 290
    variable metal_space 210

    # Dense form (nm): a tap 1100 from the rows on either side and 700 high, 600 between rows with
    # no tap so that their gate poly ends clear, taps 600 beyond the outer units, risers on a 500 pitch
    # from 300 outside them
    variable dense {
        between {tap 2900 none 600} beyond {tap 1800 none 0}
        tap_low 1100 tap_high 1800 tap_overhang 600 riser_clear 300 riser_pitch 500
    }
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

# A dummy's gate bar on its own, tied to its first source strip at strip (from x)
proc tl::mos_dummy_gate {x strip activ edge sense} {
    set sx [expr {$x + $strip}]
    return [list [tl::rect m1 $x [expr {$edge + $sense * 275}] [expr {$x + $activ}] [expr {$edge + $sense * 600}]] \
                [tl::rect m1 [expr {$sx - 145}] $edge [expr {$sx + 145}] [expr {$edge + $sense * 275}]]]
}

# Metal1 gate bar of a row across its active units, a Via1 on each; returns {low high shapes}
proc tl::mos_gate_bar {active activ edge sense} {
    set low [expr {min($edge + $sense * 275, $edge + $sense * 600)}]
    set high [expr {max($edge + $sense * 275, $edge + $sense * 600)}]
    set shapes [list [tl::rect m1 [lindex $active 0] $low [expr {[lindex $active end] + $activ}] $high]]
    foreach x $active {
        set cx [expr {$x + $activ / 2}]
        lappend shapes [tl::rect via1 [expr {$cx - 145}] $low [expr {$cx + 145}] $high]
    }
    return [list $low $high $shapes]
}

proc tl::mirror {args} {
    variable mos

    set options [tl::options {-type nmos -w 10000 -l 2000 -ng 2 -ratios {1 1} -units 2 -rows {} -dummies 1 -nets {} -bulk B -form dense} $args]
    set form [dict get $options -form]
    if {$form ni {dense channel}} {
        tl::fail "form must be dense or channel, got '$form'"
    }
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
    set most [expr {$form eq "dense" ? 8 : 2}]
    set rows [dict get $options -rows]
    if {$rows ne ""} {
        tl::integer rows $rows 1 $most
    }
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

    set counts {}
    foreach ratio $ratios name [lrange $names 0 end-1] {
        dict set counts $name [expr {$ratio * $units}]
    }
    set spec [dict create type $type w $w l $l ng $ng height $height names $names counts $counts \
                  dummies $dummies bulk [dict get $options -bulk]]
    if {$rows ne ""} {
        return [tl::mirror_$form $spec $rows]
    }

    # Default rows. Odd counts rule out every row count alike, so they are named before any row
    # count is tried; otherwise the first failing candidate would report a fill problem instead.
    set odd [dict keys [dict filter $counts script {name count} {expr {$count % 2}}]]
    if {[llength $odd] > 1} {
        tl::fail "unit counts {[dict values $counts]} cannot share one centroid in any number of rows: [join $odd {, }] odd"
    }
    if {$form eq "channel"} {
        if {[llength $odd]} {
            tl::fail "unit counts {[dict values $counts]} cannot share one centroid on the channel form's 2 rows: [join $odd {, }] odd"
        }
        return [tl::mirror_channel $spec 2]
    }

    # Dense rows: the squarest box among the row counts that the units fill
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set plans {}
    set boxes {}
    set refused {}
    for {set count 1} {$count <= $most} {incr count} {
        if {$total % $count} {
            continue
        }
        if {[catch {tl::mirror_dense $spec $count} plan caught]} {
            if {[dict get $caught -errorcode] ne {TL PARAMETER}} {
                return -options $caught $plan
            }
            lappend refused $plan
            continue
        }
        dict set plans $count $plan
        dict set boxes $count [tl::bbox $plan]
    }
    if {![dict size $plans]} {
        tl::fail [lindex $refused 0]
    }
    return [dict get $plans [tl::squarest $boxes]]
}

# Unit grid of a row count, with a dummy at each row end
proc tl::mirror_grid {spec rows} {
    set counts [dict get $spec counts]
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total % $rows} {
        tl::fail "$total units do not fill $rows rows"
    }
    set grid [tl::symmetric_fill $counts $rows [expr {$total / $rows}]]
    if {[dict get $spec dummies]} {
        set grid [lmap row $grid {list dummy {*}$row dummy}]
    }
    return $grid
}

# Channel form: one or two rows around a channel of shared tracks
proc tl::mirror_channel {spec rows} {
    variable mos
    variable strap_width
    variable metal_space
    variable track_pitch
    variable track_width
    dict with spec {}
    set grid [tl::mirror_grid $spec $rows]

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
                dict lappend plan shapes {*}[tl::mos_dummy_gate $x [lindex $strips 0] $activ $edge $sense]
            } else {
                dict lappend plan units [list $name [expr {$x + $activ / 2}] [expr {$y + $height / 2}]]
                lappend active $x
            }
            incr column
        }

        # Gate bar across the active units, with a Metal2 line above it that passes the dummies
        lassign [tl::mos_gate_bar $active $activ $edge $sense] low high bar
        dict lappend plan shapes {*}$bar
        lappend gate_lines [list [lindex $active 0] $low $high]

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
    set source_y [dict get $track_y $source]
    if {$source eq $bulk} {
        lappend levels $source_y [expr {$source_y + $track_width}]
    }
    set levels [lsort -integer $levels]
    set riser [tl::rect m2 [expr {$tap_left + 150}] [lindex $levels 0] [expr {$tap_left + 440}] [lindex $levels end]]
    dict lappend plan shapes $riser
    dict set plan tap_riser [lrange $riser 1 4]

    # Source on the bulk net: its track carried on to the tap riser
    if {$source eq $bulk} {
        set start [lindex [lsearch -inline -index 0 [dict get $plan tracks] $source] 1]
        lassign [lrange $riser 1 4] rx1 - rx2
        dict lappend plan shapes [tl::rect m3 $rx1 $source_y $start [expr {$source_y + $track_width}]] \
            [tl::rect via2 $rx1 $source_y $rx2 [expr {$source_y + $track_width}]]
    }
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

# What lies below, between and above the rows of the dense form, from the bottom: tap or none.
# Every row needs a tap beside it for latch-up, and the spacings must read the same from either
# end, so that the point-symmetric fill keeps every centroid in the middle. The lowest such stack
# wins, the first one found on a tie.
proc tl::mirror_stack {rows} {
    variable dense
    set rows [tl::integer rows $rows 1 8]
    set best {}
    for {set mask 0} {$mask < 1 << ($rows - 1)} {incr mask} {
        set between {}
        for {set k 0} {$k < $rows - 1} {incr k} {
            lappend between [expr {$mask >> $k & 1 ? "tap" : "none"}]
        }
        if {$between ne [lreverse $between]} {
            continue
        }
        foreach ends {{none none} {none tap} {tap none} {tap tap}} {
            set sides [list [lindex $ends 0] {*}$between [lindex $ends 1]]
            set tapped 1
            for {set r 0} {$r < $rows} {incr r} {
                if {"tap" ni [lrange $sides $r [expr {$r + 1}]]} {
                    set tapped 0
                }
            }
            if {!$tapped} {
                continue
            }
            set size [expr {[dict get $dense beyond [lindex $ends 0]] + [dict get $dense beyond [lindex $ends 1]]}]
            foreach side $between {
                incr size [dict get $dense between $side]
            }
            if {$best eq "" || $size < [lindex $best 0]} {
                set best [list $size $sides]
            }
        }
    }
    return [lindex $best 1]
}

# Dense form: rows stacked with no channel, each row's nets on Metal3 tracks over the row itself
proc tl::mirror_dense {spec rows} {
    variable mos
    variable dense
    variable strap_width
    variable track_pitch
    variable track_width
    dict with spec {}
    set grid [tl::mirror_grid $spec $rows]

    lassign [tl::mos_strips $l $ng] strips fingers activ
    set pitch [expr {$activ + [dict get $mos $type gap]}]
    lassign [tl::mos_variant $type $w $l $ng] variant pcell parameters
    set reference [lindex $names 0]
    set source [lindex $names end]
    set right [expr {([llength [lindex $grid 0]] - 1) * $pitch + $activ}]
    foreach key {tap_low tap_high tap_overhang riser_clear riser_pitch} {
        set $key [dict get $dense $key]
    }

    # Row places; each gate bar faces a tap of its row, the lower one where there are two
    set sides [tl::mirror_stack $rows]
    set row_y {}
    set bar_side {}
    set y 0
    for {set r 0} {$r < $rows} {incr r} {
        lappend row_y $y
        lappend bar_side [expr {[lindex $sides $r] eq "tap" ? "below" : "above"}]
        set y [expr {$y + $height + [dict get $dense between [lindex $sides [expr {$r + 1}]]]}]
    }
    set taps {}
    for {set k 0} {$k <= $rows} {incr k} {
        if {[lindex $sides $k] ne "tap"} {
            continue
        }
        if {$k == 0} {
            lappend taps [list [expr {-$tap_high}] [expr {-$tap_low}]]
        } else {
            set edge [expr {[lindex $row_y [expr {$k - 1}]] + $height}]
            lappend taps [list [expr {$edge + $tap_low}] [expr {$edge + $tap_high}]]
        }
    }

    # Units
    set plan [dict create devices {} shapes {} labels {} units {} ties {} tracks {}]
    set straps {}
    set gate_lines {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [lindex $row_y $r]
        set side [lindex $bar_side $r]
        set sense [expr {$side eq "below" ? -1 : 1}]
        set edge [expr {$side eq "below" ? $y : $y + $height}]
        set active {}
        set column 0
        foreach name [lindex $grid $r] {
            set x [expr {$column * $pitch}]
            dict lappend plan devices [dict create variant $variant pcell $pcell x $x y $y flip 0 \
                                           box [list $x $y [expr {$x + $activ}] [expr {$y + $height}]] parameters $parameters]

            # Gate fingers to the bar, one contact each
            foreach finger $fingers {
                set fx [expr {$x + $finger}]
                dict lappend plan shapes [tl::rect poly $fx [expr {$edge + $sense * 170}] [expr {$fx + $l}] [expr {$edge + $sense * 250}]]
            }
            dict lappend plan shapes [tl::rect poly [expr {$x + [lindex $fingers 0]}] [expr {$edge + $sense * 250}] \
                                          [expr {$x + [lindex $fingers end] + $l}] [expr {$edge + $sense * 600}]]
            set middle [expr {$edge + $sense * 425}]
            foreach finger $fingers {
                set cx [expr {$x + $finger + $l / 2}]
                dict lappend plan shapes [tl::rect pc [expr {$cx - 150}] [expr {$middle - 150}] [expr {$cx + 150}] [expr {$middle + 150}]]
            }

            # Strips strapped in Metal2 over their whole height; sources on the even strips
            set k 0
            foreach strip $strips {
                set sx [expr {$x + $strip - 145}]
                set net [expr {$name eq "dummy" || $k % 2 == 0 ? $source : $name}]
                dict lappend plan shapes [tl::rect m1 $sx $y [expr {$sx + 290}] [expr {$y + $height}]]
                dict lappend plan shapes [tl::rect via1 $sx [expr {$y + 200}] [expr {$sx + 290}] [expr {$y + $height - 200}]]
                dict lappend plan shapes [tl::rect m2 $sx $y [expr {$sx + $strap_width}] [expr {$y + $height}]]
                lappend straps [list $r $net $sx]
                incr k
            }

            if {$name eq "dummy"} {
                dict lappend plan shapes {*}[tl::mos_dummy_gate $x [lindex $strips 0] $activ $edge $sense]
            } else {
                dict lappend plan units [list $name [expr {$x + $activ / 2}] [expr {$y + $height / 2}]]
                lappend active $x
            }
            incr column
        }

        # Metal1 gate bar across the active units, a Via1 on each
        lassign [tl::mos_gate_bar $active $activ $edge $sense] low high bar
        dict lappend plan shapes {*}$bar
        lappend gate_lines [list $low $high]
    }

    # Nets of each row, spread over its height from the gate bar on: reference, outputs, source
    set track_y {}
    set spread {}
    for {set r 0} {$r < $rows} {incr r} {
        set nets [lmap net $names {
            expr {[lsearch -exact -index 1 [lsearch -all -inline -index 0 $straps $r] $net] >= 0 ? $net : [continue]}
        }]
        set slot [expr {$height / [llength $nets] / 10 * 10}]
        if {$slot < $track_pitch} {
            tl::fail "a row of the dense form carries [llength $nets] Metal3 tracks over its $height nm fingers, one per $track_pitch nm at most; use wider fingers or -form channel"
        }
        set y [lindex $row_y $r]
        set k 0
        foreach net $nets {
            set offset [expr {(2 * $k + 1) * $slot / 20 * 10 - $track_width / 2}]
            if {[lindex $bar_side $r] eq "below"} {
                dict set track_y $r,$net [expr {$y + $offset}]
            } else {
                dict set track_y $r,$net [expr {$y + $height - $offset - $track_width}]
            }
            dict lappend spread $net $r
            incr k
        }
    }

    # Risers on both sides, from the array outward: the gate with the reference tracks, nets in
    # several rows (the source also when it ties the taps), and a tap riser unless the source is it
    set risers [list [list gate $reference]]
    foreach net [lrange $names 1 end] {
        if {[llength [dict get $spread $net]] > 1 || ($net eq $source && $net eq $bulk)} {
            lappend risers [list net $net]
        }
    }
    if {$source ne $bulk} {
        lappend risers [list taps $bulk]
    }
    set riser_x {}
    set index 0
    foreach riser $risers {
        set offset [expr {$riser_clear + $index * $riser_pitch}]
        dict set riser_x $riser [list [expr {-$offset - $strap_width}] [expr {$right + $offset}]]
        incr index
    }
    set outer [lindex [dict get $riser_x [lindex $risers end]] 0]
    set outer_right [expr {[lindex [dict get $riser_x [lindex $risers end]] 1] + $strap_width}]

    # Tracks, with a Via2 on every strap of their net
    set gate_x [dict get $riser_x [list gate $reference]]
    dict for {key ty} $track_y {
        lassign [split $key ,] r net
        set xs [lmap strap $straps {
            lassign $strap row name x
            expr {$row == $r && $name eq $net ? $x : [continue]}
        }]
        foreach x $xs {
            dict lappend plan shapes [tl::rect via2 $x $ty [expr {$x + $strap_width}] [expr {$ty + $track_width}]]
        }
        if {$net eq $reference} {
            set ends $gate_x
        } elseif {[dict exists $riser_x [list net $net]]} {
            set ends [dict get $riser_x [list net $net]]
        } else {
            set ends [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set x1 [lindex $ends 0]
        set x2 [expr {[lindex $ends 1] + $strap_width}]
        dict lappend plan shapes [tl::rect m3 $x1 $ty $x2 [expr {$ty + $track_width}]]
        dict lappend plan tracks [list $net $x1 $ty $x2 [expr {$ty + $track_width}]]
    }

    # Gate lines in Metal2 over the gate bars, out to the gate risers
    foreach line $gate_lines {
        lassign $line low high
        dict lappend plan shapes [tl::rect m2 [lindex $gate_x 0] $low [expr {[lindex $gate_x 1] + $strap_width}] $high]
    }

    # Taps along their rows, their Metal1 out to the outermost risers; n+ in the well for pmos, p+ for nmos
    set diffusion [expr {$type eq "pmos" ? "nsd" : "psd"}]
    set contact [expr {$type eq "pmos" ? "nsc" : "psc"}]
    set tap_left [expr {-$tap_overhang}]
    set tap_right [expr {$right + $tap_overhang}]
    foreach tap $taps {
        lassign $tap t1 t2
        dict lappend plan shapes [tl::rect $diffusion $tap_left $t1 $tap_right $t2]
        dict lappend plan shapes [tl::rect $contact [expr {$tap_left + 200}] [expr {$t1 + 200}] [expr {$tap_right - 200}] [expr {$t2 - 200}]]
        dict lappend plan shapes [tl::rect m1 $outer [expr {$t1 + 150}] $outer_right [expr {$t2 - 150}]]
    }

    # Risers: each spans its tracks, the gate risers also the gate lines, and those on the bulk net
    # the taps, with a Via1 onto each
    foreach riser $risers {
        lassign $riser role net
        set levels {}
        if {$role eq "gate"} {
            set levels [concat {*}$gate_lines]
        }
        if {$role ne "taps"} {
            foreach r [dict get $spread $net] {
                set ty [dict get $track_y $r,$net]
                lappend levels $ty [expr {$ty + $track_width}]
            }
        }
        set tied [expr {$role eq "taps" || ($role eq "net" && $net eq $source && $net eq $bulk)}]
        if {$tied} {
            foreach tap $taps {
                lappend levels [expr {[lindex $tap 0] + 150}] [expr {[lindex $tap 1] - 150}]
            }
        }
        set levels [lsort -integer $levels]

        # A riser on one tap alone is stretched to the Metal2 area rule (M2.d)
        set low [lindex $levels 0]
        set high [lindex $levels end]
        if {$high - $low < 500} {
            set low [expr {($low + $high) / 2 - 250}]
            set high [expr {$low + 500}]
        }
        foreach x [dict get $riser_x $riser] {
            set box [tl::rect m2 $x $low [expr {$x + $strap_width}] $high]
            dict lappend plan shapes $box
            if {$role ne "taps"} {
                foreach r [dict get $spread $net] {
                    set ty [dict get $track_y $r,$net]
                    dict lappend plan shapes [tl::rect via2 $x $ty [expr {$x + $strap_width}] [expr {$ty + $track_width}]]
                }
            }
            if {$tied} {
                foreach tap $taps {
                    dict lappend plan shapes [tl::rect via1 $x [expr {[lindex $tap 0] + 150}] [expr {$x + $strap_width}] [expr {[lindex $tap 1] - 150}]]
                }
                if {![dict exists $plan tap_riser]} {
                    dict set plan tap_riser [lrange $box 1 4]
                }
            }
        }
    }

    # Labels: every net on its lowest track at the left end, the bulk on the first tap
    foreach net $names {
        set lowest {}
        foreach track [dict get $plan tracks] {
            if {[lindex $track 0] eq $net && ($lowest eq "" || [lindex $track 2] < [lindex $lowest 2])} {
                set lowest $track
            }
        }
        lassign $lowest - x1 y1 - y2
        dict lappend plan labels [list $net m3 $x1 $y1 [expr {$x1 + $strap_width}] $y2]
    }
    lassign [lindex $taps 0] t1 t2
    dict lappend plan labels [list $bulk m1 [expr {$tap_left + 200}] [expr {$t1 + 150}] [expr {$tap_left + 600}] [expr {$t2 - 150}]]

    # The well covers every unit and tap
    if {$type eq "pmos"} {
        set margin [dict get $mos pmos well]
        set bottom [expr {min([lindex $taps 0 0] - 300, [lindex $row_y 0] - $margin)}]
        set top [expr {max([lindex $taps end 1] + 300, [lindex $row_y end] + $height + $margin)}]
        dict lappend plan shapes [tl::rect nwell [expr {$tap_left - 300}] $bottom [expr {$tap_right + 300}] $top]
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
