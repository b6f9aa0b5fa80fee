# schematic/netlist.sh run by hand: its own kit name whatever PDK says, a plain stop without the kit

set scratch [file join $harness::root build tests netlist]
file delete -force $scratch
file mkdir [file join $scratch empty]

# Runs the netlister with the given environment changes (an empty value unsets); returns {status output}
proc netlister {changes args} {
    set saved {}
    foreach {name value} $changes {
        dict set saved $name [expr {[info exists ::env($name)] ? [list 1 $::env($name)] : {0 {}}}]
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {exec [file join $harness::root schematic netlist.sh] {*}$args 2>@1} output]
    dict for {name old} $saved {
        lassign $old present value
        if {$present} {
            set ::env($name) $value
        } else {
            unset -nocomplain ::env($name)
        }
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

proc units {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [list [regexp -line {^\.subckt cap_8a_8b TA TB BOT$} $text] [regexp -all -line {^XC_[AB]\[\d+\] T[AB] BOT cap_cmim } $text]]
}

# A made-up kit name in the environment
set out [file join $scratch nokit]
check netlist.pdk.nokit {lindex [netlister {PDK nokit} cap_8a_8b $out] 0} 0
check netlist.pdk.nokit.units {units [file join $out cap_8a_8b.spice]} {1 16}
check netlist.pdk.nokit.bench {lindex [netlister {PDK nokit} --bench ac [file join $scratch bench]] 0} 0

# No kit under PDK_ROOT
set empty [file join $scratch empty]
check netlist.kit.missing [list netlister [list PDK_ROOT $empty] cap_8a_8b [file join $scratch none]] \
    [list 1 "[file join $harness::root schematic netlist.sh]: no ihp-sg13g2 kit under PDK_ROOT=$empty ([file join $empty ihp-sg13g2 libs.tech xschem xschemrc] is missing)"]
check netlist.kit.missing.nothing {file exists [file join $scratch none cap_8a_8b.spice]} 0
check netlist.root.unset {lindex [netlister {PDK_ROOT {}} cap_8a_8b [file join $scratch none]] 0} 1
