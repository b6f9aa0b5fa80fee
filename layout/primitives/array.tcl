# Rows of npn13G2 units with M2 straps to M3 tracks, in two forms
#
# Odd rows are mirrored about the x axis, so the rows face each other in pairs: collector and
# emitter tracks alternate with base tracks between the rows. Each column has four strap lanes,
# and a strap that reaches its track from below never shares a lane with one that reaches it from
# above, so straps of facing rows cannot touch whatever the track order.
#
# The channel form keeps the tracks in a channel between the rows. The dense form lays them over
# the facing halves of the two rows, between their emitter metal, and the rows share their
# substrate rings.

namespace eval tl {
    variable lanes {-900 -610 -400 -110 110 400 610 900}
    variable track_pitch 700
    variable track_width 300
    variable row_gap 500

    # Dense form: tracks at the minimum Metal3 space, strap ends 210 nm (Metal2 space) from the
    # PCell's emitter Metal2, risers 240 nm beside it because that plate is wider than 0.39 um (M2.e).
    # Straps are at least 500 nm long for the Metal2 area rule (M2.d).
    variable dense_pitch 510
    variable metal2_space 210
    variable wide_space 240
    variable riser_pitch 500
    variable riser_width 290
    variable strap_length 500
    variable base_contact {-1290 -1000}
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

proc tl::form {form} {
    if {$form ni {dense channel}} {
        tl::fail "form must be dense or channel, got '$form'"
    }
    return $form
}

proc tl::hbt_rows {rows nets sizes} {
    return [tl::hbt_array channel $rows $nets $sizes]
}

# rows: list of rows, each a list of unit names or "dummy"; nets: unit name -> {C net B net E net};
# sizes: unit name -> Nx. A column holds one Nx, and a dummy takes the Nx of its inner neighbour.
proc tl::hbt_array {form rows nets sizes} {
    variable npn
    variable track_width

    set columns [tl::hbt_columns $rows $nets $sizes]
    set straps [tl::hbt_straps $rows $nets]
    set count [llength $rows]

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

    if {$form eq "dense"} {
        lassign [tl::dense_stack $tracks $count $columns] row_y track_y
    } else {
        lassign [tl::channel_stack $tracks $count] row_y track_y
    }
    set plan [tl::hbt_devices $rows $columns $row_y]

    # Nets that reach more than one channel, and their risers
    set reach {}
    dict for {key ty} $track_y {
        lassign [split $key ,] c net
        dict lappend reach $net $ty
    }
    set multiple [lsort [dict keys [dict filter $reach script {net levels} {expr {[llength $levels] > 1}}]]]
    if {$form eq "dense"} {
        set risers [tl::dense_risers $rows $columns $multiple]
    } else {
        set risers {}
        set right [expr {[lindex [dict get $columns x] end] + 2 * [lindex [dict get $columns centre] end] + [dict get $npn ring_x]}]
        set index 0
        foreach net $multiple {
            set x1 [expr {$right + 600 + $index * 500}]
            dict set risers $net [list [list $x1 [expr {$x1 + 290}]]]
            incr index
        }
    }
    dict for {net spans} $risers {
        set levels [lsort -integer [dict get $reach $net]]
        foreach span $spans {
            lassign $span x1 x2
            dict lappend plan shapes [tl::rect m2 $x1 [lindex $levels 0] $x2 [expr {[lindex $levels end] + $track_width}]]
            foreach ty $levels {
                dict lappend plan shapes [tl::rect via2 $x1 $ty $x2 [expr {$ty + $track_width}]]
            }
        }
    }

    # Straps, contacts and track extents
    set extent {}
    foreach strap $straps {
        lassign $strap c net terminal side column r
        lassign [tl::hbt_strap $strap $columns [lindex $row_y $r] [dict get $track_y $c,$net]] shapes lead
        dict lappend plan shapes {*}$shapes
        dict lappend plan leads [list [lindex $rows $r $column] $terminal $net {*}$lead]
        dict lappend extent $c,$net {*}[lmap index {0 2} {lindex $lead $index}]
    }
    dict for {key xs} $extent {
        lassign [split $key ,] c net
        set ty [dict get $track_y $key]
        if {[dict exists $risers $net]} {
            lappend xs {*}[join [dict get $risers $net]]
        }
        set xs [lsort -integer $xs]
        dict lappend plan shapes [tl::rect m3 [lindex $xs 0] $ty [lindex $xs end] [expr {$ty + $track_width}]]
        dict lappend plan tracks [list $net [lindex $xs 0] $ty [lindex $xs end] [expr {$ty + $track_width}]]
    }

    # One port label for each net, on its lowest track
    foreach net [lsort [dict keys $reach]] {
        set lowest {}
        foreach track [dict get $plan tracks] {
            lassign $track name x1 y1
            if {$name eq $net && ($lowest eq "" || $y1 < [lindex $lowest 1])} {
                set lowest [list $x1 $y1]
            }
        }
        lassign $lowest x ty
        dict lappend plan labels [list $net m3 $x $ty [expr {$x + 290}] [expr {$ty + $track_width}]]
    }
    return $plan
}

# Column sizes and places; neighbouring substrate rings overlap. Returns a dict of lists by column:
# nx, x (device origin), centre (emitter middle from the origin), collector (contact middle).
proc tl::hbt_columns {rows nets sizes} {
    variable npn
    set count [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $count} {
            tl::fail "every row must hold $count units"
        }
        foreach name $row {
            if {$name ne "dummy" && (![dict exists $nets $name] || ![dict exists $sizes $name])} {
                tl::fail "unit '$name' has no nets or no Nx"
            }
        }
    }

