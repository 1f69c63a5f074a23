# Freeze study

source [file join $root analysis freeze.tcl]

# Stage-analysis row of round figures at tt, 27 C, with figures changed by pairs
proc freeze_row {args} {
    namespace upvar ::frontend constants frontend
    set unit [frontend::mim $frontend(unit_um) $frontend(unit_um) nom]
    set row [dict create process tt temp 27 gm1 4e-6 gm3avg 1.5e-5 ro1 6e8 ro3 8e6 c1 1e-12 cm 2e-14 \
        cl 2e-12 beta [expr {$frontend(cf_units) * $unit / 5e-12}] ctot 5e-12 ta 6e-6 vth3 0.8]
    foreach {key value} $args { dict set row $key $value }
    return $row
}

# Output of the damped loop at a time, by the 2x2 matrix exponential
#
# The state x = (v_x, v_out) follows x' = A x + b from zero, so
# x(t) = x_ss - exp(A t) x_ss. The loop must be underdamped.
proc freeze_exact {model input t} {
    dict with model {}
    set a11 [expr {-1.0 / ($ro1 * $c1)}]
    set a12 [expr {$gm1 * $beta / $c1}]
    set a21 [expr {-$gm3 / $cl}]
    set a22 [expr {-1.0 / ($ro3 * $cl)}]
    set b1 [expr {$gm1 * $coupling * $input / $c1}]

    # solve A x_ss = -b
    set det [expr {$a11 * $a22 - $a12 * $a21}]
    set x1 [expr {-$a22 * $b1 / $det}]
    set x2 [expr {$a21 * $b1 / $det}]

    # exp(A t) = exp(m t) (cos(w t) I + sin(w t) / w (A - m I))
    set m [expr {($a11 + $a22) / 2.0}]
    set square [expr {$det - $m * $m}]
    if {$square <= 0} {
        error "the case is not underdamped"
    }
    set w [expr {sqrt($square)}]
    set c [expr {exp($m * $t) * cos($w * $t)}]
    set s [expr {exp($m * $t) * sin($w * $t) / $w}]
    return [expr {$x2 - ($c * $x2 + $s * ($a21 * $x1 + ($a22 - $m) * $x2))}]
}

test "freeze: the model settles at -C_in/C_f" {
    set model [freeze::model [freeze_row]]
    set gain [expr {[dict get $model coupling] / [dict get $model beta]}]
    expect {abs($gain - 2) < 1e-12} "C_in/C_f from the model is $gain"
}
test "freeze: the undamped loop follows G(1 - cos(w_n t))" {
    set model [freeze::model [freeze_row]]
    set input 0.25
    set times {0.3e-6 0.7e-6 1.1e-6 2.3e-6 3.9e-6 5.5e-6 6e-6}
    set values [freeze::response $model $input $times 0]
    set gain [expr {$input * [dict get $model coupling] / [dict get $model beta]}]
    set wn [dict get $model wn]
    foreach t $times value $values {
        set exact [expr {-$gain * (1 - cos($wn * $t))}]
        set deviation [expr {abs($value - $exact) / $gain}]
        puts [format "  %.1f us: model %.6f V, G(1 - cos(w_n t)) %.6f V" [expr {$t * 1e6}] $value $exact]
        expect {$deviation < 1e-4} "error $deviation of G at [expr {$t * 1e6}] us"
    }
}
test "freeze: the loop with r_o against its matrix exponential" {
    # r_o is cut to a few MOhm so that the damping shows within t_a
    foreach loads {{6e8 8e6} {2e6 1e6}} {
        lassign $loads ro1 ro3
        set model [freeze::model [freeze_row ro1 $ro1 ro3 $ro3]]
        set times {0.4e-6 1.3e-6 2.9e-6 4.7e-6 6e-6}
        set values [freeze::response $model 0.025 $times 1]
        set scale [expr {abs([freeze_exact $model 0.025 1e-3])}]
        foreach t $times value $values {
            set exact [freeze_exact $model 0.025 $t]
            set deviation [expr {abs($value - $exact) / $scale}]
            expect {$deviation < 1e-4} "r_o $ro1, $ro3: error $deviation at [expr {$t * 1e6}] us"
        }
        puts [format "  r_o1 %g, r_o3 %g: model %.6f V, exact %.6f V at t_a" $ro1 $ro3 [lindex $values end] \
            [freeze_exact $model 0.025 6e-6]]
    }
}
test "freeze: the output holds from t_a" {
    set model [freeze::model [freeze_row]]
    foreach damped {0 1} {
        lassign [freeze::response $model 0.1 {3e-6 6e-6 9e-6 55e-6} $damped] early held later last
        lassign [freeze::response $model 0.1 {6e-6} $damped] alone
        expect {$held == $later && $held == $last && $held == $alone} "output moves after t_a: $held $later $last $alone"
        expect {$early != $held}
    }
    set wn [dict get $model wn]
    set exact [expr {(1 - cos($wn * 9e-6)) / (1 - cos($wn * 6e-6))}]
    expect {abs($exact - 1) > 0.1} "the case does not tell a held output from a running one"
}
test "freeze: times that run backwards fail" {
    expect_error "freeze: times must * ascend*" {freeze::response [freeze::model [freeze_row]] 0.1 {2e-6 1e-6} 0}
}
test "freeze: a missing operating-point figure fails" {
    foreach key {gm1 ro3 ta} {
        set row [freeze_row]
        dict unset row $key
        expect_error "freeze: operating point at tt, 27 C has no figure $key" {freeze::model $row}
    }
}
test "freeze: a garbled operating-point figure fails" {
    foreach {key value} {gm3avg nan ro1 ohms c1 -1e-12 beta inf} {
        expect_error "freeze: operating point at tt, 27 C gives $key = '$value', not a positive number" \
            {freeze::model [freeze_row $key $value]}
    }
}
test "freeze: a condition outside the nine fails" {
    expect_error "freeze: no condition nokit, 27 C *" {freeze::model [freeze_row process nokit]}
}
test "freeze: a missing operating-point log fails" {
    set dir [testlib::tempdir freeze_empty]
    set sizes [netlist::sizes [netlist::read_netlist [file join $root build netlist csamp.spice]]]
    set code [catch {size_stage::analyse $sizes $dir} message]
    file delete -force $dir
    expect {$code == 1 && [string match "spice: no ngspice output at *" $message]} "got: $message"
}

