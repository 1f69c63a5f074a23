# Noise budget of the front end

source [file join $root analysis noise.tcl]

# Inputs at a round point, then some of them changed
#
# T is 300 K (26.85 C), so kT = 4.141947e-21 J. The loop has w_n 3e6 rad/s
# and zeta 1, so the noise bandwidth is 3e6 * 5 / 8 = 1.875e6 Hz and the
# band-pass integral 1 / (8 * 3e6) = 4.1667e-8 s. C_tot/C_in = 5/3.2 gives
# 2.4414 squared, and C_f/C_in = 0.5 gives 0.25.
proc budget_inputs {args} {
    set inputs [dict create temp 26.85 ctot 5e-12 cin 3.2e-12 cf 1.6e-12 c1 1e-12 c1x 1e-12 c3 1e-12 cl 2e-12 \
        gm1 4e-6 gm3 16e-6 wn 3e6 zeta 1 settle 5 r_rz 600e3 ta 5e-6 gain 250 gamma1 1.5 gamma3 1 \
        flicker1 2e-22 ron 1e3]
    foreach {key value} $args { dict set inputs $key $value }
    return $inputs
}

# Whether a figure is within a relative tolerance of its hand value
proc budget_near {value expected {tolerance 1e-4}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Write a noise_mv log for each condition, keyed by its folder name
proc budget_folder {values} {
    set folder [testlib::tempdir measured]
    dict for {name value} $values {
        file mkdir [file join $folder $name]
        set f [open [file join $folder $name command.log] w]
        puts $f "* bench header\nnoise_mv = $value"
        close $f
    }
    return $folder
}

# Nine measured values, all 0.3 mV unless given
proc budget_measured {args} {
    set values [dict create]
    foreach condition $::frontend::conditions {
        dict set values [noise_budget::folder_name $condition] 0.3
    }
    foreach {key value} $args { dict set values $key $value }
    return $values
}

test "noise: closed-loop noise bandwidth against its hand value" {
    # w_n 1e6 rad/s and zeta 0.5: 1e6 * (1 + 1) / 4 = 5e5 Hz
    expect {[budget_near [noise_budget::bandwidth 1e6 0.5] 5e5]}
}
test "noise: both loop integrals against a numerical integral" {
    # integrate over x = w / w_n with x = tan(theta), by the midpoint rule
    set wn 3.16e6
    set zeta 1.05
    set steps 20000
    set half_pi [expr {acos(-1) / 2}]
    set low 0.0
    set band 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set theta [expr {($i + 0.5) * $half_pi / $steps}]
        set x [expr {tan($theta)}]
        set weight [expr {$half_pi / $steps / cos($theta) ** 2}]
        set denominator [expr {(1 - $x * $x) ** 2 + 4 * $zeta * $zeta * $x * $x}]
        set low [expr {$low + (1 + 4 * $zeta * $zeta * $x * $x) / $denominator * $weight}]
        set band [expr {$band + $x * $x / $denominator * $weight}]
    }
    set low [expr {$low * $wn / (2 * acos(-1))}]
    set band [expr {$band / ($wn * 2 * acos(-1))}]
    expect {[budget_near [noise_budget::bandwidth $wn $zeta] $low 1e-3]} "bandwidth [noise_budget::bandwidth $wn $zeta], integral $low"
    expect {[budget_near [noise_budget::band_pass $wn $zeta] $band 1e-3]} "band-pass [noise_budget::band_pass $wn $zeta], integral $band"
}

