# The log-domain low-pass section: its arrays in columns, every column mirrored about its own axis,
# every net on Metal4 trunks over the arrays that drop a Via3 onto each Metal3 track of the net they
# cross, and Metal5 straps that join a net's trunks across the columns

namespace eval section {
    # net, trunk offset from the column axis and width (nm); P nets left of the axis, N nets mirrored
    variable trunks {
        VSS 0 4000
        VDD -6000 2000
        VDD 6000 2000
        ITUNE -9500 1000
        UR 9500 1000
        BR 12000 1000
        INP -14500 1000
        INN 14500 1000
        BINP -17000 1000
        BINN 17000 1000
        X1P -19500 1000
        X1N 19500 1000
        BX1P -22000 1000
        BX1N 22000 1000
        X2P -24500 1000
        X2N 24500 1000
        BX2P -27000 1000
        BX2N 27000 1000
        OUTP -29500 1000
        OUTN 29500 1000
    }
    variable ports {VDD VSS ITUNE INP INN OUTP OUTN}

    # Columns from the left, each its arrays from the bottom up
    variable columns {
        {pairs antilogs logs input sources sinks}
        {shift feedback forward caps}
    }

    # Metal5 straps from the bottom of the section up, one a net that has trunks in more than one
    # column; width and pitch in nm
    variable strap_start 2000
    variable strap_pitch 2000
    variable strap_width 1000

    # filled by section::plan: the placed arrays by name, the placed capacitor array, and every
    # Via3 of a trunk as {array net x1 y1 x2 y2}, for the lead-resistance estimate
    variable placed {}
    variable vias {}
    variable caps {}

    # capacitor letter of the array map, and its net, set on the extracted section
    variable capacitors {A X1P B X1N C X2P D X2N}
    variable unit 6750
    variable capacitor_map {
        ABABABAB
        BABABABA
        CDCDDCDC
        ABBAABBA
        DCDCCDCD
        ABABABAB
        BABABABA
    }
}

proc section::ring {plan} {
    tl::guard $plan
}

# The arrays by name, each in its own guard ring. Every level shift and E+ junction that sets Q holds
# 16 units. The input level shifts and the input E+ transistors hold 12, since they move only the
# DC gain and the offset. The sink replica keeps four units of its quad, so that its base node sits
# as high as the base nodes of X2 and its source loses the same share at the cold top of the
# tuning range; its other places join the dummy group. Both connection pairs share one quad, and the log and antilog devices
# have a quad each, to keep the input nodes away from the output tracks.
proc section::arrays {} {
    set npn1 {-nx 1 -units 16 -rows 4}
    list \
        input [section::ring [tl::quad -nx 1 -units 12 -rows 3 -nets {
            A {C BINP B BINP E INP} B {C VDD B BINP E X1P} C {C BINN B BINN E INN} D {C VDD B BINN E X1N}}]] \
        forward [section::ring [tl::quad {*}$npn1 -nets {
            A {C BX1P B BX1P E X1P} B {C VDD B BX1P E X2P} C {C BX1N B BX1N E X1N} D {C VDD B BX1N E X2N}}]] \
        shift [section::ring [tl::quad {*}$npn1 -keep {B 4 D} -nets {
            A {C BX2P B BX2P E X2P} B {C BR B BR E UR} C {C BX2N B BX2N E X2N} D {C VSS B VSS E VSS}}]] \
        feedback [section::ring [tl::quad {*}$npn1 -nets {
            A {C VDD B BX2N E X1P} B {C VDD B BX2N E X2P} C {C VDD B BX2P E X1N} D {C VDD B BX2P E X2N}}]] \
        pairs [section::ring [tl::quad -nx 1 -units 16 -rows 4 -nets {
            A {C X1P B X1N E VSS} B {C X1N B X1P E VSS} C {C X2P B X2N E VSS} D {C X2N B X2P E VSS}}]] \
        logs [section::ring [tl::quad -nx 4 -units 8 -rows 4 -nets {
            A {C INP B INP E VSS} B {C INN B INN E VSS} C {C INP B INP E VSS} D {C INN B INN E VSS}}]] \
        antilogs [section::ring [tl::quad -nx 4 -units 8 -rows 4 -nets {
            A {C OUTP B X2P E VSS} B {C OUTN B X2N E VSS} C {C OUTP B X2P E VSS} D {C OUTN B X2N E VSS}}]] \
        sources [section::ring [tl::mirror -type pmos -w 40000 -l 1000 -ng 4 -ratios {1 1 1 1 1 1 1 1} -units 4 \
                                -rows 2 -nets {ITUNE BINP BX1P BX2P BR BINN BX1N BX2N VDD} -bulk VDD]] \
        sinks [section::ring [tl::mirror -type nmos -w 30000 -l 4000 -ng 2 -ratios {1 1 1 1 1} -units 4 \
                              -rows 2 -nets {UR X1P X2P X1N X2N VSS} -bulk VSS]]
}