# Waveform rows {time vout vx vy} of a settling step after PHIA at 1 us
proc freeze_wave {} {
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 10e-9}]
        set after [expr {max(0.0, $t - 1e-6)}]
        lappend rows [list $t [expr {-0.5 * (1 - exp(-$after / 0.5e-6))}] \
            [expr {3.3 - 0.5e6 * $after}] [expr {3.3 - 0.4e6 * $after}]]
    }
    return $rows
}

test "freeze: circuit crossings and band time of a known waveform" {
    set figures [freeze::circuit [freeze_wave] 1e-6 15e-6 0.8 {1e-6 2e-6}]
    set band [expr {0.5e-6 * log(1000)}]
    expect {abs([dict get $figures x_cross] - 5e-6) < 1e-12} "X at [dict get $figures x_cross]"
    expect {abs([dict get $figures y_cross] - 6.25e-6) < 1e-12} "Y at [dict get $figures y_cross]"
    expect {abs([dict get $figures settled] / $band - 1) < 1e-3} "band time [dict get $figures settled], expected $band"
    expect {abs([lindex [dict get $figures samples] 0] + 0.5 * (1 - exp(-2))) < 1e-4}
}
test "freeze: a node that never reaches the threshold fails" {
    expect_error "freeze: X never falls to the threshold of M3*" {freeze::circuit [freeze_wave] 1e-6 15e-6 -10 {1e-6}}
}
test "freeze: a missing or garbled waveform fails" {
    set dir [testlib::tempdir freeze_wave]
    set path [file join $dir step.data]
    expect_error "freeze: no waveform at *" {freeze::read_wave $path}
    set f [open $path w]
    puts $f [join [lmap row [lrange [freeze_wave] 0 20] {join $row " "}] \n]
    puts $f "2.1e-7 -0.01 word 3.2"
    close $f
    expect_error "freeze: * has an unreadable line *" {freeze::read_wave $path}
    file delete -force $dir
}

test "freeze: the study runs at tt, 27 C and the slowest condition" {
    set dir [testlib::tempdir freeze]
    set results [freeze::main [list -dir $dir]]
    file delete -force $dir
    expect {[llength $results] == 4} "[llength $results] comparisons"
    set first [lindex $results 0]
    expect {[dict get $first process] eq "tt" && [dict get $first temp] == 27}
    foreach result $results {
        foreach key {circuit plain damped} {
            expect {[llength [dict get $result $key]] == [llength [dict get $result times]]} "$key is short"
        }
    }
}
