# Laid-out csamp against its schematic

source [file join $root analysis size_stage.tcl]
source [file join $root checks manifest.tcl]
source [file join $root analysis extracted.tcl]

namespace eval csamp_layout {
    variable schematic build/netlist/csamp.spice
    variable extracted build/extracted/csamp.spice
    variable coupling 20e-15
    variable input_limit 2e-15
    variable reset_patch tests/faults/reset_source_open_lvs.patch
}

# Load and freeze level of the open-loop bench, from the stage figures at tt, 27 C
proc csamp_layout::bench_figures {dir} {
    variable schematic
    set sizes [netlist::sizes [netlist::read_netlist $schematic]]
    set condition [lindex $::frontend::conditions 0]
    set sweep [file join $dir tt_27.sweep]
    set deck [file join $dir tt_27.sp]
    set f [open $deck w]
    puts -nonewline $f [stage::op_deck $sizes $condition $stage::gate_steps $sweep]
    close $f
    set names [list gm1 gds1 vth1 cgg1 id3 gm3 gds3 vth3 vt1 r_rz r_rt1 r_rcm]
    for {set i 0} {$i < [llength $stage::gate_steps]} {incr i} { lappend names id1_$i }
    set op [spice::read_log [spice::run_deck $deck] $names]
    set row [stage::figures $sizes $op [stage::linear_range $sweep] $condition]
    return [list [dict get $row load] [dict get $row vth3]]
}

# Open-loop gain, amplification time and output offset of one csamp netlist
#
# The gain is taken from two runs at +-vin, because the layout's own offset
# is larger than the held output of one small input.
proc csamp_layout::openloop {netlist name load freeze dir} {
    namespace upvar ::frontend constants frontend
    set vin 0.2e-3
    foreach sign {1 -1} tag {plus minus} {
        set deck [file join $dir ${name}_$tag.sp]
        set f [open $deck w]
        puts -nonewline $f [stage::openloop_deck [file normalize $netlist] $load [expr {$sign * $vin}] $frontend(code) $freeze]
        close $f
        set run($tag) [spice::read_log [spice::run_deck $deck] {gain_sim ta_sim}]
        set held($tag) [expr {[dict get $run($tag) gain_sim] * $sign * $vin}]
    }
    set gain [expr {($held(plus) - $held(minus)) / (2 * $vin)}]
    set ta [expr {([dict get $run(plus) ta_sim] + [dict get $run(minus) ta_sim]) / 2.0}]
    return [dict create gain_sim $gain ta_sim $ta offset [expr {($held(plus) + $held(minus)) / 2.0}]]
}

# Reset pfets of an extracted csamp as a dict from the drain net (x or y) to its other terminal
proc csamp_layout::reset_sources {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set devices [lmap line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6} { continue }
        set words
    }]
    set sources [dict create]
    foreach words $devices {
        lassign $words name first gate second body model
        if {![string match *pfet* $model] || [string tolower $gate] ne "rstb"} { continue }
        foreach {drain source} [list $first $second $second $first] {
            if {[string tolower $drain] in {x y}} {
                dict set sources [string tolower $drain] $source
            }
        }
    }

    # count the device terminals on each source net
    dict for {drain source} $sources {
        set count 0
        foreach words $devices {
            incr count [llength [lsearch -all -exact [lrange $words 1 4] $source]]
        }
        dict set sources $drain [list $source $count]
    }
    return $sources
}

# Labels of a .mag file as a list of {name layer x0 y0 x1 y1} in um
proc csamp_layout::labels {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set scale ""
    set labels {}
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^[rf]label\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            lappend labels [list $name $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {$v * $scale}}]]
        }
    }
    if {$scale eq ""} {
        error "$path has no magscale line"
    }
    return $labels
}

test "csamp layout: the layout, its GDS and its manifest are built" {
    foreach path {build/mag/csamp.mag build/gds/csamp.gds build/mag/csamp.manifest} {
        expect {[file exists $path] && [file size $path] > 0} "no file at $path (make layout)"
    }
}