set hand [noise_budget::terms [budget_inputs]]
test "noise: sampled charge on the summing nodes" {
    # 2 * 4.141947e-21 * 5e-12 / 3.2e-12^2 = 4.04487e-9 V^2 (63.6 uV)
    expect {[budget_near [dict get $hand sampled] 4.04487e-9]} "got [dict get $hand sampled]"
}
test "noise: M1, M2 through the closed-loop bandwidth" {
    # 2 * 4kT * 1.5 / 4e-6 * 2.4414 * 1.875e6 = 5.68810e-8 V^2 (238.5 uV)
    expect {[budget_near [dict get $hand pair] 5.68810e-8]} "got [dict get $hand pair]"
}
test "noise: flicker of M1, M2 over the record" {
    # the bench's record is 32 conversions of 13.5 us, 0.432 ms, so
    # 2 * 2e-22 / (4e-6)^2 * 2.4414 * ln(1.875e6 * 0.432e-3 = 810) = 4.08755e-10 V^2
    expect {[budget_near [noise_budget::record_s] 0.432e-3 1e-9]} "record [noise_budget::record_s] s"
    expect {[budget_near [dict get $hand flicker] 4.08755e-10]} "got [dict get $hand flicker]"
}
test "noise: R_Z in series with C1, C2" {
    # 2 * 4kT * 600e3 * (16e-6 / 2e-12)^2 * 4.1667e-8 * 0.25 = 1.32542e-8 V^2 (115.1 uV)
    expect {[budget_near [dict get $hand rz] 1.32542e-8]} "got [dict get $hand rz]"
}
test "noise: R_T1 leaves no differential noise" {
    expect {[dict get $hand tail] == 0}
}
test "noise: M3, M4 into the loaded outputs" {
    # 2 * 4kT * 1 * 16e-6 / (2e-12)^2 * 4.1667e-8 * 0.25 = 1.38065e-9 V^2 (37.2 uV)
    expect {[budget_near [dict get $hand second] 1.38065e-9]} "got [dict get $hand second]"
}
test "noise: PHI2 switches at the bottom plates" {
    # 2 * 4kT * 1e3 * 1.875e6 = 6.21292e-11 V^2 (7.9 uV)
    expect {[budget_near [dict get $hand switch] 6.21292e-11]} "got [dict get $hand switch]"
}
test "noise: reset state left after five loop time constants" {
    # (16e-6 / (3e6 * 2e-12))^2 = 7.1111, so
    # 2 * (kT / 1e-12) * (1 + 7.1111) * exp(-10) * 0.25 = 7.62623e-13 V^2
    expect {[budget_near [dict get $hand reset] 7.62623e-13]} "got [dict get $hand reset]"
}
test "noise: total is the sum of the variances" {
    # 7.60324e-8 V^2, 275.7 uV
    expect {[budget_near [dict get $hand total] 7.60324e-8]} "got [dict get $hand total]"
}
test "noise: (4.37) over the (4.4) gain" {
    # (4.37) gives 1.72640e-4 V^2 at the output; over 250^2, times 2.4414: 6.74377e-9 V^2
    expect {[budget_near [dict get $hand open] 1.72640e-4]} "got [dict get $hand open]"
    expect {[budget_near [dict get $hand ref437] 6.74377e-9]} "got [dict get $hand ref437]"
}
test "noise: (4.40) is (4.37) over the (4.2) gain" {
    # (4.2) gives 1/3 * 4e6 * 8e6 * 25e-12 = 266.67, and 1.72640e-4 / 266.67^2 * 2.4414 = 5.92714e-9 V^2
    expect {[budget_near [dict get $hand ref440] 5.92714e-9]} "got [dict get $hand ref440]"
    set gain [expr {4e6 * 8e6 * 25e-12 / 3.0}]
    set scaled [noise_budget::terms [budget_inputs gain $gain]]
    expect {[budget_near [dict get $scaled ref437] [dict get $scaled ref440] 1e-9]}
}

test "noise: a loop slower than the record fails" {
    # w_n 100 rad/s and zeta 1 give 62.5 Hz, under 1 / 0.432 ms = 2315 Hz
    expect_error "noise: noise bandwidth of 62.5 Hz is under*" {noise_budget::terms [budget_inputs wn 100]}
}

test "noise: a total just past 0.5 mV is unmet" {
    expect {![noise_budget::met [expr {0.5001e-3 ** 2}]]}
    expect {[noise_budget::met [expr {0.4999e-3 ** 2}]]}
}
test "noise: the worst condition in both orders" {
    set low [dict create process ss temp -40 total 4e-8]
    set high [dict create process ff temp 125 total 9e-8]
    foreach order [list [list $low $high] [list $high $low]] {
        expect {[dict get [noise_budget::worst $order total] process] eq "ff"} "worst picked wrongly"
    }
}
test "noise: no condition to pick the worst from fails" {
    expect_error "noise: no condition to pick the worst total from" {noise_budget::worst {} total}
}
test "noise: a missing or garbled budget input fails" {
    expect_error "noise: no gm1 for the budget" {noise_budget::terms [dict remove [budget_inputs] gm1]}
    expect_error "noise: zeta = 'abc' is not a number" {noise_budget::terms [budget_inputs zeta abc]}
}

