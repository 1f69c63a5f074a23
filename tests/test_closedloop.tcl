# Closed-loop check of csamp with ideal switches

source [file join $root analysis closedloop_ideal.tcl]

# Outputs of an ideal stage of gain -2
#
# The figures themselves are tested with the post script in test_readout.tcl.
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
