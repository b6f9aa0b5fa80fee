# The log-domain low-pass section: its arrays in one column about a vertical axis, and every net on
# Metal4 trunks that drop a Via3 onto each Metal3 track of the net they cross

namespace eval section {
    # net, trunk centre and width (nm); P nets left of the axis, N nets mirrored to the right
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

    # filled by section::plan: the placed arrays by name, the placed capacitor array, and every
    # Via3 of a trunk as {array net x1 y1 x2 y2}, for the lead-resistance estimate
    variable placed {}
    variable vias {}
    variable caps {}

    # capacitor letter of the array map, and its net. C1 has 15 units and C2 5, set on the extracted
    # section, where the wiring adds about 0.5 pF to every capacitor node.
    variable capacitors {A X1P B X1N C X2P D X2N}
    variable capacitor_map {
        ABABA
        BABAB
        ABABA
        CDCDC
        DCDCD
        BABAB
        ABABA
        BABAB
    }
}

# The rings keep the 1 um margin that the section was extracted with
proc section::ring {plan} {
    tl::guard $plan -margin 1000
}

# Arrays from the bottom of the column up, each in its own guard ring. The PMOS sources sit among
# the quads whose bases they feed, to keep the base nodes short.
proc section::arrays {} {
    set npn1 {-nx 1 -units 16 -rows 4 -form channel}
    list \
        input [section::ring [tl::quad {*}$npn1 -nets {
            A {C BINP B BINP E INP} B {C VDD B BINP E X1P} C {C BINN B BINN E INN} D {C VDD B BINN E X1N}}]] \
        forward [section::ring [tl::quad {*}$npn1 -nets {
            A {C BX1P B BX1P E X1P} B {C VDD B BX1P E X2P} C {C BX1N B BX1N E X1N} D {C VDD B BX1N E X2N}}]] \
        sources [section::ring [tl::mirror -type pmos -w 40000 -l 2000 -ng 4 -ratios {1 1 1 1 1 1 1 1} -units 4 \
                                -nets {ITUNE BINP BX1P BX2P BR BINN BX1N BX2N VDD} -bulk VDD -form channel]] \
        feedback [section::ring [tl::quad {*}$npn1 -nets {
            A {C VDD B BX2N E X1P} B {C VDD B BX2N E X2P} C {C VDD B BX2P E X1N} D {C VDD B BX2P E X2N}}]] \
        shift [section::ring [tl::quad {*}$npn1 -nets {
            A {C BX2P B BX2P E X2P} B {C BR B BR E UR} C {C BX2N B BX2N E X2N} D {C VSS B VSS E VSS}}]] \
        pair1 [section::ring [tl::pair -nx 2 -units {16 16} -rows 2 -form channel -nets {X1P X1N VSS}]] \
        pair2 [section::ring [tl::pair -nx 2 -units {16 16} -rows 2 -form channel -nets {X2P X2N VSS}]] \
        logs [section::ring [tl::quad -nx 4 -units 16 -rows 8 -form channel -nets {
            A {C INP B INP E VSS} B {C OUTP B X2P E VSS} C {C INN B INN E VSS} D {C OUTN B X2N E VSS}}]] \
        sinks [section::ring [tl::mirror -type nmos -w 30000 -l 4000 -ng 2 -ratios {1 1 1 1 1} -units 4 \
                              -nets {UR X1P X2P X1N X2N VSS} -bulk VSS -form channel]]
}

# Offset that centres a box on the axis, on the 10 nm grid
proc section::centring {box} {
    lassign $box x1 - x2
    return [expr {-(($x1 + $x2) / 20) * 10}]
}

