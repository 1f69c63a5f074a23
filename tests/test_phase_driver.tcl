# Phase driver layout

source [file join $root analysis spice.tcl]
source [file join $root checks manifest.tcl]

# Every test body calls a procedure here, because the test files share the
# global scope and a name left there by another file can be an array.
namespace eval phase_driver_test {
    variable ports {VDD VSS IN B T}
    variable rings {{VSS ptap devices} {VDD ntap devices}}
    variable extracted build/extracted/phase_driver.spice
    variable vdd 3.3
    # a settled level may sit this far from its rail
    variable rail_margin 0.033
    variable dir [testlib::tempdir phase_driver]
    variable row {}
    variable built {}
}

# Line of Magic's output that starts with a tag, less the tag
proc phase_driver_test::tagged {output tag} {
    set line [lsearch -inline -glob [split $output \n] "$tag: *"]
    if {$line eq ""} {
        error "no '$tag:' line in the Magic run: [string range $output end-400 end]"
    }
    return [lindex [string range $line [string length "$tag: "] end] 0]
}

# Run the layout entry for one cell into a folder; returns {code output}
proc phase_driver_test::build {cell out} {
    return [testlib::magic layout/build.tcl [list CELL $cell OUT $out]]
}

# Check that sourcing the layout made no cell
proc phase_driver_test::sourced {} {
    variable row
    lassign $row code output
    expect {$code == 0} "Magic failed: $output"
    expect {[tagged $output sourced] == 1} "sourcing layout/phase_driver.tcl made a cell"
}

# Check what phase_driver::build returned
proc phase_driver_test::result {} {
    variable row
    variable ports
    variable rings
    set result [tagged [lindex $row 1] result]
    foreach key {size box ports manifest} {
        expect {[dict exists $result $key]} "no $key in $result"
    }
    lassign [dict get $result box] x0 y0 x1 y1
    lassign [dict get $result size] width height
    expect {abs($x1 - $x0 - $width) < 0.001 && abs($y1 - $y0 - $height) < 0.001} "size {$width $height} is not that of the box"
    puts [format "        size %.2f um x %.2f um" $width $height]

    # every port on metal inside the box
    set shapes [dict get $result ports]
    expect {[lsort [dict keys $shapes]] eq [lsort $ports]} "ports are [dict keys $shapes]"
    dict for {net shape} $shapes {
        lassign $shape layer px0 py0 px1 py1
        expect {$layer in {metal1 metal2 metal3 metal4 metal5}} "$net is labelled on $layer"
        expect {$px0 >= $x0 && $py0 >= $y0 && $px1 <= $x1 && $py1 <= $y1} "$net lies outside the box"
    }

    # IN on the top edge and both rails across the whole width
    expect {abs([lindex [dict get $shapes IN] 4] - $y1) < 0.001} "IN does not reach the top edge"
    foreach net {VDD VSS} {
        lassign [dict get $shapes $net] layer px0 py0 px1 py1
        expect {abs($px0 - $x0) < 0.001 && abs($px1 - $x1) < 0.001} "$net does not reach both sides"
    }

    set manifest [dict get $result manifest]
    expect {[dict get $manifest rings] eq $rings} "rings are [dict get $manifest rings]"
    expect {[dict get $manifest ground] eq "VSS" && [dict get $manifest pairs] eq "" && [dict get $manifest lined] eq ""} "manifest $manifest"
}

# Check Magic's full rules on the row of five
proc phase_driver_test::row_rules {} {
    variable row
    set output [lindex $row 1]
    set count [tagged $output "row drc"]
    expect {$count == 0} "$count errors: [tagged $output {row why}]"
}

# Build through the layout entry and check its views and manifest
proc phase_driver_test::entry {} {
    variable dir
    variable built
    set out [file join $dir build]
    lassign [build phase_driver $out] code output
    expect {$code == 0} "layout/build.tcl failed: $output"
    expect {[regexp {built phase_driver: [0-9.]+ um x [0-9.]+ um} $output line]} "no 'built' line in: $output"
    puts "        $line"
    foreach path [list mag/phase_driver.mag gds/phase_driver.gds mag/phase_driver.manifest] {
        expect {[file size [file join $out $path]] > 0} "no $path"
    }
    set manifest [manifest::read [file join $out mag phase_driver.manifest]]
    expect {[lsort [dict keys $manifest]] eq [lsort {rings sense ground driven lined pairs}]} "manifest keys are [dict keys $manifest]"
    set built $out
}

