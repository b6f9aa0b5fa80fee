# Section testbenches on ideal stand-ins of known answer, and the two THD estimates

set scratch [file join $harness::root build tests benches]
file delete -force $scratch
file mkdir $scratch
set runs [dict create]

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

# The netlisted testbench with its own copy of the section taken out
proc bench_deck {bench} {
    set path [file join $harness::root build bench $bench.spice]
    if {![file exists $path]} {
        error "no $path, run make benches first"
    }
    set kept {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+log_lowpass\s} $line]} {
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

# Runs a deck in its own folder, returns {figures {name value ...} errors {line ...} folder path}
proc run_deck {label deck {environment {}}} {
    set folder [file join $::scratch $label]
    file mkdir $folder
    write_text [file join $folder deck.spice] $deck
    if {![file exists [file join $folder .spiceinit]]} {
        write_text [file join $folder .spiceinit] "* testbench tests\n"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set saved [pwd]
    cd $folder
    set command [list env {*}$environment timeout 300 ngspice -b deck.spice]
    set status [catch {exec {*}$command 2>@1} output options]
    cd $saved
    write_text [file join $folder run.log] $output

    # A crash or time-out is no refusal
    set code NONE
    if {[dict exists $options -errorcode]} {
        set code [dict get $options -errorcode]
    }
    if {$status && [lindex $code 0] ne "CHILDSTATUS" && $code ne "NONE"} {
        error "ngspice did not finish $label: $code"
    }
    if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] >= 124} {
        error "ngspice did not finish $label: exit [lindex $code 2]"
    }
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $output] {
        dict set figures $name $value
    }
    set errors [regexp -all -inline -line {^\s*(?:Error|error:).*$} $output]
    if {$status && ![llength $errors]} {
        lappend errors "ngspice stopped: [lindex [split $output \n] end]"
    }
    return [dict create figures $figures errors $errors folder $folder]
}

# A bench with the stand-in tests/cases/STANDIN.spice in place of the section, at 27 C and 1.5 V
proc run_bench {bench standin {edit {}}} {
    set key $bench/$standin/$edit
    if {![dict exists $::runs $key]} {
        set lines [split [bench_deck $bench] \n]
        set cell {}
        if {$standin ne ""} {
            set cell [read_text [file join $harness::root tests cases $standin.spice]]
        }
        set deck [join [list [lindex $lines 0] {.param vdd=1.5} $cell {*}[lrange $lines 1 end]] \n]
        if {$edit ne ""} {
            set deck [{*}$edit $deck]
        }
        set label [string map {/ _ " " _} [string trim $key /]]
        dict set ::runs $key [run_deck $label $deck]
    }
    return [dict get $::runs $key]
}

# One figure of a clean run; a run with any ngspice error has none
proc figure {bench standin name} {
    set run [run_bench $bench $standin]
    if {[llength [dict get $run errors]]} {
        error "ngspice: [lindex [dict get $run errors] 0]"
    }
    if {![dict exists $run figures $name]} {
        error "$bench printed no $name"
    }
    return [dict get $run figures $name]
}

# 1 when value lies within tolerance (a share) of expected
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# 1 when the run failed or printed none of the names
proc refused {bench standin names {edit {}}} {
    set run [run_bench $bench $standin $edit]
    if {[llength [dict get $run errors]]} {
        return 1
    }
    foreach name $names {
        if {[dict exists $run figures $name]} {
            return 0
        }
    }
    return 1
}

# Hand calculation for tests/cases/ideal_lowpass.spice at 27 C
set pi [expr {acos(-1)}]
# Nominal tuning current of the benches at 27 C
set i_b 8.6e-6
set conductance [expr {40 * $i_b}]
set c1 2.8e-12
set c2 3.5e-12
set fc [expr {$conductance / (2 * $pi * sqrt($c1 * $c2))}]
set q [expr {sqrt($c2 / $c1)}]
set shape [expr {2 - 1 / ($q * $q)}]
set f3db [expr {$fc * sqrt(($shape + sqrt($shape * $shape + 4)) / 2)}]

