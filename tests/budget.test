# Cascade budgets: area from the schematics and the section's arrays, supply branches of the netlist

set budget_cases [file join $harness::root tests cases budget]
set budget_script [file join $harness::root study budget.py]
set budget_scratch [file join $harness::root build tests budget]
file mkdir $budget_scratch

proc budget {args} {
    return [exec python3 $::budget_script {*}$args 2>@1]
}

proc budget_case {name} {
    return [file join $::budget_cases $name]
}

proc budget_line {output prefix} {
    foreach line [split $output \n] {
        if {[string match "$prefix*" $line]} {
            return $line
        }
    }
    return "no line $prefix"
}

proc budget_write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A copy of the hand case with its top rewritten by a regsub, and extra cells as name text pairs
proc budget_variant {name pattern replacement args} {
    set folder [file join $::budget_scratch $name]
    file delete -force $folder
    file copy [budget_case hand] $folder
    set handle [open [file join $folder cascade7.sch]]
    set top [read $handle]
    close $handle
    budget_write [file join $folder cascade7.sch] [regsub -all -line $pattern $top $replacement]
    foreach {cell text} $args {
        budget_write [file join $folder $cell.sch] $text
    }
    return $folder
}

set hand_area [list --blocks [budget_case blocks.txt] --packing 1.1]

# Hand sum. The Nx = 1 arrays of blocks.txt hold 10 units each in 50 and 70 um2, so a unit costs
# 6; a PMOS unit 10, an NMOS unit 30. Every one of the thirteen instances places unit.sch (4 Nx = 1,
# 2 PMOS, 1 NMOS): 24 + 20 + 30 = 74 um2, 962 in all. The MIM arrays sit on the library's 9.2 um
# pitch with 9.4 um units. The pole's two capacitors of 2 units fill 2 x 2 in a ring of 4 x 4
# sites, 3 x 9.2 + 9.4 = 37 square (1369). The low section's four capacitors of one unit take the
# same grid and the section's 13.52 um of TopMetal1 spines: 50.52 x 37 (1869.24). The middle's 2
# units are 1 x 2 (37 x 27.8 = 1028.6, the same as 2 x 1, and the fewer rows win), the high's one
# unit 27.8 x 27.8 (772.84). The arrays sum to 6001.68, 6601.848 at a packing ratio of 1.1.
set hand [budget area --schematics [budget_case hand] {*}$hand_area]
check budget.hand.pole {budget_line $hand "| pole |"} \
    {| pole | 4 | 24 | 2 | 20 | 1 | 30 | 4 | 2 x 2 + 12, 37.00 x 37.00 | 1369 | 1443 |}
check budget.hand.low {budget_line $hand "| low |"} \
    {| low | 4 | 24 | 2 | 20 | 1 | 30 | 4 | 2 x 2 + 12, 50.52 x 37.00 | 1869 | 1943 |}
check budget.hand.tie {budget_line $hand "| middle |"} \
    {| middle | 4 | 24 | 2 | 20 | 1 | 30 | 2 | 1 x 2 + 10, 37.00 x 27.80 | 1029 | 1103 |}
check budget.hand.input {budget_line $hand "| input |"} {| input | 24 | 144 | 12 | 120 | 6 | 180 | 0 |  | 0 | 444 |}
check budget.hand.arrays {budget_line $hand arrays_um2} {arrays_um2 = 6001.680}
check budget.hand.total {budget_line $hand area_um2} {area_um2 = 6601.848 within 160000}

# Next blocks at the same rates: the boost 272 x 6 + 24 x 10 + 20 x 30 = 2472, the gain stage
# 96 x 20 + 84 x 10 = 2760, 5755.2 packed
check budget.hand.next {budget_line $hand next_um2} {next_um2 = 5755.2 against 153398.152 left, within}

# The section's own MIM array: 48 units of four capacitors in 6 x 8 with 32 dummies, as drawn
check budget.mim.section {budget mim 48} {6 x 8 + 32 dummies 105.720 x 73.800 = 7802.136}
check budget.mim.pair {budget mim 4 --capacitors 2} {2 x 2 + 12 dummies 37.000 x 37.000 = 1369.000}

# Outputs of 12845 and 12846 Nx = 1 units a side, at 6 um2, with the rest at 5853.68 and no packing:
# 159993.68 inside the row, 160005.68 one unit a side past it
foreach {name count result} {inside 12844 "159993.680 within" past 12845 "160005.680 over"} {
    set folder [budget_variant $name {^(C \{)unit(\.sym\} \S+ \S+ 0 0 \{name=xout[pn]\})$} {\1big\2} \
                    big "C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q\[$count:0\]\nmodel=npn13G2\nNx=1\n}\n"]
    set run [list budget area --schematics $folder --blocks [budget_case blocks.txt] --packing 1]
    if {$name eq "inside"} {
        check budget.limit.$name {budget_line [{*}$run] area_um2} "area_um2 = $result 160000"
    } else {
        check_error budget.limit.$name $run "*area_um2 = $result 160000*over the area row of 160000 um2*"
    }
}

# Schematics that must fail
check_error budget.schematic.missing \
    [list budget area --schematics [budget_variant missing {\{unit\.sym\}(.*name=xbias\})} {{absent.sym}\1}] {*}$hand_area] \
    "*absent.sch is missing, placed in cascade7.sch*"
