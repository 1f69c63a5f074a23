# Ratio bench of the MiM array: post script and hand check

source [file join $root benches mimratio.tcl]
source [file join $root analysis spice.tcl]
source [file join $root analysis frontend.tcl]

# Write a bench log with the given lines and run the post script on it
proc post_on {lines} {
    set path [file join [testlib::tempdir post] run.log]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    set code [catch {exec tclsh benches/mimratio.tcl $path 2>@1} output]
    file delete -force [file dirname $path]
    if {$code} { error $output }
    return [spice::parse_log $output {error_pct capacitance_a_pf capacitance_b_pf} "the post script's output"]
}

set units [dict get [dict get $lemur::cells mimarray_4x4] caps]
set ratio [expr {double([dict get $units A]) / [dict get $units B]}]

test "mimratio: just past the 0.5 % limit reads 0.501" {
    set figures [post_on [list "current_a = [expr {$ratio * 1.00501e-6}]" "current_b = 1e-6" "frequency_hz = 1e5"]]
    set error [dict get $figures error_pct]
    expect {abs($error - 0.501) < 1e-3 && $error > 0.5} "error_pct is $error"
}
test "mimratio: just inside the limit reads 0.499" {
    set figures [post_on [list "current_a = [expr {$ratio * 1.00499e-6}]" "current_b = 1e-6" "frequency_hz = 1e5"]]
    set error [dict get $figures error_pct]
    expect {abs($error - 0.499) < 1e-3 && $error < 0.5} "error_pct is $error"
}
test "mimratio: A and B in both orders" {
    set high [ratio_error [expr {3.006e-6}] 1e-6 3 1]
    set low [ratio_error 1e-6 [expr {3.006e-6}] 3 1]
    expect {abs($high - 0.2) < 1e-9} "A larger gives $high"
    expect {abs($low - (1.0 / 3.006 / 3.0 - 1.0) * 100.0) < 1e-9 && $low < -88} "B larger gives $low"
}
test "mimratio: a log without current_b fails" {
    expect_error "spice: *has no value for current_b*" {post_on [list "current_a = 3e-6" "frequency_hz = 1e5"]}
}
test "mimratio: a garbled current fails" {
    expect_error "spice: *gives current_a = 'abc', not a number*" {post_on [list "current_a = abc" "current_b = 1e-6" "frequency_hz = 1e5"]}
}
test "mimratio: a zero current fails" {
    expect_error "mimratio: current_b is '0', not a positive number*" {post_on [list "current_a = 3e-6" "current_b = 0" "frequency_hz = 1e5"]}
}
test "mimratio: a nan current fails" {
    expect_error "spice: *gives current_b = 'nan', not a number*" {post_on [list "current_a = 3e-6" "current_b = nan" "frequency_hz = 1e5"]}
}
test "mimratio: a missing log fails" {
    expect_error "spice: no ngspice output at /nonexistent/run.log*" {exec tclsh benches/mimratio.tcl /nonexistent/run.log 2>@1}
}
test "mimratio: capacitance from a current, against 1/(2 pi f C)" {
    set c [capacitance_pf [expr {2 * acos(-1) * 1e5 * 1e-12}] 1e5]
    expect {abs($c - 1.0) < 1e-9} "1 pF reads $c"
}

# The bench at tt against the hand value of A's units.
#
# The hand value is A's unit count times frontend::mim of one 14 um unit at
# the typical corner, which is the PDK's own area formula of cap_mim_m3_1 (the
# model the bench simulates each extracted unit with). The bench also holds
# the wiring capacitance that Magic extracts between the bottom plates and TA,
# mostly the top pads' metal4 over the bottom plates (about 0.21 pF), so it
# reads about 4 % above the hand value; 10 % catches a factor of 2 in the unit
# count or the unit area.
test "mimratio: capacitance of A at tt within 10 % of the hand calculation" {
    set code [catch {exec signoff sim signoff/primitives.toml mimratio --corner tt 2>@1} output]
    expect {$code == 0} "signoff sim failed: $output"
    expect {[regexp {capacitance_a_pf=([0-9.eE+-]+)} $output -> bench]} "no capacitance_a_pf in: $output"
    set unit [dict get [dict get $lemur::cells mimarray_4x4] unit]
    set hand [expr {[dict get $units A] * [frontend::mim $unit $unit nom] * 1e12}]
    puts "        bench [format %.3f $bench] pF, hand [format %.3f $hand] pF ([dict get $units A] units of $unit um)"
    expect {abs($bench / $hand - 1.0) < 0.10} "bench $bench pF against hand $hand pF"
}
