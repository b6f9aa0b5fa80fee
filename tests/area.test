# Area study: the section's arrays as drawn, the budget, packing, plans against GDS, the KLayout outline step

set area_cases [file join $harness::root tests cases area]
set area_script [file join $harness::root study area.py]
set blocks_script [file join $harness::root study blocks.tcl]

proc area {args} {
    return [exec python3 $::area_script {*}$args 2>@1]
}

proc area_case {name} {
    return [file join $::area_cases $name.txt]
}

proc area_line {output name} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return "no line $name"
}

# Hand calculation of the drawn section's arrays, in um. The forward quad has 4 rows of 16 units and
# 2 dummies on the Nx = 1 pitch of 5.8: 18 x 5.8 + 0.9 = 105.3 wide. Its rows face on 6.66, 5.76
# and 6.66 and reach 3.33 past the outer origins: 25.74 high. Its channels carry 7 and 3 tracks
# (8 fit between collectors, 7 between bases), its edge channels 2 on the base side (4 fit), so
# nothing sticks out of the devices. The ring adds 2.4 both ways: 107.7 x 28.14. Dummies are 8 of 72.
set drawn_section [area section drawn]
check area.section.quad {area_line $drawn_section forward} \
    {forward 107.700 x 28.140 = 3030.678 units 2409.264 dummies 301.158 edge 0.000 ring 320.256}

# The input quad holds 12 units a device in 3 rows of 16 units and 2 dummies, 105.3 wide. The last
# row faces up with its collectors, so the top channel's 7 tracks start 1.185 above its origin and
# end 1.185 + 7 x 0.51 - 0.21 = 4.545 above it, 0.765 past its 3.78 of implant. The devices are
# 105.3 x (3.33 + 6.66 + 5.76 + 3.78) = 105.3 x 19.53 and the plan 105.3 x 20.295, so 107.7 x
# 22.695 ringed (2444.25). Dummies are 6 of 54.
check area.section.input {area_line $drawn_section input} \
    {input 107.700 x 22.695 = 2444.252 units 1828.008 dummies 228.501 edge 80.555 ring 307.188}

# The pairs quad is placed as the forward quad, but both edge channels carry the four capacitor-node
# bases with a free slot between the P and N sides: five slots from 1.2 off the row origin end at
# 1.2 + 4 x 0.51 + 0.3 = 3.54, 0.21 past the 3.33 of implant at both ends. So 105.3 x 26.16 and
# 107.7 x 28.56 ringed (3075.91), the devices 105.3 x 25.74 as in the forward quad.
check area.section.pairs {area_line $drawn_section pairs} \
    {pairs 107.700 x 28.560 = 3075.912 units 2409.264 dummies 301.158 edge 44.226 ring 321.264}

# The MIM array is the 7 x 8 map of 6.75 um units in a ring of dummies, 10 x 9 sites. The PCell's
# plate fits 5 Vmim a side, 6.3 wide, so the column pitch is 6.3 + 1.64 of TopMetal1 space = 7.94.
# The row pitch is 8, set by the two TopMetal2 tracks of a row, 2 wide and 2 apart. The units with
# 0.6 of Metal5 each side take 9 x 7.94 + 7.95 = 79.41 by 8 x 8 + 7.95 = 71.95, with 34 dummies of
# 90 sites. Two sides serve two capacitors each, so two TopMetal1 spines of 1.9 stand on each side,
# 1.415 off the units and 1.64 apart, with 0.6 of sheet beyond: 0.6 less than
# 1.415 + 1.9 + 1.64 + 1.9 + 0.6 = 7.455 wider each side, 93.12 x 71.95 (6699.98) with no guard ring.
check area.section.mim {area_line $drawn_section caps} \
    {caps 93.120 x 71.950 = 6699.984 units 3555.097 dummies 2158.452 edge 986.435 ring 0.000}

# The sinks, 20 nmosHV units of 30/4 with 2 fingers in 2 rows of 12. The Activ is 2 x (4 + 0.38)
# + 0.3 = 9.06 on a pitch of 9.56: 11 x 9.56 + 9.06 = 114.22 long. The rows are 15 high about a
# tap row of 2.9: 32.9. Gate, the four outputs and the source take 6 risers, 0.3 + 5 x 0.5 + 0.29
# = 3.09 past the ends: 120.4 x 32.9, 122.8 x 35.3 ringed (4334.84). Dummies are 4 of 24.
check area.section.mos {area_line $drawn_section sinks} \
    {sinks 122.800 x 35.300 = 4334.840 units 3131.532 dummies 626.306 edge 203.322 ring 373.680}

