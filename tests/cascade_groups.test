# Cascade netlists with mismatch in one device group, on the draws of the whole sample

set groups_cases [file join $harness::root tests cases cascade_groups]
set groups_scratch [file join $harness::root build tests cascade_groups]
file delete -force $groups_scratch
file mkdir $groups_scratch

# Runs python with the study module imported as g and returns what it prints
proc groups_python {code} {
    set prelude "import sys; sys.path.insert(0, '[file join $harness::root study]'); import cascade_groups as g"
    exec python3 -c "$prelude\n$code" 2>@1
}

proc groups_variant {netlist args} {
    exec python3 [file join $harness::root study cascade_groups.py] variant \
        [file join $::groups_cases $netlist] [file join $::groups_scratch out.spice] {*}$args 2>@1
}

# The switch of the kit's draws
check groups.gated {groups_python {print(g.gated("w='agauss(w, dw, (mm_ok != 1 ? 0 : 1))'"))}} \
    "w='(w + mmon*(agauss(w, dw, 1) - (w)))'"
check groups.gated.nested {groups_python {print(g.gated("d='agauss(0, m/sqrt(l*w), (mm_ok != 1 ? 0 : 1))'"))}} \
    "d='(0 + mmon*(agauss(0, m/sqrt(l*w), 1) - (0)))'"
check_error groups.gated.other {groups_python {g.gated("a='agauss(1, 0.1, 3)'")}} "*unknown form*"
check_error groups.gated.open {groups_python {g.gated("a='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1)'")}} "*unclosed*"
check groups.kit {groups_python {
text = "\n".join(g.kit_cells())
print(text.count(".param mmon=1"), "mm_ok != 1" in text, text.count(".ends"))}} "4 False 4"

# Devices by path: each stage has two shifts and a source, the top a capacitor
check groups.all {groups_variant small.spice *} "7 devices with mismatch, 0 without"
check groups.none {groups_variant small.spice} "0 devices with mismatch, 7 without"
check groups.one {groups_variant small.spice xone/*} "3 devices with mismatch, 4 without"
check groups.shifts {groups_variant small.spice */xs/XQL*} "4 devices with mismatch, 3 without"
check groups.top {groups_variant small.spice xtwo/xs/XQL* XC*} "3 devices with mismatch, 4 without"
proc switched_lines {} {
    set handle [open [file join $::groups_scratch out.spice]]
    set text [read $handle]
    close $handle
    regexp -all -inline -line {^X\S+ .*mmon=\d$} $text
}
check groups.one.lines {groups_variant small.spice xone/xs/XQL*; lsort [switched_lines]} \
    [lsort {{XQL[1] B B U VSS npn13G2_g nx=1 mmon=1} {XQL[0] B B U VSS npn13G2_g nx=1 mmon=1}
            {XQL[1] B B U VSS npn13G2_g nx=1 mmon=0} {XQL[0] B B U VSS npn13G2_g nx=1 mmon=0}
            {XMP[0] A B VDD VDD sg13_hv_pmos_g w=40u l=1u ng=4 m=1 mmon=0}
            {XMP[0] A B VDD VDD sg13_hv_pmos_g w=40u l=1u ng=4 m=1 mmon=0}
            {XC[0] OUTP VSS cap_cmim_g w=8.2e-6 l=8.2e-6 m=1 mmon=0}}]
check_error groups.unmatched {groups_variant small.spice xone/* xthree/*} "*no device matches xthree/\**"
check_error groups.unknown.model {groups_variant unknown_model.spice *} "*is a rppd, neither a cell*"
check_error groups.no.ends {groups_variant no_ends.spice *} "*cascade7 has no .ends*"
check_error groups.no.file {groups_variant none.spice *} "*none.spice*"

# With the kit's switch the later devices take the first one's draws; with mmon they keep their own
proc draws {model switch} {
    set folder [file join $::groups_scratch draws_$model$switch]
    file mkdir $folder
    set handle [open [file join $::groups_cases draws.spice]]
    set deck [string map [list MODEL $model SWITCH $switch] [read $handle]]
    close $handle
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set deck "* draws\n.lib $models/cornerHBT.lib hbt_typ_mismatch\n[string range $deck [string first \n $deck] end]"
    if {$model eq "npn13G2_g"} {
        set cells [groups_python {print(g.kit_cells()[0])}]
        set deck [string map [list ".control" "$cells\n.control"] $deck]
    }
    set handle [open [file join $folder deck.spice] w]
    puts $handle $deck
    close $handle
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder
    set saved [pwd]
    cd $folder
    set output [exec env PDK=ihp-sg13g2 ngspice -b deck.spice 2>@1]
    cd $saved
    lmap name {vc1 vc2 vc3} {
        if {![regexp -line "^i\\($name\\) = (\\S+)$" $output - value]} {
            error "no i($name) in the run"
        }
        format %.6e $value
    }
}
set kit_on [draws npn13G2 mm_ok=1]
set kit_off [draws npn13G2 mm_ok=0]
set copy_on [draws npn13G2_g mmon=1]
set copy_off [draws npn13G2_g mmon=0]
check groups.draws.kit.shift {expr {[lindex $kit_off 1] eq [lindex $kit_on 0]}} 1
check groups.draws.copy.same {expr {$copy_on eq $kit_on}} 1
check groups.draws.copy.kept {expr {[lrange $copy_off 1 2] eq [lrange $kit_on 1 2]}} 1
check groups.draws.copy.nominal {expr {[lindex $copy_off 0] eq [lindex $kit_off 0] && [lindex $copy_off 0] ne [lindex $kit_on 0]}} 1

# Harmonics over the fundamental, the phase against order times the fundamental's
proc groups_figures {name} {
    groups_python "import pathlib\nf = g.figures(pathlib.Path('[file join $::groups_cases $name]').read_text())\nprint(f\['thd_dbc'\], *\[round(x, 9) + 0.0 for x in f\['h2'\] + f\['h3'\]\])"
}
check groups.fourier {groups_figures fourier.out} "-40.0 0.0 0.01 0.001 0.0"
check_error groups.fourier.garbled {groups_figures fourier_garbled.out} "*garbled Fourier row*"
check_error groups.fourier.short {groups_figures fourier_no_third.out} "*no Fourier table*"

# Two parts in phase that add up to the full sample's second harmonic of -40 dBc, with the
# sample's log laid out as signoff writes it
file mkdir [file join $groups_scratch source tt_sample_1]
file copy -force [file join $groups_cases fourier.out] [file join $groups_scratch source tt_sample_1 run.log]
proc groups_summary {results args} {
    exec python3 [file join $harness::root study cascade_groups.py] summary \
        --source [file join $::groups_scratch source] --results [file join $::groups_cases $results] {*}$args 2>@1
}
check groups.summary.row {lindex [split [groups_summary results.jsonl a b] \n] 1} "1 -40.00 -44.44 -47.96 -40.00 -42.84 -40.00"
check groups.summary.sums {lindex [split [groups_summary results.jsonl b a] \n] 3} \
    "power_sum=-42.84 amplitude_sum=-40.00 mean_cosine=1.000 samples=1"
check_error groups.summary.failed {groups_summary results_failed.jsonl a b} "*b sample 1 failed*"
check_error groups.summary.missing {groups_summary results.jsonl a c} "*no sample has a run of every one*"
