#!/usr/bin/env tclsh
# Closed-loop full-scale check of csamp with ideal switches

source [file join [file dirname [file dirname [file normalize [info script]]]] benches readout.tcl]

namespace eval closedloop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable inputs {-0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25}
}

# Fail with a message that names this script
proc closedloop::fail {message} {
    error "closedloop: $message"
}

# Deck of one condition and one differential input
#
# The switches are ideal here because only the amplifier is under test. The
# network is referred to the rails: the summing nodes are precharged to VDD
# and the bottom plates go to VSS at transfer. The sample and transfer are
# compressed into a 60 us period (PHI1E falls at 3 us, PHIA rises at 4 us),
# and the output is read at the end of the real hold, 55 us after PHIA in
# the second period.
proc closedloop::deck {netlist condition vin code} {
    namespace upvar ::frontend constants frontend
    lassign $condition process temp res cap
    set unit [expr {$frontend(unit_um)}]
    set cin [frontend::mim_side [expr {$frontend(cin_units) * [frontend::mim $unit $unit]}]]
    set cf [frontend::mim_side [expr {$frontend(cf_units) * [frontend::mim $unit $unit]}]]
    set vdd $frontend(vdd)
    set bits [lmap bit {0 1 2} {expr {(($code >> $bit) & 1) ? $vdd : 0}}]
    set lines [list "* csamp closed loop at $process, $temp C, input $vin V" [spice::models $process $res $cap] \
        ".temp $temp" ".include $netlist" ".model ideal sw vt=1.65 vh=0.1 ron=2k roff=1e12" \
        "VDD vdd 0 $vdd" "VSS vss 0 0" \
        "VPHI1E phi1e 0 PULSE($vdd 0 3.0u 10n 10n 56.98u 60u)" \
        "VPHI1 phi1 0 PULSE($vdd 0 3.2u 10n 10n 56.78u 60u)" \
        "VPHI2 phi2 0 PULSE(0 $vdd 3.4u 10n 10n 56.09u 60u)" \
        "VRSTB rstb 0 PULSE(0 $vdd 3.98u 10n 10n 55.51u 60u)" \
        "VEN en 0 PULSE(0 $vdd 4.0u 10n 10n 55.49u 60u)" \
        "VINP inp 0 [expr {$frontend(vcm) + $vin / 2.0}]" \
        "VINN inn 0 [expr {$frontend(vcm) - $vin / 2.0}]" \
        "S1P inp bp phi1 0 ideal" "S1N inn bn phi1 0 ideal" \
        "S2P bp vss phi2 0 ideal" "S2N bn vss phi2 0 ideal" \
        "SEP sump vdd phi1e 0 ideal" "SEN sumn vdd phi1e 0 ideal" \
        "XCINP sump bp sky130_fd_pr__cap_mim_m3_1 W=$cin L=$cin" \
        "XCINN sumn bn sky130_fd_pr__cap_mim_m3_1 W=$cin L=$cin" \
        "XCFP sump outn sky130_fd_pr__cap_mim_m3_1 W=$cf L=$cf" \
        "XCFN sumn outp sky130_fd_pr__cap_mim_m3_1 W=$cf L=$cf" \
        "VCM0 cm0 0 [lindex $bits 0]" "VCM1 cm1 0 [lindex $bits 1]" "VCM2 cm2 0 [lindex $bits 2]" \
        "XDUT vdd vss sump sumn outp outn rstb en cm0 cm1 cm2 csamp" \
        ".control" "set num_threads=1" "tran 100n 119u 0 100n" \
        "let held = v(outp) - v(outn)" "meas tran vout find held at=119u" \
        "let outcm = (v(outp) + v(outn)) / 2" "meas tran vcm_out find outcm at=119u" \
        "let sumcm = (v(sump) + v(sumn)) / 2" "meas tran vcm_sum find sumcm at=119u" \
        "echo \"vout = \$&vout\"" "echo \"vcm_out = \$&vcm_out\"" "echo \"vcm_sum = \$&vcm_sum\"" ".endc" ".end"]
    return "[join $lines \n]\n"
}

# Gain ratios, INL and common modes of one condition from its outputs
#
# vouts pairs each input with its held differential output. The gain figure
# is the worse single-point ratio at the two full-scale points, and the INL
# is the largest distance from the least-squares line, in percent of the
# 1 V full-scale output span.
proc closedloop::figures {vouts} {
    lassign [readout::line $vouts] slope
    return [dict create slope $slope ratio [readout::gain_ratio $vouts] inl_pct [readout::inl_pct $vouts]]
}

proc closedloop::main {argv} {
    variable root
    variable inputs
    namespace upvar ::frontend constants frontend
    set netlist [file normalize [file join $root build netlist csamp.spice]]
    set dir [file join $root build analysis closedloop]
    set code $frontend(code)
    foreach {key value} $argv {
        switch -- $key {
            -code { set code $value }
            -dir { set dir $value }
            default { fail "unknown option $key" }
        }
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        fail "trim code '$code' is not a whole number from 0 to 7"
    }
    if {![file readable $netlist]} { fail "no netlist at $netlist" }
    file mkdir $dir
    set decks {}
    foreach condition $::frontend::conditions {
        foreach vin $inputs {
            set path [file join $dir [join [lrange $condition 0 1] _]_$vin.sp]
            set f [open $path w]
            puts -nonewline $f [deck $netlist $condition $vin $code]
            close $f
            lappend decks $path
        }
    }
    puts "Closed loop with ideal switches: [llength $decks] runs at trim code $code"
    spice::run_decks $decks
    puts [format "%-9s %7s %7s %8s %8s %8s" corner slope ratio "INL/%" "out CM" "sum CM"]
    set rows {}
    foreach condition $::frontend::conditions {
        set vouts {}
        foreach vin $inputs {
            set values [spice::read_log [file join $dir [join [lrange $condition 0 1] _]_$vin.log] {vout vcm_out vcm_sum}]
            lappend vouts [list $vin [dict get $values vout]]
            if {$vin == 0} { set cms [list [dict get $values vcm_out] [dict get $values vcm_sum]] }
        }
        set row [figures $vouts]
        puts [format "%-9s %7.3f %7.3f %8.3f %8.3f %8.3f" "[lindex $condition 0] [lindex $condition 1]" \
            [dict get $row slope] [dict get $row ratio] [dict get $row inl_pct] {*}$cms]
        lappend rows [dict merge $row [dict create condition $condition out_cm [lindex $cms 0] sum_cm [lindex $cms 1]]]
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {closedloop::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
