# Cross-coupled npn13G2 pair: each base on the other's collector, emitters joined

proc tl::pair {args} {
    set options [tl::options {-nx 1 -units {2 2} -rows 1 -nets {CP CN E} -dummies 1 -form dense} $args]
    set nx [dict get $options -nx]
    if {[llength $nx] == 1} {
        set nx [list $nx $nx]
    }
    if {[llength $nx] != 2} {
        tl::fail "nx gives one Nx or those of sides P and N, got '$nx'"
    }
    foreach size $nx {
        tl::npn_variant $size
    }
    set units [dict get $options -units]
    if {[llength $units] != 2} {
        tl::fail "units gives the counts of sides P and N, got '$units'"
    }
    lassign $units up un
    foreach count $units {
        if {![string is integer -strict $count] || $count < 1 || $count > 32} {
            tl::fail "each side needs 1 to 32 units, got '$count'"
        }
    }
    set rows [tl::integer rows [dict get $options -rows] 1 8]
    if {$up % $rows || $un % $rows} {
        tl::fail "rows must divide both unit counts $up and $un, got '$rows'"
    }
    set up [expr {$up / $rows}]
    set un [expr {$un / $rows}]
    if {$up % 2 && $un % 2} {
        set per [expr {$rows > 1 ? " per row" : ""}]
        tl::fail "units $up and $un$per are both odd, so the sides cannot share a centroid"
    }
    if {[llength [dict get $options -nets]] != 3} {
        tl::fail "nets names the collector of P, the collector of N and the emitters, got '[dict get $options -nets]'"
    }
    lassign [dict get $options -nets] cp cn emitter
    set nets [dict create P [dict create C $cp B $cn E $emitter] N [dict create C $cn B $cp E $emitter]]

    # Alternate the sides over one half, then mirror it about the odd side's middle unit
    set half {}
    set p [expr {$up / 2}]
    set n [expr {$un / 2}]
    while {$p || $n} {
        if {$p} {
            lappend half P
            incr p -1
        }
        if {$n} {
            lappend half N
            incr n -1
        }
    }
    set middle [expr {$up % 2 ? "P" : ($un % 2 ? "N" : "")}]
    set row [list {*}$half {*}$middle {*}[lreverse $half]]
    if {[tl::integer dummies [dict get $options -dummies] 0 1]} {
        set row [list dummy {*}$row dummy]
    }
    set form [tl::form [dict get $options -form]]
    return [tl::hbt_array $form [lrepeat $rows $row] $nets [dict create P [lindex $nx 0] N [lindex $nx 1]]]
}
