# Cascade thd bench on an ideal stand-in of known second harmonic

namespace eval cascade_thd {
    variable scratch [file join $harness::root build tests cascade_thd]
    variable runs [dict create]
    file delete -force $scratch
    file mkdir $scratch
}

proc cascade_thd::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc cascade_thd::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The netlisted bench without its own copy of the cascade and its sub-cells
proc cascade_thd::bench_deck {} {
    set path [file join $harness::root build bench cascade7_thd.spice]
    if {![file exists $path]} {
        error "no $path, run make benches first"
    }
    set kept {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
        }
        if {!$inside} {
            lappend kept $line
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        }
    }
    return [join $kept \n]
}

# Runs the bench with the stand-in (gain and square as given, "" for no cell) and returns
# {figures {name value ...} errors {line ...} folder path}
proc cascade_thd::run {label gain square {edit {}}} {
    variable scratch
    variable runs
    if {[dict exists $runs $label]} {
        return [dict get $runs $label]
    }
    set lines [split [bench_deck] \n]
    set cell {}
    if {$gain ne ""} {
        set cell [read_text [file join $harness::root tests cases ideal_cascade7.spice]]
        regsub -line {^\.param gain=\S+ square=\S+$} $cell ".param gain=$gain square=$square" cell
    }
    set deck [join [list [lindex $lines 0] {.param vdd=1.5} $cell {*}[lrange $lines 1 end]] \n]
    if {$edit ne ""} {
        set deck [{*}$edit $deck]
    }
    set folder [file join $scratch $label]
    file mkdir $folder
    write_text [file join $folder deck.spice] $deck
    write_text [file join $folder .spiceinit] "* cascade thd tests\n"
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set saved [pwd]
    cd $folder
    set status [catch {exec timeout 300 ngspice -b deck.spice 2>@1} output options]
    cd $saved
    write_text [file join $folder run.log] $output
    set code NONE
    if {[dict exists $options -errorcode]} {
        set code [dict get $options -errorcode]
    }
    if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] >= 124} {
        error "ngspice did not finish $label"
    }
    set figures {}
    # printed figures and the measures, which carry their window after the value
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)} $output] {
        dict set figures $name $value
    }
    set errors [regexp -all -inline -line {^\s*(?:Error|error:).*$} $output]
    if {$status && ![llength $errors]} {
        lappend errors "ngspice stopped: [lindex [split $output \n] end]"
    }
    set run [dict create figures $figures errors $errors folder $folder]
    dict set runs $label $run
    return $run
}

proc cascade_thd::figure {label gain square name} {
    set run [run $label $gain $square]
    if {[llength [dict get $run errors]]} {
        error "ngspice: [lindex [dict get $run errors] 0]"
    }
    if {![dict exists $run figures $name]} {
        error "cascade7_thd printed no $name"
    }
    dict get $run figures $name
}

proc cascade_thd::refused {label gain square {edit {}}} {
    set run [run $label $gain $square $edit]
    expr {[llength [dict get $run errors]] > 0 || ![dict exists $run figures thd_dbc]}
}

proc cascade_thd::fft {label gain square} {
    set run [run $label $gain $square]
    set wave [file join [dict get $run folder] thd_wave.txt]
    set output [exec python3 [file join $harness::root bench thd_fft.py] $wave]
    if {![regexp -line {^thd_fft_dbc = (\S+)$} $output - value]} {
        error "thd_fft.py printed '$output'"
    }
    return $value
}

proc cascade_thd::junk_line {deck} {
    regsub -line {^(XDUT .*)$} $deck "\\1\nXJUNK VDD 0 no_such_cell\n+ ))) garbled" deck
    return $deck
}

# Hand figures: 10 mV differential at the pole, so 7.07 mV at 10/3 MHz, and the second
# harmonic of x + s x^2 over the fundamental is s X / 2
set cascade_peak [expr {10e-3 / sqrt(2)}]
proc cascade_thd::expected {square} {
    expr {20 * log10($square * $::cascade_peak / 2)}
}

# Tone at 10/3 MHz: the pole there leaves 1/sqrt(2) of the swing
check cascade_thd.swing {expr {abs([cascade_thd::figure unit 1 1.125 swing] / (2e-3 * $cascade_peak) - 1) < 2e-3}} 1
check cascade_thd.fourier {expr {abs([cascade_thd::figure unit 1 1.125 thd_dbc] - [cascade_thd::expected 1.125]) < 0.1}} 1
check cascade_thd.fft {expr {abs([cascade_thd::fft unit 1 1.125] - [cascade_thd::expected 1.125]) < 0.1}} 1
check cascade_thd.larger {expr {abs([cascade_thd::figure larger 1 4.5 thd_dbc] - [cascade_thd::expected 4.5]) < 0.1}} 1

# Swing floor of 0.5 I_B peak to peak, 14.1 uA times the gain: 0.37 passes, 0.34 does not
check cascade_thd.floor.inside {cascade_thd::refused inside 0.37 1.125} 0
check cascade_thd.floor.past {cascade_thd::refused past 0.34 1.125} 1

# Missing and garbled cells
check cascade_thd.missing {cascade_thd::refused missing "" ""} 1
check cascade_thd.garbled {cascade_thd::refused garbled 1 1.125 cascade_thd::junk_line} 1
