#!/usr/bin/env tclsh
# Test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests lib.tcl]

# read the listed misses
set misses {}
set path [file join $root tests misses]
if {[file exists $path]} {
    set f [open $path]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend misses [lindex $line 0]
    }
    close $f
}
set ::testlib::misses $misses

# run every test file, or those named on the command line
set files [lsort [glob -directory [file join $root tests] test_*.tcl]]
if {$argc > 0} {
    set files [lmap name $argv {file join $root tests $name}]
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        ::testlib::record "[file tail $file] (load)" 0 $message
    }
}
exit [::testlib::summary]