# Via1 to Via3 from the bottom band of a guard ring up to the VSS trunk
proc section::ring_stack {bottom} {
    set y1 [expr {$bottom + 150}]
    set y2 [expr {$bottom + 550}]
    list [tl::rect via1 -1700 $y1 -1400 $y2] [tl::rect m2 -1750 $y1 -150 $y2] \
        [tl::rect via2 -450 $y1 -150 $y2] [tl::rect m3 -450 $y1 1050 $y2] [tl::rect via3 750 $y1 1050 $y2]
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

proc section::plan {} {
    variable trunks
    variable ports
    variable capacitors
    variable capacitor_map
    variable placed
    variable vias
    variable caps
    set placed {}
    set vias {}

    # Column of arrays, rings abutting
    set y 0
    set column {}
    set shapes {}
    set tracks {}
    foreach {name plan} [section::arrays] {
        set box [tl::bbox $plan]
        set plan [tl::shift $plan [section::centring $box] [expr {$y - [lindex $box 1]}]]
        lappend shapes {*}[section::ring_stack $y]
        foreach track [dict get $plan tracks] {
            lappend tracks [list $name {*}$track]
        }
        lappend column $plan
        dict set placed $name $plan
        set y [expr {$y + [lindex $box 3] - [lindex $box 1]}]
    }

    # Capacitor array above, its top plates brought down on Metal3 tracks below its sheet
    set caps [tl::caparray -w 8000 -l 8000 -map $capacitor_map]
    set box [tl::bbox $caps]
    set drop 7500
    set caps [tl::shift $caps [section::centring $box] [expr {$y + $drop - [lindex $box 1]}]]
    set sheet [lsearch -inline -index 0 [dict get $caps shapes] m5]
    set sheet_bottom [lindex $sheet 2]
    set side_count {left 0 right 0}
    foreach label [dict get $caps labels] {
        lassign $label text layer x1 y1 x2
        if {![regexp {^T([A-Z])$} $text - letter]} {
            continue
        }
        set net [dict get $capacitors $letter]
        set side [expr {$x1 < 0 ? "left" : "right"}]
        set level [expr {$sheet_bottom - 2500 - 2500 * [dict get $side_count $side]}]
        dict incr side_count $side
        lassign [section::spine_drop [list $x1 $x2 $y1] $level [expr {$side eq "left" ? 1 : -1}]] drop_shapes start
        lappend shapes {*}$drop_shapes
        set centre [lindex $trunks [expr {[lsearch -exact $trunks $net] + 1}]]
        set end [expr {$centre + ($side eq "left" ? 1000 : -1000)}]
        set track [tl::rect m3 $start [expr {$level - 150}] $end [expr {$level + 150}]]
        lappend shapes $track
        lappend tracks [list caps $net {*}[lrange $track 1 4]]
    }
    lappend shapes [tl::rect via4 -1500 [expr {$sheet_bottom + 200}] 1500 [expr {$sheet_bottom + 500}]]
    set vss_top [expr {$sheet_bottom + 500}]

    # Trunks and their Via3 on every track of their net that they cross
    set labels {}
    set reached {}
    foreach {net centre width} $trunks {
        set x1 [expr {$centre - $width / 2}]
        set x2 [expr {$centre + $width / 2}]
        set low {}
        set high {}
        foreach track $tracks {
            lassign $track array name tx1 ty1 tx2 ty2
            if {$name ne $net || $tx1 > $x1 || $tx2 < $x2} {
                continue
            }
            lappend shapes [tl::rect via3 $x1 $ty1 $x2 $ty2]
            lappend vias [list $array $net $x1 $ty1 $x2 $ty2]
            dict set reached $array,$net 1
            set low [expr {$low eq "" ? $ty1 : min($low, $ty1)}]
            set high [expr {$high eq "" ? $ty2 : max($high, $ty2)}]
        }
        if {$low eq ""} {
            tl::fail "the $net trunk crosses no $net track"
        }
        if {$net eq "VSS"} {
            set low 150
            set high [expr {max($high, $vss_top)}]
        }
        lappend shapes [tl::rect m4 $x1 $low $x2 $high]
        if {$net in $ports && ![dict exists $labels $net]} {
            dict set labels $net [list $net m4 $x1 $low $x2 [expr {$low + 300}]]
        }
    }
    foreach track $tracks {
        lassign $track array name
        if {![dict exists $reached $array,$name]} {
            tl::fail "no trunk reaches a $name track of the $array array"
        }
    }

    set plan [tl::merge {*}$column $caps [dict create shapes $shapes]]
    dict set plan labels [dict values $labels]
    return $plan
}

tl::cell log_lowpass {
    section::plan
}
