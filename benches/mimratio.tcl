#!/usr/bin/env tclsh
# Ratio error of mimarray_4x4 from the bench's currents

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root primitives core.tcl]
source [file join $root primitives sizes.tcl]
source [file join $root analysis spice.tcl]

# Take one positive number from the figures, or stop
proc positive {figures name} {
    set value [dict get $figures $name]
    if {$value <= 0} {
        error "mimratio: $name is '$value', not a positive number"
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
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "mimratio: give the bench log, or run under signoff, which sets SIGNOFF_DIR"
        }
        set log [file join $::env(SIGNOFF_DIR) run.log]
    }
    set figures [spice::read_log $log {current_a current_b frequency_hz}]
    set current_a [positive $figures current_a]
    set current_b [positive $figures current_b]
    set frequency [positive $figures frequency_hz]
    set caps [dict get [dict get $lemur::cells mimarray_4x4] caps]
    set units_a [dict get $caps A]
    set units_b [dict get $caps B]
    puts [format "error_pct = %.4f" [ratio_error $current_a $current_b $units_a $units_b]]
    puts [format "capacitance_a_pf = %.4f" [capacitance_pf $current_a $frequency]]
    puts [format "capacitance_b_pf = %.4f" [capacitance_pf $current_b $frequency]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        # name this script in an error that does not name its own
        if {![regexp {^(mimratio|spice): } $message]} { set message "mimratio: $message" }
        puts stderr $message
        exit 1
    }
}
