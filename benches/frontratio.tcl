#!/usr/bin/env tclsh
# Capacitor ratios of mimarray_frontend from the bench's currents

set here [file dirname [file normalize [info script]]]
source [file join $here .. primitives core.tcl]
source [file join $here .. primitives sizes.tcl]
source [file join $here .. analysis spice.tcl]

namespace eval frontratio {
    # figure name, numerator and denominator of each ratio
    variable ratios {
        cinp_cfp_error_pct  CINP CFP
        cinn_cfn_error_pct  CINN CFN
        cinp_cinn_error_pct CINP CINN
    }
}

# Fail with a message that names this script
proc frontratio::fail {message} {
    error "frontratio: $message"
}

# Error in percent of a ratio of two currents against the ratio of their unit counts
proc frontratio::error_pct {numerator denominator units_numerator units_denominator} {
    return [expr {(($numerator / $denominator) / (double($units_numerator) / $units_denominator) - 1.0) * 100.0}]
}

# Capacitance in pF of a current at a frequency and a 1 V drive
proc frontratio::capacitance_pf {current frequency} {
    return [expr {$current / (2.0 * acos(-1) * $frequency) * 1e12}]
}

# Figures of a log: the three ratio errors and each capacitance
proc frontratio::figures {log} {
    variable ratios
    set caps [dict get [dict get $lemur::cells mimarray_frontend] caps]
    set names [lmap {name units} $caps {string cat current_ [string tolower $name]}]
    set values [spice::read_log $log [list {*}$names frequency_hz]]
    foreach name [list {*}$names frequency_hz] {
        if {[dict get $values $name] <= 0} {
            fail "$name is '[dict get $values $name]', not a positive number"
        }
    }
    set frequency [dict get $values frequency_hz]
    set figures [dict create]
    foreach {figure top bottom} $ratios {
        set numerator [dict get $values current_[string tolower $top]]
        set denominator [dict get $values current_[string tolower $bottom]]
        dict set figures $figure [error_pct $numerator $denominator [dict get $caps $top] [dict get $caps $bottom]]
    }
    foreach {name units} $caps {
        dict set figures capacitance_[string tolower $name]_pf [capacitance_pf [dict get $values current_[string tolower $name]] $frequency]
    }
    return $figures
}

proc frontratio::main {argv} {
    dict for {name value} [figures [spice::post_log [lindex $argv 0]]] {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {frontratio::main $argv} message]} {
        if {![regexp {^(frontratio|spice): } $message]} { set message "frontratio: $message" }
        puts stderr $message
        exit 1
    }
}
