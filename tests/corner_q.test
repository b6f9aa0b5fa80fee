# Corner study of Q on saved results

source [file join $harness::root tests study.tcl]

proc note_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc corner_q {name args} {
    study corner_q.py --measured [file join $::study_cases corner_q $name.txt] {*}$args
}
set base_lines {as drawn: Q 1.0300 (q at slow_cold) to 1.1500 (q_low at fast_hot), spread 0.1200, centre 1.0900
as drawn: fc 18.00 MHz at slow_cold to 22.00 MHz at fast_hot, centre 20.00 MHz
as drawn: largest shift at slow_cold: supply +0.0650 on q_high
as drawn: largest shift at fast_hot: mim -0.0700 on q_low}

# Least and greatest Q, fc ends and largest shifts, with the lines in either order
check corner_q.base [list corner_q base] [list 0 $base_lines]
check corner_q.reversed [list corner_q reversed] [list 0 $base_lines]
check corner_q.least.first {study_line [lindex [corner_q least_first] 1] "as drawn: Q"} \
    {as drawn: Q 1.0201 (q at tt) to 1.0402 (q_low at tt), spread 0.0201, centre 1.0301}
check corner_q.least.last {study_line [lindex [corner_q least_last] 1] "as drawn: Q"} \
    {as drawn: Q 1.0201 (q at tt) to 1.0402 (q_low at tt), spread 0.0201, centre 1.0301}

# The note from saved results, an earlier layout ahead of it
file mkdir $study_runs
set note [file join $study_runs corner_q.md]
file delete $note
set base [file join $study_cases corner_q base.txt]
lassign [corner_q reversed --label now --before before $base --output $note] code output
check corner_q.note.code {set code} 0
check corner_q.note.parts {regexp -all -line {^## (before|now)$} [note_text $note]} 2
check corner_q.note.shift {regexp -line {^\| fast_hot \| mim \| -0.0700 \| -0.0600 \| -0.0600 \|$} [note_text $note]} 1

# Missing and garbled input
set cases [file join $study_cases corner_q]
check corner_q.missing {corner_q none} [list 2 "corner_q: no file [file join $cases none.txt]"]
check corner_q.garbled {corner_q garbled} \
    [list 2 "corner_q: [file join $cases garbled.txt]: line 9: unparsed line 'extracted fast_hot as_drawn nominal 22.0'"]
check corner_q.number {corner_q number} [list 2 "corner_q: [file join $cases number.txt]: line 9: q = l.12 is not a number"]
check corner_q.zero {corner_q zero} [list 2 "corner_q: [file join $cases zero.txt]: line 9: q = 0 is not a positive number"]
check corner_q.corner {lindex [corner_q corner] 0} 2
check corner_q.untitled {corner_q untitled} \
    [list 2 "corner_q: [file join $cases untitled.txt]: the first line is not 'corner_q results'"]
check corner_q.twice {corner_q twice} [list 2 "corner_q: [file join $cases twice.txt]: line 22: extracted tt as drawn low twice"]
check corner_q.unmatched {corner_q unmatched} {2 {corner_q: no extracted result as drawn at slow_cold, high}}
check corner_q.schematic.only {corner_q schematic_only} {2 {corner_q: no extracted results for 'as drawn'}}
check corner_q.empty {corner_q empty} [list 2 "corner_q: [file join $cases empty.txt]: no results"]
check corner_q.missing.netlist {lindex [study corner_q.py --extracted [file join $study_runs none.spice] --corners tt] 0} 2

# The benches' tuning current read off the ac bench, and the kit header with one setting changed
proc nominal {name} {
    set path [file join $::study_cases corner_q $name.spice]
    set script "import sys; sys.path.insert(0, '[file join $harness::root study]'); import section_bench as b
try:
    print(b.nominal_itune('$path'))
except b.StudyError as e:
    print('error:', e)"
    exec python3 -c $script
}
check corner_q.itune.one {expr {abs([nominal bench_one] - 8.6e-6) < 1e-12}} 1
check corner_q.itune.two {string match "error:*no single PTAT tuning source BIT" [nominal bench_two]} 1
check corner_q.itune.garbled {string match "error:*no single PTAT tuning source BIT" [nominal bench_garbled]} 1
check corner_q.itune.none {string match "error:*no single PTAT tuning source BIT" [nominal bench_none]} 1
check corner_q.itune.missing {string match "error: no bench *" [nominal bench_absent]} 1
proc kit_header {call} {
    set script "import sys; sys.path.insert(0, '[file join $harness::root study]'); import section_bench as b
try:
    print(b.header($call))
except b.StudyError as e:
    print('error:', e)"
    exec python3 -c $script
}
check corner_q.header.cap {regexp -all -line {cap_typ$|hbt_wcs$|res_wcs$|mos_ss$} [kit_header "'slow_cold', cap='typ'"]} 5
check corner_q.header.unknown {kit_header "'slow_cold', beta='typ'"} {error: no corner setting beta}
