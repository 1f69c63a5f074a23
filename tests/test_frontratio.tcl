# The front end's MiM array: ratio bench, its post script and the balance of its two sides

source [file join $root benches frontratio.tcl]
source [file join $root analysis extracted.tcl]

namespace eval array_test {
    variable limit_pct 0.5
    variable limit_balance 4e-15
    variable corners {tt ss ff}
    variable extracted build/extracted/mimarray_frontend.spice
    variable unit_patch tests/faults/cf_unit_open.patch
}

# MiM area of an extracted netlist in um2, as a dict from "TOP BOTTOM" to the area
proc array_test::mim_area {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set area [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || ![string match *cap_mim_m3_1 [lindex $words 3]]} { continue }
        lassign $words name top bottom model
        set size [dict create w 0 l 0 m 1]
        foreach word [lrange $words 4 end] {
            lassign [split [string tolower $word] =] key value
            dict set size $key $value
        }
        dict incr area "$top $bottom" 0
        dict set area "$top $bottom" [expr {[dict get $area "$top $bottom"] + [dict get $size w] * [dict get $size l] * [dict get $size m]}]
    }
    return $area
}

# Write a bench log with the given lines and run the post script on it
proc array_test::post_on {lines} {
    set path [file join [testlib::tempdir frontratio] run.log]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    set code [catch {exec tclsh benches/frontratio.tcl $path 2>@1} output]
    file delete -force [file dirname $path]
    if {$code} { error $output }
    return [spice::parse_log $output {cinp_cfp_error_pct cinn_cfn_error_pct cinp_cinn_error_pct} "the post script's output"]
}

# Log lines of currents in the drawn ratio, with some of them scaled
proc array_test::currents {{scale {}}} {
    set lines {}
    foreach {name units} [dict get [dict get $lemur::cells mimarray_frontend] caps] {
        set current [expr {$units * 0.5e-6}]
        if {[dict exists $scale $name]} { set current [expr {$current * [dict get $scale $name]}] }
        lappend lines "current_[string tolower $name] = $current"
    }
    lappend lines "frequency_hz = 1e5"
    return $lines
}

# Ratio figures past the limit in the output of signoff sim, as {corner figure value}
#
# Every corner must print all three figures.
proc array_test::misses {output} {
    variable limit_pct
    variable corners
    set misses {}
    foreach corner $corners {
        if {![regexp -line "^frontratio $corner: (.*)$" $output -> line]} {
            error "no figures of corner $corner in: $output"
        }
        foreach name {cinp_cfp_error_pct cinn_cfn_error_pct cinp_cinn_error_pct} {
            if {![regexp "(?:^|, )$name=(\[^,\]*)" $line -> value]} {
                error "corner $corner prints no $name"
            }
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "corner $corner gives $name = '$value', not a number"
            }
            if {abs($value) > $limit_pct} { lappend misses [list $corner $name $value] }
        }
    }
    return $misses
}

# Output of signoff sim with the given figures at every corner
proc array_test::sim_output {{figures {}}} {
    variable corners
    set lines {}
    foreach corner $corners {
        set values [dict merge {cinp_cfp_error_pct -0.01 cinn_cfn_error_pct -0.01 cinp_cinn_error_pct 0.0} $figures]
        lappend lines "frontratio $corner: current_cfp=1e-06, [join [lmap {k v} $values {string cat $k = $v}] {, }]"
    }
    lappend lines "Not a sign-off."
    return [join $lines \n]
}

