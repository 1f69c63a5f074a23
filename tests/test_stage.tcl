# Stage sizing analysis

source [file join $root analysis size_stage.tcl]

# A row of figures with everything inside the bounds, then one figure changed
proc row_with {args} {
    set row [dict create process tt temp 27 zeta 0.8 settle 10.0 cm_ratio 0.1 range 0.2 step 0.16 \
        loop_gain 150 gate_end 1.5]
    foreach {key value} $args { dict set row $key $value }
    return $row
}

# The verdict whose text starts with a phrase
proc verdict_of {rows phrase} {
    foreach verdict [stage::verdicts $rows] {
        lassign $verdict text met
        if {[string match "$phrase*" $text]} { return $met }
    }
    error "no verdict starting '$phrase'"
}

test "stage: C_M ratio just past 0.5 is unmet" {
    expect {![verdict_of [list [row_with cm_ratio 0.5001]] "C_M regeneration"]}
    expect {[verdict_of [list [row_with cm_ratio 0.4999]] "C_M regeneration"]}
}
test "stage: zeta just under 0.5 is unmet" {
    expect {![verdict_of [list [row_with zeta 0.4999]] "damping zeta"]}
    expect {[verdict_of [list [row_with zeta 0.5001]] "damping zeta"]}
}
test "stage: linear range just under the step is unmet" {
    expect {![verdict_of [list [row_with range 0.1599]] "first-stage linear range"]}
    expect {[verdict_of [list [row_with range 0.1601]] "first-stage linear range"]}
    expect {![verdict_of [list [row_with range 0.1601] [row_with range 0.1599]] "first-stage linear range"]}
}
test "stage: settling just under five time constants is unmet" {
    expect {![verdict_of [list [row_with settle 4.999]] "at least 5 loop"]}
    expect {[verdict_of [list [row_with settle 5.001]] "at least 5 loop"]}
}
test "stage: loop gain just under 100 is unmet" {
    expect {![verdict_of [list [row_with loop_gain 99.9]] "loop gain A*beta"]}
    expect {[verdict_of [list [row_with loop_gain 100.1]] "loop gain A*beta"]}
}
test "stage: gates of M1, M2 just under 1.4 V at the read-out is unmet" {
    expect {![verdict_of [list [row_with gate_end 1.399]] "gates of M1, M2"]}
    expect {[verdict_of [list [row_with gate_end 1.401]] "gates of M1, M2"]}
}
test "stage: the worst corner in both orders" {
    set low [row_with process ss temp -40 zeta 0.55]
    set high [row_with process ff temp 125 zeta 0.95]
    foreach order [list [list $low $high] [list $high $low]] {
        expect {[dict get [stage::worst $order zeta least] process] eq "ss"} "least zeta picked wrongly"
        expect {[dict get [stage::worst $order zeta greatest] process] eq "ff"} "greatest zeta picked wrongly"
    }
}
test "stage: no condition to pick the worst from fails" {
    expect_error "stage: no condition to pick the worst zeta from" {stage::worst {} zeta least}
}
test "stage: one bad corner among good ones is found" {
    set rows [list [row_with] [row_with process ff temp 125 cm_ratio 0.6] [row_with process ss temp -40]]
    expect {![verdict_of $rows "C_M regeneration"]}
    expect {![verdict_of [lreverse $rows] "C_M regeneration"]}
}
test "stage: a garbled sweep fails" {
    expect_error "stage: *unreadable line*" {stage::linear_range tests/cases/stage_garbled.sweep}
}
test "stage: a missing sweep fails" {
    expect_error "stage: no sweep data at *" {stage::linear_range tests/cases/nokit.sweep}
}
test "stage: a sweep of four points fails" {
    set path [file join [testlib::tempdir sweep] short.sweep]
    set f [open $path w]
    puts $f "-0.2 -1\n-0.1 -0.5\n0.1 0.5\n0.2 1"
    close $f
    set code [catch {stage::linear_range $path} message]
    file delete -force [file dirname $path]
    expect {$code == 1 && [string match "stage: *holds 4 points, too few*" $message]} "got: $message"
}
test "stage: gate current interpolated between steps and held beyond them" {
    set gates {1.9 1.8 1.7}
    set currents {3e-7 2e-7 1e-7}
    expect {abs([stage::current_at $gates $currents 1.75] - 1.5e-7) < 1e-15}
    expect {[stage::current_at $gates $currents 1.6] == 1e-7 && [stage::current_at $gates $currents 2.0] == 3e-7}
}
test "stage: a non-positive open-loop gain fails" {
    expect_error "stage: open-loop gains must be positive*" {stage::openloop_ratio -10 100}
    expect_error "stage: open-loop gains must be positive*" {stage::openloop_ratio 10 0}
}
test "stage: linear range of a tanh pair against its hand value" {
    # tanh(v / 0.1): tanh(x) / x falls to 0.9 at x = 0.5835, so v = 0.05835 V
    set path [file join [testlib::tempdir sweep] tanh.sweep]
    set f [open $path w]
    for {set i -100} {$i <= 100} {incr i} {
        set v [expr {$i * 0.002}]
        puts $f "$v [expr {tanh($v / 0.1)}]"
    }
    close $f
    set range [stage::linear_range $path]
    file delete -force [file dirname $path]
    expect {abs($range - 0.05835) <= 0.0005} "range $range V, expected 0.05835 V"
}

test "size_stage: an unknown option fails" {
    expect_error "size_stage: unknown option -bogus" {size_stage::main {-bogus 1}}
}
test "size_stage: a missing netlist fails in the netlist reader" {
    expect_error "netlist: no netlist at *nokit.spice" {size_stage::main {-netlist tests/cases/nokit.spice}}
}

# run the whole analysis, printed, with the open-loop check against (4.4)
set analysis ""
test "stage: the analysis runs at nine conditions" {
    set analysis [size_stage::main {}]
    expect {[llength [lindex $analysis 0]] == 9}
}
test "stage: open-loop gain within 25 % of (4.4)" {
    expect {$analysis ne ""} "the analysis did not run"
    set ratio [lindex $analysis 2]
    expect {abs($ratio - 1) <= 0.25} "simulated over (4.4) is $ratio"
}
test "stage: amplification time within 25 % of the open-loop transient" {
    expect {$analysis ne ""} "the analysis did not run"
    set ratio [lindex $analysis 3]
    expect {abs($ratio - 1) <= 0.25} "simulated over calculated t_a is $ratio"
}