# The sources, 32 pmosHV units of 40/1 with 4 fingers in 2 rows of 18. The Activ is 4 x 1.38 + 0.3
# = 5.82 on a pitch of 6.52: 17 x 6.52 + 5.82 = 116.66 long, 2 x 10 + 2.9 = 22.9 high. Gate, 7
# outputs and the source (the bulk) take 9 risers, 0.3 + 8 x 0.5 + 0.29 = 4.59 past the ends, and
# the well reaches 0.62 past both rows: 125.84 x 24.14, 128.24 x 26.54 ringed (3403.49).
check area.section.sources {area_line $drawn_section sources} \
    {sources 128.240 x 26.540 = 3403.490 units 2374.679 dummies 296.835 edge 366.264 ring 365.712}

# Fewer units a device shrink the Q-setting quads only. At 12 the forward quad fills 1, 2, 3 or 6
# rows. In 3 rows its top channel sticks out as in the input quad: 107.7 x 22.695 ringed (2444.25).
# Two rows of 24 units and 2 dummies are 26 x 5.8 + 0.9 = 151.7 long and 6.66 + 2 x 3.33 = 13.32
# high. Their channel has 6.66 - 2 x 1.185 = 4.29 of room between the collectors, which holds its 7
# tracks (3.36), and the edge channels carry 2 base tracks each, so nothing sticks out: 154.1 x
# 15.72 ringed (2422.45), the smallest. One row is 293.3 x 10.275 and six 61.3 x 40.56. Dummies
# are 4 of 52.
set section12 [area section 12]
check area.section.rows {area_line $section12 forward} \
    {forward 154.100 x 15.720 = 2422.452 units 1865.210 dummies 155.434 edge 0.000 ring 401.808}

# The shift quad keeps its replica units in the middle row of 3, so at 12 its top channel carries 5
# tracks instead of 7. They end 1.185 + 5 x 0.51 - 0.21 = 3.525 above the last origin, within its
# 3.78 of implant: 105.3 x 19.53, 107.7 x 21.93 ringed (2361.86), smaller than in 2 rows.
check area.section.replica {area_line $section12 shift} \
    {shift 107.700 x 21.930 = 2361.861 units 1828.008 dummies 228.501 edge 0.000 ring 305.352}
check area.section.fixed {lmap name {input pairs logs} {area_line $section12 $name}} \
    [lmap name {input pairs logs} {area_line $drawn_section $name}]
check area.section.sixteen {area section 16} $drawn_section
check_error area.section.odd {area section 7} "*units must be an even count of at least 2 for a common centroid, got '7'*"
check_error area.section.mode {area section tight} "*count must be an integer from 2 to 64, got 'tight'*"

# Budget of fixed sizes. quad_nx1_u2 is one row of 10 devices, 2 of them dummies, 58.9 x 7.11. Its
# top channel holds the 8 collector and emitter tracks, from 1.185 above the origin to
# 1.185 + 8 x 0.51 - 0.21 = 5.055, so the plan is 3.33 + 5.055 = 8.385 high and 61.3 x 10.785 with
# the ring. The 4 base tracks below just fit the implant. cap_8a_8b is 55.2 square, 20 of 36 sites
# dummies. A packing ratio of 1.15 gives 1.15 x (661.12 + 3047.04) = 4264.38.
set output [area sum [area_case blocks] --packing 1.15]
check area.sum.quad {area_line $output quad} \
    {quad 61.300 x 10.785 = 661.120 units 335.023 dummies 83.756 edge 75.097 ring 167.244}
check area.sum.caps {area_line $output caps} \
    {caps 55.200 x 55.200 = 3047.040 units 1354.240 dummies 1692.800 edge 0.000 ring 0.000}
check area.sum.arrays {area_line $output arrays_um2} {arrays_um2 = 3708.161}
check area.sum.total {area_line $output area_um2} {area_um2 = 4264.385 within 40000}
check area.sum.bare {area_line [area sum [area_case blocks]] area_um2} {area_um2 = 3708.161 within 40000}
check_error area.sum.small {area sum [area_case blocks] --packing 0.99} "*--packing: '0.99' is below 1*"
check_error area.sum.garbled {area sum [area_case blocks] --packing 1.l5} "*--packing: '1.l5' is not a number*"

