#!/usr/bin/env tclsh
# Model loading time of one ngspice run

source [file join [file dirname [file dirname [file normalize [info script]]]] analysis spice.tcl]

# Time one batch run of a deck, in seconds
proc timed_run {deck} {
    set start [clock milliseconds]
    spice::read_log [spice::run_deck $deck] {id}
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

set pdk [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lemur-model-load-[pid]]
file mkdir $dir
set device {XM1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.8 L=20 m=4}
set control {.control
set num_threads=1
op
let id = i(vd)
echo "id = $&id"
.endc
.end}

# time the whole library section, as signoff loads it, and the continuous
# models as the analysis includes them
set cases [list \
    "combined library, section tt" [list ".lib [file join $pdk sky130.lib.spice] tt"] \
    "continuous models only" [list [spice::models tt nom nom]]]
foreach {name cards} $cases {
    set deck [file join $dir [string map {" " _ , ""} $name].sp]
    set f [open $deck w]
    puts $f "* model loading benchmark\n[join $cards \n]\nVD d 0 3.3\nVG g 0 1.5\n$device\n$control"
    close $f
    set times [lmap run {1 2 3} {timed_run $deck}]
    puts [format "%-30s %s s (three runs)" $name [join [lmap t $times {format %.2f $t}] " "]]
}
file delete -force $dir
