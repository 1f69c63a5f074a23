# Poly resistor primitive

source [file join $root primitives generate.tcl]
source [file join $root analysis spice.tcl]

# Generate into an empty folder; the call must fail and leave the folder empty
proc resistor_refused {params pattern} {
    set dir [testlib::tempdir resistor_refused]
    expect_error "lemur: $pattern" [list lemur::generate bad_cell $params $dir]
    set left [glob -nocomplain -directory $dir *]
    file delete -force $dir
    expect {[llength $left] == 0} "files were written: $left"
}

set good_resistor [dict create kind resistor width 0.35 length 90 bodies 3 pair 0]

test "resistor: width below the kit's minimum" { resistor_refused [dict replace $good_resistor width 0.3] "width is 0.3, below the least allowed 0.35" }
test "resistor: width that has no xhigh_po model" { resistor_refused [dict replace $good_resistor width 0.5] "width 0.5 is not an xhigh_po width*" }
test "resistor: length below the least body length" { resistor_refused [dict replace $good_resistor length 0.45 bodies 1] "length is 0.45, below the least allowed 0.5" }
test "resistor: bodies shorter than the least body length" { resistor_refused [dict replace $good_resistor length 1.2] "body length 0.4 *below the least xhigh_po body length 0.5" }
test "resistor: body count that does not divide the length" { resistor_refused [dict replace $good_resistor length 20] "3 bodies do not divide the length 20 onto the 0.005 um grid" }
test "resistor: nokit as the width" { resistor_refused [dict replace $good_resistor width nokit] "width must be a number, got 'nokit'" }
test "resistor: nokit as a type" { resistor_refused [dict replace $good_resistor type nokit] "unknown parameter 'type': resistor takes*" }
test "resistor: pair of 2" { resistor_refused [dict replace $good_resistor pair 2] "pair is 2, expected 0*or 1*" }
test "resistor: pair that is not a number" { resistor_refused [dict replace $good_resistor pair yes] "pair is yes*" }
test "resistor: matched pair of one body each" { resistor_refused [dict replace $good_resistor bodies 1 length 10 pair 1] "*cannot share a centroid*" }
test "resistor: fractional body count" { resistor_refused [dict replace $good_resistor bodies 1.5] "bodies must be a whole number*" }

test "resistor: every kit width and the least body length are accepted" {
    foreach width {0.35 0.69 1.41 2.85 5.73} {
        lemur::check [dict replace $good_resistor width $width length 1.5 bodies 3]
    }
}

# the bodies of A and B share a centroid for every body count from 2
test "resistor: both resistors of a pair share a centroid" {
    for {set bodies 2} {$bodies <= 12} {incr bodies} {
        set order [lemur::resistor::pattern $bodies 1]
        set sum(A) 0
        set sum(B) 0
        foreach letter $order slot [lsearch -all $order *] {
            if {$letter ne "-"} { incr sum($letter) $slot }
        }
        expect {[llength [lsearch -all $order A]] == $bodies && [llength [lsearch -all $order B]] == $bodies} \
            "$bodies bodies give the order $order"
        expect {$sum(A) == $sum(B)} "$bodies bodies give the order [join $order {}], centroids $sum(A) and $sum(B)"
    }
}
test "resistor: three bodies each are placed ABB-AAB" {
    expect {[join [lemur::resistor::pattern 3 1] {}] eq "ABB-AAB"}
}

test "resistor: netlist has one device a body with the body lengths summing to the length" {
    dict for {cell params} $lemur::cells {
        if {[dict get $params kind] ne "resistor"} { continue }
        set lines [lsearch -all -inline [split [lemur::netlist $cell $params] \n] X*]
        set resistors [expr {[dict get $params pair] ? 2 : 1}]
        expect {[llength $lines] == $resistors * [dict get $params bodies]} "$cell has [llength $lines] devices"
        set total 0
        foreach line $lines {
            expect {[regexp {^XR\w+ \w+ \w+ B sky130_fd_pr__res_xhigh_po_0p35 L=(\S+) mult=1 m=1$} $line -> length]} "$cell: unexpected line '$line'"
            set total [expr {$total + $length}]
        }
        expect {abs($total - $resistors * [dict get $params length]) < 1e-9} "$cell bodies sum to $total"
    }
}

# Build and extract the resistor cells into one folder
set resistor_cells [dict keys [dict filter $lemur::cells script {cell params} {expr {[dict get $params kind] eq "resistor"}}]]
set resistor_dir [testlib::tempdir resistor]
puts "  building and extracting [join $resistor_cells {, }]"
lassign [testlib::magic primitives/build.tcl [list LEMUR_OUT $resistor_dir LEMUR_CELLS $resistor_cells]] build_code build_output
set extract_dir [file join $resistor_dir extracted]
set extract_code 1
set extract_output "not extracted, the build failed"
if {$build_code == 0} {
    lassign [testlib::magic tests/extract.tcl [list LEMUR_OUT $extract_dir LEMUR_MAG [file join $resistor_dir mag] LEMUR_CELLS $resistor_cells]] extract_code extract_output
}

