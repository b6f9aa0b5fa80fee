# Common-centroid quad of npn13G2 devices A to D for translinear loops

proc tl::quad {args} {
    set options [tl::options {-nx 1 -units 2 -rows {} -nets {}} $args]
    set nx [dict get $options -nx]
    tl::npn_variant $nx
    set units [dict get $options -units]
    if {![string is integer -strict $units] || $units < 2 || $units % 2} {
        tl::fail "units must be an even count of at least 2 for a common centroid, got '$units'"
    }
    set rows [dict get $options -rows]
    if {$rows eq ""} {
        set rows [expr {$units % 4 == 0 ? 2 : 1}]
    }
    if {![string is integer -strict $rows] || $rows < 1 || ($units / 2) % $rows} {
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

    # Each row is a palindrome, so every device is centred in x within it; odd rows are rotated by two
    set blocks [expr {$units / (2 * $rows)}]
    set layout {}
    for {set r 0} {$r < $rows} {incr r} {
        set sequence [expr {$r % 2 ? {C D A B B A D C} : {A B C D D C B A}}]
        set row dummy
        for {set k 0} {$k < $blocks} {incr k} {
            lappend row {*}$sequence
        }
        lappend row dummy
        lappend layout $row
    }
    return [tl::hbt_rows $layout $nets [dict create A $nx B $nx C $nx D $nx]]
}