# post script
test "frontratio: CINP just past 0.5 % over twice CFP reads 0.501" {
    set figures [array_test::post_on [array_test::currents {CINP 1.00501}]]
    set error [dict get $figures cinp_cfp_error_pct]
    expect {abs($error - 0.501) < 1e-3 && $error > 0.5} "cinp_cfp_error_pct is $error"
}
test "frontratio: CINN just past 0.5 % under twice CFN reads -0.501" {
    set figures [array_test::post_on [array_test::currents {CINN 0.99499}]]
    set error [dict get $figures cinn_cfn_error_pct]
    expect {abs($error + 0.501) < 1e-3 && $error < -0.5} "cinn_cfn_error_pct is $error"
}
test "frontratio: CINP against CINN just past the limit in both orders" {
    set high [dict get [array_test::post_on [array_test::currents {CINP 1.00501}]] cinp_cinn_error_pct]
    set low [dict get [array_test::post_on [array_test::currents {CINP 0.99499}]] cinp_cinn_error_pct]
    expect {abs($high - 0.501) < 1e-3 && abs($low + 0.501) < 1e-3} "CINP high reads $high, low reads $low"
}
test "frontratio: a larger CFP and CFN lower the ratios just past the limit" {
    set figures [array_test::post_on [array_test::currents {CFP 1.00504 CFN 1.00504}]]
    foreach name {cinp_cfp_error_pct cinn_cfn_error_pct} {
        set error [dict get $figures $name]
        expect {$error < -0.5 && $error > -0.51} "$name is $error"
    }
}
test "frontratio: drawn ratios just inside the limit read 0.499" {
    set figures [array_test::post_on [array_test::currents {CINP 1.00499 CINN 1.00499}]]
    foreach name {cinp_cfp_error_pct cinn_cfn_error_pct} {
        set error [dict get $figures $name]
        expect {abs($error - 0.499) < 1e-3 && $error < 0.5} "$name is $error"
    }
}
test "frontratio: capacitance from a current, against 1/(2 pi f C)" {
    set c [frontratio::capacitance_pf [expr {2 * acos(-1) * 1e5 * 1e-12}] 1e5]
    expect {abs($c - 1.0) < 1e-9} "1 pF reads $c"
}
test "frontratio: a log without current_cfn fails" {
    set lines [lsearch -all -inline -not -glob [array_test::currents] current_cfn*]
    expect_error "spice: *has no value for current_cfn*" {array_test::post_on $lines}
}
test "frontratio: a garbled current fails" {
    set lines [lreplace [array_test::currents] 2 2 "current_cinp = abc"]
    expect_error "spice: *gives current_cinp = 'abc', not a number*" {array_test::post_on $lines}
}
test "frontratio: a zero current fails" {
    set lines [lreplace [array_test::currents] 0 0 "current_cfp = 0"]
    expect_error "frontratio: current_cfp is '0', not a positive number*" {array_test::post_on $lines}
}
test "frontratio: a missing log fails" {
    expect_error "spice: no ngspice log at /nonexistent/run.log*" {exec tclsh benches/frontratio.tcl /nonexistent/run.log 2>@1}
}

# limit on the bench's output
test "frontratio limit: figures just inside pass" {
    set misses [array_test::misses [array_test::sim_output {cinp_cfp_error_pct 0.499 cinp_cinn_error_pct -0.499}]]
    expect {$misses eq ""} "misses $misses"
}
test "frontratio limit: figures just past in both signs fail" {
    set misses [array_test::misses [array_test::sim_output {cinn_cfn_error_pct 0.501 cinp_cinn_error_pct -0.501}]]
    expect {[llength $misses] == 6} "misses $misses"
}
test "frontratio limit: a corner without figures fails" {
    set output [join [lsearch -all -inline -not -glob [split [array_test::sim_output] \n] "frontratio ss:*"] \n]
    expect_error "no figures of corner ss*" {array_test::misses $output}
}
test "frontratio limit: a missing or garbled figure fails" {
    set output [string map {"cinp_cinn_error_pct=0.0" "cinp_cinn_error_pct=nan"} [array_test::sim_output]]
    expect_error "corner tt gives cinp_cinn_error_pct = 'nan'*" {array_test::misses $output}
    set output [string map {", cinp_cfp_error_pct=-0.01" ""} [array_test::sim_output]]
    expect_error "corner tt prints no cinp_cfp_error_pct" {array_test::misses $output}
}