# One block sized to land just either side of the area row at a packing ratio of 1.15
check area.limit.over {area_line [area sum [area_case over] --packing 1.15] area_um2} {area_um2 = 40000.105 over 40000}
check area.limit.under {area_line [area sum [area_case under] --packing 1.15] area_um2} {area_um2 = 39999.990 within 40000}

# Columns of placed arrays. Column 1 is 10 wide, its narrow array leaves 4 x 4 beside it and 10 x 1
# stays above; column 2 is 6 wide with a gap of 2 between its arrays and 2 above.
check area.packing.columns {area packing [area_case placed]} [join {
    "column 1 wide narrow 10.000 x 9.000 arrays 74.000 beside 16.000 between 0.000 above 10.000"
    "column 2 low high 6.000 x 8.000 arrays 36.000 beside 0.000 between 12.000 above 12.000"
    "box_um2 = 160.000 arrays 110.000 outside the columns 0.000"} \n]
check_error area.packing.nobox {area packing [area_case placed_nobox]} "*placed_nobox.txt holds no section box*"
check_error area.packing.garbled {area packing [area_case placed_garbled]} "*placed_garbled.txt:1: '1O.000' is not a number*"
check_error area.packing.outside {area packing [area_case placed_outside]} "*placed_outside.txt: tall outside the section box*"

# Bad block files
check_error area.file.absent {area sum [area_case absent]} "*absent.txt: No such file or directory*"
check_error area.file.garbled {area sum [area_case garbled]} "*garbled.txt:1: '8.18O' is not a number*"
check_error area.file.short {area sum [area_case short]} "*short.txt:1: expected 'name kind variant*"
check_error area.file.kind {area sum [area_case kind]} "*kind.txt:1: expected * with kind hbt|mos|mim*"
check_error area.file.grid {area sum [area_case grid]} "*grid.txt:1: 2 rows of 10 do not hold 8 units and 2 dummies*"
check_error area.file.nest {area sum [area_case nest]} "*nest.txt:1: the core, plan and ringed sizes must nest*"

# Rule over drawn box: just inside and just past 10% either way, the worst named in either order
check area.check.inside {area check [area_case inside] [area_case drawn]} \
    "over 109.990 x 10.000 over 100.000 x 10.000 = 1.0999\nunder 90.010 x 10.000 over 100.000 x 10.000 = 0.9001"
check_error area.check.over {area check [area_case past_over] [area_case drawn]} \
    "*1 rule(s) past 10% of the drawn box, worst over at 1.1001\n*"
check_error area.check.under {area check [area_case past_under] [area_case drawn]} \
    "*1 rule(s) past 10% of the drawn box, worst under at 0.8999\n*"
check_error area.check.worst {area check [area_case both] [area_case drawn]} \
    "*2 rule(s) past 10% of the drawn box, worst under at 0.8900\n*"
check_error area.check.swapped {area check [area_case both_swapped] [area_case drawn]} \
    "*2 rule(s) past 10% of the drawn box, worst under at 0.8900\n*"
check_error area.check.unmatched {area check [area_case unmatched] [area_case drawn]} "*no drawn size for other\n*"
check_error area.check.garbled {area check [area_case garbled_size] [area_case drawn]} "*garbled_size.txt:1: '1l0.000' is not a number*"

# Every library cell built by make against its plan
set cells [area cells]
check area.cells.quad {area_line $cells quad_nx1_u16} {quad_nx1_u16 107.700 x 28.140 over 107.760 x 28.200 = 0.9973}
check area.cells.all {llength [split $cells \n]} [expr {[llength [glob -directory [file join $harness::root layout cells] *.tcl]] - 1}]

# The helper's own errors, and the section's box as its plan places the arrays
check_error area.helper.count {exec tclsh $blocks_script section} "*wrong # args*"
check_error area.helper.extra {exec tclsh $blocks_script section 16 dense} "*wrong # args*"
check_error area.helper.command {exec tclsh $blocks_script mirrors} "*give section drawn|COUNT*"
set placed [split [exec tclsh $blocks_script placed] \n]
check area.helper.box {lindex $placed end} {0 log_lowpass 0.000 0.000 235.940 169.375}
check area.helper.columns {lmap line $placed {lrange $line 0 1}} \
    {{1 pairs} {1 antilogs} {1 logs} {1 input} {1 sources} {1 sinks} {2 shift} {2 feedback} {2 forward} {2 caps} {0 log_lowpass}}
