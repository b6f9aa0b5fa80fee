# Guard, centroid and instance checks on the test cells and on case cells built from tests/cases

set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
set env(KLAYOUT_PATH) [file join $kit klayout]
set scratch [file join $harness::root build tests checks]
file delete -force $scratch
file mkdir $scratch

# A build step that must succeed; its last line tells why when it does not
proc step {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[file tail [lindex $args end]] failed: [lindex [split [string trim $output] \n] end]"
    }
}

# The library's test cells and the Magic case cells, built in a copy of layout/
set work [file join $scratch work]
file mkdir [file join $work build devices]
file copy [file join $harness::root layout] $work
foreach script [glob -directory [file join $harness::root tests cases cells] *.tcl] {
    file copy $script [file join $work layout cells]
}
step tclsh [file join $work layout devices.tcl]
set env(DEVICE_DIR) [file join $work build devices]
step klayout -zz -r [file join $harness::root layout devices.py]
unset env(DEVICE_DIR)
step magic -dnull -noconsole -rcfile [file join $kit magic ihp-sg13g2.magicrc] [file join $work layout build.tcl] < /dev/null
set built [file join $work build gds]

set cases [file join $scratch cases]
step klayout -zz -r [file join $harness::root tests cases check_cells.py] \
    -rd devices=[file join $work build devices] -rd out=$cases
proc case {name} {
    return [file join $::cases $name.gds]
}

# Garbled inputs next to the cases: text, and a GDS cut in half
set handle [open [file join $cases garbled.gds] w]
puts $handle "not a GDS stream"
close $handle
set handle [open [case guard_complete] rb]
set data [read $handle]
close $handle
set handle [open [file join $cases truncated.gds] wb]
puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
close $handle

# KLayout takes over two seconds to start, so both checks run on every case and built cell in one process
set listing [file join $scratch runs.txt]
set handle [open $listing w]
foreach path [concat [glob -directory $cases *.gds] [glob -directory $built *.gds] [list [case missing]]] {
    foreach check {guard centroid} {
        puts $handle "$check.[file rootname [file tail $path]] $check $path"
    }
}
puts $handle "guard.net_gnd guard [case guard_other_net] net=GND"
puts $handle "guard.net_empty guard [case guard_complete] net="

# Instance runs: a case netlist of tests/cases/instances against a case cell or a built cell
set netlists [file join $harness::root tests cases instances]
proc netlist {name} {
    return [file join $::netlists $name.spice]
}
foreach {run gds spice} [list \
    two_agree [case instances_two] two_agree \
    two_single [case instances_two] two_single \
    two_merged [case instances_two] two_merged \
    two_multiplied [case instances_two] two_multiplied \
    two_multiplied_only [case instances_two] two_multiplied_only \
    two_missing_nx1 [case instances_two] two_missing_nx1 \
    two_missing_nx2 [case instances_two] two_missing_nx2 \
    two_extra [case instances_two] two_extra \
    two_garbled_nx [case instances_two] two_garbled_nx \
    two_garbled_nodes [case instances_two] two_garbled_nodes \
    two_unknown_parameter [case instances_two] two_unknown_parameter \
    two_bare_q [case instances_two] two_bare_q \
    two_hierarchical [case instances_two] two_hierarchical \
    two_no_npn [case instances_two] two_no_npn \
    two_other_cell [case instances_two] two_other_cell \
    two_no_netlist [case instances_two] missing \
    array [case instances_array] array \
    nested [case instances_nested] nested \
    nested_once [case instances_nested] nested_once \
    no_npn [case guard_mos] guard_mos \
    flat [case centroid_flat] two_agree \
    flat_one [case guard_flat] two_agree \
    missing [case missing] two_agree \
    garbled [file join $cases garbled.gds] two_agree \
    built [file join $built quad_nx1_u2.gds] quad_nx1_u2 \
] {
    puts $handle "instances.$run instances $gds netlist=[netlist $spice]"
}
close $handle
set results [file join $scratch results]
step klayout -zz -r [file join $harness::root tests check_runs.py] -rd runs=$listing -rd out=$results

# Status and output of one run, or its first line only
proc result {run {lines all}} {
    set handle [open [file join $::results $run.txt]]
    set text [string trim [read $handle]]
    close $handle
    set output [join [lrange [split $text \n] 1 end] \n]
    if {$lines eq "first"} {
        set output [lindex [split $output \n] 0]
    }
    return [list [lindex [split $text \n] 0] $output]
}

proc status {run} {
    return [lindex [result $run] 0]
}

