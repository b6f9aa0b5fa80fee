# Sizes of the section's arrays and of the library's cells, from the library's own plans

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout library.tcl]
set tl::mode list

# Quads of the section whose junctions set Q; the count variants draw them again
set qsetting {forward shift feedback}

proc microns {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc size {box} {
    lassign $box x1 y1 x2 y2
    return [list [microns [expr {$x2 - $x1}]] [microns [expr {$y2 - $y1}]]]
}

# Union of the device boxes, without tracks, risers, spines or ring
proc core {plan} {
    return [tl::bbox [dict create shapes {} devices [dict get $plan devices]]]
}

# name kind variant units dummies rows columns, then the core, plan and ringed width and height in um
proc line {name kind plan ringed} {
    set devices [dict get $plan devices]
    set units [llength [dict get $plan units]]
    set rows [llength [lsort -unique [lmap device $devices {dict get $device y}]]]
    set dummies [expr {[llength $devices] - $units}]
    return [join [list $name $kind [dict get [lindex $devices 0] variant] $units $dummies $rows \
                      [expr {[llength $devices] / $rows}] {*}[size [core $plan]] {*}[size [tl::bbox $plan]] \
                      {*}[size [tl::bbox $ringed]]]]
}

# Plan of the row count with the smallest ringed box, the fewer rows on a tie
proc smallest {call counts} {
    set best {}
    set refused {}
    foreach rows $counts {
        if {[catch {{*}$call -rows $rows} plan options]} {
            if {[dict get $options -errorcode] eq {TL PARAMETER}} {
                lappend refused $plan
                continue
            }
            return -options $options $plan
        }
        lassign [tl::bbox [tl::guard $plan]] x1 y1 x2 y2
        set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {$best eq "" || $area < [lindex $best 0]} {
            set best [list $area $plan]
        }
    }
    if {$best eq ""} {
        tl::fail [lindex $refused 0]
    }
    return [lindex $best 1]
}

proc capacitor_array {} {
    return [tl::caparray -w $section::unit -l $section::unit -map $section::capacitor_map]
}

# The section's arrays as drawn, or with count units a device in the Q-setting quads, each of
# those in the row count of its smallest box. Every array gets the ring that the section gives it.
proc section {mode} {
    global root qsetting
    if {$mode ne "drawn"} {
        tl::integer count $mode 2 64
    }
    source [file join $root layout cells log_lowpass.tcl]

    # Each quad carries its call, so that a Q-setting quad can be drawn again at the count
    rename tl::quad tl::section_quad
    proc tl::quad {args} {
        set plan [tl::section_quad {*}$args]
        dict set plan call $args
        return $plan
    }
    rename section::ring section::drawn_ring
    proc section::ring {plan} {
        return $plan
    }

    set arrays [section::arrays]
    foreach name $qsetting {
        if {![dict exists $arrays $name]} {
            tl::fail "the section has no quad $name"
        }
    }
    foreach {name plan} $arrays {
        if {$mode ne "drawn" && $name in $qsetting} {
            set options [dict merge [dict get $plan call] [list -units $mode]]
            dict unset options -rows
            set plan [smallest [list tl::section_quad {*}$options] {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}]
        }
        set pcell [dict get [lindex [dict get $plan devices] 0] pcell]
        puts [line $name [expr {$pcell eq "npn13G2" ? "hbt" : "mos"}] $plan [section::drawn_ring $plan]]
    }
    set caps [capacitor_array]
    puts [line caps mim $caps $caps]
}

# Column, name and box in um of every array as section::plan places it, then the section's box
proc placed {} {
    global root
    set plan [source [file join $root layout cells log_lowpass.tcl]]

    # The placed capacitor block carries the drops of its spines after the array's own shapes
    set own [llength [dict get [capacitor_array] shapes]]
    set caps [dict create devices [dict get $section::caps devices] \
                  shapes [lrange [dict get $section::caps shapes] 0 [expr {$own - 1}]]]

    set column 0
    foreach names $section::columns {
        incr column
        foreach name $names {
            set array [expr {$name eq "caps" ? $caps : [dict get $section::placed $name]}]
            puts [join [list $column $name {*}[lmap value [tl::bbox $array] {microns $value}]]]
        }
    }
    puts [join [list 0 log_lowpass {*}[lmap value [tl::bbox $plan] {microns $value}]]]
}

# Bounding box of each cell script's plan, ring included
proc cells {names} {
    global root
    foreach name $names {
        set plan [source [file join $root layout cells $name.tcl]]
        puts "$name [join [size [tl::bbox $plan]]]"
    }
}

set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        section {
            section {*}[lrange $argv 1 end]
        }
        placed {
            placed {*}[lrange $argv 1 end]
        }
        cells {
            cells [lrange $argv 1 end]
        }
        default {
            error "give section drawn|COUNT, placed or cells NAME ..., got '$argv'"
        }
    }
} message]} {
    puts stderr "blocks: $message"
    exit 1
}
