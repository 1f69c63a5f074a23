# Closed-loop check of csamp with ideal switches

source [file join $root analysis closedloop_ideal.tcl]

# Outputs of an ideal stage of gain -2, with some points changed
proc outputs {args} {
    set points {}
    foreach vin {-0.25 -0.15 -0.05 0.05 0.15 0.25} {
        set vout [expr {-2.0 * $vin}]
        if {[dict exists $args $vin]} { set vout [dict get $args $vin] }
        lappend points [list $vin $vout]
    }
    return $points
}

test "closedloop: an exact gain of 2 reads ratio 1 and no INL" {
    set row [closedloop::figures [outputs]]
    expect {abs([dict get $row ratio] - 1) < 1e-12 && [dict get $row inl_pct] < 1e-9}
}
test "closedloop: the worse full-scale ratio in both orders" {
    set high [closedloop::figures [outputs 0.25 -0.55 -0.25 0.475]]
    set low [closedloop::figures [outputs 0.25 -0.475 -0.25 0.55]]
    expect {abs([dict get $high ratio] - 1.1) < 1e-9} "got [dict get $high ratio]"
    expect {abs([dict get $low ratio] - 1.1) < 1e-9} "got [dict get $low ratio]"
}
test "closedloop: INL of one point off the line against a hand fit" {
    # one point 10 mV high: the fit takes up 1/n of it at the mean and
    # x^2/Sxx of it in the slope, with Sxx = 0.175 V^2 for these inputs
    set row [closedloop::figures [outputs 0.05 -0.09]]
    set expected [expr {0.01 * (1 - 1 / 6.0 - 0.05 * 0.05 / 0.175) / 1.0 * 100}]
    expect {abs([dict get $row inl_pct] - $expected) < 1e-6} "INL [dict get $row inl_pct] %, expected $expected %"
}
test "closedloop: too few points fail" {
    expect_error "closedloop: *at least 3 points*" {closedloop::figures {{0.25 -0.5} {-0.25 0.5}}}
}
test "closedloop: no full-scale point fails" {
    expect_error "closedloop: no full-scale point*" {closedloop::figures {{0.1 -0.2} {0 0} {-0.1 0.2}}}
}
test "closedloop: an unknown option fails" {
    expect_error "closedloop: unknown option -bogus" {closedloop::main {-bogus 1}}
}
test "closedloop: a trim code past 7 fails" {
    expect_error "closedloop: trim code '8' is not a whole number from 0 to 7" {closedloop::main {-code 8}}
    expect_error "closedloop: trim code 'x' is not*" {closedloop::main {-code x}}
}

# run the stage at nine conditions: gain and linearity rows at schematic level
set closed ""
test "closedloop: the stage runs at nine conditions" {
    set closed [closedloop::main {}]
    expect {[llength $closed] == 9}
}
foreach index {0 1 2 3 4 5 6 7 8} {
    test "closedloop: gain ratio and INL at condition $index" {
        expect {$closed ne ""} "the closed loop did not run"
        set row [lindex $closed $index]
        set ratio [dict get $row ratio]
        set inl [dict get $row inl_pct]
        expect {$ratio >= 0.8 && $ratio <= 1.2 && $inl <= 1.0} "[dict get $row condition]: ratio $ratio, INL $inl %"
    }
}
