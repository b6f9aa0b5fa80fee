# Translinear layout library: shared state, device outlines and the Magic writer
# Plans are dicts in integer nanometres, built in plain Tcl so that tclsh can list their devices.

namespace eval tl {
    variable mode list
    variable devices {}
    variable placed {}

    # npn13G2 outline, read off the kit's PCell (Nx = 1, le = 0.9u, we = 0.07u)
    variable npn {
        emitter_step 1850
        ring_x 3150 ring_low -3130 ring_high 3580 ring_width 500
        implant_x 3350 implant_low -3330 implant_high 3780
        collector_low_1 1010 collector_high_1 1250
        collector_low_n 1020 collector_high_n 1460
        base_low -1260 base_high -1020
        emitter_low -785 emitter_high 770 emitter_x 925
    }
}

proc tl::fail {message} {
    return -code error -errorcode {TL PARAMETER} $message
}

# Option list over defaults; a misspelt option is an error, never ignored
proc tl::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        tl::fail "options come in pairs, got '$arguments'"
    }
    foreach key [dict keys $arguments] {
        if {![dict exists $defaults $key]} {
            tl::fail "unknown option $key; the options are [join [dict keys $defaults] {, }]"
        }
    }
    return [dict merge $defaults $arguments]
}

proc tl::integer {name value low high} {
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        tl::fail "$name must be an integer from $low to $high, got '$value'"
    }
    return $value
}

# Device variants

proc tl::npn_variant {nx} {
    tl::integer Nx $nx 1 10
    return npn13G2_nx$nx
}

proc tl::npn_span {nx} {
    variable npn
    return [expr {[dict get $npn emitter_step] * ($nx - 1)}]
}

# Width of one device between the outer edges of its substrate ring
proc tl::npn_width {nx} {
    variable npn
    return [expr {2 * [dict get $npn ring_x] + [tl::npn_span $nx]}]
}

proc tl::npn_pitch {nx} {
    variable npn
    return [expr {[tl::npn_width $nx] - [dict get $npn ring_width]}]
}

proc tl::record {variant pcell parameters} {
    variable devices
    if {![dict exists $devices $variant]} {
        dict set devices $variant [list $pcell $parameters]
    }
}

# Names of device sizes

# 40000 -> 40, 2500 -> 2.5
proc tl::micron {nm} {
    return [string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .]
}

# 40000 -> 40p0, 2500 -> 2p5
proc tl::micron_name {nm} {
    set text [tl::micron $nm]
    if {[string first . $text] < 0} {
        append text .0
    }
    return [string map {. p} $text]
}

# Geometry helpers

proc tl::rect {layer x1 y1 x2 y2} {
    return [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# A box given in device coordinates, placed at (x, y), mirrored about the x axis when flip is 1
proc tl::local {layer x y flip x1 y1 x2 y2} {
    set sense [expr {$flip ? -1 : 1}]
    return [tl::rect $layer [expr {$x + $x1}] [expr {$y + $sense * $y1}] [expr {$x + $x2}] [expr {$y + $sense * $y2}]]
}

proc tl::bbox {plan} {
    set boxes {}
    foreach shape [dict get $plan shapes] {
        lappend boxes [lrange $shape 1 4]
    }
    foreach device [dict get $plan devices] {
        lappend boxes [dict get $device box]
    }
    if {![llength $boxes]} {
        tl::fail "the plan holds nothing"
    }
    lassign [lindex $boxes 0] left bottom right top
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Unit centroids: {device {x y}} for every device name that owns units
proc tl::centroids {plan} {
    set sums {}
    foreach unit [dict get $plan units] {
        lassign $unit name x y
        dict lappend sums $name [list $x $y]
    }
    set result {}
    dict for {name points} $sums {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        dict set result $name [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
    }
    return $result
}

# Magic writer

proc tl::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc tl::draw {plan} {
    variable mode
    variable placed
    foreach device [dict get $plan devices] {
        tl::record [dict get $device variant] [dict get $device pcell] [dict get $device parameters]
    }
    if {$mode ne "draw"} {
        return
    }

    foreach device [dict get $plan devices] {
        set x [dict get $device x]
        set y [dict get $device y]
        box [tl::um $x] [tl::um $y] [tl::um $x] [tl::um $y]
        if {[dict get $device flip]} {
            getcell [dict get $device variant] child 0 0 v
        } else {
            getcell [dict get $device variant] child 0 0
        }
        lappend placed [dict get $device variant]
    }

    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        box [tl::um $x1] [tl::um $y1] [tl::um $x2] [tl::um $y2]
        paint $layer
    }

    foreach label [dict get $plan labels] {
        lassign $label text layer x1 y1 x2 y2
        box [tl::um $x1] [tl::um $y1] [tl::um $x2] [tl::um $y2]
        label $text c $layer
        port make
    }
}

# A plan moved by dx, dy nm
proc tl::shift {plan dx dy} {
    set moved $plan
    dict set moved devices [lmap device [dict get $plan devices] {
        lassign [dict get $device box] x1 y1 x2 y2
        dict merge $device [dict create x [expr {[dict get $device x] + $dx}] y [expr {[dict get $device y] + $dy}] \
                                box [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]]
    }]
    foreach key {shapes labels tracks leads} first {1 2 1 3} {
        if {[dict exists $plan $key]} {
            dict set moved $key [lmap item [dict get $plan $key] {
                lassign [lrange $item $first end] x1 y1 x2 y2
                list {*}[lrange $item 0 [expr {$first - 1}]] [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
            }]
        }
    }
    if {[dict exists $plan units]} {
        dict set moved units [lmap unit [dict get $plan units] {
            lassign $unit name x y
            list $name [expr {$x + $dx}] [expr {$y + $dy}]
        }]
    }
    if {[dict exists $plan tap_riser]} {
        lassign [dict get $plan tap_riser] x1 y1 x2 y2
        dict set moved tap_riser [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    dict unset moved ties
    return $moved
}

# Lists of the plans joined; the tap riser is kept from the plan that has one
proc tl::merge {args} {
    set result [dict create devices {} shapes {} labels {} units {} tracks {}]
    foreach plan $args {
        foreach key {devices shapes labels units tracks leads} {
            if {[dict exists $plan $key]} {
                dict lappend result $key {*}[dict get $plan $key]
            }
        }
        if {[dict exists $plan tap_riser] && ![dict exists $result tap_riser]} {
            dict set result tap_riser [dict get $plan tap_riser]
        }
    }
    return $result
}

# Distance of each device's unit centroid from the centre of all units
proc tl::centroid_offsets {plan} {
    set units [dict get $plan units]
    if {![llength $units]} {
        tl::fail "the plan has no units"
    }
    set all [lmap unit $units {lreplace $unit 0 0 all}]
    lassign [dict get [tl::centroids [dict create units $all]] all] cx cy
    set result {}
    dict for {name point} [tl::centroids $plan] {
        lassign $point x y
        dict set result $name [expr {hypot($x - $cx, $y - $cy)}]
    }
    return $result
}

# Fails naming the device whose centroid lies furthest off the centre, beyond tolerance nm
proc tl::check_centroid {plan {tolerance 1}} {
    set worst {}
    set distance -1
    dict for {name offset} [tl::centroid_offsets $plan] {
        if {$offset > $distance} {
            set worst $name
            set distance $offset
        }
    }
    if {$distance > $tolerance} {
        tl::fail [format "device %s has its centroid %.0f nm off the array centre" $worst $distance]
    }
    return ok
}
