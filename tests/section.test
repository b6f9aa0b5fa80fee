# The section's extracted netlist: every signal unit a device of its own, and the GDS against it

set section_netlist [file join $harness::root build extracted log_lowpass.spice]
if {![file exists $section_netlist]} {
    set saved [pwd]
    cd $harness::root
    set status [catch {exec env PDK=ihp-sg13g2 signoff extract signoff/log_lowpass.toml log_lowpass 2>@1} output]
    cd $saved
    if {$status} {
        error "signoff extract failed: $output"
    }
}

# npn13G2 devices by collector, base and emitter net and Nx, without the shorted dummies
proc signal_units {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set groups {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13g2\s.*\mnx=(\d+)} $line - c b e nx]} {
            continue
        }
        regsub {__.*$} $c {} c
        regsub {__.*$} $b {} b
        regsub {__.*$} $e {} e
        if {$c eq $b && $b eq $e} {
            continue
        }
        dict incr groups "$c $b $e nx=$nx"
    }
    return $groups
}
set groups [signal_units $section_netlist]
check section.groups {dict size $groups} 23
check section.units {lsort -unique [dict values $groups]} {4 12 16}
set by_nx {}
dict for {key count} $groups {
    dict incr by_nx [lindex $key end] $count
}
check section.nx {lsort -stride 2 $by_nx} {nx=1 276 nx=4 64}
check section.groups.replica {dict get $groups "xbias_br xbias_br xbias_ur nx=1"} 4

# The instance check counts the shorted dummies too, which extraction merges
set gds [file join $harness::root build gds log_lowpass.gds]
set status [catch {exec python3 [file join $harness::root checks instances.py] gds=$gds netlist=$section_netlist 2>@1} output]
check instances.section {set status} 0
