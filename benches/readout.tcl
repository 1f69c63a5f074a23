#!/usr/bin/env tclsh
# Figures of the front end from its held outputs

set here [file dirname [file normalize [info script]]]
source [file join $here .. analysis spice.tcl]
source [file join $here .. analysis frontend.tcl]

namespace eval readout {
    # conversions printed by each bench, as vin_K and vout_K
    variable conversions {closedloop 4 linearity 11 offset 3}
}

# Fail with a message that names this script
proc readout::fail {message} {
    error "readout: $message"
}

# Drawn closed-loop gain magnitude C_in/C_f
proc readout::ideal_gain {} {
    namespace upvar ::frontend constants frontend
    return [expr {double($frontend(cin_units)) / $frontend(cf_units)}]
}

# Least-squares line through {vin vout} points and the largest distance from it
proc readout::line {points} {
    set n [llength $points]
    if {$n < 3} {
        fail "a line needs at least 3 points, got $n"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        fail "the inputs of a line must differ"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set deviation 0.0
    foreach point $points {
        lassign $point x y
        set deviation [expr {max($deviation, abs($y - ($offset + $slope * $x)))}]
    }
    return [list $slope $offset $deviation]
}

# Largest deviation from the fitted line in percent of the 1 Vpp output span
proc readout::inl_pct {points} {
    namespace upvar ::frontend constants frontend
    lassign [line $points] slope offset deviation
    return [expr {$deviation / (2 * [ideal_gain] * $frontend(full_scale)) * 100}]
}

# Worse of the single-point gain ratios at +full scale and -full scale
#
# The output is inverted, so each ratio is -vout/(vin*C_in/C_f). Both
# points must be present, because the worse one is the figure.
proc readout::gain_ratio {points} {
    namespace upvar ::frontend constants frontend
    set ratios {}
    foreach sign {1 -1} {
        set found ""
        foreach point $points {
            lassign $point x y
            if {abs($x - $sign * $frontend(full_scale)) < 1e-9} {
                set found [expr {-$y / ($x * [ideal_gain])}]
            }
        }
        if {$found eq ""} {
            fail "no point at [expr {$sign * $frontend(full_scale)}] V input"
        }
        lappend ratios $found
    }
    lassign $ratios high low
    return [expr {abs($high - 1) >= abs($low - 1) ? $high : $low}]
}

# Conversions at +-0.5 V whose output does not have the opposite sign of the input
proc readout::sign_errors {points} {
    set errors 0
    foreach sign {1 -1} {
        set found 0
        foreach point $points {
            lassign $point x y
            if {abs($x - $sign * 0.5) < 1e-9} {
                incr found
                if {!($x * $y < 0)} { incr errors }
            }
        }
        if {$found == 0} {
            fail "no point at [expr {$sign * 0.5}] V input"
        }
    }
    return $errors
}

# Input-referred offset in mV: the output at 0 V over the gain between +-50 mV
proc readout::offset_mv {points} {
    foreach level {0 0.05 -0.05} {
        set found ""
        foreach point $points {
            lassign $point x y
            if {abs($x - $level) < 1e-9} { set found $y }
        }
        if {$found eq ""} {
            fail "no point at $level V input"
        }
        set out($level) $found
    }
    set gain [expr {($out(0.05) - $out(-0.05)) / 0.1}]
    if {abs($gain) < 0.1 * [ideal_gain]} {
        fail "the gain between +-50 mV is $gain, too small to refer an offset to the input"
    }
    return [list [expr {$out(0) / $gain * 1e3}] $gain]
}

# Value of largest magnitude among numbers
proc readout::largest {values} {
    if {[llength $values] == 0} {
        fail "no values to pick the largest from"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($best)} { set best $value }
    }
    return $best
}

# Figures of one bench from the "name = value" lines of its ngspice log
proc readout::figures {bench text} {
    variable conversions
    if {![dict exists $conversions $bench]} {
        fail "unknown bench '$bench', expected one of [join [dict keys $conversions] {, }]"
    }
    set count [dict get $conversions $bench]
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names vin_$k vout_$k
        if {$bench eq "closedloop"} {
            lappend names hold_$k cm_out_phia_$k cm_sum_phia_$k cm_out_$k cm_sum_$k
        }
    }
    set values [spice::parse_log $text $names "the $bench log"]
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        lappend points [list [dict get $values vin_$k] [dict get $values vout_$k]]
    }

    # gather the figures
    set figures [dict create]
    if {$bench eq "offset"} {
        lassign [offset_mv $points] offset gain
        dict set figures offset_mv $offset
        dict set figures offset_gain $gain
        return $figures
    }
    if {$bench eq "linearity"} {
        lassign [line $points] slope
        dict set figures inl_pct [inl_pct $points]
        dict set figures slope $slope
        return $figures
    }
    dict set figures gain_ratio [gain_ratio $points]
    dict set figures sign_errors [sign_errors $points]
    set holds {}
    for {set k 0} {$k < $count} {incr k} { lappend holds [dict get $values hold_$k] }
    dict set figures hold_mv [expr {abs([largest $holds]) * 1e3}]
    foreach key {cm_out_phia cm_sum_phia cm_out cm_sum} {
        set list {}
        for {set k 0} {$k < $count} {incr k} { lappend list [dict get $values ${key}_$k] }
        dict set figures ${key}_low [tcl::mathfunc::min {*}$list]
        dict set figures ${key}_high [tcl::mathfunc::max {*}$list]
    }
    return $figures
}

proc readout::main {argv} {
    lassign $argv bench log
    set f [open [spice::post_log $log]]
    set text [read $f]
    close $f
    dict for {name value} [figures $bench $text] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {readout::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