# Extracted xhigh_po devices of a cell as a list of {a b length}
proc extracted_resistors {dir cell} {
    set path [file join $dir $cell.spice]
    if {![file readable $path]} {
        error "no extracted netlist at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set found {}
    foreach line [split $text \n] {
        if {![string match X* $line]} { continue }
        if {![regexp {^X\S+ (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_0p35 l=(\S+)$} $line -> a b length]} {
            error "$cell: cannot read the extracted line '$line'"
        }
        lappend found [list $a $b $length]
    }
    if {$found eq ""} {
        error "$cell: the extraction holds no xhigh_po device"
    }
    return $found
}

# Length of the series path from one port to another over the extracted devices
#
# Every device must be used once and no branch may occur on the way.
proc series_length {devices from to} {
    set net $from
    set total 0
    set used 0
    while {$net ne $to} {
        set next [lsearch -all -index 0 $devices $net]
        lappend next {*}[lsearch -all -index 1 $devices $net]
        if {[llength $next] != 1} {
            error "net $net joins [llength $next] devices on the way from $from to $to"
        }
        set index [lindex $next 0]
        lassign [lindex $devices $index] a b length
        set net [expr {$a eq $net ? $b : $a}]
        set total [expr {$total + $length}]
        set devices [lreplace $devices $index $index [list "" "" 0]]
        incr used
    }
    return [list $total $used]
}

test "resistor: Magic extracts resistor_l90 to the length of its netlist" {
    expect {$build_code == 0} "build failed: $build_output"
    expect {$extract_code == 0} "extraction failed: $extract_output"
    set devices [extracted_resistors $extract_dir resistor_l90]
    lassign [series_length $devices P N] total used
    set params [dict get $lemur::cells resistor_l90]
    expect {$used == [llength $devices]} "the path from P to N uses $used of [llength $devices] devices"
    set drawn [dict get $params length]
    puts [format "    resistor_l90: extracted L %g um over %d bodies, netlist L %g um" $total $used $drawn]
    expect {abs($total - $drawn) <= 0.01 * $drawn} "extracted L $total against $drawn"
}

test "resistor: both resistors of the extracted pair have equal length" {
    expect {$build_code == 0} "build failed: $build_output"
    expect {$extract_code == 0} "extraction failed: $extract_output"
    set devices [extracted_resistors $extract_dir resistor_pair_l90]
    lassign [series_length $devices PA NA] length_a used_a
    lassign [series_length $devices PB NB] length_b used_b
    puts [format "    resistor_pair_l90: A %g um over %d bodies, B %g um over %d bodies" $length_a $used_a $length_b $used_b]
    expect {$used_a + $used_b == [llength $devices]} "A and B use $used_a and $used_b of [llength $devices] devices"
    expect {$length_a == $length_b} "A is $length_a um and B is $length_b um"
    expect {abs($length_a - 90) <= 0.9} "A is $length_a um, expected 90"
}

test "resistor: resistor_l20 extracts two bodies from P to N" {
    expect {$extract_code == 0} "extraction failed: $extract_output"
    set devices [extracted_resistors $extract_dir resistor_l20]
    lassign [series_length $devices P N] total used
    expect {$used == 2 && abs($total - 20) <= 0.2} "$used bodies of $total um"
}

# Resistance of one body from the kit's xhigh_po equations at tt
#
# The body is rsh times the effective L over the effective W and the two
# heads are a fixed resistance each. Only the heads follow a temperature
# coefficient, because ngspice runs the voltage-dependent body as a
# behavioural resistor, which drops the coefficients of its model card.
proc xhigh_po_hand {width length temp} {
    set rsh 2000.0
    set weff [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    set body [expr {$rsh * ($length - 0.0592) / $weff}]
    set head [expr {188.2 / ($weff + 1.41)}]
    set dt [expr {$temp - 25.0}]
    set head [expr {$head * (1 - 4.3e-4 * $dt - 1.3e-5 * $dt * $dt)}]
    return [expr {$body + 2 * $head}]
}

test "resistor: resistor_l90 at tt, 27 C against the kit model" {
    expect {$extract_code == 0} "extraction failed: $extract_output"
    set extracted [file join $extract_dir resistor_l90.spice]
    set generated [file join $resistor_dir netlist resistor_l90.spice]
    set deck [file join $resistor_dir resistance.sp]
    set lines [list "* resistor_l90 resistance at tt, 27 C" [spice::models tt nom nom] ".temp 27"]
    lappend lines ".include $extracted" "VX px 0 0.1" "XX px 0 0 resistor_l90"
    # the generated netlist has the same subcircuit name, so it is renamed
    set f [open $generated]
    set text [string map {resistor_l90 resistor_l90_netlist} [read $f]]
    close $f
    lappend lines {*}[split [string trim $text] \n] "VN pn 0 0.1" "XN pn 0 0 resistor_l90_netlist"
    lappend lines ".control" "op" "let r_extracted = 0.1 / abs(i(vx))" "let r_netlist = 0.1 / abs(i(vn))" \
        "echo \"r_extracted = \$&r_extracted\"" "echo \"r_netlist = \$&r_netlist\"" ".endc" ".end"
    set f [open $deck w]
    puts $f [join $lines \n]
    close $f
    set values [spice::read_log [spice::run_deck $deck] {r_extracted r_netlist}]
    set r_extracted [expr {double([dict get $values r_extracted])}]
    set r_netlist [expr {double([dict get $values r_netlist])}]
    set hand [expr {3 * [xhigh_po_hand 0.35 30 27]}]
    puts [format "    resistor_l90 at tt, 27 C: extracted %.1f kOhm, netlist %.1f kOhm, kit equations %.1f kOhm (rsh 2000 Ohm/sq, 3 bodies of L 30 um)" \
        [expr {$r_extracted / 1e3}] [expr {$r_netlist / 1e3}] [expr {$hand / 1e3}]]
    expect {abs($r_extracted / $hand - 1) < 0.01} "extracted [format %.0f $r_extracted] Ohm against [format %.0f $hand] Ohm"
    expect {abs($r_extracted / $r_netlist - 1) < 0.01} "extracted [format %.0f $r_extracted] Ohm against the netlist's [format %.0f $r_netlist] Ohm"
}

file delete -force $resistor_dir
