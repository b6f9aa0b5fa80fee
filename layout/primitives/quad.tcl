# Common-centroid quad of npn13G2 devices A to D for translinear loops

proc tl::quad {args} {
    set options [tl::options {-nx 1 -units 2 -rows {} -nets {} -dummies 1 -form dense -keep {}} $args]
    set nx [dict get $options -nx]
    tl::npn_variant $nx
    set units [dict get $options -units]
    if {![string is integer -strict $units] || $units < 2 || $units % 2} {
        tl::fail "units must be an even count of at least 2 for a common centroid, got '$units'"
    }
    set rows [dict get $options -rows]
    if {$rows ne "" && (![string is integer -strict $rows] || $rows < 1 || ($units / 2) % $rows)} {
        tl::fail "rows must divide units/2 = [expr {$units / 2}], got '$rows'"
    }

    set nets {}
    foreach name {A B C D} {
        dict set nets $name [dict create C C$name B B$name E E$name]
    }
    set given [dict get $options -nets]
    if {[catch {dict size $given}]} {
        tl::fail "nets must map devices to terminals, got '$given'"
    }
    dict for {name terminals} $given {
        if {![dict exists $nets $name]} {
            tl::fail "quad devices are A B C D, got '$name'"
        }
        if {[catch {dict keys $terminals} keys] || [llength [lsearch -all -inline -not -regexp $keys {^[CBE]$}]]} {
            tl::fail "device $name maps terminals C, B and E to nets, got '$terminals'"
        }
        dict set nets $name [dict merge [dict get $nets $name] $terminals]
    }

    set dummies [tl::integer dummies [dict get $options -dummies] 0 1]
    set form [tl::form [dict get $options -form]]
    set keep [tl::quad_keep [dict get $options -keep] $units]

    if {$rows ne ""} {
        return [tl::quad_rows $nx $units $rows $nets $dummies $form $keep]
    }

    # Default rows: the candidate whose box is closest to square. A row count whose rows cannot
    # share the kept units evenly is skipped; a single row always can.
    set candidates {}
    for {set count 1} {$count <= $units / 2} {incr count} {
        if {($units / 2) % $count == 0} {
            if {[catch {tl::quad_rows $nx $units $count $nets $dummies $form $keep} plan]} {
                if {$keep eq "" || ![string match "*cannot keep*" $plan]} {
                    return -code error $plan
                }
                continue
            }
            dict set candidates $count [dict create box [tl::bbox $plan] plan $plan]
        }
    }
    set boxes [dict map {count candidate} $candidates {dict get $candidate box}]
    return [dict get $candidates [tl::squarest $boxes] plan]
}

# Row count of the squarest box in a dict of row count -> {left bottom right top}. The ratios of the
# longer to the shorter side are compared by cross-multiplying, so that an exact tie stays a tie, and
# on a tie the fewer rows win because every row adds a channel of tracks.
proc tl::squarest {boxes} {
    if {[catch {dict size $boxes} size] || !$size} {
        tl::fail "no candidate boxes to choose from, got '$boxes'"
    }
    set best {}
    dict for {rows box} $boxes {
        if {[llength $box] != 4 || [llength [lsearch -all -inline -not -regexp $box {^-?[0-9]+$}]]} {
            tl::fail "a box is four integers in nm, got '$box' for $rows rows"
        }
        lassign $box left bottom right top
        set width [expr {$right - $left}]
        set height [expr {$top - $bottom}]
        if {$width <= 0 || $height <= 0} {
            tl::fail "the box for $rows rows is empty, got '$box'"
        }
        set long [expr {max($width, $height)}]
        set short [expr {min($width, $height)}]
        if {$best ne ""} {
            lassign $best best_rows best_long best_short
            set this [expr {$long * $best_short}]
            set that [expr {$best_long * $short}]
            if {$this > $that || ($this == $that && $rows > $best_rows)} {
                continue
            }
        }
        set best [list $rows $long $short]
    }
    return [lindex $best 0]
}

