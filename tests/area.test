# Area study: the section's arrays drawn dense, the budget, plans against GDS, the KLayout outline step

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

# Hand calculation of the section's blocks at 16 units a junction, in um. The input quad has 4 rows
# of 16 units and 2 dummies on the Nx = 1 pitch of 5.8: 18 x 5.8 + 0.9 = 105.3 wide. Its rows face
# on 6.66, 5.76 and 6.66 and reach 3.33 past the outer origins: 25.74 high. Its channels carry 7
# and 3 tracks (8 fit between collectors, 7 between bases), its edge channels 3 on the base side
# (4 fit) and its 7 risers take the inner lanes, so nothing sticks out of the devices. The ring adds 2.4 both ways: 107.7 x 28.14. Dummies are 8 of 72 devices. The pair
# is 18 columns of 7.65 + 0.9 by 2 rows (6.66 + 2 x 3.33), with 2.4 of ring. The MIM array is 7 x 10
# sites of 9.2 (8 um units and 0.6 of Metal5 each side): 64.4 x 92.0 with 30 dummies, and two
# TopMetal1 spines of 1.9 on each side, 1.64 apart and 1.42 off the units, plus 0.6 of sheet:
# 2 x 7.46 wider.
set section16 [area section 16]
check area.section.quad {area_line $section16 input} \
    {input 107.700 x 28.140 = 3030.678 units 2409.264 dummies 301.158 edge 0.000 ring 320.256}
check area.section.pair {area_line $section16 pair1} \
    {pair1 141.000 x 15.720 = 2216.520 units 1641.024 dummies 205.128 edge 0.000 ring 370.368}
check area.section.mim {area_line $section16 caps} \
    {caps 78.120 x 92.000 = 7187.040 units 3385.600 dummies 2539.200 edge 1262.240 ring 0.000}

# The sinks drawn dense, in um: 20 nmosHV units of 30/4 with 2 fingers have an Activ of
# 2 x (4 + 0.38) + 0.3 = 9.06 on a pitch of 9.56; one row of 22 is 21 x 9.56 + 9.06 = 209.82 long
# and 15 high with a tap row 1.8 above it. Gate and source risers reach 0.3 + 0.5 + 0.29 = 1.09
# past the ends, so 212.0 x 16.8 and 214.4 x 19.2 with the ring (4116 um2). Dummies are 2 of 22.
# The first row count wins here: two rows of 12 are 122.8 x 35.3 ringed (4335 um2).
check area.section.mos {area_line $section16 sinks} \
    {sinks 214.400 x 19.200 = 4116.480 units 2861.182 dummies 286.118 edge 414.300 ring 554.880}

# The sources drawn dense, where the second row count wins. 32 pmosHV units of 40/2 with 4 fingers
# have an Activ of 4 x 2.38 + 0.3 = 9.82 on a pitch of 10.52. Every device has units in both rows
# of two, so gate, 7 outputs and the source (the bulk) take 9 risers, 0.3 + 8 x 0.5 + 0.29 = 4.59
# past the ends. Two rows of 18 are 17 x 10.52 + 9.82 = 188.66 long, 2 x 10 + 2.9 high about their
# tap, and the well reaches 0.62 past both rows: 197.84 x 24.14, 200.24 x 26.54 ringed (5314 um2).
# One row of 34 with 2 risers and a tap above is 361.56 x 15.12 ringed (5467 um2).
check area.section.sources {area_line $section16 sources} \
    {sources 200.240 x 26.540 = 5314.370 units 3840.279 dummies 480.035 edge 455.544 ring 538.512}

# Fewer units a junction shrink the Nx = 1 quads only. At 12 a device the input quad fills 1, 2, 3
# or 6 rows. In 3 rows the last one faces up with its collectors, so the top channel's 7 tracks
# start 1.185 above its origin and end 1.185 + 7 x 0.51 - 0.21 = 4.545 above it, 0.765 past its
# 3.78 of implant: 105.3 x (6.66 + 5.76 + 4.545 + 3.33), 107.7 x 22.695 ringed (2444.25 um2). Two
# rows of 24 units and 2 dummies are 26 x 5.8 + 0.9 = 151.7 long and 6.66 + 2 x 3.33 = 13.32 high.
# Their channel has 6.66 - 2 x 1.185 = 4.29 of room between the collectors, which holds its 7
# tracks (3.36), and the edge channels carry 2 base tracks each, so nothing sticks out: 154.1 x
# 15.72 ringed (2422.45 um2), the smallest. One row is 293.3 x 10.275 and six 61.3 x 40.56. Dummies
# are 4 of 52.
set section12 [area section 12]
check area.section.rows {area_line $section12 input} \
    {input 154.100 x 15.720 = 2422.452 units 1865.210 dummies 155.434 edge 0.000 ring 401.808}
