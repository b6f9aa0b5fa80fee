# Device listing: runs every cell script without drawing and writes build/devices/list.txt

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout library.tcl]
set tl::mode list

set scripts [lsort [glob -nocomplain -directory [file join $root layout cells] *.tcl]]
if {![llength $scripts]} {
    puts stderr "no cell scripts in layout/cells"
    exit 1
}
foreach script $scripts {
    if {[catch {source $script} message]} {
        puts stderr "[file tail $script]: $message"
        exit 1
    }
}

set folder [file join $root build devices]
file mkdir $folder
set out [open [file join $folder list.txt] w]
foreach variant [lsort [dict keys $tl::devices]] {
    puts $out [tl::device_line $variant]
}
close $out
puts "[dict size $tl::devices] device variants for [llength $tl::cells] cells"
