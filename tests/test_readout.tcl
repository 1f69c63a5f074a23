# Figures of the closed-loop and linearity benches

source [file join $root benches readout.tcl]

# Points of an ideal stage of gain -2 at the given inputs, some outputs changed
proc ideal_points {inputs args} {
    lmap vin $inputs {
        set vout [expr {-2.0 * $vin}]
        if {[dict exists $args $vin]} { set vout [dict get $args $vin] }
        list $vin $vout
    }
}

# A closed-loop log of four conversions, with some lines replaced or dropped
proc closedloop_log {args} {
    set lines {}
    foreach k {0 1 2 3} vin {0.25 -0.25 0.5 -0.5} {
        dict set values vin_$k $vin
        dict set values vout_$k [expr {-2.0 * $vin}]
        dict set values hold_$k 1e-4
        foreach key {cm_out_phia cm_sum_phia cm_out cm_sum} level {3.3 2.2 1.65 1.62} {
            dict set values ${key}_$k $level
        }
    }
    foreach {name value} $args {
        if {$value eq "drop"} { dict unset values $name } else { dict set values $name $value }
    }
    dict for {name value} $values { lappend lines "$name = $value" }
    return [join $lines \n]
}

set eleven {-0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25}

test "readout: an exact gain of 2 reads ratio 1 and no INL" {
    set points [ideal_points $eleven]
    expect {abs([readout::gain_ratio $points] - 1) < 1e-12}
    expect {[readout::inl_pct $points] < 1e-9}
}
test "readout: INL of one point off the line against a hand fit" {
    # one point 10 mV high at 0.05 V: the fit takes up 1/n of it at the
    # mean and x^2/Sxx of it in the slope, with Sxx = 0.275 V^2 here
    set points [ideal_points $eleven 0.05 -0.09]
    set expected [expr {0.01 * (1 - 1 / 11.0 - 0.05 * 0.05 / 0.275) * 100}]
    set inl [readout::inl_pct $points]
    expect {abs($inl - $expected) < 1e-6} "INL $inl %, expected $expected %"
}
test "readout: INL just past the 1 % limit" {
    # a 1.01 % bow at the centre of the line: INL in % of the 1 V span
    set bow [expr {0.0101 / (1 - 1 / 11.0)}]
    set points [ideal_points $eleven 0 $bow]
    set inl [readout::inl_pct $points]
    expect {$inl > 1.0 && $inl < 1.02} "INL $inl %"
}
test "readout: the worse full-scale ratio in both orders" {
    set high [readout::gain_ratio [ideal_points {0.25 -0.25} 0.25 -0.55 -0.25 0.475]]
    set low [readout::gain_ratio [ideal_points {0.25 -0.25} 0.25 -0.475 -0.25 0.55]]
    expect {abs($high - 1.1) < 1e-9} "got $high"
    expect {abs($low - 1.1) < 1e-9} "got $low"
}
test "readout: a gain just past 1.2 reads above it" {
    set ratio [readout::gain_ratio [ideal_points {0.25 -0.25} 0.25 -0.60005]]
    expect {$ratio > 1.2 && $ratio < 1.2002} "got $ratio"
}
test "readout: an offset moves the single-point ratio, not the slope" {
    # 20 mV of output offset: the ratios are 1.04 and 0.96, the worse is either
    set points [ideal_points {0.25 -0.25} 0.25 -0.48 -0.25 0.52]
    expect {abs(abs([readout::gain_ratio $points] - 1) - 0.04) < 1e-9}
}
test "readout: a missing full-scale point fails" {
    expect_error "readout: no point at -0.25 V input" {readout::gain_ratio [ideal_points {0.25 0.5 -0.5}]}
}
test "readout: sign errors count wrong and zero outputs" {
    expect {[readout::sign_errors [ideal_points {0.5 -0.5}]] == 0}
    expect {[readout::sign_errors [ideal_points {0.5 -0.5} 0.5 0.2]] == 1}
    expect {[readout::sign_errors [ideal_points {0.5 -0.5} -0.5 0.0]] == 1}
    expect {[readout::sign_errors [ideal_points {0.5 -0.5} 0.5 0.1 -0.5 -0.1]] == 2}
}
test "readout: a missing sign point fails" {
    expect_error "readout: no point at 0.5 V input" {readout::sign_errors [ideal_points {0.25 -0.5}]}
}
test "readout: the largest hold in both orders" {
    expect {[readout::largest {1e-4 -3e-3 2e-3}] == -3e-3}
    expect {[readout::largest {2e-3 -3e-3 1e-4}] == -3e-3}
    expect {[readout::largest {-1e-4 3e-3}] == 3e-3}
}
test "readout: too few points or equal inputs fail" {
    expect_error "*at least 3 points*" {readout::line {{0.25 -0.5} {-0.25 0.5}}}
    expect_error "*must differ*" {readout::line {{0.1 -0.2} {0.1 -0.2} {0.1 -0.2}}}
}
test "readout: closed-loop figures from a log" {
    set figures [readout::figures closedloop [closedloop_log hold_2 -4e-3 cm_out_3 1.5]]
    expect {abs([dict get $figures gain_ratio] - 1) < 1e-12}
    expect {[dict get $figures sign_errors] == 0}
    expect {abs([dict get $figures hold_mv] - 4.0) < 1e-9} "hold [dict get $figures hold_mv] mV"
    expect {[dict get $figures cm_out_low] == 1.5 && [dict get $figures cm_out_high] == 1.65}
}
test "readout: a log with a missing value fails" {
    expect_error "*has no value for vout_2*" {readout::figures closedloop [closedloop_log vout_2 drop]}
}
test "readout: a log with a garbled value fails" {
    expect_error "*vout_1 = 'nan'*not a number*" {readout::figures closedloop [closedloop_log vout_1 nan]}
    expect_error "*hold_0 = '0.1.2'*not a number*" {readout::figures closedloop [closedloop_log hold_0 0.1.2]}
}
test "readout: an unknown bench fails" {
    expect_error "readout: unknown bench 'nokit'*" {readout::figures nokit ""}
}
test "readout: the post script fails on a missing log and prints figures from a good one" {
    set code [catch {exec tclsh benches/readout.tcl closedloop tests/cases/nokit.log 2>@1} output]
    expect {$code != 0 && [string match "*no ngspice log*" $output]} "exit $code: $output"
    set dir [testlib::tempdir readout]
    set f [open [file join $dir run.log] w]
    puts $f [closedloop_log]
    close $f
    set output [exec tclsh benches/readout.tcl closedloop [file join $dir run.log]]
    file delete -force $dir
    expect {[regexp -line {^gain_ratio = 1$} $output] && [regexp -line {^sign_errors = 0$} $output]} $output
}
