# Front-end benches outside signoff: period, input common mode, supply and trim

source [file join $root benches readout.tcl]
source [file join $root analysis netlist.tcl]

set frontend_netlist [file join $root build netlist frontend.spice]
set real_period {".param period=100u tsample=36u tphia=40u tend=99u"}
set typical {tt 27 nom nom}

# Cases: name, deck, condition and the .param lines that override the deck's
set cases [list \
    compressed benches/closedloop.sp $typical {} \
    real_period benches/closedloop.sp $typical $real_period \
    input_cm_low benches/closedloop.sp $typical {".param vcm_in=1.45"} \
    input_cm_high benches/closedloop.sp $typical {".param vcm_in=1.85"} \
    supply benches/supply.sp $typical {}]
set extracted_netlist [file join $root build extracted frontend.spice]
foreach process {tt ss ff} corner {nom high low} {
    lappend cases search_$process tests/cases/trim_search_only.sp [list $process 27 $corner $corner] {}
}
foreach condition $frontend::conditions {
    lappend cases trim_[join [lrange $condition 0 1] _] benches/trim.sp $condition {}
}

# The kit's xhigh_po body is a voltage-dependent resistor, for which ngspice
# drops the temperature coefficients of its model card (resbody: tc1 of
# -1.47e-3 - 5e-7 * 2000 Ohm/sq, tc2 of 2.7e-6, at 25 C), so every other bench
# runs R_Z, R_T1 and R_CM at their 27 C value. These cases scale the bodies
# by that card at -40 C and 125 C and keep the code chosen at 27 C.
proc resistor_factor {temp} {
    set delta [expr {$temp - 25.0}]
    return [expr {1 + (-1.47e-3 - 5e-7 * 2000) * $delta + 2.7e-6 * $delta * $delta}]
}
proc scaled_netlist {temp} {
    set f [open $::frontend_netlist]
    set text [read $f]
    close $f
    set factor [resistor_factor $temp]
    set count 0
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+ .* sky130_fd_pr__res_xhigh_po_0p35 L=)([0-9.]+)( .*)$} $line -> head length tail]} {
            set line "$head[format %.4f [expr {$length * $factor}]]$tail"
            incr count
        }
        lappend out $line
    }
    if {$count != 7} {
        error "expected the 7 xhigh_po bodies of csamp in $::frontend_netlist, found $count"
    }
    set path [file join $::benchdir frontend_$temp.spice]
    set f [open $path w]
    puts -nonewline $f [join $out \n]
    close $f
    return $path
}

# Write every case's deck and run them together
set benchdir [testlib::tempdir benches]
set decks {}
set ran 0
test "benches: the decks run at their conditions" {
    # extract the front end for the searches on its layout
    puts "  signoff extract of the front end"
    if {[catch {exec signoff extract signoff/frontend.toml frontend 2>@1} output]} {
        error "signoff extract failed: $output"
    }
    foreach process {tt ss ff} corner {nom high low} {
        set path [file join $benchdir search_extracted_$process.sp]
        set f [open $path w]
        puts -nonewline $f [spice::bench_deck tests/cases/trim_search_only.sp $extracted_netlist [list $process 27 $corner $corner]]
        close $f
        lappend decks $path
    }

    foreach {name deck condition overrides} $cases {
        set path [file join $benchdir $name.sp]
        set f [open $path w]
        puts -nonewline $f [spice::bench_deck $deck $frontend_netlist $condition $overrides]
        close $f
        lappend decks $path
    }

    # closedloop and trim with the resistors at temperature, at tt's code 4
    set f [open benches/closedloop.sp]
    set closedloop {}
    foreach line [split [read $f] \n] {
        if {[regexp {^\.include\s+trim_search} $line]} { continue }
        if {[regexp {^\.include\s+frontend\.inc} $line]} {
            set line ".include [file normalize benches/frontend.inc]\n.param code=4"
        }
        lappend closedloop $line
    }
    close $f
    set fixed [file join $benchdir closedloop_fixed_code.sp]
    set f [open $fixed w]
    puts $f [join $closedloop \n]
    close $f
    foreach temp {-40 125} {
        set netlist [scaled_netlist $temp]
        foreach {name deck} [list resistor_closedloop_$temp $fixed resistor_trim_$temp benches/trim.sp] {
            set path [file join $benchdir $name.sp]
            set f [open $path w]
            puts -nonewline $f [spice::bench_deck $deck $netlist [list tt $temp nom nom]]
            close $f
            lappend decks $path
        }
    }
    puts "  ngspice on [llength $decks] bench decks"
    spice::run_decks $decks
    set ran 1
}