# a log with every density, then one value dropped or garbled
set dir [testlib::tempdir noise]
set good "gm1 = 4.2e-06\nid1 = 6.2e-07\ngm3 = 3.0e-05\nid3 = 4.5e-06\nron = 1086\nlow1 = 8.4e-13\nhigh1 = 4.5e-13\nlow3 = 1.5e-11\nhigh3 = 1.0e-12"
foreach {name text} [list good $good missing [string map {"ron = 1086\n" ""} $good] \
        garbled [string map {"gm1 = 4.2e-06" "gm1 = nan"} $good] zero [string map {"gm3 = 3.0e-05" "gm3 = 0"} $good]] {
    set f [open [file join $dir $name.log] w]
    puts $f $text
    close $f
}
test "noise: densities of a good log" {
    # (4.5e-13)^2 / 2 = 1.0125e-25 A^2/Hz over 4kT * 4.2e-6 at 300 K: gamma 1.4550
    set densities [noise_budget::read_densities [file join $dir good.log] 26.85]
    expect {[budget_near [dict get $densities gamma1] 1.4550 1e-3]} "gamma1 [dict get $densities gamma1]"
    expect {[budget_near [dict get $densities s_id1] [expr {1.0125e-25 / 6.2e-7}]]}
}
test "noise: a missing operating point fails" {
    expect_error "noise: operating point at *has no value for ron" {noise_budget::read_densities [file join $dir missing.log] 27}
    expect_error "noise: operating point at *no ngspice output*" {noise_budget::read_densities [file join $dir nokit.log] 27}
}
test "noise: a garbled or zero operating point fails" {
    expect_error "noise: operating point at *gm1 = 'nan', not a number" {noise_budget::read_densities [file join $dir garbled.log] 27}
    expect_error "noise: *gives gm3 = 0" {noise_budget::read_densities [file join $dir zero.log] 27}
}
file delete -force $dir

test "noise: a missing measurement fails" {
    set folder [budget_folder [dict remove [budget_measured] ss_temp_125]]
    set code [catch {noise_budget::read_measured $folder $::frontend::conditions} message]
    file delete -force $folder
    expect {$code == 1 && [string match "noise: no measured noise for ss 125 at *" $message]} "got: $message"
}
test "noise: a garbled measurement fails" {
    set folder [budget_folder [budget_measured ff_temp_27 abc]]
    set code [catch {noise_budget::read_measured $folder $::frontend::conditions} message]
    file delete -force $folder
    expect {$code == 1 && [string match "noise: *gives noise_mv = 'abc'*" $message]} "got: $message"
    expect_error "noise: no folder of noise runs at *" {noise_budget::read_measured tests/cases/nokit $::frontend::conditions}
}
test "noise: an unknown option fails" {
    expect_error "noise: unknown option -bogus" {noise_budget::main {-bogus 1}}
}
test "noise: a garbled pulse or seed option fails" {
    expect_error "noise: -pulse takes 1 or 0, not 'often'" {noise_budget::main {-pulse often}}
    expect_error "noise: -seeds takes a count of 2 or more, not '1'" {noise_budget::main {-seeds 1}}
    expect_error "noise: -seeds takes a count of 2 or more, not 'three'" {noise_budget::main {-seeds three}}
}