# The script itself, run by KLayout: exit status and output
proc run_check {check gds} {
    set status 0
    if {[catch {exec klayout -zz -r [file join $harness::root checks $check.py] -rd gds=$gds 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# Guard: the test cells and a closed ring on VSS pass
foreach cell {quad_nx1_u2 quad_nx2_u4 pair_1to1_nx2_u2 pair_2to1_nx1 pair_nx2_nx1_u2 quad_swapped} {
    check guard.built.$cell {status guard.$cell} 0
}
check guard.complete {result guard.guard_complete} {0 {guard_complete: 1 device (npn13G2 1) inside a closed VSS ring}}
check guard.flat {result guard.guard_flat} {0 {guard_flat: 1 device (npn13G2 1) inside a closed VSS ring}}
check guard.label.above {status guard.guard_label_above} 0
check guard.mos {result guard.guard_mos} {0 {guard_mos: 2 devices (nmosHV 1, pmosHV 1) inside a closed VSS ring}}
check guard.two.labels {status guard.guard_two_labels} 0
check guard.net.option {result guard.net_gnd} {0 {guard_other_net: 1 device (npn13G2 1) inside a closed GND ring}}

# Guard: open, untied and partial rings
set missing "guard ring missing: npn13G2 at (0.000, 0.000) um"
check guard.gap.activ {result guard.guard_gap} [list 1 "$missing\nguard_gap: 1 of 1 device (npn13G2 1) outside a closed VSS ring"]
check guard.gap.psd {result guard.guard_gap_psd first} [list 1 $missing]
check guard.other.net {result guard.guard_other_net first} [list 1 $missing]
check guard.unlabelled {result guard.guard_unlabelled first} [list 1 $missing]
check guard.label.apart {result guard.guard_label_apart first} [list 1 $missing]
check guard.through {result guard.guard_through first} [list 1 $missing]
check guard.two.first {result guard.guard_two_first} \
    {1 {guard ring missing: npn13G2 at (20.000, 0.000) um
guard_two_first: 1 of 2 devices (npn13G2 2) outside a closed VSS ring}}
check guard.two.last {result guard.guard_two_last} \
    {1 {guard ring missing: npn13G2 at (0.000, 0.000) um
guard_two_last: 1 of 2 devices (npn13G2 2) outside a closed VSS ring}}
check guard.mos.outside {result guard.guard_mos_outside first} {1 {guard ring missing: pmosHV at (13.530, 0.500) um}}
lassign [result guard.quad_bare] status output
check guard.bare.quad {list $status [llength [lsearch -all [split $output \n] "guard ring missing: npn13G2 at *"]]} {1 10}

# Guard: capacitors alone, and inputs it cannot judge
check guard.caps {result guard.guard_caps} {0 {guard_caps: nothing to guard, 1 cap_cmim and no npn13G2 or sg13_hv MOS}}
check guard.nothing {result guard.guard_nothing} {2 {guard: cell guard_nothing holds no npn13G2, sg13_hv MOS or cap_cmim device}}
check guard.two.tops {string match "2 {guard: * must hold exactly one top cell, found 2 *}" [result guard.guard_two_tops]} 1
check guard.missing {result guard.missing} [list 2 "guard: [case missing] is missing"]
check guard.garbled {string match "2 {guard: * is not a readable GDS*}" [result guard.garbled]} 1
check guard.truncated {status guard.truncated} 2
check guard.net.empty {result guard.net_empty} {2 {guard: the guard net name is empty}}

# Guard run by KLayout itself
check guard.run.pass {lindex [run_check guard [file join $built quad_nx1_u2.gds]] 0} 0
check guard.run.miss {lindex [run_check guard [file join $built quad_bare.gds]] 0} 1
check guard.run.missing {run_check guard [case missing]} [list 2 "guard: [case missing] is missing"]
check guard.run.garbled {lindex [run_check guard [case garbled]] 0} 2
check_error guard.run.no.path {exec klayout -zz -r [file join $harness::root checks guard.py] 2>@1} "guard: no GDS given*"

# Centroid: the test cells pass
check centroid.built.pair_2to1_nx1 {result centroid.pair_2to1_nx1} \
    {0 {pair_2to1_nx1: npn13G2 array of 3 units and 2 dummies, pitch 5.800 um, units per device C=CN B=CP 1, C=CP B=CN 2; worst C=CN B=CP 0.000 um off, limit 2.900 um}}
foreach cell {quad_nx1_u2 quad_nx2_u4 pair_1to1_nx2_u2 pair_nx2_nx1_u2 quad_bare} {
    check centroid.built.$cell {status centroid.$cell} 0
}

# Centroid: swapped units, one nanometre either side of half a pitch, the worst named in both orders
check centroid.swapped {result centroid.quad_swapped} \
    {1 {centroid off: npn13G2 C=CA B=BA 2.900 um off the array centre, limit 2.900 um
centroid off: npn13G2 C=CB B=BB 2.900 um off the array centre, limit 2.900 um
quad_swapped: 2 of 4 npn13G2 devices off the array centre}}
check centroid.rows.swapped {status centroid.quad_rows_swapped} 1
check centroid.inside {result centroid.centroid_inside} \
    {0 {centroid_inside: npn13G2 array of 4 units and 2 dummies, pitch 5.800 um, units per device C=CA B=BA 2, C=CB B=BB 2; worst C=CA B=BA 2.899 um off, limit 2.900 um}}
check centroid.past {result centroid.centroid_past first} \
    {1 {centroid off: npn13G2 C=CA B=BA 2.901 um off the array centre, limit 2.900 um}}
foreach order {first last} {
    check centroid.worst.$order {result centroid.centroid_worst_$order first} \
        {1 {centroid off: npn13G2 C=CC B=BC 11.600 um off the array centre, limit 2.900 um}}
    check centroid.near.$order {string match "0 {*; worst C=CC B=BC 1.000 um off, limit 2.900 um}" [result centroid.centroid_near_$order]} 1
}
check centroid.dummies {string match "0 {*array of 4 units and 2 dummies*}" [result centroid.centroid_dummies]} 1
check centroid.flat {status centroid.centroid_flat} 0

# Centroid: MOS and capacitor units
check centroid.nmos {result centroid.centroid_nmos} \
    {0 {centroid_nmos: nmosHV array of 4 units and 2 dummies, pitch 3.000 um, units per device S/D=DA,S 2, S/D=DB,S 2; worst S/D=DA,S 0.000 um off, limit 1.500 um}}
check centroid.mos.shared {result centroid.centroid_mos_shared first} \
    {0 {centroid_mos_shared: nmosHV array of 4 units and 0 dummies, pitch 1.380 um, units per device S/D=DA,S 2, S/D=DB,S 2; worst S/D=DA,S 0.000 um off, limit 0.690 um}}
check centroid.pmos.swapped {result centroid.centroid_pmos_swapped first} \
    {1 {centroid off: pmosHV S/D=DA,S 3.000 um off the array centre, limit 1.500 um}}
check centroid.caps {string match "0 {*cap_cmim array of 4 units and 2 dummies*top=TA bottom=BOTTOM 2, top=TB bottom=BOTTOM 2;*}" [result centroid.centroid_caps]} 1
check centroid.caps.swapped {result centroid.centroid_caps_swapped first} \
    {1 {centroid off: cap_cmim top=TA bottom=BOTTOM 7.000 um off the array centre, limit 3.500 um}}

# Centroid: inputs it cannot judge
check centroid.nothing {result centroid.centroid_nothing} {2 {centroid: cell centroid_nothing holds no npn13G2, sg13_hv MOS or cap_cmim device}}
check centroid.only.dummies {result centroid.centroid_only_dummies} {2 {centroid: every npn13G2 unit of centroid_only_dummies is a dummy}}
check centroid.single {result centroid.centroid_single} {2 {centroid: cell centroid_single holds a single npn13G2 unit, which is no array}}
check centroid.two.tops {status centroid.guard_two_tops} 2
check centroid.missing {result centroid.missing} [list 2 "centroid: [case missing] is missing"]
check centroid.garbled {string match "2 {centroid: * is not a readable GDS*}" [result centroid.garbled]} 1
check centroid.truncated {status centroid.truncated} 2

# Centroid run by KLayout itself
check centroid.run.pass {lindex [run_check centroid [file join $built quad_nx1_u2.gds]] 0} 0
check centroid.run.miss {lindex [run_check centroid [file join $built quad_swapped.gds]] 0} 1
check centroid.run.garbled {lindex [run_check centroid [case garbled]] 0} 2

# Instances: counts that agree, one variant or both off, and the worst named in both orders
check instances.agree {result instances.two_agree} \
    {0 {instances_two: npn13G2 instances in the GDS and devices in the netlist agree, Nx=1 2 and 2, Nx=2 3 and 3}}
check instances.m1 {status instances.two_single} 0
check instances.merged {result instances.two_merged} \
    {1 {instances differ: npn13G2 Nx=1 2 in the GDS, 0 in the netlist
instances differ: npn13G2 Nx=2 3 in the GDS, 4 in the netlist
instances_two: 2 of 2 npn13G2 variants differ between the GDS and the netlist}}
check instances.m2 {result instances.two_multiplied} \
    [list 1 "instances differ: npn13G2 Nx=1 2 in the GDS, 1 in the netlist
multiplied device: XQ1 npn13G2 Nx=1 m=2 on line 3
instances_two: 1 of 2 npn13G2 variants differ between the GDS and the netlist, 1 device multiplied"]
check instances.m2.only {result instances.two_multiplied_only} \
    {1 {multiplied device: XQ1 npn13G2 Nx=1 m=2 on line 3
instances_two: 1 device multiplied}}
check instances.missing.nx1 {result instances.two_missing_nx1} \
    {1 {instances differ: npn13G2 Nx=1 2 in the GDS, 1 in the netlist
instances_two: 1 of 2 npn13G2 variants differ between the GDS and the netlist}}
check instances.missing.nx2 {result instances.two_missing_nx2} \
    {1 {instances differ: npn13G2 Nx=2 3 in the GDS, 2 in the netlist
instances_two: 1 of 2 npn13G2 variants differ between the GDS and the netlist}}
check instances.extra {result instances.two_extra first} {1 {instances differ: npn13G2 Nx=1 2 in the GDS, 3 in the netlist}}

# Instances: arrays and subcells count every placement
check instances.array {result instances.array} \
    {0 {instances_array: npn13G2 instances in the GDS and devices in the netlist agree, Nx=1 4 and 4}}
check instances.nested {status instances.nested} 0
check instances.nested.once {result instances.nested_once first} {1 {instances differ: npn13G2 Nx=1 4 in the GDS, 2 in the netlist}}
check instances.built {result instances.built} \
    {0 {quad_nx1_u2: npn13G2 instances in the GDS and devices in the netlist agree, Nx=1 10 and 10}}

# Instances: inputs it cannot judge
check instances.garbled.nx {result instances.two_garbled_nx} \
    [list 2 "instances: [netlist two_garbled_nx]:5: Nx is no positive integer in 'XQ3 C B E VSS npn13g2 nx=two'"]
check instances.garbled.nodes {result instances.two_garbled_nodes} \
    [list 2 "instances: [netlist two_garbled_nodes]:4: npn13G2 needs 4 nodes (c b e bn), found 3 in 'XQ2 C B VSS npn13g2 nx=1'"]
check instances.unknown.parameter {result instances.two_unknown_parameter} \
    [list 2 "instances: [netlist two_unknown_parameter]:3: npn13G2 has no parameter area in 'XQ1 C B E VSS npn13g2 nx=1 area=2'"]
check instances.bare.q {string match "2 {instances: *:3: npn13G2 on a line that is no subcircuit instance*}" [result instances.two_bare_q]} 1
check instances.hierarchical {string match "2 {instances: *:10: 'XG C B E VSS nx2_group' places subcircuit nx2_group*}" \
    [result instances.two_hierarchical]} 1
check instances.no.npn.netlist {result instances.two_no_npn} \
    [list 2 "instances: subcircuit instances_two in [netlist two_no_npn] holds no npn13G2 device"]
check instances.no.npn.gds {result instances.no_npn} \
    [list 2 "instances: cell guard_mos in [case guard_mos] holds no npn13G2 instance"]
check instances.other.cell {result instances.two_other_cell} [list 2 "instances: [netlist two_other_cell] holds no subcircuit instances_two"]
check instances.no.netlist {result instances.two_no_netlist} [list 2 "instances: [netlist missing] is missing"]
check instances.flat {string match "2 {instances: cell centroid_flat of * holds 6 emitter windows in 6 TRANS markers*}" \
    [result instances.flat]} 1
check instances.flat.one {string match "2 {instances: the top cell guard_flat of * holds an npn13G2 flat*}" [result instances.flat_one]} 1
check instances.missing {result instances.missing} [list 2 "instances: [case missing] is missing"]
check instances.garbled.gds {string match "2 {instances: * is not a readable GDS*}" [result instances.garbled]} 1

# Instances run by KLayout and by python3 itself
proc run_instances {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}
set script [file join $harness::root checks instances.py]
set two [netlist two_agree]
check instances.run.pass {lindex [run_instances klayout -zz -r $script -rd gds=[case instances_two] -rd netlist=$two] 0} 0
check instances.run.miss {lindex [run_instances klayout -zz -r $script -rd gds=[case instances_two] -rd netlist=[netlist two_merged]] 0} 1
check instances.run.no.netlist {run_instances klayout -zz -r $script -rd gds=[case instances_two]} \
    {2 {instances: no netlist given, use -rd netlist=PATH}}
check instances.python.pass {run_instances python3 $script gds=[case instances_two] netlist=$two} \
    {0 {instances_two: npn13G2 instances in the GDS and devices in the netlist agree, Nx=1 2 and 2, Nx=2 3 and 3}}
check instances.python.miss {lindex [run_instances python3 $script gds=[case instances_two] netlist=[netlist two_missing_nx2]] 0} 1