# source layout/csamp.tcl and call csamp::build in one Magic run
set dir [testlib::tempdir csamp_build]
set script [file join $dir build.tcl]
set record [file join $dir record]
set f [open $script w]
puts $f [join [list \
    "set record_channel \[open [list $record] w\]" \
    {puts $record_channel [list before [cellname list allcells]]} \
    {flush $record_channel} \
    [list source [file normalize layout/csamp.tcl]] \
    {puts $record_channel [list after [cellname list allcells]]} \
    {flush $record_channel} \
    {puts $record_channel [list result [csamp::build]]} \
    {close $record_channel} \
    "quit -noprompt"] \n]
close $f
lassign [testlib::magic $script] build_code build_output
set build_record {}
if {[file exists $record]} {
    set f [open $record]
    set build_record [read $f]
    close $f
}
file delete -force $dir

test "csamp layout: sourcing layout/csamp.tcl draws nothing and quits nothing" {
    expect {$build_code == 0} $build_output
    expect {[dict exists $build_record after]} "Magic stopped on sourcing layout/csamp.tcl: $build_output"
    expect {[dict get $build_record before] eq [dict get $build_record after]} \
        "cells [dict get $build_record before] became [dict get $build_record after]"
}
test "csamp layout: csamp::build gives the size, box, ports and manifest of the cell" {
    expect {[dict exists $build_record result]} "csamp::build returned nothing: $build_output"
    set result [dict get $build_record result]
    lassign [dict get $result box] x0 y0 x1 y1
    lassign [dict get $result size] width height
    puts [format "        csamp: %.3f um x %.3f um, box (%.3f, %.3f) to (%.3f, %.3f)" $width $height $x0 $y0 $x1 $y1]
    expect {abs($x1 - $x0 - $width) < 0.001 && abs($y1 - $y0 - $height) < 0.001} "size $width x $height against the box"

    # every pin of the schematic is a port, labelled on metal inside the box
    set f [open build/netlist/csamp.spice]
    regexp -line {^\.subckt\s+csamp\s+(.*)$} [read $f] -> pins
    close $f
    expect {[lsort [dict keys [dict get $result ports]]] eq [lsort $pins]} "ports [dict keys [dict get $result ports]], pins $pins"
    set labels [csamp_layout::labels build/mag/csamp.mag]
    dict for {port shape} [dict get $result ports] {
        lassign $shape port_layer px0 py0 px1 py1
        expect {[regexp {^metal[1-5]$} $port_layer]} "$port is labelled on $port_layer"
        expect {$px0 >= $x0 && $px1 <= $x1 && $py0 >= $y0 && $py1 <= $y1} "$port at $shape lies outside the box"
        set labelled 0
        foreach label [lsearch -all -inline -index 0 $labels $port] {
            lassign $label - label_layer lx0 ly0 lx1 ly1
            if {$label_layer eq $port_layer && abs($lx0 - $px0) < 0.001 && abs($ly0 - $py0) < 0.001 \
                    && abs($lx1 - $px1) < 0.001 && abs($ly1 - $py1) < 0.001} {
                set labelled 1
            }
        }
        expect {$labelled} "no label $port on $port_layer at $shape in build/mag/csamp.mag"
    }

    # the manifest is the one that layout/build.tcl wrote
    set written [manifest::read build/mag/csamp.manifest]
    foreach key {rings sense ground driven lined pairs} {
        expect {[dict get $result manifest $key] eq [dict get $written $key]} "$key differs from build/mag/csamp.manifest"
    }
}
test "csamp layout: rings, shield of INP and INN, and dummies of both pairs" {
    if {[catch {exec make --no-print-directory -s layout-checks 2>@1} output]} {
        error "make layout-checks failed: $output"
    }
    foreach line {"ringcheck csamp: pass" "dummycheck csamp/M1M2: pass" "dummycheck csamp/M3M4: pass"} {
        expect {[string first $line $output] >= 0} "no '$line' in: $output"
    }
}

