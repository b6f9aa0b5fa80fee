# Loads the primitive library into namespace tl

set here [file dirname [file normalize [info script]]]
foreach name {tl array guard quad pair mirror caparray} {
    source [file join $here primitives $name.tcl]
}

namespace eval tl {
    variable cells {}
}

# Runs a cell script body, which returns a plan, and draws it into cell name
proc tl::cell {name body} {
    variable mode
    variable cells
    set plan [uplevel 1 $body]
    lappend cells $name
    if {$mode eq "draw"} {
        load $name -silent
        tl::draw $plan
        select top cell
    } else {
        tl::draw $plan
    }
    return $plan
}

proc tl::device_line {variant} {
    variable devices
    lassign [dict get $devices $variant] pcell parameters
    set words [list $variant $pcell]
    dict for {key value} $parameters {
        lappend words $key=$value
    }
    return [join $words]
}
