# Reset-to-hold timing: the post script and its hand check

source [file join $root benches timing.tcl]
source [file join $root analysis size_stage.tcl]

# Waveforms of one synthetic conversion: PHI1E falls at 3 us, PHIA rises at
# 4 us, and the output settles from 0 as output(t) after PHIA
proc synthetic {output {step 10e-9} {stop 60e-6}} {
    set waves [dict create output {} phia {} phi1e {} first_stage {}]
    for {set time 0.0} {$time <= $stop + 1e-12} {set time [expr {$time + $step}]} {
        set after [expr {$time - 4e-6}]
        dict lappend waves output [list $time [expr {$after > 0 ? [apply $output $after] : 0.0}]]
        dict lappend waves phia [list $time [expr {$time >= 4e-6 ? 3.3 : 0.0}]]
        dict lappend waves phi1e [list $time [expr {$time >= 3e-6 ? 0.0 : 3.3}]]
        dict lappend waves first_stage [list $time [expr {$after > 0 ? 3.3 - 0.5e6 * $after : 3.3}]]
    }
    return $waves
}

set exponential {{t} {expr {-0.5 * (1 - exp(-$t / 1e-6))}}}

test "timing: an exponential settling against tau ln(1000)" {
    lassign [timing::reset_to_hold [synthetic $exponential] 59e-6] delay edge held
    set expected [expr {1e-6 * log(1000)}]
    expect {abs($delay / $expected - 1) < 0.01} "[expr {$delay * 1e6}] us, expected [expr {$expected * 1e6}] us"
}
test "timing: an excursion just past the band counts, one just inside does not" {
    # settled at once, then one step of 1.01 or 0.99 band widths at 5 us after PHIA
    foreach {size counted} {1.01 1 0.99 0} {
        set output [list {t} [format {expr {-0.5 + ($t > 5e-6 && $t < 5.05e-6 ? %g * 0.5e-3 : 0.0)}} $size]]
        lassign [timing::reset_to_hold [synthetic $output] 59e-6] delay
        if {$counted} {
            expect {$delay >= 5.0e-6 && $delay < 5.1e-6} "excursion of $size band widths gave [expr {$delay * 1e6}] us"
        } else {
            expect {$delay < 0.05e-6} "excursion of $size band widths gave [expr {$delay * 1e6}] us"
        }
    }
}
test "timing: timed from the wrong phase, the figure is 1 us longer" {
    set waves [synthetic $exponential]
    lassign [timing::reset_to_hold $waves 59e-6] right
    lassign [timing::reset_to_hold $waves 59e-6 phi1e fall] wrong
    expect {abs(($wrong - $right) - 1e-6) < 0.02e-6} "PHIA gives [expr {$right * 1e6}] us, PHI1E [expr {$wrong * 1e6}] us"
}
test "timing: a missing, garbled or short waveform file fails" {
    expect_error "timing: no waveform file*" {timing::read_waveforms tests/cases/nokit.txt}
    set dir [testlib::tempdir timing]
    set f [open [file join $dir garbled.txt] w]
    puts $f "0 0 0 0 0 3.3 0 x"
    close $f
    expect_error "*'x', not a number*" {timing::read_waveforms [file join $dir garbled.txt]}
    set f [open [file join $dir short.txt] w]
    puts $f "0 0 0 0 0 3.3"
    close $f
    expect_error "*a line of 6 words, expected 8*" {timing::read_waveforms [file join $dir short.txt]}
    file delete -force $dir
}
test "timing: a phase that never rises fails" {
    set waves [synthetic $exponential]
    dict set waves phia [lmap point [dict get $waves phia] {list [lindex $point 0] 0.0}]
    expect_error "timing: no rise*" {timing::reset_to_hold $waves 59e-6}
}

# the bench at tt, 27 C against the amplification time of the stage analysis
set timingdir [testlib::tempdir timing_bench]
test "timing: the bench's amplification time against C1 times the X swing over I1" {
    puts "  stage analysis for the hand figure, and the timing bench at tt, 27 C"
    size_stage::run_all [netlist::sizes [netlist::read_netlist build/netlist/csamp.spice]] [file join $timingdir stage]
    set row [lindex [size_stage::analyse [netlist::sizes [netlist::read_netlist build/netlist/csamp.spice]] [file join $timingdir stage]] 0]
    expect {[dict get $row process] eq "tt" && [dict get $row temp] == 27} "the first condition is not tt, 27 C"

    # run the deck from its folder, where wrdata writes its waveforms
    set deck [file join $timingdir timing.sp]
    set f [open $deck w]
    puts -nonewline $f [spice::bench_deck benches/timing.sp build/netlist/frontend.spice {tt 27 nom nom}]
    close $f
    set back [pwd]
    cd $timingdir
    set code [catch {spice::run_deck $deck} message]
    cd $back
    expect {$code == 0} $message
    set values [spice::read_log [file join $timingdir timing.log] read_time_s]
    set waves [timing::read_waveforms [file join $timingdir timing_waveforms.txt]]
    set read_time [dict get $values read_time_s]
    lassign [timing::reset_to_hold $waves $read_time] delay edge
    set crossing [timing::last_edge [dict get $waves first_stage] [dict get $row vth3] fall $read_time]
    set simulated [expr {$crossing - $edge}]
    set hand [dict get $row ta]
    puts [format "  X and Y reach the threshold of M3 (%.2f V) %.2f us after PHIA; C1 times the X swing over I1 gives %.2f us" \
        [dict get $row vth3] [expr {$simulated * 1e6}] [expr {$hand * 1e6}]]
    puts [format "  reset to hold %.2f us" [expr {$delay * 1e6}]]
    expect {abs($simulated / $hand - 1) <= 0.25} "ratio [expr {$simulated / $hand}]"

    # the same run timed from the fall of PHI1E
    lassign [timing::reset_to_hold $waves $read_time phi1e fall] wrong
    puts [format "  timed from the fall of PHI1E instead of the rise of PHIA: %.2f us" [expr {$wrong * 1e6}]]
    expect {abs(($wrong - $delay) * 1e6 - 1.0) < 0.05} "differs by [expr {($wrong - $delay) * 1e6}] us"
}
file delete -force $timingdir
