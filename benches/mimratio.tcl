#!/usr/bin/env tclsh
# Ratio error of mimarray_4x4 from the bench's currents

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root primitives core.tcl]
source [file join $root primitives sizes.tcl]

# Read "name = value" figures from a bench log
proc read_figures {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Take one positive number from the figures, or stop
proc positive {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name in the bench log"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is '$value', not a positive number"
    }
    return $value
}

# Ratio error in percent against the drawn unit ratio
proc ratio_error {current_a current_b units_a units_b} {
    return [expr {(($current_a / $current_b) / (double($units_a) / $units_b) - 1.0) * 100.0}]
}

# Capacitance in pF of a current at a frequency and a 1 V drive
proc capacitance_pf {current frequency} {
    return [expr {$current / (2.0 * acos(-1) * $frequency) * 1e12}]
}

proc main {argv} {
    set log [lindex $argv 0]
    if {$log eq ""} {
        set log [file join $::env(SIGNOFF_DIR) run.log]
    }
    set figures [read_figures $log]
    set current_a [positive $figures current_a]
    set current_b [positive $figures current_b]
    set frequency [positive $figures frequency_hz]
    set caps [lindex [dict get $lemur::cells mimarray_4x4] end]
    set units_a [dict get $caps A]
    set units_b [dict get $caps B]
    puts [format "error_pct = %.4f" [ratio_error $current_a $current_b $units_a $units_b]]
    puts [format "capacitance_a_pf = %.4f" [capacitance_pf $current_a $frequency]]
    puts [format "capacitance_b_pf = %.4f" [capacitance_pf $current_b $frequency]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "mimratio: $message"
        exit 1
    }
}