test "csamp layout: signoff extracts the layout" {
    file delete $csamp_layout::extracted
    if {[catch {exec signoff extract signoff/frontend.toml csamp 2>@1} output]} {
        error "signoff extract failed: $output"
    }
    expect {[file exists $csamp_layout::extracted]} "signoff extract wrote no $csamp_layout::extracted"
    puts "        [lindex [split [string trim $output] \n] end]"
}

test "csamp layout: extracted coupling beside C_M" {
    set netlist [extracted::read_netlist $csamp_layout::extracted]
    puts [format "        C_M %.1f fF; wiring X to INN %.3f fF, Y to INP %.3f fF" \
        [expr {$csamp_layout::coupling * 1e15}] \
        [expr {[extracted::coupling $netlist x INN] * 1e15}] [expr {[extracted::coupling $netlist y INP] * 1e15}]]
    foreach net {x y INP INN} {
        puts [format "        wiring on %s: %.2f fF" $net [expr {[extracted::total $netlist $net] * 1e15}]]
    }
}

# A difference between INP and INN is a systematic offset of the front end,
# 1.65 V times the difference over C_in of 3.2 pF.
test "csamp layout: wiring of INP and INN within 2 fF of each other" {
    set netlist [extracted::read_netlist $csamp_layout::extracted]
    set limit $csamp_layout::input_limit
    set inp [extracted::total $netlist INP]
    set inn [extracted::total $netlist INN]
    puts [format "        INP %.2f fF, INN %.2f fF, INP - INN %+.2f fF, about %+.2f mV at the input" \
        [expr {$inp * 1e15}] [expr {$inn * 1e15}] [expr {($inp - $inn) * 1e15}] [expr {1.65 * ($inp - $inn) / 3.2e-12 * 1e3}]]
    extracted::balance $netlist INP INN $limit
}

test "csamp layout: open loop of the extracted csamp within 10 % of the schematic" {
    set dir [testlib::tempdir csamp_layout]
    lassign [csamp_layout::bench_figures $dir] load freeze
    set schematic [csamp_layout::openloop $csamp_layout::schematic schematic $load $freeze $dir]
    set extracted [csamp_layout::openloop $csamp_layout::extracted extracted $load $freeze $dir]
    foreach key {gain_sim ta_sim} text {gain "amplification time"} scale {1 1e6} unit {"" " us"} {
        set a [dict get $schematic $key]
        set b [dict get $extracted $key]
        set ratio [stage::openloop_ratio $b $a]
        puts [format "        %s: schematic %.3f%s, extracted %.3f%s, ratio %.3f" $text \
            [expr {$a * $scale}] $unit [expr {$b * $scale}] $unit $ratio]
        expect {abs($ratio - 1) <= 0.10} "$text of the extracted csamp is off by more than 10 %"
    }
    puts [format "        held output at zero input: schematic %.2f mV, extracted %.2f mV" \
        [expr {[dict get $schematic offset] * 1e3}] [expr {[dict get $extracted offset] * 1e3}]]
}

test "csamp layout: the reset_source_open_lvs patch opens the source of M5 alone" {
    set dir [testlib::patched_copy reset_fault $csamp_layout::reset_patch {layout primitives analysis checks tests}]
    file mkdir [file join $dir build netlist]
    file copy build/netlist/csamp.spice [file join $dir build netlist]
    lassign [testlib::magic [file join $dir layout build.tcl] [list CELL csamp OUT [file join $dir build]]] code output
    expect {$code == 0} "the patched csamp was not built: $output"
    set sources [csamp_layout::reset_sources [testlib::extract_copy $dir csamp]]
    file delete -force $dir
    expect {[dict exists $sources x] && [dict exists $sources y]} "no reset pfet on X or on Y: $sources"
    lassign [dict get $sources x] m5 m5_terminals
    lassign [dict get $sources y] m6 m6_terminals
    puts "        source of M5 on $m5 ($m5_terminals device terminal), of M6 on $m6"
    expect {[string toupper $m5] ne "VDD" && $m5_terminals == 1} "the source of M5 is on $m5 with $m5_terminals device terminals"
    expect {[string toupper $m6] eq "VDD"} "the source of M6 is on $m6"
}