proc section::trunk {net} {
    variable trunks
    set found {}
    foreach {name offset width} $trunks {
        if {$name eq $net} {
            lappend found $offset $width
        }
    }
    return $found
}

# Via1 to Via3 from the bottom band of a guard ring up to the VSS trunk of a column
proc section::ring_stack {axis bottom} {
    set y1 [expr {$bottom + 150}]
    set y2 [expr {$bottom + 550}]
    list [tl::rect via1 [expr {$axis - 1700}] $y1 [expr {$axis - 1400}] $y2] \
        [tl::rect m2 [expr {$axis - 1750}] $y1 [expr {$axis - 150}] $y2] \
        [tl::rect via2 [expr {$axis - 450}] $y1 [expr {$axis - 150}] $y2] \
        [tl::rect m3 [expr {$axis - 450}] $y1 [expr {$axis + 1050}] $y2] \
        [tl::rect via3 [expr {$axis + 750}] $y1 [expr {$axis + 1050}] $y2]
}

# TopMetal1 spine of a capacitor down past the Metal5 sheet to level y, then TopVia1, Via4 and Via3
# stepping toward the axis; returns the shapes and the x where the Metal3 track starts
proc section::spine_drop {spine y inward} {
    lassign $spine s1 s2 top
    set cx [expr {($s1 + $s2) / 2}]
    set vx [expr {$cx + 1200 * $inward}]
    set wx [expr {$vx + 1200 * $inward}]
    set shapes [list [tl::rect m6 $s1 [expr {$y - 1000}] $s2 $top] \
                    [tl::rect via5 [expr {$cx - 310}] [expr {$y - 310}] [expr {$cx + 310}] [expr {$y + 310}]] \
                    [tl::rect m5 [expr {$cx - 400 * $inward}] [expr {$y - 400}] [expr {$vx + 400 * $inward}] [expr {$y + 400}]] \
                    [tl::rect via4 [expr {$vx - 150}] [expr {$y - 150}] [expr {$vx + 150}] [expr {$y + 150}]] \
                    [tl::rect m4 [expr {$vx - 150 * $inward}] [expr {$y - 150}] [expr {$wx + 150 * $inward}] [expr {$y + 150}]] \
                    [tl::rect via3 [expr {$wx - 150}] [expr {$y - 150}] [expr {$wx + 150}] [expr {$y + 150}]]]
    return [list $shapes [expr {$wx - 150 * $inward}]]
}

# The capacitor array placed with its top plates brought down on Metal3 tracks below its sheet,
# toward the trunks of a column whose axis is at x; bottom is the lowest y it may take. Returns the
# plan, the tracks as {net x1 y1 x2 y2} and the top of its VSS via to the trunk.
proc section::capacitor_block {caps axis bottom} {
    variable capacitors
    set box [tl::bbox $caps]
    set drop 7500
    set caps [tl::shift $caps [expr {$axis - (([lindex $box 0] + [lindex $box 2]) / 20) * 10}] \
                  [expr {$bottom + $drop - [lindex $box 1]}]]
    set sheet [lsearch -inline -index 0 [dict get $caps shapes] m5]
    set sheet_bottom [lindex $sheet 2]
    set shapes {}
    set tracks {}
    set side_count {left 0 right 0}
    foreach label [dict get $caps labels] {
        lassign $label text layer x1 y1 x2
        if {![regexp {^T([A-Z])$} $text - letter]} {
            continue
        }
        set net [dict get $capacitors $letter]
        set side [expr {$x1 < $axis ? "left" : "right"}]
        set level [expr {$sheet_bottom - 2500 - 2500 * [dict get $side_count $side]}]
        dict incr side_count $side
        lassign [section::spine_drop [list $x1 $x2 $y1] $level [expr {$side eq "left" ? 1 : -1}]] drop_shapes start
        lappend shapes {*}$drop_shapes
        set end [expr {$axis + [lindex [section::trunk $net] 0] + ($side eq "left" ? 1000 : -1000)}]
        set track [tl::rect m3 $start [expr {$level - 150}] $end [expr {$level + 150}]]
        lappend shapes $track
        lappend tracks [list $net {*}[lrange $track 1 4]]
    }
    lappend shapes [tl::rect via4 [expr {$axis - 1500}] [expr {$sheet_bottom + 200}] \
                        [expr {$axis + 1500}] [expr {$sheet_bottom + 500}]]
    dict lappend caps shapes {*}$shapes
    return [list $caps $tracks [expr {$sheet_bottom + 500}]]
}

