#!/usr/bin/env tclsh
# Dummy device check

namespace eval dummycheck {
    # W and L closer than this, in um, are equal; the grid step is 0.005
    variable tolerance 0.001
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Devices of a .ext file as dicts {model x y w l gate terminals}
#
# Positions, W and L are in Magic's internal units. The first quoted name of
# a device line is its body, the second its gate and the rest its terminals.
proc dummycheck::read_ext {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set devices {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} { continue }
        if {![regexp {^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$} $line -> model x y rest]
                || ![regexp {(?:^|\s)w=(\d+)(?:\s|$)} $rest -> w]
                || ![regexp {(?:^|\s)l=(\d+)(?:\s|$)} $rest -> l]} {
            error "$path: cannot read '$line'"
        }
        set names [lmap {match name} [regexp -all -inline {"([^"]*)"} $rest] {set name}]
        if {[llength $names] < 3} {
            error "$path: cannot read '$line'"
        }
        lappend devices [dict create model $model x $x y $y w $w l $l \
            gate [lindex $names 1] terminals [lrange $names 2 end]]
    }
    return $devices
}

# Extract a layout through Magic; returns its devices and the um per unit
proc dummycheck::extract {mag dir} {
    variable root
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $root checks extract.tcl]
    if {[catch {exec env LEMUR_MAG=$mag LEMUR_OUT=$dir \
            magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output]} {
        set lines [lsearch -all -inline [split $output \n] "dummycheck:*"]
        if {$lines eq ""} { set lines [list "Magic failed: [string range $output end-300 end]"] }
        error [join [lmap line $lines {string range $line 12 end}] "; "]
    }
    set ext [file join $dir [file rootname [file tail $mag]].ext]
    set unitfile [file join $dir unit]
    if {![file exists $ext] || ![file exists $unitfile]} {
        error "Magic wrote no extraction of $mag"
    }
    set f [open $unitfile]
    set unit [string trim [read $f]]
    close $f
    if {![string is double -strict $unit] || $unit <= 0} {
        error "Magic gave no unit size for $mag, got '$unit'"
    }
    return [list [read_ext $ext] $unit]
}

# Problems of one end device of a row, or none
proc dummycheck::end_problems {name side device net} {
    set gate [dict get $device gate]
    set terminals [dict get $device terminals]
    if {$gate eq $net && [llength $terminals] == 2 && [lsort -unique $terminals] eq $net} {
        return {}
    }
    return [list "$name $side end is not a dummy on $net: gate $gate, diffusion [join $terminals { and }]"]
}

# Check one extracted row against its expected row; returns a list of problems
proc dummycheck::check_row {name devices expected unit} {
    variable tolerance
    set problems {}
    set want [dict get $expected devices]
    if {[llength $devices] != $want} {
        lappend problems "$name has [llength $devices] devices, expected $want"
    }

    # compare every device with the row's type, W and L
    set type [dict get $expected type]
    set sorted [lsort -command {apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}} $devices]
    foreach device $sorted {
        set x [format %.3f [expr {[dict get $device x] * $unit}]]
        if {![string match "*__$type" [dict get $device model]]} {
            lappend problems "$name device at x $x is [dict get $device model], expected $type"
        }
        foreach key {w l} {
            set value [expr {[dict get $device $key] * $unit}]
            if {abs($value - [dict get $expected $key]) > $tolerance} {
                lappend problems [format "%s device at x %s has %s %.3f, expected %.3f" \
                    $name $x [string toupper $key] $value [dict get $expected $key]]
            }
        }
    }

    # require a dummy at each end
    lappend problems {*}[end_problems $name left [lindex $sorted 0] [dict get $expected left]]
    lappend problems {*}[end_problems $name right [lindex $sorted end] [dict get $expected right]]
    return $problems
}

# Check one layout against its expected rows; returns a list of problems
proc dummycheck::check {mag rows} {
    if {$rows eq ""} {
        return [list "no dummy rows are expected for this layout"]
    }
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] dummycheck-[pid]-[file rootname [file tail $mag]]]
    file delete -force $dir
    try {
        lassign [extract $mag $dir] devices unit
    } on error message {
        return [list $message]
    } finally {
        file delete -force $dir
    }
    if {$devices eq ""} {
        return [list "the extraction holds no device"]
    }

    # group the devices into rows by their y, bottom row first
    set found [dict create]
    foreach device $devices {
        dict lappend found [dict get $device y] $device
    }
    set ys [lsort -integer [dict keys $found]]
    if {[llength $ys] != [llength $rows]} {
        return [list "[llength $ys] device rows found, expected [llength $rows]"]
    }
    set problems {}
    set number 0
    foreach y $ys expected $rows {
        incr number
        lappend problems {*}[check_row "row $number" [dict get $found $y] $expected $unit]
    }
    return $problems
}

proc dummycheck::main {argv} {
    variable root
    uplevel #0 [list source [file join $root primitives generate.tcl]]
    set jobs {}
    if {[lindex $argv 0] eq "-cell"} {
        if {[llength $argv] != 3} {
            error "usage: dummycheck.tcl ?-cell CELL LAYOUT.mag? ?CELL ...?"
        }
        lassign $argv - cell mag
        lappend jobs [list [file rootname [file tail $mag]] $mag [::lemur::dummies $cell]]
    } else {
        set names $argv
        if {$names eq ""} {
            foreach cell [dict keys $::lemur::cells] {
                if {[::lemur::dummies $cell] ne ""} { lappend names $cell }
            }
            if {$names eq ""} {
                error "no generated cell has dummy rows"
            }
        }
        foreach cell $names {
            lappend jobs [list $cell [file join $root build mag $cell.mag] [::lemur::dummies $cell]]
        }
    }
    set failed 0
    foreach job $jobs {
        lassign $job name mag rows
        set problems [check $mag $rows]
        if {$problems eq ""} {
            puts "dummycheck $name: pass"
        } else {
            incr failed
            foreach problem $problems {
                puts "dummycheck $name: FAIL: $problem"
            }
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dummycheck::main $argv} failed]} {
        puts "dummycheck: FAIL: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