# At fc/3 the cubic output term gives only a third harmonic
set gain [expr {1 / sqrt(pow(1 - 1 / 9.0, 2) + 1 / (9.0 * $q * $q))}]
set swing [expr {1e3 * $i_b * $gain}]
set cubic [expr {355 * $swing * $swing}]
set thd [expr {20 * log10(($cubic / 4) / (1 + 3 * $cubic / 4))}]

# Operating point and supply
check op.i_b {near [figure op ideal_lowpass i_b_ua] [expr {$i_b * 1e6}] 1e-4} 1
check op.offset {near [figure op ideal_lowpass offset_pct] [expr {100 * 1e-6 / $i_b}] 1e-3} 1
check supply.idd {near [figure supply ideal_lowpass idd_ma] [expr {21 * 1.25 * $i_b * 1e3}] 1e-3} 1
check supply.i_b {near [figure supply ideal_lowpass i_b_ua] [expr {1.25 * $i_b * 1e6}] 1e-4} 1

# Frequency response
check ac.fc {near [figure ac ideal_lowpass fc_mhz] [expr {$fc / 1e6}] 5e-3} 1
check ac.q {near [figure ac ideal_lowpass q] $q 5e-3} 1
check ac.dc_gain {expr {abs([figure ac ideal_lowpass dc_gain_db]) < 0.01}} 1
check ac.f3db {near [figure ac ideal_lowpass f3db_mhz] [expr {$f3db / 1e6}] 5e-3} 1
check tune.fc_low {near [figure tune ideal_lowpass fc_low_mhz] [expr {0.2 * $fc / 1e6}] 5e-3} 1
check tune.fc_high {near [figure tune ideal_lowpass fc_high_mhz] [expr {1.25 * $fc / 1e6}] 5e-3} 1
check tune.ratio {near [figure tune ideal_lowpass ratio] 6.25 5e-3} 1
check tune.q_low {near [figure tune ideal_lowpass q_low] $q 5e-3} 1
check tune.q_high {near [figure tune ideal_lowpass q_high] $q 5e-3} 1

# Distortion, both estimates
check thd.fourier {expr {abs([figure thd ideal_lowpass thd_dbc] - $thd) < 0.3}} 1
proc fft_thd {bench standin} {
    set run [run_bench $bench $standin]
    set wave [file join [dict get $run folder] thd_wave.txt]
    set output [exec python3 [file join $harness::root bench thd_fft.py] $wave]
    if {![regexp -line {^thd_fft_dbc = (\S+)$} $output - value]} {
        error "thd_fft.py printed '$output'"
    }
    return $value
}
check thd.fft {expr {abs([fft_thd thd ideal_lowpass] - $thd) < 0.3}} 1

# The saved wave reaches at least one step (a 128th of a period) ahead of its eight periods, so a
# window that the rounding of the frequency shortens is still inside the data
proc window_margin {} {
    set run [run_bench thd ideal_lowpass]
    set lines [split [string trim [read_text [file join [dict get $run folder] thd_wave.txt]]] \n]
    set first [lindex [lindex $lines 0] 0]
    lassign [lindex $lines end] last - - frequency
    expr {(($last - 8 / $frequency) - $first) * 128 * $frequency}
}
check thd.window.margin {expr {[window_margin] >= 0.99}} 1

# Differential input of the kick bench in volts across the stand-in's 1 kOhm
proc kick_drive {time} {
    set top [expr {1e3 * 0.05 * $::i_b}]
    if {$time < 10e-9 || $time > 22e-9} {
        return 0.0
    } elseif {$time < 11e-9} {
        return [expr {$top * ($time - 10e-9) / 1e-9}]
    } elseif {$time < 21e-9} {
        return $top
    }
    expr {$top * (22e-9 - $time) / 1e-9}
}

