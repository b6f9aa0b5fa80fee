# Prints the section's arrays from the bottom of the column up, with their size and area
# including their guard rings, and the whole cell

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout library.tcl]
set tl::mode list
source [file join $root layout cells log_lowpass.tcl]

set plan [section::plan]
puts "array width_um height_um area_um2"
dict for {name array} $section::placed {
    lassign [tl::bbox $array] x1 y1 x2 y2
    puts [format "%s %.1f %.1f %.0f" $name [expr {($x2 - $x1) / 1e3}] [expr {($y2 - $y1) / 1e3}] [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]]
}
lassign [tl::bbox $section::caps] x1 y1 x2 y2
puts [format "caps %.1f %.1f %.0f" [expr {($x2 - $x1) / 1e3}] [expr {($y2 - $y1) / 1e3}] [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]]
lassign [tl::bbox $plan] x1 y1 x2 y2
puts [format "log_lowpass %.1f %.1f %.0f" [expr {($x2 - $x1) / 1e3}] [expr {($y2 - $y1) / 1e3}] [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]]