    set column_nx {}
    for {set column 0} {$column < $count} {incr column} {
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
    for {set column 0} {$column < $count} {incr column} {
        if {[lindex $column_nx $column] eq ""} {
            lset column_nx $column [lindex $inner [expr {$column < $count / 2 ? 0 : "end"}]]
        }
    }

    set columns [dict create nx $column_nx x {} centre {} collector {}]
    set x 0
    foreach nx $column_nx {
        tl::npn_variant $nx
        dict lappend columns x $x
        dict lappend columns centre [expr {[tl::npn_span $nx] / 2}]
        if {$nx == 1} {
            dict lappend columns collector [expr {([dict get $npn collector_low_1] + [dict get $npn collector_high_1]) / 2}]
        } else {
            dict lappend columns collector [expr {([dict get $npn collector_low_n] + [dict get $npn collector_high_n]) / 2}]
        }
        set x [expr {$x + [tl::npn_pitch $nx]}]
    }
    return $columns
}

# Straps: {channel net terminal side column row}. Channel r lies below row r; a row's base faces
# the channel on its base side, its collector and emitter the other.
proc tl::hbt_straps {rows nets} {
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
                        lappend straps [list $r $net $terminal above $column $r]
                    } else {
                        lappend straps [list [expr {$r + 1}] $net $terminal below $column $r]
                    }
                }
            }
            incr column
        }
    }
    return $straps
}

# Channel form: channel, row, channel, ... from the bottom; returns {row_y track_y}
proc tl::channel_stack {tracks count} {
    variable npn
    variable track_pitch
    variable track_width
    variable row_gap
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
    return [list $row_y $track_y]
}

# Emitter Metal2 of a row from its origin: {bottom top}, for a row mirrored or not
proc tl::emitter_band {flip} {
    variable npn
    if {$flip} {
        return [list [expr {-[dict get $npn emitter_high]}] [expr {-[dict get $npn emitter_low]}]]
    }
    return [list [dict get $npn emitter_low] [dict get $npn emitter_high]]
}

# Substrate ring of a row from its origin: {bottom top}
proc tl::ring_band {flip} {
    variable npn
    if {$flip} {
        return [list [expr {-[dict get $npn ring_high]}] [expr {-[dict get $npn ring_low]}]]
    }
    return [list [dict get $npn ring_low] [dict get $npn ring_high]]
}

# Distance from a row's origin to the nearest edge of a track on one side (up or down), so that the
# straps keep their space to the emitter plate and their 500 nm length from the contacts they start at
proc tl::track_reach {flip side collector} {
    variable npn
    variable metal2_space
    variable strap_length
    variable track_width
    variable base_contact
    if {($side eq "up") != $flip} {
        set plate [dict get $npn emitter_high]
        set start [expr {$collector - 145}]
    } else {
        set plate [expr {-[dict get $npn emitter_low]}]
        set start [expr {-[lindex $base_contact 1]}]
    }
    return [expr {max($plate + $metal2_space, $start + $strap_length - $track_width)}]
}