# Run the layout entry on a cell that it must refuse
proc phase_driver_test::refused {cell pattern} {
    variable dir
    set out [file join $dir refused_[string length $cell]]
    lassign [build $cell $out] code output
    expect {$code != 0} "layout/build.tcl passed on CELL '$cell'"
    expect {[string match $pattern $output]} "no '$pattern' in: $output"
    set written [glob -nocomplain -directory $out */*]
    expect {$written eq ""} "files were written: $written"
}

# Run the ring check from the built manifest
proc phase_driver_test::rings {} {
    variable built
    expect {$built ne ""} "the layout entry did not run"
    set mag [file join $built mag phase_driver.mag]
    if {[catch {exec tclsh checks/ringcheck.tcl -manifest [file join $built mag phase_driver.manifest] $mag 2>@1} output]} {
        error "ring check failed: $output"
    }
    expect {[string first "ringcheck phase_driver: pass" $output] >= 0} "no pass line in: $output"
}

# Extract the layout that make built
proc phase_driver_test::extract {} {
    variable extracted
    file delete $extracted
    if {[catch {exec signoff extract signoff/frontend.toml phase_driver 2>@1} output]} {
        error "signoff extract failed: $output"
    }
    expect {[file exists $extracted]} "signoff extract wrote no $extracted"
    puts "        [lindex [split [string trim $output] \n] end]"
}

# Step the extracted cell and check its settled levels; prints the delays
proc phase_driver_test::step {} {
    variable dir
    variable extracted
    variable vdd
    variable rail_margin
    set deck [file join $dir step.sp]
    set f [open $deck w]
    puts -nonewline $f [spice::bench_deck tests/cases/phase_driver_step.sp $extracted {tt 27 nom nom}]
    close $f
    set levels {b_in_low t_in_low b_in_high t_in_high b_in_low_again t_in_low_again}
    set delays {b_fall_ns b_rise_ns t_rise_ns t_fall_ns}
    set log [spice::read_log [spice::run_deck $deck] [concat $levels $delays]]

    # B opposite IN and T with it, each within the margin of its rail
    foreach name $levels rail [list $vdd 0 0 $vdd $vdd 0] {
        set value [dict get $log $name]
        puts [format "        %-15s %.4f V" $name $value]
        expect {abs($value - $rail) <= $rail_margin} "$name is $value V, not within $rail_margin V of $rail V"
    }
    puts [format "        delay after IN with 1 pF on T: T rises %.2f ns, falls %.2f ns; B falls %.2f ns, rises %.2f ns" \
        [dict get $log t_rise_ns] [dict get $log t_fall_ns] [dict get $log b_fall_ns] [dict get $log b_rise_ns]]
}

puts "  building phase_driver and a row of five in Magic"
set phase_driver_test::row [testlib::magic tests/phase_driver_row.tcl \
    [list LEMUR_ROOT $root LEMUR_OUT [file join $phase_driver_test::dir row]]]

test "phase_driver: sourcing the layout draws nothing" { phase_driver_test::sourced }
test "phase_driver: build returns the size, box, ports and manifest" { phase_driver_test::result }
test "phase_driver: a row of five side by side passes Magic's full rules" { phase_driver_test::row_rules }
test "phase_driver: the layout entry writes both views and the manifest" { phase_driver_test::entry }
test "phase_driver: the layout entry fails without a cell" {
    phase_driver_test::refused "" "*build: set CELL*"
}
test "phase_driver: the layout entry fails on an unknown cell and writes nothing" {
    phase_driver_test::refused no_such_cell "*build: no layout source at*no_such_cell.tcl*"
}
test "phase_driver: ring check with the manifest's rings and nets" { phase_driver_test::rings }
test "phase_driver: signoff extracts the layout" { phase_driver_test::extract }
test "phase_driver: extracted cell inverts on B and follows on T, rail to rail, at tt, 27 C" { phase_driver_test::step }
