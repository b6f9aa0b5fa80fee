# Area sum of the study on fixed outlines, and the KLayout outline step

set area_cases [file join $harness::root tests cases area]

proc area_sum {blocks outlines} {
    set script [file join $harness::root study area.py]
    return [exec python3 $script sum [file join $::area_cases $blocks] [file join $::area_cases $outlines] 2>@1]
}

proc area_line {output name} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return "no line $name"
}

# Hand calculation, in um: an Nx=1 row is 6 columns of 5.8 plus 0.9 overhang, 2.6 risers
# and 3.4 ring (41.7) by 7.11 + 0.5 + 2 channels of 2.9 + 3.4 (16.81). Four MIM units are
# a 2 x 2 grid in a dummy ring, 4 x 4 sites of 10 um. Two 20 um MOS with their dummies are
# 4 x 20 + 3.4 by 20 + 2 x 2.9 + 3.4. Routing adds 10%.
set output [area_sum blocks.txt outlines.txt]
check area.hbt.row {area_line $output row} {row 41.700 x 16.810 = 700.977}
check area.hbt.rows {area_line $output rows} {rows 41.700 x 27.320 = 1139.244}
check area.mim {area_line $output caps} {caps 40.000 x 40.000 = 1600.000}
check area.mos {area_line $output mirror} {mirror 83.400 x 29.200 = 2435.280}
check area.placed {area_line $output placed_um2} {placed_um2 = 5875.501}
check area.total {area_line $output area_um2} {area_um2 = 6463.051 within 40000}

# One MOS block sized to land just either side of the area row after routing
check area.limit.over {area_line [area_sum one.txt over.txt] area_um2} {area_um2 = 40000.200 over 40000}
check area.limit.under {area_line [area_sum one.txt under.txt] area_um2} {area_um2 = 39999.797 within 40000}

# Bad outlines and blocks
check_error area.outline.missing {area_sum blocks.txt absent.txt} "*absent.txt: No such file or directory*"
check_error area.outline.garbled {area_sum blocks.txt garbled.txt} "*garbled.txt:1: 'seven' is not a number*"
check_error area.outline.short {area_sum blocks.txt short.txt} "*short.txt:1: expected 'variant width height'*"
check_error area.outline.unknown {area_sum unknown.txt outlines.txt} "*block row: no outline for npn13G2_nx4*"
check_error area.block.kind {area_sum kind.txt outlines.txt} "*kind.txt:1: expected 'name hbt|mos|mim*"
check_error area.mim.pitch {area_sum caps.txt widecap.txt} "*10.5 x 10.5 um MIM unit does not fit*"

# Blocks read from the drawn netlist, and a netlist that lacks one. The level shifts hold 7 junctions
# at the count given and the 16 units of the shorted dummy group.
set area_script [file join $harness::root study area.py]
set drawn_netlist [file join $harness::root build netlist log_lowpass.spice]
set drawn_blocks [split [exec python3 $area_script blocks $drawn_netlist 2>@1] \n]
check area.blocks.names {lmap line $drawn_blocks {lindex $line 0}} \
    {log_input level_shift eplus_i1 eplus_i2 pair_i1 pair_i2 antilog capacitors sources sinks}
check area.blocks.count {lrange [split [exec python3 $area_script blocks $drawn_netlist 8 2>@1] \n] 1 2} \
    {{level_shift hbt npn13G2_nx1 72} {eplus_i1 hbt npn13G2_nx1 32}}

set scratch_area [file join $harness::root build tests area]
file mkdir $scratch_area
set handle [open $drawn_netlist]
set drawn_text [read $handle]
close $handle
set handle [open [file join $scratch_area no_output.spice] w]
puts $handle [regsub -all -line {^xout[pn] .*$} $drawn_text {}]
close $handle
check_error area.blocks.missing {exec python3 $area_script blocks [file join $scratch_area no_output.spice]} \
    "*the netlist has no antilog devices*"

# KLayout outline step on the kit's PCell
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

proc outlines {lines} {
    set source [file join $::scratch_area list.txt]
    set target [file join $::scratch_area outlines.txt]
    file delete $target
    set handle [open $source w]
    puts $handle [join $lines \n]
    close $handle
    exec klayout -zz -r [file join $harness::root study outlines.py] -rd source=$source -rd target=$target 2>@1
    set handle [open $target]
    set text [string trim [read $handle]]
    close $handle
    return $text
}

check area.pcell.npn {outlines {{npn13G2_nx1 npn13G2 Nx=1 le=0.9u we=0.07u}}} {npn13G2_nx1 6.700 7.110}
check_error area.pcell.parameter {outlines {{npn13G2_nx1 npn13G2 Nx=1 width=3u}}} "*npn13G2 has no parameter width*"