# Kick response of an ideal section by direct integration: peak and residual in percent
proc kick_reference {c1 c2} {
    set rate [expr {40 * $::i_b}]
    set step 0.02e-9
    set x1 0.0
    set x2 0.0
    set peak 0.0
    set left 0.0
    for {set n 0} {$n < 55000} {incr n} {
        set time [expr {$n * $step}]
        set u0 [kick_drive $time]
        set u1 [kick_drive [expr {$time + $step / 2}]]
        set u2 [kick_drive [expr {$time + $step}]]

        # classical Runge-Kutta
        set a1 [expr {$rate / $c1 * ($u0 - $x2)}]
        set b1 [expr {$rate / $c2 * ($x1 - $x2)}]
        set a2 [expr {$rate / $c1 * ($u1 - ($x2 + $b1 * $step / 2))}]
        set b2 [expr {$rate / $c2 * (($x1 + $a1 * $step / 2) - ($x2 + $b1 * $step / 2))}]
        set a3 [expr {$rate / $c1 * ($u1 - ($x2 + $b2 * $step / 2))}]
        set b3 [expr {$rate / $c2 * (($x1 + $a2 * $step / 2) - ($x2 + $b2 * $step / 2))}]
        set a4 [expr {$rate / $c1 * ($u2 - ($x2 + $b3 * $step))}]
        set b4 [expr {$rate / $c2 * (($x1 + $a3 * $step) - ($x2 + $b3 * $step))}]
        set x1 [expr {$x1 + $step / 6 * ($a1 + 2 * $a2 + 2 * $a3 + $a4)}]
        set x2 [expr {$x2 + $step / 6 * ($b1 + 2 * $b2 + 2 * $b3 + $b4)}]

        set deviation [expr {abs(1e-3 * $x2)}]
        if {$time + $step <= 1.022e-6} {
            set peak [expr {max($peak, $deviation)}]
        } else {
            set left [expr {max($left, $deviation)}]
        }
    }
    list [expr {100 * $peak / $::i_b}] [expr {100 * $left / $peak}]
}
set ringing [kick_reference 0.16e-12 64e-12]
check kick.ringing {near [figure kick ideal_ringing residual_pct] [lindex $ringing 1] 0.02} 1
check kick.ringing.peak {near [figure kick ideal_ringing peak_pct] [lindex $ringing 0] 0.01} 1
check kick.peak {near [figure kick ideal_lowpass peak_pct] [lindex [kick_reference $c1 $c2] 0] 0.01} 1
check kick.settled {expr {[figure kick ideal_lowpass residual_pct] < 1e-6}} 1

# Output noise: the 1 kOhm input resistors of the stand-in are its only source in the difference,
# 4kT/R from each through the low-pass, integrated from 1 kHz to 2 fc
proc lowpass_power {fc q top} {
    set points 20000
    set step [expr {log($top / 1e3) / $points}]
    set total 0.0
    set previous {}
    for {set n 0} {$n <= $points} {incr n} {
        set f [expr {1e3 * exp($n * $step)}]
        set x [expr {$f / $fc}]
        set value [expr {1 / (pow(1 - $x * $x, 2) + pow($x / $q, 2))}]
        if {$previous ne ""} {
            set total [expr {$total + ($f - [lindex $previous 0]) * ($value + [lindex $previous 1]) / 2}]
        }
        set previous [list $f $value]
    }
    return $total
}
set thermal [expr {4 * 1.380649e-23 * 300.15 / 1e3}]
set noise [expr {sqrt(2 * $thermal * [lowpass_power $fc $q [expr {2 * $fc}]])}]
check noise.total {near [figure noise ideal_lowpass noise_na] [expr {$noise * 1e9}] 0.01} 1
check noise.dr {expr {abs([figure noise ideal_lowpass dr_db] - 20 * log10($i_b / sqrt(2) / $noise)) < 0.1}} 1

# Group delay: the stand-in is the ideal section itself, and 1 ns more with a pole on each input
set delay [expr {1e9 / ($q * 2 * $pi * $fc)}]
check gd.dc {near [figure gd ideal_lowpass gd_dc_ns] $delay 5e-3} 1
check gd.ideal {near [figure gd ideal_lowpass gd_ideal_ns] $delay 5e-3} 1
check gd.error {expr {[figure gd ideal_lowpass gd_error_pct] < 0.1}} 1
proc input_pole {deck} {
    regsub -line {^(XDUT .*)$} $deck "\\1\nCINP INP 0 1p\nCINN INN 0 1p" deck
    return $deck
}
proc pole_figure {name} {
    set run [run_bench gd ideal_lowpass input_pole]
    if {[llength [dict get $run errors]] || ![dict exists $run figures $name]} {
        error "gd with input poles printed no $name"
    }
    dict get $run figures $name
}
check gd.pole.dc {near [pole_figure gd_dc_ns] [expr {$delay + 1}] 5e-3} 1

