# Stage sizing analysis

source [file join $root analysis size_stage.tcl]

# A row of figures with everything inside the bounds, then one figure changed
proc row_with {args} {
    set row [dict create process tt temp 27 zeta 0.8 settle 10.0 cm_ratio 0.1 range 0.2 step 0.16 \
        loop_gain 150 gate_end 1.5 vcm_dip 0.2]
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
}
test "stage: the worst corner in both orders" {
    set low [row_with process ss temp -40 zeta 0.55]
    set high [row_with process ff temp 125 zeta 0.95]
    foreach order [list [list $low $high] [list $high $low]] {
        expect {[dict get [stage::worst $order zeta least] process] eq "ss"} "least zeta picked wrongly"
        expect {[dict get [stage::worst $order zeta greatest] process] eq "ff"} "greatest zeta picked wrongly"
    }
}
test "stage: one bad corner among good ones is found" {
    set rows [list [row_with] [row_with process ff temp 125 cm_ratio 0.6] [row_with process ss temp -40]]
    expect {![verdict_of $rows "C_M regeneration"]}
    expect {![verdict_of [lreverse $rows] "C_M regeneration"]}
}
test "stage: a log without a value fails" {
    expect_error "*has no value for gm3*" {stage::read_log tests/cases/stage_missing.txt {gm1 gm3}}
}
test "stage: an unparsable value fails" {
    expect_error "*gm1 = 'nan*not a number*" {stage::read_log tests/cases/stage_garbled.txt {gm1}}
}
test "stage: a missing log fails" {
    expect_error "*no ngspice output*" {stage::read_log tests/cases/nokit.log {gm1}}
}
test "stage: a garbled sweep fails" {
    expect_error "*unreadable line*" {stage::linear_range tests/cases/stage_garbled.sweep}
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
test "stage: MiM capacitance against the area formula" {
    expect {abs([stage::mim 22.2 22.2] - 2.0e-15 * 22.35 * 22.35) < 1e-18}
}
test "stage: a netlist without csamp fails" {
    expect_error "*holds no subcircuit csamp*" {stage::read_netlist tests/cases/ccpair_small_wrong_m.spice}
}

# the whole analysis, printed, with the open-loop check against (4.4)
set analysis ""
test "stage: the analysis runs at nine conditions" {
    set analysis [stage::main {}]
    expect {[llength [lindex $analysis 0]] == 9}
}
test "stage: open-loop gain within 25 % of (4.4)" {
    expect {$analysis ne ""} "the analysis did not run"
    set ratio [lindex $analysis 2]
    expect {abs($ratio - 1) <= 0.25} "simulated over (4.4) is $ratio"
}

# Compare the csamp netlist with the written expectation, device by device
proc same_csamp {netlist expect} {
    set devices [stage::read_netlist $netlist]
    set wanted [testlib::lines $expect]
    expect {[dict size $devices] == [llength $wanted]} "[dict size $devices] devices, expected [llength $wanted]"
    foreach line $wanted {
        set values [lassign $line name model]
        expect {[dict exists $devices $name]} "no device $name"
        expect {[lindex [dict get $devices $name] 1] eq $model} "$name is [lindex [dict get $devices $name] 1], expected $model"
        set keys [switch -glob -- $model {*fet* {list w l m} *res* {list l} default {list w l}}]
        foreach key $keys value $values {
            set got [stage::param $devices $name $key 1]
            expect {abs($got - $value) < 1e-9} "$name $key is $got, expected $value"
        }
    }
}
test "stage: the csamp schematic holds the expected devices" {
    same_csamp build/netlist/csamp.spice tests/cases/csamp.expect
}
test "stage: a changed size in the csamp netlist is found" {
    set path [file join [testlib::tempdir csamp] csamp.spice]
    set f [open build/netlist/csamp.spice]
    set text [string map {"L=20 W=0.8" "L=20 W=1.6"} [read $f]]
    close $f
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    expect_error "*XM1 w is 1.6, expected 0.8*" {same_csamp $path tests/cases/csamp.expect}
    file delete -force [file dirname $path]
}
test "stage: amplification time within 25 % of the open-loop transient" {
    expect {$analysis ne ""} "the analysis did not run"
    set ratio [lindex $analysis 3]
    expect {abs($ratio - 1) <= 0.25} "simulated over calculated t_a is $ratio"
}
