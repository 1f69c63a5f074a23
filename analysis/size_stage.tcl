#!/usr/bin/env tclsh
# Stage sizing analysis

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] frontend.tcl]
source [file join [file dirname [file normalize [info script]]] stage.tcl]

namespace eval size_stage {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Fail with a message that names this script
proc size_stage::fail {message} {
    error "size_stage: $message"
}

# Run the decks of every condition, a few ngspice processes at a time
proc size_stage::run_all {sizes dir} {
    file mkdir $dir
    set decks {}
    foreach condition $::frontend::conditions {
        set name [join [lrange $condition 0 1] _]
        set deck [file join $dir $name.sp]
        set f [open $deck w]
        puts -nonewline $f [stage::op_deck $sizes $condition $stage::gate_steps [file join $dir $name.sweep]]
        close $f
        lappend decks $deck
    }
    puts "  ngspice on [llength $decks] decks"
    spice::run_decks $decks
}

# Read every condition back and compute its figures
proc size_stage::analyse {sizes dir} {
    set names [list gm1 gds1 vth1 cgg1 id3 gm3 gds3 vth3 vt1 r_rz r_rt1 r_rcm]
    for {set i 0} {$i < [llength $stage::gate_steps]} {incr i} { lappend names id1_$i }
    set rows {}
    foreach condition $::frontend::conditions {
        set name [join [lrange $condition 0 1] _]
        set op [spice::read_log [file join $dir $name.log] $names]
        set range [stage::linear_range [file join $dir $name.sweep]]
        lappend rows [stage::figures $sizes $op $range $condition]
    }
    return $rows
}

# Print the sizes, the table and the verdicts
proc size_stage::report {sizes rows} {
    namespace upvar ::frontend constants frontend
    puts "Chosen sizes (from the csamp netlist; W and L in um)"
    foreach {key text} {pair "M1, M2" second "M3, M4" enable "M11, M12"} {
        lassign [dict get $sizes $key] w l m
        puts [format "  %-10s nfet_g5v0d10v5 W %g L %g m %g (W*L %.0f um2 a device)" $text $w $l $m [expr {$w * $l * $m}]]
    }
    set tt [lindex $rows 0]
    foreach {key text} {c1 "C1, C2" cm "C_M" c3 "C3, C4"} {
        lassign [dict get $sizes $key] w l
        puts [format "  %-10s cap_mim_m3_1 %g x %g (%.3f pF at tt)" $text $w $l [expr {[dict get $tt $key] * 1e12}]]
    }
    foreach {key text name} {rz "R_Z" r_rz rt1 "R_T1" r_rt1} {
        puts [format "  %-10s xhigh_po 0.35 L %g (%.0f kOhm at tt, 27 C)" $text [dict get $sizes $key] [expr {[dict get $tt $name] / 1e3}]]
    }
    puts [format "  %-10s xhigh_po 0.35 L %g at trim code %d (%.0f kOhm at tt, 27 C)" "R_CM" \
        [netlist::rcm_length $sizes $frontend(code)] $frontend(code) [expr {[dict get $tt r_rcm] / 1e3}]]
    puts "  R_S        none: the low W/L of M1, M2 gives the linear range, and R_S would add its own 4kT/R noise"
    puts ""
    puts [format "%-9s %6s %6s %6s %6s %7s %6s %6s %7s %6s %5s %6s %6s %6s %6s" \
        corner "I1/uA" "gm1/uS" "Vov/mV" "ta/us" "gm3/uS" "A1" "A2" "A(4.4)" "Abeta" zeta "Nsett" "CMrat" "rng/mV" "Vg/V"]
    foreach row $rows {
        puts [format "%-9s %6.3f %6.2f %6.0f %6.2f %7.2f %6.1f %6.1f %7.0f %6.0f %5.2f %6.1f %6.3f %6.0f %6.2f" \
            "[dict get $row process] [dict get $row temp]" \
            [expr {[dict get $row id1] * 1e6}] [expr {[dict get $row gm1] * 1e6}] [expr {[dict get $row vov1] * 1e3}] \
            [expr {[dict get $row ta] * 1e6}] [expr {[dict get $row gm3avg] * 1e6}] \
            [dict get $row stage1] [dict get $row stage2] [dict get $row gain] [dict get $row loop_gain] \
            [dict get $row zeta] [dict get $row settle] [dict get $row cm_ratio] \
            [expr {[dict get $row range] * 1e3}] [dict get $row gate_end]]
    }
    puts ""
    puts [format "Full-scale summing-node step %.0f mV; C_tot %.2f pF, beta %.3f, C_L %.2f pF at tt, 27 C" \
        [expr {[dict get $tt step] * 1e3}] [expr {[dict get $tt ctot] * 1e12}] [dict get $tt beta] [expr {[dict get $tt cl] * 1e12}]]
    puts ""
    puts "Design bounds"
    set unmet 0
    foreach verdict [stage::verdicts $rows] {
        lassign $verdict text met
        puts "  [expr {$met ? {met  } : {UNMET}}]  $text"
        if {!$met} { incr unmet }
    }
    return $unmet
}

proc size_stage::main {argv} {
    variable root
    namespace upvar ::frontend constants frontend
    set netlist [file join $root build netlist csamp.spice]
    set dir [file join $root build analysis stage]
    foreach {key value} $argv {
        switch -- $key {
            -netlist { set netlist $value }
            -dir { set dir $value }
            default { fail "unknown option $key" }
        }
    }
    set sizes [netlist::sizes [netlist::read_netlist $netlist]]
    puts "Stage sizing: operating points at nine conditions"
    run_all $sizes $dir
    set rows [analyse $sizes $dir]
    set unmet [report $sizes $rows]

    # check the open loop against (4.4) at tt, 27 C
    set tt [lindex $rows 0]
    set deck [file join $dir openloop.sp]
    set f [open $deck w]
    puts -nonewline $f [stage::openloop_deck [file normalize $netlist] [dict get $tt load] 0.2e-3 $frontend(code) [dict get $tt vth3]]
    close $f
    puts ""
    puts "Open-loop check at tt, 27 C (0.2 mV differential input, outputs loaded by [format %.2f [expr {[dict get $tt load] * 1e12}]] pF)"
    set values [spice::read_log [spice::run_deck $deck] {gain_sim vcm_out ta_sim}]
    set simulated [dict get $values gain_sim]
    set ratio [stage::openloop_ratio $simulated [dict get $tt gain_bench]]
    set ta_ratio [stage::openloop_ratio [dict get $values ta_sim] [dict get $tt ta_open]]
    puts [format "  gain: simulated %.0f, (4.4) %.0f, ratio %.2f" $simulated [dict get $tt gain_bench] $ratio]
    puts [format "  amplification time to X = %.2f V: simulated %.2f us, calculated %.2f us, ratio %.2f" [dict get $tt vth3] \
        [expr {[dict get $values ta_sim] * 1e6}] [expr {[dict get $tt ta_open] * 1e6}] $ta_ratio]
    puts "  [expr {abs($ratio - 1) <= 0.25 ? {met  } : {UNMET}}]  gain agreement within 25 %"
    return [list $rows $simulated $ratio $ta_ratio]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size_stage::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