test "noise: the pulse-response integral against a hand value" {
    # S/2 h^2 is 1e-26 / 2 * 1e24 = 5e-3 V^2/s over 0 to 2 us, then falls
    # linearly to 0 at 3 us, so 5e-3 * 2e-6 + 5e-3 * 1e-6 / 2 = 1.25e-8 V^2;
    # the trapezoid is exact for the first part and gives 2.5e-9 for the second
    set points {{0 1e12 1e-26} {1e-6 1e12 1e-26} {2e-6 1e12 1e-26} {3e-6 1e12 0}}
    expect {[budget_near [noise_budget::weighted_integral $points] 1.25e-8 1e-9]} "got [noise_budget::weighted_integral $points]"
    # the sign of h does not count, and a doubled h counts four times
    set points {{0 -2e12 1e-26} {1e-6 -2e12 1e-26}}
    expect {[budget_near [noise_budget::weighted_integral $points] 2e-8 1e-9]} "got [noise_budget::weighted_integral $points]"
}
test "noise: a pulse-response integral of one point, unordered or garbled points fails" {
    expect_error "noise: an integral needs two or more points, not 1" {noise_budget::weighted_integral {{0 1 1}}}
    expect_error "noise: the points of the integral are not in time order at 0 s" {noise_budget::weighted_integral {{1e-6 1 1} {0 1 1}}}
    expect_error "noise: a point of the integral holds 'nan', not a number" {noise_budget::weighted_integral {{0 1 1} {1e-6 nan 1}}}
}
test "noise: the bench's rms over conversions against a hand value" {
    # outputs 1, 3, 5 mV: mean 3 mV, sample deviation 2 mV, over the gain of 2: 1 mV
    lassign [noise::input_rms {0.001 0.003 0.005}] noise mean rms
    expect {abs($noise - 1.0) < 1e-9 && abs($mean - 3.0) < 1e-9 && abs($rms - 2.0) < 1e-9} "noise $noise, mean $mean, rms $rms"
    expect_error "noise: an rms needs two or more conversions, not 1" {noise::input_rms {0.001}}
}
test "noise: the sources of some devices only, with or without 1/f" {
    set setup [dict create devices {{name A role pair} {name B role pair} {name C role resistor}} \
        sources {1 {sigma 1 flicker 2} 2 {sigma 3 flicker 4} 3 {sigma 5}}]
    set kept [noise::select $setup {A C} 0]
    expect {[dict keys [dict get $kept sources]] eq {1 3}} "kept [dict get $kept sources]"
    expect {[dict get $kept sources 1 flicker] == 0 && [dict get $kept sources 1 sigma] == 1}
    set kept [noise::select $setup {B} 1]
    expect {[dict get $kept sources 2 flicker] == 4}
    expect_error "noise: of the devices A, D only 1 have noise sources" {noise::select $setup {A D}}
}

# run the whole budget, printed, with a comparison against measured values
set budget ""
test "noise: the budget runs at nine conditions" {
    set dir [testlib::tempdir budget]
    set folder [budget_folder [budget_measured ss_temp_125 0.41 tt_temp_-40 0.22]]
    set budget [noise_budget::main [list -dir $dir -measured $folder -pulse 1]]
    file delete -force $dir $folder
    set rows [lindex $budget 0]
    expect {[llength $rows] == 9}
    foreach row $rows {
        expect {[dict get $row total] > 0 && [dict get $row gamma1] > 0 && [dict get $row gamma3] > 0} \
            "[dict get $row process] [dict get $row temp]: no noise"
    }
}
test "noise: the comparison reads tt, 27 C and the worst measurement" {
    expect {$budget ne ""} "the budget did not run"
    set rows [lindex $budget 0]
    foreach values [list [budget_measured ss_temp_125 0.41 tt_temp_-40 0.22] [budget_measured ff_temp_-40 0.45 ss_temp_125 0.41]] \
            expected {{tt 27 ss 125} {tt 27 ff -40}} {
        set chosen [noise_budget::comparison $rows $values]
        set picked [concat {*}[lmap row $chosen {list [dict get $row process] [dict get $row temp]}]]
        expect {$picked eq $expected} "picked $picked, expected $expected"
    }
}
test "noise: the pulse response and the bench agree on M1, M2 within 25 %" {
    expect {$budget ne ""} "the budget did not run"
    set study [lindex $budget 2]
    set pulse [dict get $study noise_mv]
    set bench [dict get $study bench_mv]
    puts [format "  M1, M2 at tt, 27 C: pulse response %.3f mV, bench with M1, M2 alone %.3f mV (ratio %.3f)" $pulse $bench [expr {$pulse / $bench}]]
    expect {$pulse > 0 && abs($pulse / $bench - 1) <= 0.25} "ratio [expr {$pulse / $bench}]"
}
test "noise: every other pulse gives the same M1, M2 term within 1 %" {
    expect {$budget ne ""} "the budget did not run"
    set study [lindex $budget 2]
    set coarse {}
    set index 0
    foreach point [dict get $study points] {
        if {$index % 2 == 0} { lappend coarse $point }
        incr index
    }
    set ratio [expr {sqrt([noise_budget::weighted_integral $coarse] / [dict get $study variance])}]
    puts [format "  pulses 0.4 us apart against 0.2 us: ratio %.5f" $ratio]
    expect {abs($ratio - 1) < 0.01} "ratio $ratio"
}
test "noise: the budget is within the specification's limit" {
    expect {$budget ne ""} "the budget did not run"
    expect {[lindex $budget 1]} "the worst total is over 0.5 mV"
}
