# Closed p+ substrate ring (Activ, pSD, Cont, Metal1) around a plan, with its dummies tied to it

proc tl::guard {plan args} {
    set options [tl::options {-net VSS -margin 500 -width 700 -box {}} $args]
    set width [dict get $options -width]
    if {![string is integer -strict $width] || $width < 700} {
        tl::fail "ring width must be at least 700 nm, got '$width'"
    }
    lassign [tl::bbox $plan] left bottom right top
    set box [dict get $options -box]
    if {$box eq ""} {
        set margin [tl::integer margin [dict get $options -margin] 500 100000]
        set box [list [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]]
    }
    if {[llength $box] != 4 || [llength [lsearch -all -inline -not -regexp $box {^-?[0-9]+$}]]} {
        tl::fail "ring box must be four integers in nm, got '$box'"
    }
    lassign $box x1 y1 x2 y2
    if {$x1 > $left - 500 || $y1 > $bottom - 500 || $x2 < $right + 500 || $y2 < $top + 500} {
        tl::fail "ring box {$box} is smaller than its contents {$left $bottom $right $top} with 500 nm clearance"
    }

    set shapes {}
    foreach {layer inset band} {psd 0 700 psc 200 300 m1 150 400} {
        set a [expr {$x1 - $width + $inset}]
        set b [expr {$y1 - $width + $inset}]
        set c [expr {$x2 + $width - $inset}]
        set d [expr {$y2 + $width - $inset}]
        lappend shapes [tl::rect $layer $a $b $c [expr {$b + $band}]]
        lappend shapes [tl::rect $layer $a [expr {$d - $band}] $c $d]
        lappend shapes [tl::rect $layer $a $b [expr {$a + $band}] $d]
        lappend shapes [tl::rect $layer [expr {$c - $band}] $b $c $d]
    }

    # Dummy ties run straight to the ring's metal
    set low [expr {$y1 - $width + 150}]
    set high [expr {$y2 + $width - 150}]
    if {[dict exists $plan ties]} {
        foreach tie [dict get $plan ties] {
            lappend shapes [tl::rect m1 [lindex $tie 0] $low [lindex $tie 1] $high]
        }
    }

    # Tracks on the ring's own net tied to the ring at both ends, Via2 beside the Metal1 band and
    # Via1 on it
    set net [dict get $options -net]
    set band_left [expr {$x1 - $width + 150}]
    set band_right [expr {$x2 + $width - 150}]
    if {[dict exists $plan tracks]} {
        foreach track [dict get $plan tracks] {
            lassign $track name tx1 ty1 tx2 ty2
            if {$name ne $net} {
                continue
            }
            lappend shapes [tl::rect via1 [expr {$band_left + 55}] $ty1 [expr {$band_left + 345}] $ty2] \
                [tl::rect m2 [expr {$band_left + 55}] $ty1 [expr {$band_left + 690}] $ty2] \
                [tl::rect via2 [expr {$band_left + 400}] $ty1 [expr {$band_left + 690}] $ty2] \
                [tl::rect m3 [expr {$band_left + 400}] $ty1 $tx1 $ty2] \
                [tl::rect via1 [expr {$band_right - 345}] $ty1 [expr {$band_right - 55}] $ty2] \
                [tl::rect m2 [expr {$band_right - 690}] $ty1 [expr {$band_right - 55}] $ty2] \
                [tl::rect via2 [expr {$band_right - 690}] $ty1 [expr {$band_right - 400}] $ty2] \
                [tl::rect m3 $tx2 $ty1 [expr {$band_right - 400}] $ty2]
        }
    }

    set ring [dict create shapes $shapes labels [list [list $net m1 [expr {$x1 - $width + 150}] $low [expr {$x1 - $width + 550}] [expr {$low + 400}]]]]
    return [tl::merge $plan $ring]
}
