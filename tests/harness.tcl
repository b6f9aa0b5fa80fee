# Minimal test harness: ends with "N passed, N failed"; a case named in tests/misses is a listed miss

namespace eval harness {
    variable passed 0
    variable failed 0
    variable missed {}
    variable misses {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    set path [file join $root tests misses]
    if {[file exists $path]} {
        set handle [open $path]
        foreach line [split [read $handle] \n] {
            set line [string trim $line]
            if {$line ne "" && ![string match #* $line]} {
                lappend misses [lindex $line 0]
            }
        }
        close $handle
    }
}

proc harness::outcome {name ok detail} {
    variable passed
    variable failed
    variable missed
    variable misses
    set listed [expr {[lsearch -exact $misses $name] >= 0}]
    if {$ok && !$listed} {
        incr passed
    } elseif {$ok} {
        puts "PASS (listed as a miss, remove it from tests/misses) $name"
        incr failed
    } elseif {$listed} {
        puts "MISS $name: $detail"
        lappend missed $name
    } else {
        puts "FAIL $name: $detail"
        incr failed
    }
}

# The script's result must equal expected
proc check {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        harness::outcome $name 0 "error: $result"
    } else {
        harness::outcome $name [expr {$result eq $expected}] "got '$result', expected '$expected'"
    }
}

# The script must fail with a message matching the glob pattern
proc check_error {name script pattern} {
    if {[catch {uplevel 1 $script} result]} {
        harness::outcome $name [string match $pattern $result] "message '$result' does not match '$pattern'"
    } else {
        harness::outcome $name 0 "no error, result '$result'"
    }
}

proc harness::finish {} {
    variable passed
    variable failed
    variable missed
    if {[llength $missed]} {
        puts "listed misses: [join $missed {, }]"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed ? 1 : 0}]
}

# Swaps the places of the first unit of device a and the first of device b
proc swapped {plan a b} {
    set units [dict get $plan units]
    set i [lsearch -index 0 $units $a]
    set j [lsearch -index 0 $units $b]
    set first [lindex $units $i]
    set second [lindex $units $j]
    lset units $i [lreplace $first 0 0 $b]
    lset units $j [lreplace $second 0 0 $a]
    dict set plan units $units
    return $plan
}
