# Device step and Magic build stop on a bad device list or device GDS

set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
set env(KLAYOUT_PATH) [file join $kit klayout]
set magicrc [file join $kit magic ihp-sg13g2.magicrc]
set scratch [file join $harness::root build tests]
file delete -force $scratch

# A copy of the layout sources with its own build folder
proc workspace {name} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder build devices]
    file copy [file join $harness::root layout] $folder
    return $folder
}

proc devices {folder lines} {
    set path [file join $folder build devices list.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set ::env(DEVICE_DIR) [file join $folder build devices]
    set failed [catch {exec klayout -zz -r [file join $harness::root layout devices.py] 2>@1} output]
    unset ::env(DEVICE_DIR)
    return [list $failed [string trim $output] [llength [glob -nocomplain -directory [file join $folder build devices] *.gds]]]
}

proc magic_build {folder} {
    set failed [catch {exec magic -dnull -noconsole -rcfile $::magicrc [file join $folder layout build.tcl] < /dev/null 2>@1} output]
    return [list $failed [lindex [regexp -all -inline -line {^build: .*$} $output] end]]
}

set good {npn13G2_nx1 npn13G2 Nx=1 le=0.9u we=0.07u}

# Device step limits
set folder [workspace range]
check devices.nx.10 {lrange [devices $folder {{npn13G2_nx10 npn13G2 Nx=10 le=0.9u we=0.07u}}] 0 0} 0
file delete {*}[glob -directory [file join $folder build devices] *.gds]
set result [devices $folder [list $good {npn13G2_nx11 npn13G2 Nx=11 le=0.9u we=0.07u}]]
check devices.nx.11 {lindex $result 0} 1
check devices.nx.11.message {string match "*list.txt:2: npn13G2 Nx=11 is outside 1 to 10*" [lindex $result 1]} 1
check devices.nx.11.nothing.written {lindex $result 2} 0
check devices.nx.0 {lindex [devices $folder {{npn13G2_nx0 npn13G2 Nx=0 le=0.9u we=0.07u}}] 0} 1
check devices.unknown {lrange [devices $folder {{nokit_device nokit Nx=1}}] 0 0} 1
check devices.garbled {lindex [devices $folder {{npn13G2_nx1 npn13G2 Nx=one le=0.9u we=0.07u}}] 0} 1
check devices.missing.parameter {lindex [devices $folder {{npn13G2_nx1 npn13G2 Nx=1}}] 0} 1
check devices.empty {lindex [devices $folder {}] 0} 1
check devices.cmim.min {devices $folder {{cmim_w1p14_l1p14 cmim w=1.14u l=1.14u}}} {0 {devices: 1 written} 1}
check devices.cmim.below {lindex [devices $folder {{cmim_w1p13 cmim w=1.13u l=2u}}] 0} 1
check devices.cmim.largest {lindex [devices $folder {{cmim_large cmim w=73u l=73u}}] 0} 0
check devices.cmim.above {lindex [devices $folder {{cmim_large cmim w=73.1u l=73.1u}}] 0} 1
check devices.pmos.min {lindex [devices $folder {{pmos_min pmosHV w=0.6u l=0.4u ng=2}}] 0} 0
check devices.pmos.l.below {lindex [devices $folder {{pmos_short pmosHV w=0.6u l=0.39u ng=2}}] 0} 1
check devices.nmos.min {lindex [devices $folder {{nmos_min nmosHV w=0.3u l=0.45u ng=1}}] 0} 0
check devices.nmos.l.below {lindex [devices $folder {{nmos_short nmosHV w=0.3u l=0.44u ng=1}}] 0} 1
check devices.mos.finger.below {lindex [devices $folder {{nmos_narrow nmosHV w=0.58u l=1u ng=2}}] 0} 1
check devices.mos.ng.above {lindex [devices $folder {{nmos_many nmosHV w=33u l=1u ng=33}}] 0} 1
check devices.mos.ng.garbled {lindex [devices $folder {{nmos_ng nmosHV w=2u l=1u ng=two}}] 0} 1

# The MOS outline that tl::mirror assumes, against the PCell
source [file join $harness::root layout library.tcl]
set tl::mode list
foreach {variant type w l ng} {pmosHV_w40p0_l2p0_ng4 pmos 40000 2000 4 nmosHV_w30p0_l4p0_ng2 nmos 30000 4000 2} {
    lassign [tl::mos_variant $type $w $l $ng] name pcell parameters
    devices $folder [list "$name $pcell [join [lmap {key value} $parameters {string cat $key = $value}]]"]
    lassign [tl::mos_strips $l $ng] strips fingers activ
    set shown [exec klayout -zz -r [file join $harness::root tests cases mos_outline.py] -rd gds=[file join $folder build devices $name.gds]]
    check outline.$variant {set shown} "activ 0 0 $activ [expr {$w / $ng}]\nstrips [join $strips]"
}

# Magic build on missing, garbled and good device GDS
set folder [workspace magic]
set listing [file join $folder build devices list.txt]
set handle [open $listing w]
puts $handle $good
close $handle
file delete {*}[glob -directory [file join $folder layout cells] *.tcl]
set handle [open [file join $folder layout cells one.tcl] w]
puts $handle {tl::cell one {tl::guard [tl::pair -nx 1 -units {2 1}]}}
close $handle
check build.gds.missing {magic_build $folder} "1 {build: device GDS [file join $folder build devices npn13G2_nx1.gds] is missing}"

set handle [open [file join $folder build devices npn13G2_nx1.gds] w]
puts $handle "not a GDS stream"
close $handle
check build.gds.garbled {lindex [magic_build $folder] 0} 1

devices $folder [list $good]
check build.gds.good {magic_build $folder} {0 {build: 1 cells written}}

set handle [open $listing w]
puts $handle "$good\nnpn13G2_nx2 npn13G2 Nx=2 le=0.9u we=0.07u"
close $handle
devices $folder [split [string trim [read [set h [open $listing]]][close $h]] \n]
check build.list.unplaced {lindex [magic_build $folder] 1} {build: placed devices {npn13G2_nx1} differ from the list {npn13G2_nx1 npn13G2_nx2}}
