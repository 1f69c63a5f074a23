# Reader of wiring capacitance and the front end's table

source [file join $root analysis extracted.tcl]

namespace eval extracted_test {
    variable cases [file join $root tests cases]
}

# Path of a case netlist
proc extracted_test::case {name} {
    variable cases
    return [file join $cases $name.spice]
}

# Run the front end's table on a case; returns {code result output}
proc extracted_test::table {path} {
    set script [file join [testlib::tempdir extracted] table.tcl]
    set f [open $script w]
    puts $f [list source [file join $::root analysis extracted.tcl]]
    puts $f [list if {[catch {extracted::frontend_table [lindex $argv 0]} result]} {puts "ERROR $result"; exit 1}]
    puts $f {puts "RESULT $result"}
    close $f
    catch {exec tclsh $script $path 2>@1} output
    file delete -force [file dirname $script]
    set code [regexp -line {^ERROR (.*)$} $output -> result]
    if {!$code && ![regexp -line {^RESULT (.*)$} $output -> result]} {
        error "the table printed no result: $output"
    }
    return [list $code $result $output]
}

test "extracted: SPICE values with and without a scale factor" {
    foreach {text farads} {1e-15 1e-15 2.5f 2.5e-15 0.3F 0.3e-15 1.5p 1.5e-12 .2e-14 2e-15 3meg 3e6} {
        set value [extracted::value $text]
        expect {$value ne "" && abs($value - $farads) <= 1e-9 * abs($farads)} "$text reads $value"
    }
    foreach text {abc 1e-15x f 1..2 nan} {
        expect {[extracted::value $text] eq ""} "$text reads [extracted::value $text]"
    }
}

test "extracted: hand-worked totals and couplings of a small front end" {
    set netlist [extracted::read_netlist [extracted_test::case wiring_frontend]]

    # SUMP: 20 to VSS, 0.3 more on a lower-case line, 1.5 to SUMN, 0.8 to OUTP, 2.2 to BP
    set hand {SUMP 24.8 SUMN 23.3 OUTP 9.8 OUTN 10.1 BP 14.2 BN 14.1}
    dict for {net femto} $hand {
        set farads [extracted::total $netlist $net]
        expect {abs($farads - $femto * 1e-15) < 1e-21} "$net reads [expr {$farads * 1e15}] fF, hand figure $femto fF"
    }
    foreach {first second femto} {SUMP SUMN 1.5 OUTP SUMP 0.8 sumn sump 1.5 OUTP SUMN 0} {
        set farads [extracted::coupling $netlist $first $second]
        expect {abs($farads - $femto * 1e-15) < 1e-21} "$first to $second reads [expr {$farads * 1e15}] fF, hand figure $femto fF"
    }

    # a group counts only what leaves it: 24.8 + 14.2 less twice the 2.2 between them
    set farads [extracted::total $netlist {SUMP BP}]
    expect {abs($farads - 34.6e-15) < 1e-21} "SUMP with BP reads [expr {$farads * 1e15}] fF"
}

test "extracted: the front end's table of the hand case" {
    lassign [extracted_test::table [extracted_test::case wiring_frontend]] code figures output
    foreach line [split $output \n] {
        if {![string match RESULT* $line]} { puts "        $line" }
    }
    expect {!$code} "the table failed: $figures"
    expect {abs([dict get $figures difference] - 1.5e-15) < 1e-21} "SUMP - SUMN reads [dict get $figures difference]"
    expect {abs([dict get $figures SUMP_SUMN] - 1.5e-15) < 1e-21 && abs([dict get $figures OUTP_SUMP] - 0.8e-15) < 1e-21} \
        "couplings read [dict get $figures SUMP_SUMN] and [dict get $figures OUTP_SUMP]"
    foreach pattern {{SUMP +24.80 fF} {BN +14.10 fF} {SUMP - SUMN +\+1.50 fF, budget 4.0 fF: pass}} {
        expect {[regexp -line "^ +$pattern\$" $output]} "no line '$pattern' in the table"
    }
}

test "extracted: SUMP and SUMN 3.99 fF apart pass" {
    lassign [extracted_test::table [extracted_test::case wiring_sump_inside]] code figures
    expect {!$code} "the table failed: $figures"
}

test "extracted: SUMP and SUMN 4.01 fF apart fail in both orders" {
    lassign [extracted_test::table [extracted_test::case wiring_sump_high]] code message output
    expect {$code} "SUMP high passed"
    expect {[string match "*{SUMP} 12.01 fF against {SUMN} 8.00 fF, 4.01 fF apart, over 4.0 fF" $message]} $message
    expect {[string first "budget 4.0 fF: FAIL" $output] >= 0} "the table does not mark the miss: $output"
    lassign [extracted_test::table [extracted_test::case wiring_sumn_high]] code message
    expect {$code} "SUMN high passed"
    expect {[string match "*{SUMP} 8.00 fF against {SUMN} 12.01 fF, 4.01 fF apart, over 4.0 fF" $message]} $message
}

test "extracted: a net without wiring fails" {
    lassign [extracted_test::table [extracted_test::case wiring_missing_net]] code message
    expect {$code && [string match "extracted: *wiring_missing_net.spice has no wiring capacitance on BN" $message]} $message
    set netlist [extracted::read_netlist [extracted_test::case wiring_frontend]]
    expect_error "*has no wiring capacitance on SUMQ" {extracted::coupling $netlist SUMP SUMQ}
}

test "extracted: a capacitor line without its value fails" {
    lassign [extracted_test::table [extracted_test::case wiring_garbled]] code message
    expect {$code && [string match "extracted: cannot read the capacitor line 'C2 OUTP SUMP' of *" $message]} $message
}

test "extracted: a missing netlist fails" {
    lassign [extracted_test::table /nonexistent/frontend.spice] code message
    expect {$code && $message eq "extracted: no extracted netlist at /nonexistent/frontend.spice"} $message
}

test "extracted: the command line prints the table and exits 1 past the budget" {
    set code [catch {exec tclsh analysis/extracted.tcl [extracted_test::case wiring_frontend] 2>@1} output]
    expect {!$code && [string first "budget 4.0 fF: pass" $output] >= 0} $output
    set code [catch {exec tclsh analysis/extracted.tcl [extracted_test::case wiring_sumn_high] 2>@1} output]
    expect {$code && [string first "4.01 fF apart, over 4.0 fF" $output] >= 0} $output
}

test "extracted: a netlist of two subcircuits fails" {
    expect_error "extracted: *wiring_hierarchy.spice holds 2 subcircuits, not one flat netlist" \
        {extracted::read_netlist [extracted_test::case wiring_hierarchy]}
}

test "extracted: a netlist without capacitors fails" {
    expect_error "extracted: *holds no wiring capacitance" {extracted::read_netlist [file join $root tests cases guardring_split.spice]}
}
