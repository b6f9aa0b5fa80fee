# CACE templates from the benches, the datasheet writer on fixed inputs, and the committed datasheet
# against direct runs of the ac and thd decks

set scratch [file join $harness::root build tests datasheet]
file delete -force $scratch
file mkdir $scratch
set cases [file join $harness::root tests cases]
set schematic_netlist [file join $harness::root build netlist log_lowpass.spice]
set cace_datasheet [file join $harness::root cace log_lowpass.yaml]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs cace/NAME with the arguments; returns {exit-code output}
proc cace_script {name args} {
    set command [list python3 [file join $harness::root cace $name] {*}$args]
    if {![catch {exec {*}$command 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "$name did not run: $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

# Templates
proc template {out args} {
    cace_script template.py {*}$args --out [file join $::scratch $out]
}

# A copy of bench/ with ac.sch passed through edit
proc edited_benches {label edit} {
    set folder [file join $::scratch $label]
    file mkdir $folder
    foreach bench {ac thd} {
        set text [read_text [file join $harness::root bench $bench.sch]]
        if {$bench eq "ac"} {
            set text [{*}$edit $text]
        }
        write_text [file join $folder $bench.sch] $text
    }
    return $folder
}

set templates [file join $scratch templates]
check template.runs {template templates $cace_datasheet --netlist $schematic_netlist} \
    [list 0 "template: 2 templates, 3 corners in $templates"]

set ac_bench [split [read_text [file join $harness::root bench ac.sch]] \n]
set ac_template [split [read_text [file join $templates ac.sch]] \n]
set control [lsearch -exact $ac_template .control]
check template.ac.includes {lrange $ac_template [expr {$control - 2}] [expr {$control - 1}]} \
    [list {.include CACE\{templates\}/corner_CACE\{corner\}.spice} ".include $schematic_netlist"]
check template.ac.tune {lsearch -inline -all $ac_template {.param tune=*}} {{.param tune=CACE\{tune\}}}
check template.ac.result {lindex $ac_template [expr {[lsearch -exact $ac_template {  print f3db_mhz}] + 1}]} \
    {  echo $&fc_mhz $&q $&dc_gain_db $&f3db_mhz > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data}

# Nothing else of the bench changes
proc restored {lines} {
    set kept {}
    foreach line $lines {
        if {[string match {.include *} $line] || [string match {*echo $&*CACE*} $line]} {
            continue
        }
        lappend kept [string map {{.param tune=CACE\{tune\}} {.param tune=1}} $line]
    }
    return $kept
}
check template.ac.rest {expr {[restored $ac_template] eq $ac_bench}} 1

set thd_template [split [read_text [file join $templates thd.sch]] \n]
check template.thd.amplitude {lsearch -inline -all $thd_template {let amplitude = *}} \
    {{let amplitude = CACE\{amplitude\}*i(vit)}}
check template.thd.result {lsearch -inline -all $thd_template {*echo $&*}} \
    {{  echo $&thd_dbc > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data}}
check template.corner.fast_hot {
    set text [read_text [file join $templates corner_fast_hot.spice]]
    list [regexp -line {^\.temp 85$} $text] [regexp -line {^\.param vdd=1\.65$} $text] \
        [regexp -line {cornerHBT\.lib hbt_bcs$} $text] [regexp -line {cornerMOShv\.lib mos_ff$} $text]
} {1 1 1 1}

# The result line follows the last print, whichever figure that is
proc last_print_first {text} {
    set text [string map {{  print fc_mhz} {  print TEMPORARY}} $text]
    set text [string map {{  print f3db_mhz} {  print fc_mhz}} $text]
    string map {{  print TEMPORARY} {  print f3db_mhz}} $text
}
set benches [edited_benches reordered last_print_first]
template reordered $cace_datasheet --netlist $schematic_netlist --benches $benches
set reordered [split [read_text [file join $scratch reordered ac.sch]] \n]
check template.order.reversed {lindex $reordered [expr {[lsearch -exact $reordered {  print fc_mhz}] + 1}]} \
    {  echo $&fc_mhz $&q $&dc_gain_db $&f3db_mhz > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data}

# Benches that cannot be converted
proc no_tune {text} {string map [list ".param tune=1\n" ""] $text}
proc two_tunes {text} {string map [list ".param tune=1\n" ".param tune=1\n.param tune=1\n"] $text}
proc no_q {text} {string map [list "  print q\n" ""] $text}
proc no_endc {text} {string map [list ".endc\n" ""] $text}
foreach {name edit message} {
    no_tune no_tune {0 lines for condition tune, needs one}
    two_tunes two_tunes {2 lines for condition tune, needs one}
    no_q no_q {0 'print q' lines in .control, needs one}
    no_endc no_endc {needs exactly one .control ... .endc block}
} {
    set benches [edited_benches $name $edit]
    check template.$name {template $name $cace_datasheet --netlist $schematic_netlist --benches $benches} \
        [list 2 "template: [file join $benches ac.sch]: $message"]
}

# Missing and garbled inputs
file mkdir [file join $scratch empty]
check template.missing.bench {template none $cace_datasheet --netlist $schematic_netlist --benches [file join $scratch empty]} \
    [list 2 "template: parameter fc_q: no bench [file join $scratch empty ac.sch]"]
check template.missing.datasheet {template none [file join $cases none.yaml] --netlist $schematic_netlist} \
    [list 2 "template: no datasheet [file join $cases none.yaml]"]
check template.garbled.datasheet {template none [file join $cases cace_garbled.yaml] --netlist $schematic_netlist} \
    [list 2 "template: [file join $cases cace_garbled.yaml]: not YAML (ParserError)"]
check template.unknown.condition {template none [file join $cases cace_unknown_condition.yaml] --netlist $schematic_netlist} \
    {2 {template: no bench line for condition load}}
check template.unknown.corner {template none [file join $cases cace_unknown_corner.yaml] --netlist $schematic_netlist} \
    {2 {template: unknown corner nokit_ss}}
check template.missing.netlist {template none $cace_datasheet --netlist [file join $scratch none.spice]} \
    [list 2 "template: no netlist [file join $scratch none.spice]"]
check template.netlist.no_cell {template none $cace_datasheet --netlist [file join $cases cace_no_cell.spice]} \
    [list 2 "template: [file join $cases cace_no_cell.spice]: no .subckt log_lowpass"]

# Datasheet writer on a CACE runs folder made of case files
proc collect {label fc_q thd {signoff datasheet_signoff} {netlist build/netlist/log_lowpass.spice}} {
    set runs [file join $::scratch $label runs]
    foreach parameter {fc_q thd} case [list $fc_q $thd] {
        set folder [file join $runs RUN_test parameters $parameter]
        file mkdir $folder
        if {$case ne ""} {
            file copy -force [file join $::cases $case] [file join $folder simulation_summary.csv]
        }
    }
    cace_script datasheet.py --runs $runs --signoff [file join $::cases $signoff] --netlist $netlist \
        --cace 0.0 --commit test --no-plot --out [file join $::scratch $label out]
}

set expected [join {
    {tt: fc 20.000 MHz, ratio 6.250, Q 1.090 to 1.100, THD -54.00 dBc at 0.5 I_B, worst -38.00 dBc at 0.9 I_B}
    {slow_cold: fc 18.000 MHz, ratio 6.111, Q 1.070 to 1.080, THD -52.00 dBc at 0.5 I_B, worst -35.00 dBc at 0.1 I_B}
    {fast_hot: fc 22.000 MHz, ratio 6.250, Q 1.100 to 1.105, THD -37.00 dBc at 0.5 I_B, worst -37.00 dBc at 0.5 I_B}
} \n]
set written "datasheet: [file join $scratch cases out log_lowpass.md]"
check datasheet.cases {collect cases datasheet_fc_q.csv datasheet_thd.csv} [list 0 "$expected\n$written"]

# Least and greatest with the rows in the other order
set written "datasheet: [file join $scratch reversed out log_lowpass.md]"
check datasheet.reversed {collect reversed datasheet_fc_q_reversed.csv datasheet_thd_reversed.csv} \
    [list 0 "$expected\n$written"]

set page [read_text [file join $scratch cases out log_lowpass.md]]
check datasheet.page.generated {string match "<!-- Generated by cace/datasheet.py*" $page} 1
check datasheet.page.signoff {
    set heading [string first "## Sign-off figures" $page]
    set table [string first [string trim [read_text [file join $cases datasheet_signoff spec table.md]]] $page]
    expr {$heading >= 0 && $table > $heading}
} 1
check datasheet.page.verdict {regexp {The verdict of that run is OPEN\.} $page} 1
check datasheet.page.characterisation {regexp {characterisation only} $page} 1
check datasheet.page.schematic {regexp {every figure below is from the schematic netlist} $page} 1
check datasheet.page.runs {regexp -all -nocase {made by CACE 0\.0 run RUN_test, `make datasheet` at commit test} $page} 3
# I_TUNE at tune 0.2 and 27 C: 0.2 of the ac bench's 8.6 uA
check datasheet.csv {lrange [split [read_text [file join $scratch cases out tuning.csv]] \n] 0 2} [list \
    {# generated by cace/datasheet.py from CACE run RUN_test at commit test} \
    corner,tune,i_tune_ua,fc_mhz,q,dc_gain_db,f3db_mhz tt,0.2,1.7200,4,1.09,-0.01,5.5]
collect extracted datasheet_fc_q.csv datasheet_thd.csv datasheet_signoff build/signoff/log_lowpass/extracted.spice
check datasheet.page.extracted {
    regexp {runs on the extracted netlist `build/signoff/log_lowpass/extracted.spice`} \
        [read_text [file join $scratch extracted out log_lowpass.md]]
} 1

# Missing and garbled inputs
proc summary_file {label parameter} {
    file join $::scratch $label runs RUN_test parameters $parameter simulation_summary.csv
}
foreach {name case message} {
    garbled_number datasheet_garbled_number.csv {line 6: fc_mhz '18.0O0' is no number}
    no_column datasheet_no_column.csv {no column q}
    missing_corner datasheet_missing_corner.csv {no rows for corner fast_hot}
    second_row datasheet_second_row.csv {line 11: second row for tt at tune 1}
    uneven_grid datasheet_uneven_grid.csv {slow_cold has tune [0.2, 1.0, 1.1], tt has [0.2, 1.0, 1.25]}
    unknown_corner datasheet_unknown_corner.csv {line 8: unknown corner 'nokit_ff'}
    short_row datasheet_short_row.csv {line 5: 6 fields, header has 7}
    empty datasheet_empty.csv {empty}
} {
    check datasheet.$name [list collect $name $case datasheet_thd.csv] \
        [list 2 "datasheet: [summary_file $name fc_q]: $message"]
}
check datasheet.no_nominal {collect no_nominal datasheet_no_nominal.csv datasheet_thd.csv} \
    {2 {datasheet: no tuning point at the nominal current for tt}}
check datasheet.missing.summary {collect missing datasheet_fc_q.csv ""} \
    [list 2 "datasheet: no file [summary_file missing thd]"]
check datasheet.missing.run {cace_script datasheet.py --runs [file join $scratch empty] --signoff x --netlist x --cace 0 --out x} \
    [list 2 "datasheet: no CACE run in [file join $scratch empty]"]
check datasheet.missing.signoff {collect no_signoff datasheet_fc_q.csv datasheet_thd.csv none} \
    [list 2 "datasheet: no signoff table in [file join $cases none] (run signoff run signoff/log_lowpass.toml)"]
check datasheet.no_verdict {collect no_verdict datasheet_fc_q.csv datasheet_thd.csv datasheet_no_verdict} \
    [list 2 "datasheet: [file join $cases datasheet_no_verdict report.json]: no verdict"]

# The committed datasheet against the ac and thd decks run directly at tt
proc sheet {file corner sweep value column} {
    set lines [split [string trim [read_text [file join $harness::root doc datasheet $file]]] \n]
    set header [split [lindex $lines 1] ,]
    foreach line [lrange $lines 2 end] {
        set row [split $line ,]
        if {[lindex $row 0] eq $corner && [lindex $row [lsearch -exact $header $sweep]] == $value} {
            return [lindex $row [lsearch -exact $header $column]]
        }
    }
    error "$file has no $corner row at $sweep $value"
}

# The netlist that the committed page names; signoff extract writes the extracted one
proc page_netlist {} {
    set page [read_text [file join $harness::root doc datasheet log_lowpass.md]]
    if {![regexp {netlist `([^`]+)`} $page - netlist]} {
        error "the datasheet names no netlist"
    }
    set path [file join $harness::root $netlist]
    if {$netlist eq "build/extracted/log_lowpass.spice" && ![file exists $path]} {
        set saved [pwd]
        cd $harness::root
        set status [catch {exec env PDK=ihp-sg13g2 signoff extract signoff/log_lowpass.toml log_lowpass 2>@1} output]
        cd $saved
        if {$status} {
            error "signoff extract failed: $output"
        }
    }
    if {![file exists $path]} {
        error "no $path, run make first"
    }
    return $path
}

proc direct {bench figure} {
    set netlist [page_netlist]
    set deck [file join $harness::root build bench $bench.spice]
    if {![file exists $deck]} {
        error "no $deck, run make benches first"
    }
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set lines [list "* $bench at tt"]
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        lappend lines ".lib $models/$file $section"
    }
    lappend lines {.temp 27} {.param vdd=1.5} [read_text $netlist]

    # The deck without its own copy of the section
    set inside 0
    foreach line [lrange [split [read_text $deck] \n] 1 end] {
        if {[regexp -nocase {^\.subckt\s+log_lowpass\s} $line]} {
            set inside 1
        }
        if {!$inside} {
            lappend lines $line
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        }
    }

    set folder [file join $::scratch direct_$bench]
    file mkdir $folder
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder
    write_text [file join $folder deck.spice] [join $lines \n]
    set saved [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 timeout 300 ngspice -b deck.spice 2>@1} output]
    cd $saved
    write_text [file join $folder run.log] $output
    if {![regexp -line "^$figure = (\\S+)$" $output - value]} {
        error "$bench at tt printed no $figure (status $status, see [file join $folder run.log])"
    }
    return $value
}

proc agree {sheet direct tolerance} {
    if {abs($sheet - $direct) <= $tolerance} {
        return agree
    }
    return "datasheet $sheet, direct run $direct"
}
check datasheet.tt.fc {agree [sheet tuning.csv tt tune 1 fc_mhz] [direct ac fc_mhz] 0.05} agree
check datasheet.tt.thd {agree [sheet thd.csv tt amplitude 0.5 thd_dbc] [direct thd thd_dbc] 0.3} agree