# the bench on the extracted array
test "frontratio: extracted ratios of mimarray_frontend within 0.5 % at tt, ss and ff" {
    set code [catch {exec signoff sim signoff/primitives.toml frontratio 2>@1} output]
    expect {$code == 0} "signoff sim failed: $output"
    foreach corner $array_test::corners {
        regexp -line "^frontratio $corner: (.*)$" $output -> line
        set values [dict create]
        foreach item [split $line ,] {
            lassign [split [string trim $item] =] key value
            dict set values $key $value
        }
        puts [format "        %s: CINP/CFP %+.4f %%, CINN/CFN %+.4f %%, CINP/CINN %+.4f %%; CFP %.4f pF, CFN %.4f pF, CINP %.4f pF, CINN %.4f pF" \
            $corner [dict get $values cinp_cfp_error_pct] [dict get $values cinn_cfn_error_pct] [dict get $values cinp_cinn_error_pct] \
            [dict get $values capacitance_cfp_pf] [dict get $values capacitance_cfn_pf] \
            [dict get $values capacitance_cinp_pf] [dict get $values capacitance_cinn_pf]]
    }
    set misses [array_test::misses $output]
    expect {$misses eq ""} "past 0.5 %: $misses"
}

# balance of the two summing sides
test "balance: CINP and CFP against CINN and CFN in the extracted mimarray_frontend" {
    file delete $array_test::extracted
    if {[catch {exec signoff extract signoff/primitives.toml mimarray_frontend 2>@1} output]} {
        error "signoff extract failed: $output"
    }
    set netlist [extracted::read_netlist $array_test::extracted]
    lassign [extracted::balance $netlist {TCINP TCFP} {TCINN TCFN} $array_test::limit_balance] plus minus
    puts [format "        wiring of TCINP and TCFP %.2f fF, of TCINN and TCFN %.2f fF, difference %.2f fF" \
        [expr {$plus * 1e15}] [expr {$minus * 1e15}] [expr {($plus - $minus) * 1e15}]]
    foreach {a b} {TCINP TCINN TCFP TCFN} {
        set wa [extracted::total $netlist $a]
        set wb [extracted::total $netlist $b]
        puts [format "        %s %.2f fF, %s %.2f fF" $a [expr {$wa * 1e15}] $b [expr {$wb * 1e15}]]
    }
}

# the cf_unit_open fault
test "cf_unit_open: the patch halves CFP of the extracted mimarray_frontend and no other capacitor" {
    set dir [testlib::patched_copy cf_unit_open $array_test::unit_patch {primitives tests}]
    puts "        building and extracting the patched mimarray_frontend"
    lassign [testlib::magic [file join $dir primitives build.tcl] \
        [list LEMUR_OUT [file join $dir build] LEMUR_CELLS mimarray_frontend]] code output
    expect {$code == 0} "the patched mimarray_frontend was not built: $output"
    set area [array_test::mim_area [testlib::extract_copy $dir mimarray_frontend]]
    file delete -force $dir

    # compare each capacitor with its drawn units
    set params [dict get $lemur::cells mimarray_frontend]
    set unit_area [expr {[dict get $params unit] ** 2}]
    foreach {name units} [dict get $params caps] {
        set key "T$name B$name"
        set have [expr {[dict exists $area $key] ? [dict get $area $key] : 0}]
        set want [expr {$name eq "CFP" ? $units * $unit_area / 2.0 : $units * $unit_area}]
        puts [format "        %s: %g of %g um2 drawn" $name $have [expr {$units * $unit_area}]]
        expect {abs($have - $want) < 1e-6} "$name has $have um2 of MiM between its plates, expected $want"
    }

    # find the floating unit
    set floating [dict filter $area script {key value} {
        expr {[lindex $key 1] eq "BCFP" && [lindex $key 0] ni {TCFP VSS}}
    }]
    puts "        floating top plates on BCFP: $floating"
    expect {[dict size $floating] == 1 && [lindex [dict values $floating] 0] == $unit_area} \
        "expected one floating unit on BCFP, got $floating"
}
