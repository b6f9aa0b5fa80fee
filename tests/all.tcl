# Runs every tests/*.test file in one interpreter
source [file join [file dirname [file normalize [info script]]] harness.tcl]

foreach file [lsort [glob -directory [file join $harness::root tests] *.test]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        harness::outcome [file tail $file] 0 "the file stopped: $message"
    }
}
harness::finish
