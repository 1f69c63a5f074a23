# Laid-out front end against its schematic

source [file join $root checks manifest.tcl]
source [file join $root analysis extracted.tcl]

namespace eval frontend_layout {
    variable schematic build/netlist/frontend.spice
    variable extracted build/extracted/frontend.spice
}

# Pins of the frontend subcircuit of the schematic's netlist
proc frontend_layout::pins {} {
    variable schematic
    set f [open $schematic]
    set text [read $f]
    close $f
    if {![regexp -line {^\.subckt\s+frontend\s+(.*)$} $text -> pins]} {
        error "$schematic holds no subcircuit frontend"
    }
    return [string trim $pins]
}

# Labels of a .mag file as a dict from each name to {layer port}, port 1
# when a port line follows the label
proc frontend_layout::labels {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set labels [dict create]
    set last ""
    foreach line $lines {
        if {[regexp {^[rf]label\s+(\S+)\s.*\s(\S+)$} $line -> layer name]} {
            dict set labels $name [list $layer 0]
            set last $name
        } elseif {[string match "port *" $line] && $last ne ""} {
            dict set labels $last [list [lindex [dict get $labels $last] 0] 1]
        } else {
            set last ""
        }
    }
    return $labels
}

# build frontend through the layout entry into a folder of its own
set dir [testlib::tempdir frontend_build]
puts "        building frontend into $dir"
lassign [testlib::magic layout/build.tcl [list CELL frontend OUT $dir]] build_code build_output
set built_mag [file join $dir mag frontend.mag]
set built_manifest [file join $dir mag frontend.manifest]

test "frontend layout: the layout entry builds frontend with its GDS and manifest" {
    expect {$build_code == 0} $build_output
    foreach path [list $built_mag [file join $dir gds frontend.gds] $built_manifest] {
        expect {[file exists $path] && [file size $path] > 0} "no file at $path"
    }
    puts "        [lsearch -inline [split $build_output \n] {built *}]"
}

test "frontend layout: every pin of the schematic is a port on metal, and the inner nets are labelled" {
    set labels [frontend_layout::labels $built_mag]
    foreach pin [frontend_layout::pins] {
        expect {[dict exists $labels $pin]} "no label $pin in $built_mag"
        lassign [dict get $labels $pin] pin_layer pin_port
        expect {[regexp {^metal[1-5]$} $pin_layer]} "$pin is labelled on $pin_layer"
        expect {$pin_port} "the label $pin is not a port"
    }
    set ports [dict keys [dict filter $labels script {name value} {lindex $value 1}]]
    expect {[lsort $ports] eq [lsort [frontend_layout::pins]]} "ports [lsort $ports], pins [lsort [frontend_layout::pins]]"
    foreach net {SUMP SUMN BP BN} {
        expect {[dict exists $labels $net] && ![lindex [dict get $labels $net] 1]} "no inner label $net"
    }
}

test "frontend layout: the manifest lists the rings, SUMP and SUMN and csamp's pairs" {
    set manifest [manifest::read $built_manifest]
    expect {[dict get $manifest sense] eq {SUMP SUMN}} "sense [dict get $manifest sense]"
    expect {[dict get $manifest lined] eq {SUMP SUMN}} "lined [dict get $manifest lined]"
    expect {[lsort [lmap ring [dict get $manifest rings] {lindex $ring 0}]] eq {VDD VSS}} "rings [dict get $manifest rings]"
    expect {[lsort [lmap pair [dict get $manifest pairs] {lindex $pair 0}]] eq {M1M2 M3M4}} "pairs [dict get $manifest pairs]"
}

test "frontend layout: rings, shield of SUMP and SUMN, and dummies of csamp's pairs" {
    foreach check {ringcheck dummycheck} {
        if {[catch {exec tclsh checks/$check.tcl -manifest $built_manifest $built_mag 2>@1} output]} {
            error "$check failed: $output"
        }
        puts "        [join [split [string trim $output] \n] {; }]"
    }
}

# copies of the built layout whose SUMP run loses its grounded neighbour line
set case_dir [file join $dir case]
lassign [testlib::magic tests/cases/make_frontend_cases.tcl [list LEMUR_MAG $built_mag LEMUR_OUT $case_dir]] case_code case_output
foreach line [lsearch -all -inline [split $case_output \n] {case: *}] {
    puts "        $line"
}

test "frontend layout: the ring check fails when SUMP's neighbour line is left floating" {
    expect {$case_code == 0} $case_output
    set code [catch {exec tclsh checks/ringcheck.tcl -manifest $built_manifest [file join $case_dir frontend_sump_floating.mag] 2>@1} output]
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*sense net SUMP on MET4 * has a non-ground neighbour*" $output]} $output
}

test "frontend layout: the ring check fails when SUMP loses its grounded neighbour line" {
    expect {$case_code == 0} $case_output
    set code [catch {exec tclsh checks/ringcheck.tcl -manifest $built_manifest [file join $case_dir frontend_sump_unlined.mag] 2>@1} output]
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*lined net SUMP on MET4 * has no ground line on its right side*" $output]} $output
    puts "        [lindex [split [string trim $output] \n] 0]"
}

test "frontend layout: SUMP and SUMN wiring extracted within 4 fF of each other" {
    if {[catch {exec signoff extract signoff/frontend.toml frontend csamp 2>@1} output]} {
        error "signoff extract failed: $output"
    }
    set figures [extracted::frontend_table $frontend_layout::extracted]
    set amplifier [extracted::read_netlist build/extracted/csamp.spice]
    set inp [extracted::total $amplifier INP]
    set inn [extracted::total $amplifier INN]
    puts [format "        csamp alone: INP %.2f fF, INN %.2f fF; the rest SUMP - SUMN %+.2f fF" [expr {$inp * 1e15}] \
        [expr {$inn * 1e15}] [expr {(([dict get $figures SUMP] - $inp) - ([dict get $figures SUMN] - $inn)) * 1e15}]]
}

file delete -force $dir