# Dense form: rows on their shared substrate rings, spread only where a channel's tracks do not fit
# between the rows that face it. Tracks are spread evenly over the room they have, to keep their
# coupling low: between the rows, or for the outer channels between the row and its implant edge.
# Returns {row_y track_y}.
proc tl::dense_stack {tracks count columns} {
    variable npn
    variable dense_pitch
    variable track_width
    variable metal2_space

    set collector [tcl::mathfunc::max {*}[dict get $columns collector]]
    set heights {}
    for {set c 0} {$c <= $count} {incr c} {
        set n [llength [dict get $tracks $c]]
        dict set heights $c [expr {$n ? $n * $dense_pitch - ($dense_pitch - $track_width) : 0}]
    }

    # Row origins
    set ring [dict get $npn ring_width]
    set row_y [list 0]
    for {set c 1} {$c < $count} {incr c} {
        set below [expr {($c - 1) % 2}]
        set above [expr {$c % 2}]
        set shared [expr {[lindex [tl::ring_band $below] 1] - [lindex [tl::ring_band $above] 0] - $ring}]
        set needed [expr {[tl::track_reach $below up $collector] + [tl::track_reach $above down $collector] \
                              + [dict get $heights $c]}]
        set pitch $shared
        if {$needed > $shared} {
            # Rings that part must leave the Activ space between them
            set pitch [expr {$needed - $shared > $ring && $needed - $shared < $ring + $metal2_space ? $shared + $ring + $metal2_space : $needed}]
            set pitch [expr {($pitch + 9) / 10 * 10}]
        }
        lappend row_y [expr {[lindex $row_y end] + $pitch}]
    }

    # Track places
    set track_y {}
    set last [expr {$count - 1}]
    for {set c 0} {$c <= $count} {incr c} {
        set names [dict get $tracks $c]
        set n [llength $names]
        if {!$n} {
            continue
        }
        if {$c == 0} {
            set high [expr {-[tl::track_reach 0 down $collector]}]
            set low [dict get $npn implant_low]
        } elseif {$c == $count} {
            set flip [expr {$last % 2}]
            set low [expr {[lindex $row_y $last] + [tl::track_reach $flip up $collector]}]
            set high [expr {[lindex $row_y $last] + ($flip ? -[dict get $npn implant_low] : [dict get $npn implant_high])}]
        } else {
            set low [expr {[lindex $row_y [expr {$c - 1}]] + [tl::track_reach [expr {($c - 1) % 2}] up $collector]}]
            set high [expr {[lindex $row_y $c] - [tl::track_reach [expr {$c % 2}] down $collector]}]
        }
        set pitch $dense_pitch
        if {$n > 1} {
            set pitch [expr {max($dense_pitch, ($high - $low - $track_width) / ($n - 1) / 10 * 10)}]
        }
        set height [expr {($n - 1) * $pitch + $track_width}]
        if {$c == 0} {
            set first [expr {$high - $height}]
        } elseif {$c == $count} {
            set first $low
        } else {
            set first [expr {$low + ($high - $low - $height) / 20 * 10}]
        }
        set index 0
        foreach net $names {
            if {$net ne ""} {
                dict set track_y $c,$net [expr {$first + $index * $pitch}]
            }
            incr index
        }
    }
    return [list $row_y $track_y]
}