# -keep {DEVICE COUNT OTHER}: DEVICE keeps COUNT of its units and its other places go to OTHER
proc tl::quad_keep {keep units} {
    if {$keep eq ""} {
        return {}
    }
    if {[llength $keep] != 3} {
        tl::fail "keep is a device, a unit count and the device that takes the other places, got '$keep'"
    }
    lassign $keep name count other
    foreach device [list $name $other] {
        if {$device ni {A B C D}} {
            tl::fail "quad devices are A B C D, got '$device'"
        }
    }
    if {$name eq $other} {
        tl::fail "keep gives the places of $name to itself"
    }
    if {![string is integer -strict $count] || $count < 2 || $count % 2 || $count >= $units} {
        tl::fail "keep must leave an even count of at least 2 and fewer than the $units units, got '$count'"
    }
    return $keep
}

proc tl::quad_rows {nx units rows nets dummies form {keep {}}} {
    # Each row is a palindrome, so every device is centred in x within it; odd rows are rotated by two
    set blocks [expr {$units / (2 * $rows)}]
    set layout {}
    for {set r 0} {$r < $rows} {incr r} {
        set sequence [expr {$r % 2 ? {C D A B B A D C} : {A B C D D C B A}}]
        set row {}
        for {set k 0} {$k < $blocks} {incr k} {
            lappend row {*}$sequence
        }
        lappend layout $row
    }
    if {$keep ne ""} {
        set layout [tl::quad_kept $layout {*}$keep]
    }
    set rows_out {}
    foreach row $layout {
        if {$dummies} {
            set row [list dummy {*}$row dummy]
        }
        lappend rows_out $row
    }
    return [tl::hbt_array $form $rows_out $nets [dict create A $nx B $nx C $nx D $nx]]
}

# The kept units of a device are mirrored pairs of places in a row, taken from the rows nearest the
# middle first (in pairs of rows equally far above and below it), and from the middle of each row
# outwards, so that they stay common-centroid. Every other place of the device goes to other.
proc tl::quad_kept {layout name count other} {
    set rows [llength $layout]
    set order {}
    for {set step 0} {$step < $rows} {incr step} {
        set low [expr {($rows - 1) / 2 - $step}]
        set high [expr {$rows / 2 + $step}]
        if {$low < 0} {
            break
        }
        lappend order [list $low $high]
    }

    # Pairs of places a row can give, innermost first
    set left $count
    set kept {}
    foreach pair $order {
        lassign $pair low high
        set rowset [lsort -unique -integer [list $low $high]]
        set places {}
        foreach r $rowset {
            set row [lindex $layout $r]
            set width [llength $row]
            set inner {}
            for {set c [expr {$width / 2 - 1}]} {$c >= 0} {incr c -1} {
                if {[lindex $row $c] eq $name && [lindex $row [expr {$width - 1 - $c}]] eq $name} {
                    lappend inner $c
                }
            }
            dict set places $r $inner
        }
        # A pair from each row of the pair of rows at once, so both rows keep as many
        set depth 0
        set need [expr {2 * [llength $rowset]}]
        while {$left >= $need} {
            set deep [lmap r $rowset {expr {$depth < [llength [dict get $places $r]]}}]
            if {0 in $deep} {
                break
            }
            foreach r $rowset {
                lappend kept [list $r [lindex [dict get $places $r] $depth]]
            }
            incr left -$need
            incr depth
        }
        if {$left <= 0} {
            break
        }
    }
    if {$left} {
        tl::fail "device $name cannot keep $count units in places that share out evenly over the rows"
    }

    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row [lindex $layout $r]
        set width [llength $row]
        set out {}
        for {set c 0} {$c < $width} {incr c} {
            set place [lindex $row $c]
            if {$place eq $name} {
                set mirror [expr {min($c, $width - 1 - $c)}]
                if {[lsearch -exact $kept [list $r $mirror]] < 0} {
                    set place $other
                }
            }
            lappend out $place
        }
        lappend result $out
    }
    return $result
}
