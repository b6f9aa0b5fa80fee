# Area over the pitch area of a cell's units: hand calculations, refused inputs

source [file join $harness::root tests study.tcl]

proc pitch {args} {
    set folder [file join $::study_cases pitch]
    study pitch.py --netlists $folder {*}[lmap item $args {
        string map [list @ $folder/] $item
    }]
}

proc row {output cell} {
    set lines [split $output \n]
    set at [lsearch -exact $lines "   * - ``$cell``"]
    if {$at < 0} {
        error "no row for $cell in: $output"
    }
    return [lmap line [lrange $lines [expr {$at + 1}] [expr {$at + 4}]] {string trim [string range $line 6 end]}]
}

# Two Nx = 1 units at 5.80 x 6.21 um and one Nx = 2 unit at 7.65 x 6.21 um: 119.54 um2, drawn on 239.09
lassign [pitch --report drawn=@report.json hbt] code output
check pitch.hbt.runs {set code} 0
check pitch.hbt.row {row $output hbt} {3 120 239 2.00}

# pmos 40/2 ng=4: 10.52 x 10.6 um; nmos 30/4 ng=2: 9.56 x 15.6 um; cmim 8 x 8 um: 9.2 x 9.2 um;
# 111.512 + 149.136 + 84.64 = 345.288 um2, drawn on 391.2744 um2 (1.1332)
check pitch.mixed.row {row [lindex [pitch --report drawn=@report.json mixed] 1] mixed} {3 345 391 1.13}
check pitch.columns {row [lindex [pitch --report a=@report.json --report b=@other.json mixed] 1] mixed} {3 345 391 1.13}
check pitch.columns.second {lindex [split [lindex [pitch --report a=@report.json --report b=@other.json mixed] 1] \n] end} "     - 0.29"

# Refused inputs
check pitch.garbled.nx {lindex [pitch --report drawn=@report.json garbled] 0} 2
check pitch.multiple {lindex [pitch --report drawn=@report.json multiple] 1} \
    "pitch: [file join $study_cases pitch multiple.spice]:2: m=2 hides units"
check pitch.empty {lindex [pitch --report drawn=@report.json empty] 0} 2
check pitch.cmim.size {lindex [pitch --report drawn=@report.json wide] 0} 2
check pitch.missing.netlist {lindex [pitch --report drawn=@report.json absent] 0} 2
check pitch.missing.cell {lindex [pitch --report drawn=@other.json hbt] 1} "pitch: [file join $study_cases pitch other.json]: no area for hbt"
check pitch.report.text {lindex [pitch --report drawn=@text.json hbt] 0} 2
check pitch.report.garbled {lindex [pitch --report drawn=@garbled.json hbt] 1} "pitch: [file join $study_cases pitch garbled.json]: no figures in it"
check pitch.report.missing {lindex [pitch --report drawn=@absent.json hbt] 0} 2
check pitch.report.form {lindex [pitch --report @report.json hbt] 0} 2