# Dense form risers: net -> {{x1 x2} {x1 x2}}, one on each side, mirrored. The lanes lie first
# between the end column's emitter Metal2 and the next unit's straps (where the end column is a
# dummy), then outside the end column.
proc tl::dense_risers {rows columns nets} {
    variable npn
    variable wide_space
    variable riser_pitch
    variable riser_width
    if {![llength $nets]} {
        return {}
    }
    set xs [dict get $columns x]
    set centres [dict get $columns centre]
    set last [expr {[llength $xs] - 1}]
    set half [dict get $npn emitter_x]

    # Emitter Metal2 of a column: {left right}
    set metal [lmap x $xs centre $centres {list [expr {$x - $half}] [expr {$x + 2 * $centre + $half}]}]
    set dummy_left [expr {[lsearch -not -exact [lmap row $rows {lindex $row 0}] dummy] < 0}]
    set dummy_right [expr {[lsearch -not -exact [lmap row $rows {lindex $row end}] dummy] < 0}]

    # Inner lanes on each side; the narrower side sets the count, so both sides match
    set inner 0
    if {$dummy_left && $dummy_right && $last >= 2} {
        set left_room [expr {[lindex $metal 1 0] - [lindex $metal 0 1] - 2 * $wide_space}]
        set right_room [expr {[lindex $metal $last 0] - [lindex $metal [expr {$last - 1}] 1] - 2 * $wide_space}]
        set room [expr {min($left_room, $right_room)}]
        set inner [expr {max(0, ($room - $riser_width) / $riser_pitch + 1)}]
    }

    set risers {}
    set index 0
    foreach net $nets {
        if {$index < $inner} {
            set offset [expr {$index * $riser_pitch}]
            set left [expr {[lindex $metal 0 1] + $wide_space + $offset}]
            set right [expr {[lindex $metal $last 0] - $wide_space - $offset - $riser_width}]
        } else {
            set offset [expr {($index - $inner) * $riser_pitch}]
            set left [expr {[lindex $metal 0 0] - $wide_space - $offset - $riser_width}]
            set right [expr {[lindex $metal $last 1] + $wide_space + $offset}]
        }
        dict set risers $net [list [list $left [expr {$left + $riser_width}]] [list $right [expr {$right + $riser_width}]]]
        incr index
    }
    return $risers
}

# Devices, unit centres and dummy ties of rows placed at row_y
proc tl::hbt_devices {rows columns row_y} {
    variable npn
    set plan [dict create devices {} shapes {} labels {} units {} ties {} tracks {} leads {}]
    set ring_middle [expr {([dict get $npn ring_low] + [dict get $npn ring_high]) / 2}]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set flip [expr {$r % 2}]
        set sense [expr {$flip ? -1 : 1}]
        set oy [lindex $row_y $r]
        set column 0
        foreach name [lindex $rows $r] {
            set ox [lindex [dict get $columns x] $column]
            set nx [lindex [dict get $columns nx] $column]
            set centre [lindex [dict get $columns centre] $column]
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
    return $plan
}

# Contact and Metal2 strap of one terminal to its track at ty; returns {shapes {x1 y1 x2 y2}}
proc tl::hbt_strap {strap columns oy ty} {
    variable track_width
    variable strap_length
    variable base_contact
    lassign $strap c net terminal side column r
    set sense [expr {$r % 2 ? -1 : 1}]
    set ox [lindex [dict get $columns x] $column]
    set centre [lindex [dict get $columns centre] $column]
    set collector [lindex [dict get $columns collector] $column]
    lassign [tl::terminal_lane $terminal $side] l1 l2
    set x1 [expr {$ox + $centre + $l1}]
    set x2 [expr {$ox + $centre + $l2}]

    # Base and collector vias keep 215 nm from the emitter's Metal2, just over its 210 nm spacing
    set shapes {}
    switch $terminal {
        C {
            set start [expr {$oy + $sense * ($collector - 145)}]
            lappend shapes [tl::rect via1 $x1 $start $x2 [expr {$oy + $sense * ($collector + 145)}]]
        }
        B {
            lassign $base_contact far near
            set start [expr {$oy + $sense * $near}]
            lappend shapes [tl::rect via1 $x1 [expr {$oy + $sense * $far}] $x2 $start]
        }
        E {
            set start $oy
        }
    }
    if {$side eq "below"} {
        set end [expr {max($ty + $track_width, $start + $strap_length)}]
    } else {
        set end [expr {min($ty, $start - $strap_length)}]
    }
    set strap [tl::rect m2 $x1 $start $x2 $end]
    lappend shapes $strap [tl::rect via2 $x1 $ty $x2 [expr {$ty + $track_width}]]
    return [list $shapes [lrange $strap 1 4]]
}
