# Layout picture script on case GDS files from tests/cases/picture_cases.py

set pictures [file join $harness::root build tests picture]
file delete -force $pictures
file mkdir $pictures
set picture_script [file join $harness::root layout picture.py]

proc picture_case {name} {
    return [file join $::pictures $name.gds]
}

proc picture_png {name} {
    return [file join $::pictures $name.png]
}

if {[catch {exec klayout -zz -r [file join $harness::root tests cases picture_cases.py] -rd out=$pictures 2>@1} output]} {
    error "picture_cases.py failed: $output"
}

# Garbled inputs: text, and a GDS cut in half
set handle [open [picture_case garbled] w]
puts $handle "not a GDS stream"
close $handle
set handle [open [picture_case wide] rb]
set data [read $handle]
close $handle
set handle [open [picture_case truncated] wb]
puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
close $handle

# KLayout takes seconds to start, so the runs share one process: run name, GDS, then options
set runs {
    wide wide {}
    tall tall {}
    size.100 wide {size=100}
    size.2000 wide {size=2000}
    size.99 wide {size=99}
    size.2001 wide {size=2001}
    size.garbled wide {size=big}
    missing missing {}
    garbled garbled {}
    truncated truncated {}
    no.top no_top {}
    two.tops two_tops {}
    empty.top empty_top {}
    text.only text_only {}
    no.png wide {png=}
}
set listing [file join $pictures runs.txt]
set handle [open $listing w]
foreach {run gds options} $runs {
    puts $handle [join [list $run layout/picture.py [picture_case $gds] png=[picture_png $run] {*}$options]]
}
close $handle
set results [file join $pictures results]
if {[catch {exec klayout -zz -r [file join $harness::root tests check_runs.py] -rd runs=$listing -rd out=$results 2>@1} output]} {
    error "check_runs.py failed: $output"
}

proc picture_result {run} {
    set handle [open [file join $::results $run.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [list [lindex $lines 0] [join [lrange $lines 1 end] \n]]
}

# Width and height from the PNG header
proc png_size {path} {
    set handle [open $path rb]
    set header [read $handle 24]
    close $handle
    if {[string range $header 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $header 12 15] ne "IHDR"} {
        error "$path is no PNG"
    }
    binary scan $header @16IuIu width height
    return [list $width $height]
}

# A box of width by height um with a margin of 2% of its longer side all round, long side at size
proc expected_size {width height size} {
    set margin [expr {0.02 * max($width, $height)}]
    set framed_width [expr {$width + 2 * $margin}]
    set framed_height [expr {$height + 2 * $margin}]
    set short [expr {int($size * min($framed_width, $framed_height) / max($framed_width, $framed_height) + 0.5)}]
    return [expr {$width >= $height ? [list $size $short] : [list $short $size]}]
}

# Sizes, both orientations and both ends of the size range
check picture.wide.size {png_size [picture_png wide]} [expected_size 100 40 800]
check picture.wide.pixels {png_size [picture_png wide]} {800 338}
check picture.tall.size {png_size [picture_png tall]} [expected_size 40 100 800]
check picture.wide.message {picture_result wide} [list 0 "picture: wide, 800 x 338 px (sg13g2.lyp), written to [picture_png wide]"]
check picture.size.100 {png_size [picture_png size.100]} [expected_size 100 40 100]
check picture.size.2000 {png_size [picture_png size.2000]} [expected_size 100 40 2000]
check picture.size.99 {picture_result size.99} {1 {picture: size must be from 100 to 2000 pixels, got 99}}
check picture.size.2001 {picture_result size.2001} {1 {picture: size must be from 100 to 2000 pixels, got 2001}}
check picture.size.garbled {picture_result size.garbled} {1 {picture: size must be an integer count of pixels, got 'big'}}

# Inputs it must refuse, with no PNG left behind
check picture.missing {picture_result missing} [list 1 "picture: [picture_case missing] is missing"]
check picture.missing.no.png {file exists [picture_png missing]} 0
check picture.garbled {string match "1 {picture: * is not a readable GDS*}" [picture_result garbled]} 1
check picture.truncated {lindex [picture_result truncated] 0} 1
check picture.truncated.no.png {file exists [picture_png truncated]} 0
check picture.no.top {picture_result no.top} [list 1 "picture: [picture_case no_top] must hold exactly one top cell, found 0 (none)"]
check picture.two.tops {string match "1 {picture: * must hold exactly one top cell, found 2 *}" [picture_result two.tops]} 1
check picture.empty.top {picture_result empty.top} [list 1 "picture: cell empty_top in [picture_case empty_top] has no area to draw"]
check picture.text.only {picture_result text.only} [list 1 "picture: cell text_only in [picture_case text_only] has no area to draw"]
check picture.no.png {picture_result no.png} {1 {picture: no PNG path given, use -rd png=PATH}}

# Run by KLayout itself: the exit status, no GDS at all, and the fixed palette without the kit
proc picture_run {args} {
    if {[catch {exec klayout -zz -r $::picture_script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] [string trim $output]]
    }
    return [list 0 [string trim $output]]
}

# PDK_ROOT is put back even when KLayout cannot be started
proc picture_kit {root args} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    try {
        return [picture_run {*}$args]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

check picture.run.no.gds {picture_run -rd png=[picture_png none]} {1 {picture: no GDS given, use -rd gds=PATH}}
check picture.run.garbled {lindex [picture_run -rd gds=[picture_case garbled] -rd png=[picture_png run]] 0} 1
check picture.run.no.kit {picture_kit [file join $pictures nokit] -rd gds=[picture_case tall] -rd png=[picture_png no_kit]} \
    [list 0 "picture: tall, 338 x 800 px (fixed palette, the kit's layer table did not load), written to [picture_png no_kit]"]
check picture.run.no.kit.size {png_size [picture_png no_kit]} {338 800}

# A kit layer table cut short also falls back to the fixed palette
set tech [file join $pictures garbled_kit ihp-sg13g2 libs.tech klayout tech]
file mkdir $tech
file copy [file join $harness::root tests cases picture_garbled.lyp] [file join $tech sg13g2.lyp]
check picture.run.garbled.kit {picture_kit [file join $pictures garbled_kit] -rd gds=[picture_case wide] -rd png=[picture_png garbled_kit]} \
    [list 0 "picture: wide, 800 x 338 px (fixed palette, the kit's layer table did not load), written to [picture_png garbled_kit]"]
