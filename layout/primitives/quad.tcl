# Common-centroid quad of npn13G2 devices A to D for translinear loops

proc tl::quad {args} {
    set options [tl::options {-nx 1 -units 2 -rows {} -nets {} -dummies 1 -form dense} $args]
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

    if {$rows ne ""} {
        return [tl::quad_rows $nx $units $rows $nets $dummies $form]
    }

    # Default rows: the candidate whose box is closest to square
    set candidates {}
    for {set count 1} {$count <= $units / 2} {incr count} {
        if {($units / 2) % $count == 0} {
            set plan [tl::quad_rows $nx $units $count $nets $dummies $form]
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

proc tl::quad_rows {nx units rows nets dummies form} {
    # Each row is a palindrome, so every device is centred in x within it; odd rows are rotated by two
    set blocks [expr {$units / (2 * $rows)}]
    set layout {}
    for {set r 0} {$r < $rows} {incr r} {
        set sequence [expr {$r % 2 ? {C D A B B A D C} : {A B C D D C B A}}]
        set row {}
        for {set k 0} {$k < $blocks} {incr k} {
            lappend row {*}$sequence
        }
        if {$dummies} {
            set row [list dummy {*}$row dummy]
        }
        lappend layout $row
    }
    return [tl::hbt_array $form $layout $nets [dict create A $nx B $nx C $nx D $nx]]
}