# Log of one case
proc case_log {name} {
    set f [open [file join $::benchdir $name.log]]
    set text [read $f]
    close $f
    return $text
}

# Closed-loop figures of one case
proc closedloop_case {name} {
    expect {$::ran} "the bench decks did not run"
    return [readout::figures closedloop [case_log $name]]
}

test "benches: the compressed period against the real one at tt, 27 C" {
    set compressed [dict get [closedloop_case compressed] gain_ratio]
    set real [dict get [closedloop_case real_period] gain_ratio]
    puts [format "  gain ratio: compressed %.5f, real 100 us period %.5f" $compressed $real]
    expect {abs($compressed / $real - 1) <= 0.01} "differ by [expr {($compressed / $real - 1) * 100}] %"
}
test "benches: the gain stays within the static error budget at tt, 27 C" {
    # the loop gain A*beta of about 55 at 125 C leaves a static error of about 1.8 %
    set ratio [dict get [closedloop_case compressed] gain_ratio]
    expect {abs($ratio - 1) <= 0.018} "gain ratio $ratio"
}
foreach name {input_cm_low input_cm_high} level {1.45 1.85} {
    test "benches: the hold at an input common mode of $level V" {
        set figures [closedloop_case $name]
        set ratio [dict get $figures gain_ratio]
        set hold [dict get $figures hold_mv]
        puts [format "  input CM %.2f V: gain ratio %.4f, hold %.3f mV, summing nodes %.3f to %.3f V at the read-out" \
            $level $ratio $hold [dict get $figures cm_sum_low] [dict get $figures cm_sum_high]]
        expect {$ratio >= 0.9 && $ratio <= 1.1} "gain ratio $ratio"
        expect {$hold <= 10.0} "hold $hold mV, more than 1 % of the 1 V full scale"
    }
}

# Charge drawn from VDD in one conversion, counted from the capacitors
#
# X, Y and their C1, C2 are discharged to VSS by the end of the hold and
# recharged to VDD in reset. The outputs are recharged from their held
# common mode. At transfer the summing nodes fall while the reset still
# holds the outputs at VDD, so C_f is charged through M7, M8 by that fall.
# Every gate driven by a phase driver is charged once a period.
proc supply_hand_count {} {
    namespace upvar ::frontend constants frontend
    set vdd $frontend(vdd)
    set amplifier [netlist::sizes [netlist::read_netlist build/netlist/csamp.spice]]
    set c1 [frontend::mim {*}[dict get $amplifier c1]]
    set cm [frontend::mim {*}[dict get $amplifier cm]]
    set c3 [frontend::mim {*}[dict get $amplifier c3]]
    set unit [frontend::mim $frontend(unit_um) $frontend(unit_um)]
    set cin [expr {$frontend(cin_units) * $unit}]
    set cf [expr {$frontend(cf_units) * $unit}]
    set fall [expr {$frontend(vcm) * $cin / ($cin + $cf)}]

    # gate area on the driven nets, in um2
    set driven {RSTB EN PHIR_T PHI1_B PHI1_T PHI1E_B PHI1E_T PHI2_B PHI2_T PHIA_B}
    set area 0.0
    foreach cell {frontend csamp phase_driver} {
        dict for {name device} [netlist::read_netlist build/netlist/frontend.spice $cell] {
            lassign $device nodes model
            if {![string match *fet* $model]} { continue }
            set gate [lindex $nodes 1]
            set inside [expr {$cell eq "phase_driver" && $gate eq "B"}]
            if {$gate in $driven || $inside} {
                set size [expr {[dict get [lindex $device 2] w] * [dict get [lindex $device 2] l] * [dict get [lindex $device 2] m]}]
                set area [expr {$area + $size * ($inside ? 5 : 1)}]
            }
        }
    }
    set parts [dict create \
        first_stage [expr {2 * ($c1 + $cm) * $vdd}] \
        outputs [expr {2 * $c3 * ($vdd - $frontend(cm_target))}] \
        feedback [expr {2 * $cf * $fall}] \
        gates [expr {$area * $frontend(oxide) * $vdd}]]
    return $parts
}

