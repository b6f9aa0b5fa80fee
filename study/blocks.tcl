# Sizes of the section's arrays drawn dense, and of the library's cells, from the library's own plans

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout library.tcl]
set tl::mode list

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

proc section {count {form dense}} {
    global root
    tl::integer count $count 2 64
    if {$form ni {dense channel}} {
        tl::fail "mirrors are drawn dense or channel, got '$form'"
    }
    source [file join $root layout cells log_lowpass.tcl]

    # The section's own calls give every array its nets. The npn13G2 arrays are drawn dense instead,
    # the Nx = 1 quads with count units a device, and every array gets the library's default ring.
    rename tl::quad tl::section_quad
    rename tl::pair tl::section_pair
    proc tl::quad {args} [string map [list COUNT $count] {
        set options [dict merge $args {-form dense}]
        dict unset options -rows
        if {[dict get $options -nx] == 1} {
            dict set options -units COUNT
        }
        return [smallest [list tl::section_quad {*}$options] {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}]
    }]
    proc tl::pair {args} {
        set options [dict merge $args {-form dense}]
        dict unset options -rows
        return [smallest [list tl::section_pair {*}$options] {1 2 3 4 5 6 7 8}]
    }

    # The mirrors as the section calls them, or dense
    if {$form eq "dense"} {
        rename tl::mirror tl::section_mirror
        proc tl::mirror {args} {
            set options [dict merge $args {-form dense}]
            dict unset options -rows
            return [smallest [list tl::section_mirror {*}$options] {1 2 3 4 5 6 7 8}]
        }
    }
    proc section::ring {plan} {
        return $plan
    }

    foreach {name plan} [section::arrays] {
        set pcell [dict get [lindex [dict get $plan devices] 0] pcell]
        puts [line $name [expr {$pcell eq "npn13G2" ? "hbt" : "mos"}] $plan [tl::guard $plan]]
    }
    puts [line caps mim $section::caps $section::caps]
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
        cells {
            cells [lrange $argv 1 end]
        }
        default {
            error "give section COUNT ?dense|channel? or cells NAME ..., got '$argv'"
        }
    }
} message]} {
    puts stderr "blocks: $message"
    exit 1
}
