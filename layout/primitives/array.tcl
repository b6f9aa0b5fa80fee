# Rows of npn13G2 units with M2 straps to M3 tracks in the channels between rows
#
# Odd rows are mirrored about the x axis, so two rows share each channel: collector
# and emitter channels alternate with base channels. Each column has four strap
# lanes, and a strap entering a channel from below never shares a lane with one
# entering from above, so straps of facing rows cannot touch whatever the track order.

namespace eval tl {
    variable lanes {-900 -610 -400 -110 110 400 610 900}
    variable track_pitch 700
    variable track_width 300
    variable row_gap 500
}

proc tl::lane {index} {
    variable lanes
    return [lrange $lanes [expr {2 * $index}] [expr {2 * $index + 1}]]
}

# Lane of each terminal, by the side of the channel it enters from
proc tl::terminal_lane {terminal side} {
    set table {C,below 0 E,below 2 B,below 1 C,above 1 E,above 3 B,above 2}
    return [tl::lane [dict get $table $terminal,$side]]
}

# Track order in a channel: nets of side P (names ending in P), shared nets, nets of side N. Where
# no shared net lies between the sides, a free track does, because the coupling between the two
# sides of a balanced node counts twice for the differential signal.
proc tl::track_order {names} {
    set sides {P {} shared {} N {}}
    foreach name [lsort -unique $names] {
        set side [string index $name end]
        dict lappend sides [expr {$side in {P N} && [string length $name] > 1 ? $side : "shared"}] $name
    }
    set order [dict get $sides P]
    if {[llength [dict get $sides shared]]} {
        lappend order {*}[dict get $sides shared]
    } elseif {[llength [dict get $sides P]] && [llength [dict get $sides N]]} {
        lappend order ""
    }
    return [list {*}$order {*}[dict get $sides N]]
}