test "benches: the supply current against a hand charge count at tt, 27 C" {
    expect {$ran} "the bench decks did not run"
    set measured [dict get [spice::parse_log [case_log supply] iavg_ua "the supply log"] iavg_ua]
    set parts [supply_hand_count]
    set charge 0.0
    dict for {part value} $parts {
        puts [format "  %-12s %.2f pC" $part [expr {$value * 1e12}]]
        set charge [expr {$charge + $value}]
    }
    set hand [expr {$charge * 1e4 * 1e6}]
    puts [format "  supply current: bench %.4f uA, hand count %.4f uA at 10 kS/s" $measured $hand]
    expect {abs($measured / $hand - 1) <= 0.3} "bench over hand count is [expr {$measured / $hand}]"
}

# Held common mode and drift of every code at one condition, from the trim bench
proc trim_table {condition {name ""}} {
    if {$name eq ""} { set name trim_[join [lrange $condition 0 1] _] }
    set names {}
    for {set code 0} {$code < 8} {incr code} { lappend names held_cm_code$code drift_code$code }
    set values [spice::parse_log [case_log $name] $names "the trim log of $name"]
    return [lmap code {0 1 2 3 4 5 6 7} {list [dict get $values held_cm_code$code] [dict get $values drift_code$code]}]
}

# Code whose held common mode is nearest 1.65 V
proc nearest_code {table} {
    set best ""
    foreach code {0 1 2 3 4 5 6 7} {
        set held [lindex $table $code 0]
        if {$best eq "" || abs($held - 1.65) < abs([lindex $table $best 0] - 1.65)} { set best $code }
    }
    return $best
}

test "benches: the nearest code in both orders" {
    # held levels falling with the code, one just above and one just below 1.65 V
    set table [lmap held {2.0 1.9 1.8 1.7 1.66 1.63 1.5 1.4} {list $held 0}]
    expect {[nearest_code $table] == 4} "picked [nearest_code $table]"
    set table [lmap held {2.0 1.9 1.8 1.7 1.67 1.64 1.5 1.4} {list $held 0}]
    expect {[nearest_code $table] == 5} "picked [nearest_code $table]"
}