check area.section.fixed {area_line $section12 logs} [area_line $section16 logs]
check_error area.section.odd {area section 7} "*units must be an even count of at least 2 for a common centroid, got '7'*"

# Budget of fixed sizes. quad_nx1_u2 is one row of 10 devices, 2 of them dummies, 58.9 x 7.11. Its
# top channel holds the 8 collector and emitter tracks, from 1.185 above the origin to
# 1.185 + 8 x 0.51 - 0.21 = 5.055, so the plan is 3.33 + 5.055 = 8.385 high and 61.3 x 10.785 with
# the ring. The 4 base tracks below just fit the implant. cap_8a_8b is 55.2 square, 20 of 36 sites
# dummies. Routing adds 15%: 1.15 x (661.12 + 3047.04) = 4264.38.
set output [area sum [area_case blocks]]
check area.sum.quad {area_line $output quad} \
    {quad 61.300 x 10.785 = 661.120 units 335.023 dummies 83.756 edge 75.097 ring 167.244}
check area.sum.caps {area_line $output caps} \
    {caps 55.200 x 55.200 = 3047.040 units 1354.240 dummies 1692.800 edge 0.000 ring 0.000}
check area.sum.arrays {area_line $output arrays_um2} {arrays_um2 = 3708.161}
check area.sum.total {area_line $output area_um2} {area_um2 = 4264.385 within 40000}

# One block sized to land just either side of the area row after routing
check area.limit.over {area_line [area sum [area_case over]] area_um2} {area_um2 = 40000.105 over 40000}
check area.limit.under {area_line [area sum [area_case under]] area_um2} {area_um2 = 39999.990 within 40000}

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

# The helper's own errors, and the mirrors as the section draws them: two rows in the channel form
check_error area.helper.count {exec tclsh $blocks_script section} "*wrong # args*"
check_error area.helper.form {exec tclsh $blocks_script section 16 tight} \
    "*mirrors are drawn dense or channel, got 'tight'*"
check_error area.helper.command {exec tclsh $blocks_script mirrors} "*give section COUNT*"
set channel16 [exec tclsh $blocks_script section 16 channel]
check area.helper.channel {lmap name {sources sinks} {lrange [area_line $channel16 $name] 3 6}} \
    {{32 4 2 18} {20 4 2 12}}
check_error area.helper.cell {exec tclsh $blocks_script cells nocell} "*nocell.tcl*no such file*"

# Blocks read from the drawn netlist, and a netlist that lacks one. The level shifts hold 7 junctions
# at the count given and the 16 units of the shorted dummy group.
set drawn_netlist [file join $harness::root build netlist log_lowpass.spice]
set drawn_blocks [split [area blocks $drawn_netlist] \n]
check area.blocks.names {lmap line $drawn_blocks {lindex $line 0}} \
    {log_input level_shift eplus_i1 eplus_i2 pair_i1 pair_i2 antilog capacitors sources sinks}
check area.blocks.count {lrange [split [area blocks $drawn_netlist 8] \n] 1 2} \
    {{level_shift hbt npn13G2_nx1 72} {eplus_i1 hbt npn13G2_nx1 32}}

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

# The arrays at 16 units hold the netlist's devices; one unit moved to the dummies is missed
set section_file [file join $scratch_area section16.txt]
set handle [open $section_file w]
puts -nonewline $handle [exec tclsh $blocks_script section 16]
close $handle
check area.devices.drawn {area devices $drawn_netlist $section_file} \
    {mim=40 mos=52 npn13G2_nx1=256 npn13G2_nx2=64 npn13G2_nx4=64}
set handle [open $section_file]
set moved [regsub {(?n)^input hbt npn13G2_nx1 64 8 } [read $handle] {input hbt npn13G2_nx1 63 9 }]
close $handle
set handle [open [file join $scratch_area moved.txt] w]
puts -nonewline $handle $moved
close $handle
check_error area.devices.moved {area devices $drawn_netlist [file join $scratch_area moved.txt]} \
    "*npn13G2_nx1 256 in the netlist, 255 in the arrays\n*"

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