# rows: list of rows, each a list of unit names or "dummy"; nets: unit name -> {C net B net E net};
# sizes: unit name -> Nx. A column holds one Nx, and a dummy takes the Nx of its inner neighbour.
proc tl::hbt_rows {rows nets sizes} {
    variable npn
    variable track_pitch
    variable track_width
    variable row_gap

    set columns [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $columns} {
            tl::fail "every row must hold $columns units"
        }
        foreach name $row {
            if {$name ne "dummy" && (![dict exists $nets $name] || ![dict exists $sizes $name])} {
                tl::fail "unit '$name' has no nets or no Nx"
            }
        }
    }

    # Column sizes and places; neighbouring substrate rings overlap
    set column_nx {}
    for {set column 0} {$column < $columns} {incr column} {
        set found {}
        foreach row $rows {
            set name [lindex $row $column]
            if {$name ne "dummy"} {
                lappend found [dict get $sizes $name]
            }
        }
        set found [lsort -unique $found]
        if {[llength $found] > 1} {
            tl::fail "column $column mixes Nx [join $found { and }]"
        }
        lappend column_nx [lindex $found 0]
    }
    set inner [lsearch -all -inline -not -exact $column_nx {}]
    if {![llength $inner]} {
        tl::fail "the rows hold only dummies"
    }
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $column_nx $column] eq ""} {
            lset column_nx $column [lindex $inner [expr {$column < $columns / 2 ? 0 : "end"}]]
        }
    }
    set column_x {}
    set column_centre {}
    set column_collector {}
    set x 0
    foreach nx $column_nx {
        tl::npn_variant $nx
        lappend column_x $x
        lappend column_centre [expr {[tl::npn_span $nx] / 2}]
        if {$nx == 1} {
            lappend column_collector [expr {([dict get $npn collector_low_1] + [dict get $npn collector_high_1]) / 2}]
        } else {
            lappend column_collector [expr {([dict get $npn collector_low_n] + [dict get $npn collector_high_n]) / 2}]
        }
        set x [expr {$x + [tl::npn_pitch $nx]}]
    }

    # Base and collector vias keep 215 nm from the emitter's Metal2, just over its 210 nm spacing
    set base_contact {-1290 -1000}

    # Straps: {channel net terminal side column row}
    set straps {}
    set count [llength $rows]
    for {set r 0} {$r < $count} {incr r} {
        set flip [expr {$r % 2}]
        set column 0
        foreach name [lindex $rows $r] {
            if {$name ne "dummy"} {
                foreach terminal {C E B} {
                    set net [dict get $nets $name $terminal]
                    if {($terminal eq "B") == !$flip} {
                        set channel $r
                        set side above
                    } else {
                        set channel [expr {$r + 1}]
                        set side below
                    }
                    lappend straps [list $channel $net $terminal $side $column $r]
                }
            }
            incr column
        }
    }

    # Tracks per channel
    set tracks {}
    for {set c 0} {$c <= $count} {incr c} {
        set names {}
        foreach strap $straps {
            if {[lindex $strap 0] == $c} {
                lappend names [lindex $strap 1]
            }
        }
        dict set tracks $c [tl::track_order $names]
    }

    # Vertical stack: channel, row, channel, ...
    set y 0
    set track_y {}
    set row_y {}
    for {set c 0} {$c <= $count} {incr c} {
        set index 0
        foreach net [dict get $tracks $c] {
            if {$net ne ""} {
                dict set track_y $c,$net [expr {$y + $index * $track_pitch}]
            }
            incr index
        }
        if {$index} {
            set y [expr {$y + ($index - 1) * $track_pitch + $track_width + $row_gap}]
        }
        if {$c < $count} {
            if {$c % 2} {
                set origin [expr {$y + [dict get $npn implant_high]}]
                set y [expr {$origin - [dict get $npn implant_low] + $row_gap}]
            } else {
                set origin [expr {$y - [dict get $npn implant_low]}]
                set y [expr {$origin + [dict get $npn implant_high] + $row_gap}]
            }
            lappend row_y $origin
        }
    }

    # Devices and unit centres
    set plan [dict create devices {} shapes {} labels {} units {} ties {} tracks {} leads {}]
    set ring_middle [expr {([dict get $npn ring_low] + [dict get $npn ring_high]) / 2}]
    for {set r 0} {$r < $count} {incr r} {
        set flip [expr {$r % 2}]
        set sense [expr {$flip ? -1 : 1}]
        set oy [lindex $row_y $r]
        set column 0
        foreach name [lindex $rows $r] {
            set ox [lindex $column_x $column]
            set nx [lindex $column_nx $column]
            set centre [lindex $column_centre $column]
            set box [tl::local box $ox $oy $flip -[dict get $npn implant_x] [dict get $npn implant_low] \
                         [expr {[dict get $npn implant_x] + 2 * $centre}] [dict get $npn implant_high]]
            dict lappend plan devices [dict create variant [tl::npn_variant $nx] pcell npn13G2 x $ox y $oy flip $flip \
                                           box [lrange $box 1 4] parameters [list Nx $nx le 0.9u we 0.07u]]
            if {$name eq "dummy"} {
                # The tie crosses the first emitter's metal, which joins all emitters through the device's own M2
                dict lappend plan ties [list [expr {$ox - 150}] [expr {$ox + 150}]]
            } else {
                dict lappend plan units [list $name [expr {$ox + $centre}] [expr {$oy + $sense * $ring_middle}]]
            }
            incr column
        }
    }

    # Risers for nets in more than one channel, right of the last column
    set right [expr {[lindex $column_x end] + 2 * [lindex $column_centre end] + [dict get $npn ring_x]}]
    set reach {}
    dict for {key ty} $track_y {
        lassign [split $key ,] c net
        dict lappend reach $net $ty
    }
    set riser_x {}
    set index 0
    foreach net [lsort [dict keys $reach]] {
        if {[llength [dict get $reach $net]] > 1} {
            set x1 [expr {$right + 600 + $index * 500}]
            dict set riser_x $net [list $x1 [expr {$x1 + 290}]]
            set levels [lsort -integer [dict get $reach $net]]
            dict lappend plan shapes [tl::rect m2 $x1 [lindex $levels 0] [expr {$x1 + 290}] [expr {[lindex $levels end] + $track_width}]]
            foreach ty $levels {
                dict lappend plan shapes [tl::rect via2 $x1 $ty [expr {$x1 + 290}] [expr {$ty + $track_width}]]
            }
            incr index
        }
    }

    # Straps, contacts and track extents
    set extent {}
    foreach strap $straps {
        lassign $strap c net terminal side column r
        set flip [expr {$r % 2}]
        set sense [expr {$flip ? -1 : 1}]
        set ox [lindex $column_x $column]
        set centre [lindex $column_centre $column]
        set collector [lindex $column_collector $column]
        set oy [lindex $row_y $r]
        lassign [tl::terminal_lane $terminal $side] l1 l2
        set x1 [expr {$ox + $centre + $l1}]
        set x2 [expr {$ox + $centre + $l2}]
        set ty [dict get $track_y $c,$net]
        switch $terminal {
            C {
                set start [expr {$oy + $sense * ($collector - 145)}]
                dict lappend plan shapes [tl::rect via1 $x1 $start $x2 [expr {$oy + $sense * ($collector + 145)}]]
            }
            B {
                set start [expr {$oy + $sense * [lindex $base_contact 1]}]
                dict lappend plan shapes [tl::rect via1 $x1 [expr {$oy + $sense * [lindex $base_contact 0]}] $x2 $start]
            }
            E {
                set start $oy
            }
        }
        set end [expr {$ty > $start ? $ty + $track_width : $ty}]
        dict lappend plan shapes [tl::rect m2 $x1 $start $x2 $end]
        dict lappend plan leads [list [lindex $rows $r $column] $terminal $net {*}[lrange [tl::rect m2 $x1 $start $x2 $end] 1 4]]
        dict lappend plan shapes [tl::rect via2 $x1 $ty $x2 [expr {$ty + $track_width}]]
        dict lappend extent $c,$net $x1 $x2
    }
    dict for {key xs} $extent {
        lassign [split $key ,] c net
        set ty [dict get $track_y $key]
        set xs [lsort -integer $xs]
        set x2 [lindex $xs end]
        if {[dict exists $riser_x $net]} {
            set x2 [lindex [dict get $riser_x $net] 1]
        }
        dict lappend plan shapes [tl::rect m3 [lindex $xs 0] $ty $x2 [expr {$ty + $track_width}]]
        dict lappend plan tracks [list $net [lindex $xs 0] $ty $x2 [expr {$ty + $track_width}]]
    }

    # One port label for each net, on its lowest track
    foreach net [lsort [dict keys $reach]] {
        set best {}
        dict for {key xs} $extent {
            lassign [split $key ,] c name
            if {$name eq $net} {
                set ty [dict get $track_y $key]
                if {$best eq "" || $ty < [lindex $best 1]} {
                    set best [list [lindex [lsort -integer $xs] 0] $ty]
                }
            }
        }
        lassign $best x ty
        dict lappend plan labels [list $net m3 $x $ty [expr {$x + 290}] [expr {$ty + $track_width}]]
    }
    return $plan
}