proc section::plan {} {
    variable unit
    variable capacitor_map
    variable trunks
    variable ports
    variable columns
    variable placed
    variable vias
    variable caps
    variable strap_start
    variable strap_pitch
    variable strap_width
    set placed {}
    set vias {}
    set arrays [section::arrays]
    dict set arrays caps [tl::caparray -w $unit -l $unit -map $capacitor_map]

    # Column widths, then every array centred on its column's axis, rings abutting
    set left 0
    set axes {}
    foreach column $columns {
        set width 0
        foreach name $column {
            set plan [dict get $arrays $name]
            lassign [tl::bbox $plan] x1 - x2
            set width [expr {max($width, $x2 - $x1)}]
        }
        set axis [expr {(($left + $width / 2) / 10) * 10}]
        lappend axes $axis
        set left [expr {$axis + $width / 2}]
    }

    set shapes {}
    set tracks {}
    set plans {}
    set vss_top {}
    foreach column $columns axis $axes {
        set y 0
        foreach name $column {
            if {$name eq "caps"} {
                lassign [section::capacitor_block [dict get $arrays caps] $axis $y] caps cap_tracks top
                lappend plans $caps
                foreach track $cap_tracks {
                    lappend tracks [list $axis caps {*}$track]
                }
                dict set vss_top $axis $top
                continue
            }
            set plan [dict get $arrays $name]
            lassign [tl::bbox $plan] x1 y1 x2 y2
            set plan [tl::shift $plan [expr {$axis - (($x1 + $x2) / 20) * 10}] [expr {$y - $y1}]]
            lappend shapes {*}[section::ring_stack $axis $y]
            foreach track [dict get $plan tracks] {
                lappend tracks [list $axis $name {*}$track]
            }
            lappend plans $plan
            dict set placed $name $plan
            set y [expr {$y + $y2 - $y1}]
        }
    }

    # Trunks of every column and their Via3 on every track of their net that they cross
    set drawn {}
    set reached {}
    foreach axis $axes {
        foreach {net offset width} $trunks {
            set x1 [expr {$axis + $offset - $width / 2}]
            set x2 [expr {$axis + $offset + $width / 2}]
            set low {}
            set high {}
            foreach track $tracks {
                lassign $track track_axis array name tx1 ty1 tx2 ty2
                if {$track_axis != $axis || $name ne $net || $tx1 > $x1 || $tx2 < $x2} {
                    continue
                }
                lappend shapes [tl::rect via3 $x1 $ty1 $x2 $ty2]
                lappend vias [list $array $net $x1 $ty1 $x2 $ty2]
                dict set reached $array,$net 1
                set low [expr {$low eq "" ? $ty1 : min($low, $ty1)}]
                set high [expr {$high eq "" ? $ty2 : max($high, $ty2)}]
            }
            if {$low eq ""} {
                continue
            }
            if {$net eq "VSS"} {
                set low 150
                if {[dict exists $vss_top $axis]} {
                    set high [expr {max($high, [dict get $vss_top $axis])}]
                }
            }
            dict lappend drawn $net [list $axis $x1 $low $x2 $high]
        }
    }
    foreach track $tracks {
        lassign $track - array name
        if {![dict exists $reached $array,$name]} {
            tl::fail "no trunk reaches a $name track of the $array array"
        }
    }

    # Straps for the nets whose trunks stand in more than one column, each trunk stretched to it
    set level $strap_start
    set labels {}
    foreach net [dict keys $drawn] {
        set boxes [dict get $drawn $net]
        set strapped [expr {[llength [lsort -unique [lmap box $boxes {lindex $box 0}]]] > 1}]
        set xs [lsort -integer [concat {*}[lmap box $boxes {list [lindex $box 1] [lindex $box 3]}]]]
        set sy1 $level
        set sy2 [expr {$level + $strap_width}]
        foreach box $boxes {
            lassign $box - x1 low x2 high
            if {$strapped} {
                set low [expr {min($low, $sy1 - 300)}]
                set high [expr {max($high, $sy2 + 300)}]
                lappend shapes [tl::rect via4 $x1 $sy1 $x2 $sy2]
            }
            lappend shapes [tl::rect m4 $x1 $low $x2 $high]
            if {$net in $ports && ![dict exists $labels $net]} {
                dict set labels $net [list $net m4 $x1 $low $x2 [expr {$low + 300}]]
            }
        }
        if {$strapped} {
            lappend shapes [tl::rect m5 [lindex $xs 0] $sy1 [lindex $xs end] $sy2]
            set level [expr {$level + $strap_pitch}]
        }
    }

    set plan [tl::merge {*}$plans [dict create shapes $shapes]]
    dict set plan labels [dict values $labels]
    return $plan
}

tl::cell log_lowpass {
    section::plan
}
