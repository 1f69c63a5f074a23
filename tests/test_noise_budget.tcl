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
    # 2 * 2e-22 / (4e-6)^2 * 2.4414 * ln(1.875e6 * 3.84e-3 = 7200) = 5.42104e-10 V^2
    expect {[budget_near [dict get $hand flicker] 5.42104e-10]} "got [dict get $hand flicker]"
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
    # 7.61657e-8 V^2, 276.0 uV
    expect {[budget_near [dict get $hand total] 7.61657e-8]} "got [dict get $hand total]"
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
    # w_n 100 rad/s and zeta 1 give 62.5 Hz, under 1 / 3.84 ms = 260 Hz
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

# run the whole budget, printed, with a comparison against measured values
set budget ""
test "noise: the budget runs at nine conditions" {
    set dir [testlib::tempdir budget]
    set folder [budget_folder [budget_measured ss_temp_125 0.41 tt_temp_-40 0.22]]
    set budget [noise_budget::main [list -dir $dir -measured $folder]]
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
test "noise: the budget is within the specification's limit" {
    expect {$budget ne ""} "the budget did not run"
    expect {[lindex $budget 1]} "the worst total is over 0.5 mV"
}