set chosen [dict create]
test "benches: the trim table of every condition" {
    expect {$ran} "the bench decks did not run"
    puts "  held output common mode in V (drift from 10 us after PHIA to the read-out in mV) at 0 V input"
    puts [format "  %-9s %s" condition [join [lmap code {0 1 2 3 4 5 6 7} {format " %-14s" "code $code"}] ""]]
    foreach condition $frontend::conditions {
        set table [trim_table $condition]
        puts [format "  %-9s %s" [join [lrange $condition 0 1]] [join [lmap entry $table {
            format " %-14s" [format "%.3f (%+.2f)" [lindex $entry 0] [expr {[lindex $entry 1] * 1e3}]]}] ""]]
        if {[lindex $condition 1] == 27} {
            dict set chosen [lindex $condition 0] [nearest_code $table]
        }
    }
    puts "  production codes: [join [lmap {process code} $chosen {string cat "$process " $code}] {, }]"
}
foreach process {tt ss ff} corner {nom high low} {
    test "benches: 1.65 V lies inside the trim range at $process, 27 C" {
        set held [lmap entry [trim_table [list $process 27 $corner $corner]] {lindex $entry 0}]
        expect {[tcl::mathfunc::min {*}$held] < 1.65 && [tcl::mathfunc::max {*}$held] > 1.65} "range $held"
    }
    test "benches: the trim search picks the nearest code at $process" {
        expect {[dict exists $chosen $process]} "no trim table at $process, 27 C"
        set found [dict get [spice::parse_log [case_log search_$process] trim_code "the search log"] trim_code]
        expect {$found == [dict get $chosen $process]} "search gives $found, the trim table [dict get $chosen $process]"
    }
    # The table holds the codes of the extracted front end, on which signoff
    # measures every row, so the schematic's search is only printed beside it.
    test "benches: the trim search on the extracted front end gives the table's code at $process, 27 C" {
        expect {$ran} "the bench decks did not run"
        set table [dict get [frontend::production_codes] $process]
        foreach netlist {schematic extracted} name [list search_$process search_extracted_$process] {
            set values [spice::parse_log [case_log $name] trim_code "the search log of $name"]
            set visited [lsort [lmap key [dict keys $values search_cm_code*] {string range $key 14 end}]]
            puts [format "  %s, %-9s search code %d (%s), table %d" $process $netlist [dict get $values trim_code] \
                [join [lmap code $visited {format "code %d %.3f V" $code [dict get $values search_cm_code$code]}] {, }] $table]
        }
        set found [dict get $values trim_code]
        expect {$found == $table} "search on the extracted front end gives $found, the table $table"
    }
    # A collapse runs the outputs to VSS within tens of microseconds, so a
    # drift of 50 mV over the 45 us window, or a held level under 1 V, is
    # taken as a hold that did not survive.
    foreach temp {-40 27 125} {
        test "benches: the production code holds at $process, $temp C" {
            expect {[dict exists $chosen $process]} "no trim table at $process, 27 C"
            lassign [lindex [trim_table [list $process $temp $corner $corner]] [dict get $chosen $process]] held drift
            expect {abs($drift) <= 0.05 && $held > 1.0} "held $held V, drift [expr {$drift * 1e3}] mV"
        }
    }
}
foreach temp {-40 125} {
    test "benches: the hold with the resistors' temperature coefficients at tt, $temp C" {
        set figures [closedloop_case resistor_closedloop_$temp]
        lassign [lindex [trim_table [list tt $temp nom nom] resistor_trim_$temp] 4] held drift
        puts [format "  R x %.3f at %d C, code 4: gain ratio %.4f, sign errors %d, hold %.3f mV, held common mode %.3f V (drift %+.2f mV)" \
            [resistor_factor $temp] $temp [dict get $figures gain_ratio] [dict get $figures sign_errors] \
            [dict get $figures hold_mv] $held [expr {$drift * 1e3}]]
        expect {[dict get $figures gain_ratio] >= 0.8 && [dict get $figures gain_ratio] <= 1.2} "gain ratio [dict get $figures gain_ratio]"
        expect {[dict get $figures sign_errors] == 0} "[dict get $figures sign_errors] sign errors"
        expect {abs($drift) <= 0.05 && $held > 1.0} "held $held V, drift [expr {$drift * 1e3}] mV"
    }
}
# Table of production codes: its reader and the corner that the deck recognises
test "benches: the table holds a code for every process" {
    set codes [frontend::production_codes]
    puts "  production codes: [join [lmap {process code} $codes {string cat "$process " $code}] {, }]"
    expect {[dict size $codes] == 3} "codes $codes"
}
proc write_table {name text} {
    set path [file join $::benchdir $name.inc]
    set f [open $path w]
    puts $f "* table\n$text"
    close $f
    return $path
}
test "benches: a missing, garbled or short table of production codes fails" {
    set full ".csparam production_code_tt=4\n.csparam production_code_ss=5\n.csparam production_code_ff=3"
    expect {[frontend::production_codes [write_table full $full]] eq {tt 4 ss 5 ff 3}} "read [frontend::production_codes [write_table full $full]]"
    expect_error "*no table of production codes at*" {frontend::production_codes [file join $benchdir none.inc]}
    expect_error "*has no production code for ff" {frontend::production_codes [write_table short [string map {production_code_ff production_codes_ff} $full]]}
    expect_error "*code '8' for ff*" {frontend::production_codes [write_table high [string map {ff=3 ff=8} $full]]}
    expect_error "*code '-1' for ff*" {frontend::production_codes [write_table low [string map {ff=3 ff=-1} $full]]}
    expect_error "*code '3.5' for ff*" {frontend::production_codes [write_table garbled [string map {ff=3 ff=3.5} $full]]}
    expect_error "*gives tt two production codes" {frontend::production_codes [write_table twice "$full\n.csparam production_code_tt=5"]}
}
test "benches: the deck sets the table's code at tt, ss and ff and stops at sf and fs" {
    set codes [frontend::production_codes]
    foreach process {tt ss ff sf fs} corner {nom high low nom nom} {
        set deck [file join $benchdir codes_$process.sp]
        set f [open $deck w]
        puts -nonewline $f [spice::bench_deck tests/cases/trim_codes_only.sp $frontend_netlist [list $process 27 $corner $corner]]
        close $f
        set status [catch {spice::run_deck $deck} log]
        if {$process in {sf fs}} {
            puts "  $process: $log"
            expect {$status != 0 && [string match "*no production trim code*" $log]} "the run at $process did not stop: $log"
            continue
        }
        expect {$status == 0} "the run at $process failed: $log"
        set f [open $log]
        set recognised [dict get [spice::parse_log [read $f] code_set "the table log at $process"] code_set]
        close $f
        puts "  $process: code $recognised"
        expect {abs($recognised - [dict get $codes $process]) < 1e-9} "the deck set $recognised at $process, the table [dict get $codes $process]"
    }
}
file delete -force $benchdir