# The largest deviation up to fc is at least the one at the lowest frequency
set pole_ideal [pole_figure gd_ideal_ns]
check gd.pole.error {expr {[pole_figure gd_error_pct] >= 100 * ([pole_figure gd_dc_ns] - $pole_ideal) / $pole_ideal}} 1

# Inverted and unstable sections
check ac.inverted {refused ac ideal_inverted {fc_mhz q dc_gain_db f3db_mhz}} 1
check tune.inverted {refused tune ideal_inverted {fc_low_mhz fc_high_mhz ratio q_low q_high}} 1
check thd.inverted {refused thd ideal_inverted thd_dbc} 1
check gd.inverted {refused gd ideal_inverted {gd_error_pct gd_dc_ns}} 1
check ac.unstable {refused ac ideal_unstable {fc_mhz q}} 1
check kick.unstable {expr {[figure kick ideal_unstable residual_pct] > 50}} 1

# An output beyond full scale before the pulse counts as a latched section
check kick.latched {near [figure kick ideal_latched residual_pct] [expr {100 * 1.05 * $::i_b / ([figure kick ideal_lowpass peak_pct] / 100 * $::i_b)}] 0.01} 1
check kick.offset.inside {expr {[figure kick ideal_offset residual_pct] < 1e-6}} 1

# Missing cell and garbled decks
foreach bench {op kick ac tune thd supply noise gd} name {offset_pct residual_pct fc_mhz ratio thd_dbc idd_ma noise_na gd_error_pct} {
    check $bench.missing.cell [list refused $bench "" $name] 1
}
proc truncated {deck} {
    set lines [split $deck \n]
    join [lrange $lines 0 [expr {[llength $lines] * 2 / 3}]] \n
}
proc junk_line {deck} {
    regsub -line {^(XDUT .*)$} $deck "\\1\nXJUNK VDD 0 no_such_cell\n+ ))) garbled" deck
    return $deck
}
check ac.truncated {refused ac ideal_lowpass {fc_mhz q dc_gain_db f3db_mhz} truncated} 1
check kick.truncated {refused kick ideal_lowpass residual_pct truncated} 1
check ac.garbled {refused ac ideal_lowpass {fc_mhz q dc_gain_db f3db_mhz} junk_line} 1
check op.garbled {refused op ideal_lowpass offset_pct junk_line} 1

# thd_fft.py refuses what it cannot measure
set short [file join $scratch short_wave.txt]
write_text $short "1e-9 1 1e-9 1e6\n2e-9 2 2e-9 1e6\n"
check thd_fft.missing {catch {exec python3 [file join $harness::root bench thd_fft.py] [file join $scratch none.txt]}} 1
check thd_fft.short {catch {exec python3 [file join $harness::root bench thd_fft.py] $short}} 1

# Fourier against FFT on the section netlist with the kit models at tt
proc kit_thd {} {
    set netlist [file join $harness::root build netlist log_lowpass.spice]
    if {![file exists $netlist]} {
        error "no $netlist, run make first"
    }
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set header [list "* thd at tt"]
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        lappend header ".lib $models/$file $section"
    }
    lappend header {.temp 27} {.param vdd=1.5} [read_text $netlist]
    set lines [split [bench_deck thd] \n]
    set folder [file join $::scratch thd_kit_tt]
    file mkdir $folder
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder
    set run [run_deck thd_kit_tt [join [list {*}$header {*}[lrange $lines 1 end]] \n] {PDK=ihp-sg13g2}]
    if {[llength [dict get $run errors]] || ![dict exists $run figures thd_dbc]} {
        error "thd at tt: [lindex [dict get $run errors] 0]"
    }
    set output [exec python3 [file join $harness::root bench thd_fft.py] [file join $folder thd_wave.txt]]
    regexp -line {^thd_fft_dbc = (\S+)$} $output - fft
    expr {abs([dict get $run figures thd_dbc] - $fft)}
}
check thd.fourier_vs_fft.tt {expr {[kit_thd] < 3}} 1
