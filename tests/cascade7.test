# The cascade7 ac bench and its section fits on ideal stand-ins of the prototype, against closed form

set cascade7_scratch [file join $harness::root build tests cascade7]
file delete -force $cascade7_scratch
file mkdir $cascade7_scratch
set cascade7_cases [file join $harness::root tests cases cascade7]
set cascade7_runs [dict create]

# Runs a project script with one BLAS thread; returns {exit-code output}
proc cascade7_python {script args} {
    set command [list env OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 \
        python3 [file join $harness::root $script] {*}$args]
    if {![catch {exec {*}$command 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "$script did not run: $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

# The "name = value" lines of a clean run as a dict; a failed run is an error
proc cascade7_figures {script args} {
    lassign [cascade7_python $script {*}$args] code output
    if {$code != 0} {
        error "$script exited with $code: $output"
    }
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc cascade7_figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name in: $figures"
    }
    return [dict get $figures $name]
}

# The ac bench on tests/cases/cascade7/STANDIN.spice, once per stand-in
proc cascade7_bench {standin name} {
    if {![dict exists $::cascade7_runs $standin]} {
        set folder [file join $::cascade7_scratch $standin]
        dict set ::cascade7_runs $standin [cascade7_figures tests/cascade7_bench.py \
            [file join $::cascade7_cases $standin.spice] --out $folder]
    }
    cascade7_figure [dict get $::cascade7_runs $standin] $name
}

proc cascade7_fit {standin name} {
    if {![dict exists $::cascade7_runs fit/$standin]} {
        cascade7_bench $standin fc_mhz
        set states [file join $::cascade7_scratch $standin cascade7_states.txt]
        dict set ::cascade7_runs fit/$standin [cascade7_figures bench/cascade7_fit.py $states]
    }
    cascade7_figure [dict get $::cascade7_runs fit/$standin] $name
}

proc cascade7_closed {fc name} {
    if {![dict exists $::cascade7_runs closed/$fc]} {
        dict set ::cascade7_runs closed/$fc [cascade7_figures tests/cascade7_closed.py --fc $fc]
    }
    cascade7_figure [dict get $::cascade7_runs closed/$fc] $name
}

# 1 when value lies within tolerance (a share) of expected
proc cascade7_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Closed form. The prototype is normalised to -3 dB at 1, so fc comes back exactly.
check cascade7.closed.fc {cascade7_near [cascade7_closed 10 fc_mhz] 10 1e-6} 1
check cascade7.closed.scaled {cascade7_near [cascade7_closed 20 gd_dc_ns] [expr {[cascade7_closed 10 gd_dc_ns] / 2}] 1e-4} 1

# Bench figures on the stand-in at 10 MHz. The bench takes its reference at 100 kHz, which puts
# fc 0.005% high and the gain 0.0003 dB low, and samples the delay 400 times a decade, which
# misses the ripple's peak by about 0.2% of its height. Tolerances of 0.1% on fc and gd_dc_ns,
# 1% on gd_error_pct and 0.01 dB on the gain sit above that and far below a factor of 2 (100%,
# 6 dB) or a sign (200%). An inverted output makes the bench print no figure at all.
check cascade7.ac.fc {cascade7_near [cascade7_bench prototype fc_mhz] 10.000 1e-3} 1
check cascade7.ac.dc_gain {expr {abs([cascade7_bench prototype dc_gain_db]) <= 0.01}} 1
check cascade7.ac.gd_dc {cascade7_near [cascade7_bench prototype gd_dc_ns] [cascade7_closed 10 gd_dc_ns] 1e-3} 1
check cascade7.ac.gd_error {cascade7_near [cascade7_bench prototype gd_error_pct] [cascade7_closed 10 gd_error_pct] 1e-2} 1

# Section fits on the stand-in's states. The stand-in is exactly the model, so f0 and Q come back
# to the printed digits (1e-4), the delay to within 1 ps, and the product of the fits at fc.
proc cascade7_fit_near {name} {
    cascade7_near [cascade7_fit prototype $name] [cascade7_closed 10 $name] 1e-4
}
foreach section {pole low middle high} {
    check cascade7.fit.$section.f0 [list cascade7_fit_near ${section}_f0_mhz] 1
    if {$section ne "pole"} {
        check cascade7.fit.$section.q [list cascade7_fit_near ${section}_q] 1
    }
    check cascade7.fit.$section.tau "expr {abs(\[cascade7_fit prototype ${section}_tau_ns\]) <= 1e-3}" 1
}
check cascade7.fit.fc {cascade7_near [cascade7_fit prototype fc_fit_mhz] 10.000 1e-3} 1

# The same stand-in at twice the frequency must read twice fc, half the delay
check cascade7.scaled.fc {cascade7_near [cascade7_bench prototype_20mhz fc_mhz] 20.000 1e-3} 1
check cascade7.scaled.gd_dc {cascade7_near [cascade7_bench prototype_20mhz gd_dc_ns] [cascade7_closed 20 gd_dc_ns] 1e-3} 1
check cascade7.scaled.fit.fc {cascade7_near [cascade7_fit prototype_20mhz fc_fit_mhz] 20.000 1e-3} 1
check cascade7.scaled.fit.pole {cascade7_near [cascade7_fit prototype_20mhz pole_f0_mhz] [cascade7_closed 20 pole_f0_mhz] 1e-4} 1

# Fit inputs written by tests/cases/cascade7/states.py
proc cascade7_states {name} {
    cascade7_python bench/cascade7_fit.py [file join $::cascade7_cases states_$name.txt]
}
check cascade7.states.good {cascade7_near [cascade7_figure [cascade7_figures bench/cascade7_fit.py \
    [file join $cascade7_cases states_good.txt]] low_q] [cascade7_closed 10 low_q] 1e-4} 1
check cascade7.states.missing {cascade7_states none} \
    [list 1 "cascade7_fit: no file [file join $cascade7_cases states_none.txt]"]
check cascade7.states.garbled {
    lassign [cascade7_states garbled] code output
    list $code [string match "cascade7_fit: *states_garbled.txt: unparsed data (could not convert string '9.98654418x+02'*" $output]
} {1 1}
check cascade7.states.columns {cascade7_states columns} \
    [list 1 "cascade7_fit: [file join $cascade7_cases states_columns.txt]: expected 15 columns of an ac sweep, found 14 columns in 41 rows"]
check cascade7.states.not_rising {cascade7_states not_rising} \
    [list 1 "cascade7_fit: [file join $cascade7_cases states_not_rising.txt]: the frequency column is not rising"]
check cascade7.states.flat {cascade7_states flat} {1 {cascade7_fit: the response does not fall by 3 dB in the sweep}}

# Runner and closed form refuse what they cannot run
check cascade7.bench.missing {cascade7_python tests/cascade7_bench.py [file join $cascade7_cases none.spice]} \
    [list 1 "cascade7_bench: no stand-in [file join $cascade7_cases none.spice]"]
check_error cascade7.bench.garbled {cascade7_bench garbled fc_mhz} "*cascade7_bench: ngspice: *"
check cascade7.closed.garbled {lindex [cascade7_python tests/cascade7_closed.py --fc ten] 0} 2

# The schematic at tt, states of the ac bench (every fourth point of signoff run signoff/cascade7.toml
# at dcd3203, whose fc_mhz was 9.9985). The fitted sections leave out the load that the high
# section puts on the middle one (middle fit_rms 0.0076), so their product falls 3 dB 2.8% below
# the bench's figure; 5% still catches a factor of 2 or a section that is lost.
set schematic_fit [cascade7_figures bench/cascade7_fit.py [file join $cascade7_cases states_tt_dcd3203.txt]]
check cascade7.schematic.fc {cascade7_near [cascade7_figure $schematic_fit fc_fit_mhz] 9.9985 0.05} 1
check cascade7.schematic.order {
    set f0 {}
    foreach name {pole low middle high} { lappend f0 [cascade7_figure $schematic_fit ${name}_f0_mhz] }
    expr {$f0 eq [lsort -real $f0]}
} 1