check_error area.helper.cell {exec tclsh $blocks_script cells nocell} "*nocell.tcl*no such file*"

# Blocks read from the drawn netlist, and a netlist that lacks one. At 8 the level shifts hold the
# two input junctions at 12, the X1 and X2 shifts at 8, the replica at its own 4 and the 28 units of
# the shorted dummy group (24 + 32 + 4 + 28); integrator 1 has its input E+ at 12 and its feedback
# E+ at 8.
set drawn_netlist [file join $harness::root build netlist log_lowpass.spice]
set drawn_blocks [split [area blocks $drawn_netlist] \n]
check area.blocks.names {lmap line $drawn_blocks {lindex $line 0}} \
    {log_input level_shift eplus_i1 eplus_i2 pair_i1 pair_i2 antilog capacitors sources sinks}
check area.blocks.count {lrange [split [area blocks $drawn_netlist 8] \n] 1 2} \
    {{level_shift hbt npn13G2_nx1 88} {eplus_i1 hbt npn13G2_nx1 40}}

set scratch_area [file join $harness::root build tests area]
file mkdir $scratch_area
set handle [open $drawn_netlist]
set drawn_text [read $handle]
close $handle
set handle [open [file join $scratch_area no_output.spice] w]
puts $handle [regsub -all -line {^xout[pn] .*$} $drawn_text {}]
close $handle
check_error area.blocks.missing {area blocks [file join $scratch_area no_output.spice]} \
    "*the netlist has no antilog devices*"

# Instances a junction per group, the replica a group of its own. An input level shift one
# instance short, and a Q-setting E+ array one short, must fail.
check area.counts.drawn {area counts $drawn_netlist} {qsetting=16 input=12 replica=4}
set handle [open [file join $scratch_area short_input.spice] w]
puts $handle [regsub -line {^XQL\[11\] .*$} $drawn_text {}]
close $handle
check_error area.counts.uneven {area counts [file join $scratch_area short_input.spice]} \
    "*the input arrays differ in instance count (eplus_input/XQL 11, integrator_input/XQEAP 12, integrator_input/XQEAN 12)*"
set handle [open [file join $scratch_area short_eplus.spice] w]
puts $handle [regsub -line {^XQEAP\[15\] .*$} $drawn_text {}]
close $handle
check_error area.counts.qsetting {area counts [file join $scratch_area short_eplus.spice]} \
    "*the Q-setting arrays differ in instance count (eplus_shift/XQL 16, integrator_input/XQEFP 16, integrator_input/XQEFN 16, integrator/XQEAP 15, integrator/XQEFP 16, integrator/XQEAN 16, integrator/XQEFN 16)*"

# The drawn arrays hold the netlist's devices, one unit moved to the dummies is missed. The netlist
# has 2 x 20 + 2 x 8 MIM units, 32 PMOS and 20 NMOS units, 64 npn13G2 of Nx = 4 (QD and QO) and 304
# of Nx = 1: 2 x 12 input and 4 x 16 X1 and X2 level shifts, 88 in integrator 1 and 96 in
# integrator 2, and the 4 replica and 28 dummy units of the bias.
set section_file [file join $scratch_area section16.txt]
set handle [open $section_file w]
puts -nonewline $handle [exec tclsh $blocks_script section drawn]
close $handle
check area.devices.drawn {area devices $drawn_netlist $section_file} \
    {mim=56 mos=52 npn13G2_nx1=304 npn13G2_nx4=64}
set handle [open $section_file]
set moved [regsub {(?n)^input hbt npn13G2_nx1 48 6 } [read $handle] {input hbt npn13G2_nx1 47 7 }]
close $handle
set handle [open [file join $scratch_area moved.txt] w]
puts -nonewline $handle $moved
close $handle
check_error area.devices.moved {area devices $drawn_netlist [file join $scratch_area moved.txt]} \
    "*npn13G2_nx1 304 in the netlist, 303 in the arrays\n*"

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