check_error budget.schematic.garbled \
    [list budget area --schematics [budget_variant garbled {name=CPP\[1:0\]} {name=CPP[1:O]}] {*}$hand_area] \
    {*cascade7.sch:34: instance name 'CPP\[1:O\]' is not NAME or NAME\[A:B\]*}
check_error budget.schematic.nx \
    [list budget area --schematics [budget_variant nx {xoutn} {xoutn} unit \
         "C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q\[3:0\]\nmodel=npn13G2\nNx=l\n}\n"] {*}$hand_area] \
    "*unit.sch:1: Nx 'l' is not a whole number from 1 to 10*"
check_error budget.schematic.block \
    [list budget area --schematics [budget_variant block {name=xhigh\}} "name=xtop\}"] {*}$hand_area] \
    "*cascade7.sch: instance xtop is in no block*"
check_error budget.schematic.lacks \
    [list budget area --schematics [budget_variant lacks {^C \{unit\.sym\}.*name=xinn\}$} {}] {*}$hand_area] \
    "*cascade7.sch lacks xinn*"
check_error budget.schematic.capacitor \
    [list budget area --schematics [budget_variant capacitor {name=CHA$} {name=CXA}] {*}$hand_area] \
    "*capacitor CXA belongs to no section*"
check_error budget.schematic.multiplier \
    [list budget area --schematics [budget_variant multiplier {name=xlow\}} "name=xlow m=2\}"] {*}$hand_area] \
    "*m=2 on xlow; repeat the instance instead*"
set unclosed [budget_variant unclosed {^name=CHA$} {name=CHA}]
set handle [open [file join $unclosed cascade7.sch]]
set text [string trimright [read $handle]]
close $handle
budget_write [file join $unclosed cascade7.sch] [string range $text 0 end-1]
check_error budget.schematic.unclosed [list budget area --schematics $unclosed {*}$hand_area] \
    "*cascade7.sch: unclosed attribute block from line 83*"
check_error budget.blocks.packing [list budget area --schematics [budget_case hand] --blocks [budget_case blocks.txt]] \
    "*--blocks needs --packing*"

# The cascade as drawn in schematic/: every block present and within the row
set drawn_area [budget area]
check budget.drawn.blocks {lmap line [lrange [split $drawn_area \n] 2 8] {lindex [split $line |] 1}} \
    {{ bias tree } { input } { pole } { low } { middle } { high } { output }}
check budget.drawn.verdict {lrange [budget_line $drawn_area area_um2] 3 4} {within 160000}

# Supply branches. The case's ITUNE diode has 2 units and its source 4 (2 I_TUNE), with one E+ group
# on VDD: 4 I_TUNE of 1.25 x 10 x 358.15 / 300.15 = 14.915 uA
set supply_case [list budget supply --netlist [budget_case supply.spice]]
check budget.supply.branches {budget_line [{*}$supply_case] branches} {branches = 4 estimate_ma = 0.0597}
check budget.supply.outputs {budget_line [{*}$supply_case] outputs} {outputs from OUTP and OUTN, not VDD: xoutp/QO}
check budget.supply.inside {budget_line [{*}$supply_case --measured [budget_case supply_inside.csv]] left_ma} \
    {left_ma = 0.0000 of 2}
# Next blocks at the sections' I_B of half I_TUNE: the boost's 12 branches at a half plus its diode
# and replica (8), the gain stage's 2 (10 + sqrt 10) + 1 at a half (13.66), 21.66 x 14.915 uA
check budget.supply.next {budget_line [{*}$supply_case --measured [budget_case supply_inside.csv]] next_ma} \
    {next_ma = 0.3231 against 0.0000 left, over}
check_error budget.supply.past [list {*}$supply_case --measured [budget_case supply_past.csv]] \
    "*the cascade draws 2.0001 mA, over the supply row of 2 mA*"
check_error budget.supply.garbled [list {*}$supply_case --measured [budget_case supply_garbled.csv]] \
    "*supply_garbled.csv: '0.6S12' is not a number*"
check_error budget.supply.corner [list {*}$supply_case --measured [budget_case supply_other_corner.csv]] \
    "*0 supply rows at fast_hot, expected one*"
check_error budget.supply.absent [list {*}$supply_case --measured [budget_case absent.csv]] \
    "*absent.csv: No such file or directory*"
check_error budget.supply.unfed [list budget supply --netlist [budget_case supply_unfed.spice]] \
    "*E+ group xlow/QE reads no fed level shift*"
check_error budget.supply.diode [list budget supply --netlist [budget_case supply_no_diode.spice]] \
    "*0 PMOS diodes on ITUNE, the budget needs exactly one*"
check_error budget.supply.netlist [list budget supply --netlist [budget_case absent.spice]] \
    "*absent.spice is missing, run make netlist first*"

# The drawn cascade in units of I_TUNE: the diode, two input sources of one and the replica's half in
# the bias tree (3.5), then per section its sources at a half each and its E+ groups at a half each
# (pole 1 + 2, each biquad 2 + 4): 24.5 x 14.915 uA
check budget.drawn.supply {budget_line [budget supply] branches} {branches = 24.5 estimate_ma = 0.3654}
