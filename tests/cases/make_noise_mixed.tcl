#!/usr/bin/env tclsh
# Mixed front-end netlist for the noise bench

# tclsh tests/cases/make_noise_mixed.tcl, from the project root after make and
# signoff extract signoff/frontend.toml frontend csamp

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set schematic [file join $root build netlist frontend.spice]
set extracted [file join $root build extracted csamp.spice]
set out [file join $root tests cases noise_mixed.spice]
if {[info exists env(LEMUR_OUT)]} { set out [file join $env(LEMUR_OUT) noise_mixed.spice] }

# read both netlists
foreach path [list $schematic $extracted] {
    if {![file readable $path]} {
        puts stderr "make_noise_mixed: no netlist at $path"
        exit 1
    }
}
set f [open $schematic]
set front [split [read $f] \n]
close $f
set f [open $extracted]
set amplifier [string trim [read $f]]
close $f
if {![regexp -nocase -line {^\.subckt csamp\s} $amplifier] || ![regexp -nocase -line {^\.ends} $amplifier]} {
    puts stderr "make_noise_mixed: $extracted holds no subcircuit csamp"
    exit 1
}

# drop the schematic's csamp
set kept {}
set inside 0
set dropped 0
foreach line $front {
    if {[regexp -nocase {^\.subckt\s+csamp\s} $line]} {
        set inside 1
        set dropped 1
    }
    if {!$inside} { lappend kept $line }
    if {$inside && [regexp -nocase {^\.ends} $line]} { set inside 0 }
}
if {!$dropped || $inside} {
    puts stderr "make_noise_mixed: $schematic has no whole subcircuit csamp"
    exit 1
}

# write the schematic front end around the extracted csamp
set f [open $out w]
puts $f "* frontend schematic with csamp extracted, written by tests/cases/make_noise_mixed.tcl"
puts $f [string trimright [join [lsearch -all -inline -not -regexp $kept {^\*\*}] \n]]
puts $f ""
puts $f $amplifier
close $f
puts "wrote $out"
