# Layout build in Magic: reads the device GDS, draws every cell script, writes build/gds/CELL.gds

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout library.tcl]

proc read_listing {root} {
    set listing [file join $root build devices list.txt]
    if {![file readable $listing]} {
        error "$listing is missing; run layout/devices.tcl first"
    }
    set wanted {}
    set handle [open $listing]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] ne ""} {
            lappend wanted [lindex $line 0]
        }
    }
    close $handle
    return $wanted
}

# Device cells from the KLayout step, kept as drawn
proc read_devices {root wanted} {
    gds readonly true
    gds flatten false
    foreach variant $wanted {
        set path [file join $root build devices $variant.gds]
        if {![file readable $path]} {
            error "device GDS $path is missing"
        }
        gds read $path
        if {[lsearch -exact [cellname list allcells] $variant] < 0} {
            error "device GDS $path holds no cell $variant"
        }
        load $variant -silent
        select top cell
        lassign [box values] x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "device cell $variant in $path is empty"
        }
    }
}

proc build {root} {
    set wanted [read_listing $root]
    read_devices $root $wanted

    set tl::mode draw
    file mkdir [file join $root build gds]
    foreach script [lsort [glob -directory [file join $root layout cells] *.tcl]] {
        if {[catch {source $script} message]} {
            error "[file tail $script]: $message"
        }
    }

    # What was placed must be exactly what was listed
    set placed [lsort -unique $tl::placed]
    if {$placed ne [lsort $wanted]} {
        error "placed devices {$placed} differ from the list {[lsort $wanted]}"
    }

    foreach name $tl::cells {
        set path [file join $root build gds $name.gds]
        file delete $path
        load $name -silent
        gds write $path
        if {![file exists $path] || [file size $path] == 0} {
            error "Magic wrote no $path"
        }
    }
    return [llength $tl::cells]
}

# Magic exits with 0 on an uncaught error, so every failure exits here
if {[catch {build $root} result]} {
    puts stderr "build: $result"
    exit 1
}
puts "build: $result cells written"
exit 0
