#!/usr/bin/env tclsh
# Reset-to-hold time of the front end from its waveforms

source [file join [file dirname [file normalize [info script]]] .. analysis spice.tcl]

namespace eval timing {
    # columns of the bench's wrdata file, after time
    variable columns {output phia phi1e first_stage}
    # band around the held value, as a fraction of it
    variable band 1e-3
}

# Fail with a message that names this script
proc timing::fail {message} {
    error "timing: $message"
}

# Waveforms from a wrdata file: a dict from column name to {time value} lists
#
# wrdata writes a time column before every vector, so each line holds
# pairs of time and value.
proc timing::read_waveforms {path} {
    variable columns
    if {![file readable $path]} {
        fail "no waveform file at $path"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set waves [dict create]
    foreach name $columns { dict set waves $name {} }
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} { continue }
        if {[llength $words] != 2 * [llength $columns]} {
            fail "$path has a line of [llength $words] words, expected [expr {2 * [llength $columns]}]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                fail "$path has '$word', not a number"
            }
        }
        foreach name $columns {time value} $words {
            dict lappend waves $name [list $time $value]
        }
        incr count
    }
    if {$count < 10} {
        fail "$path holds $count points, too few for a conversion"
    }
    return $waves
}

# Time at which a wave last crosses a level in a direction (rise or fall) before a time
proc timing::last_edge {wave level direction {before ""}} {
    set found ""
    set previous ""
    foreach point $wave {
        lassign $point time value
        if {$before ne "" && $time > $before} { break }
        if {$previous ne ""} {
            lassign $previous t0 v0
            set crossed [expr {$direction eq "rise" ? ($v0 < $level && $value >= $level) : ($v0 > $level && $value <= $level)}]
            if {$crossed} {
                set found [expr {$t0 + ($time - $t0) * ($level - $v0) / ($value - $v0)}]
            }
        }
        set previous $point
    }
    if {$found eq ""} {
        fail "no $direction through $level before [expr {$before eq "" ? "the end" : $before}]"
    }
    return $found
}

# Value of a wave at a time, interpolated
proc timing::value_at {wave at} {
    set previous ""
    foreach point $wave {
        lassign $point time value
        if {$time >= $at} {
            if {$previous eq ""} { return $value }
            lassign $previous t0 v0
            return [expr {$v0 + ($value - $v0) * ($at - $t0) / ($time - $t0)}]
        }
        set previous $point
    }
    fail "the wave ends at [lindex $wave end 0] s, before $at s"
}

# Time from the reference edge until the output stays within the band of its held value
#
# The edge is the last rise (or fall) of the reference phase before the
# read-out, so the second conversion is timed. The held value is the output
# at the read-out, and the output is taken as settled after the last time it
# leaves the band.
proc timing::reset_to_hold {waves read_time {reference phia} {direction rise}} {
    variable band
    set output [dict get $waves $reference]
    set level [expr {([tcl::mathfunc::max {*}[lmap point $output {lindex $point 1}]] + [tcl::mathfunc::min {*}[lmap point $output {lindex $point 1}]]) / 2}]
    set edge [last_edge $output $level $direction $read_time]
    set wave [dict get $waves output]
    set held [value_at $wave $read_time]
    if {$held == 0} {
        fail "the held output is zero, so it has no band"
    }
    set width [expr {$band * abs($held)}]

    # find the last point outside the band, then where the output enters it
    set settled $edge
    set outside ""
    foreach point $wave {
        lassign $point time value
        if {$time < $edge} { continue }
        if {$time > $read_time} { break }
        set distance [expr {abs($value - $held) - $width}]
        if {$distance > 0} {
            set outside [list $time $distance]
        } elseif {$outside ne "" && [lindex $outside 0] >= $settled} {
            lassign $outside t0 d0
            set settled [expr {$t0 + ($time - $t0) * $d0 / ($d0 - $distance)}]
        }
    }
    return [list [expr {$settled - $edge}] $edge $held]
}

proc timing::main {argv} {
    lassign $argv path read_time
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            fail "give a waveform file and the read-out time, or run under signoff with SIGNOFF_DIR set"
        }
        set path [file join $::env(SIGNOFF_DIR) timing_waveforms.txt]
        set read_time [dict get [spice::read_log [spice::post_log] read_time_s] read_time_s]
    }
    lassign [reset_to_hold [read_waveforms $path] $read_time] delay edge held
    puts [format "reset_to_hold_us = %.4f" [expr {$delay * 1e6}]]
    puts [format "held_output = %.6f" $held]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {timing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
