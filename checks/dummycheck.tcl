#!/usr/bin/env tclsh
# Dummy device check

namespace eval dummycheck {
    # W and L closer than this, in um, are equal; the grid step is 0.005
    variable tolerance 0.001
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $dummycheck::root checks manifest.tcl]

# Devices of a .ext file as dicts {class model x y w l gate terminals}
#
# Positions, W and L are in Magic's internal units. The first quoted name of
# a device line is its body, the second its gate and the rest its terminals.
# Resistors carry no W, so W and L are required of transistors only.
proc dummycheck::read_ext {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set devices {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} { continue }
        if {![regexp {^device\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$} $line -> class model x y rest]} {
            error "$path: cannot read '$line'"
        }
        set w ""
        set l ""
        regexp {(?:^|\s)w=(\d+)(?:\s|$)} $rest -> w
        regexp {(?:^|\s)l=(\d+)(?:\s|$)} $rest -> l
        set names [lmap {match name} [regexp -all -inline {"([^"]*)"} $rest] {set name}]
        if {[llength $names] < 3 || ($class eq "msubckt" && ($w eq "" || $l eq ""))} {
            error "$path: cannot read '$line'"
        }
        lappend devices [dict create class $class model $model x $x y $y w $w l $l \
            gate [lindex $names 1] terminals [lrange $names 2 end]]
    }
    return $devices
}

# Names of the nodes of a .ext file, labels and merged labels among them
proc dummycheck::read_nodes {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set nodes {}
    foreach line [split $text \n] {
        if {[regexp {^node\s+"([^"]*)"} $line -> name]} {
            lappend nodes $name
        } elseif {[regexp {^equiv\s+"([^"]*)"\s+"([^"]*)"} $line -> first second]} {
            lappend nodes $first $second
        }
    }
    return [lsort -unique $nodes]
}

# Extract a layout through Magic; returns its devices, its nets and the um per unit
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
    set ext [file join $dir layout.ext]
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
    return [list [read_ext $ext] [read_nodes $ext] $unit]
}

# Extract a layout in a scratch folder that is removed afterwards
proc dummycheck::extraction {mag} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] dummycheck-[pid]-[file rootname [file tail $mag]]]
    file delete -force $dir
    try {
        return [extract $mag $dir]
    } finally {
        file delete -force $dir
    }
}

# Expected rows of a generated cell, given by name, or of a parameter dict
proc dummycheck::rows_of {spec} {
    if {[llength $spec] == 1} {
        return [::lemur::dummies $spec]
    }
    ::lemur::check $spec
    set kind [::lemur::kind_of $spec]
    if {[namespace which -command ::lemur::${kind}::dummies] eq ""} {
        return {}
    }
    return [::lemur::${kind}::dummies $spec]
}

# Window {x0 y0 x1 y1} in um from its text
proc dummycheck::parse_window {text} {
    if {[llength $text] != 4} {
        error "cannot read the window '$text', expected {X0 Y0 X1 Y1} in um"
    }
    foreach value $text {
        if {![string is double -strict $value]} {
            error "cannot read the window '$text', expected {X0 Y0 X1 Y1} in um"
        }
    }
    lassign $text x0 y0 x1 y1
    if {$x0 >= $x1 || $y0 >= $y1} {
        error "the window '$text' is empty"
    }
    return $text
}

# Net map from words FROM=TO, as a dict from a row's net to a layout net
proc dummycheck::parse_nets {words} {
    set map [dict create]
    foreach word $words {
        if {![regexp {^([^=\s]+)=([^=\s]+)$} $word -> from to]} {
            error "cannot read the net map entry '$word', expected FROM=TO"
        }
        dict set map $from $to
    }
    return $map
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

# Check an extraction against expected rows; returns a list of problems
#
# window is {x0 y0 x1 y1} in um, or empty for the whole layout, and nets
# maps the dummy nets of the rows onto the nets of the layout.
proc dummycheck::check_extraction {extraction rows {window ""} {nets {}}} {
    lassign $extraction devices nodes unit
    if {$rows eq ""} {
        return [list "no dummy rows are expected for this layout"]
    }
    if {$devices eq ""} {
        return [list "the extraction holds no device"]
    }

    # map the dummy nets of the rows onto the layout
    set ends [lsort -unique [concat {*}[lmap row $rows {list [dict get $row left] [dict get $row right]}]]]
    set problems {}
    dict for {from to} $nets {
        if {$from ni $ends} {
            lappend problems "the net map names $from, which ends no expected row"
        }
        if {$to ni $nodes} {
            lappend problems "the net map names $to, which is no net of the layout"
        }
    }
    if {$problems ne ""} {
        return $problems
    }
    set rows [lmap row $rows {
        foreach side {left right} {
            if {[dict exists $nets [dict get $row $side]]} {
                dict set row $side [dict get $nets [dict get $row $side]]
            }
        }
        set row
    }]

    # keep the devices whose place lies in the window
    if {$window ne ""} {
        lassign $window x0 y0 x1 y1
        set inside {}
        foreach device $devices {
            set x [expr {[dict get $device x] * $unit}]
            set y [expr {[dict get $device y] * $unit}]
            if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
                lappend inside $device
            }
        }
        if {$inside eq ""} {
            return [list "the window {$window} holds no device"]
        }
        set devices $inside
    }

    # refuse any device but a transistor, then group the rows by y, bottom row first
    set found [dict create]
    foreach device $devices {
        if {[dict get $device class] ne "msubckt"} {
            lappend problems [format "%s at (%.3f, %.3f) is not a transistor" [dict get $device model] \
                [expr {[dict get $device x] * $unit}] [expr {[dict get $device y] * $unit}]]
            continue
        }
        dict lappend found [dict get $device y] $device
    }
    if {$problems ne ""} {
        return $problems
    }
    set ys [lsort -integer [dict keys $found]]
    if {[llength $ys] != [llength $rows]} {
        return [list "[llength $ys] device rows found, expected [llength $rows]"]
    }
    set number 0
    foreach y $ys expected $rows {
        incr number
        lappend problems {*}[check_row "row $number" [dict get $found $y] $expected $unit]
    }
    return $problems
}

# Pairs of a layout's manifest, each {name rows window nets}
#
# The rows of a pair are a generated cell's name or a parameter dict, its
# window is {x0 y0 x1 y1} in um and its nets are FROM=TO words.
proc dummycheck::manifest_pairs {path} {
    set manifest [manifest::read $path]
    return [lmap pair [dict get $manifest pairs] {
        lassign $pair name rows window nets
        if {[catch {
            list $name [rows_of $rows] [parse_window $window] [parse_nets $nets]
        } result]} {
            error "$path: pair $name: $result"
        }
        set result
    }]
}

# Jobs of a command line, each {name layout rows window nets}
proc dummycheck::jobs {argv} {
    variable root
    set usage [join {
        "usage: dummycheck.tcl ?CELL ...?"
        "   or: dummycheck.tcl ?-cell CELL | -params PARAMS? ?-window {X0 Y0 X1 Y1}? ?-nets {FROM=TO ...}? LAYOUT.mag"
        "   or: dummycheck.tcl -manifest MANIFEST LAYOUT.mag"
    } \n]

    # check generated cells by name, all of those with rows by default
    if {[string index [lindex $argv 0] 0] ne "-"} {
        set names $argv
        if {$names eq ""} {
            foreach cell [dict keys $::lemur::cells] {
                if {[::lemur::dummies $cell] ne ""} { lappend names $cell }
            }
            if {$names eq ""} {
                error "no generated cell has dummy rows"
            }
        }
        return [lmap cell $names {
            list $cell [file join $root build mag $cell.mag] [::lemur::dummies $cell] {} {}
        }]
    }

    # read the options before the layout
    if {[llength $argv] % 2 != 1} {
        error $usage
    }
    set options [lrange $argv 0 end-1]
    set mag [lindex $argv end]
    foreach key [dict keys $options] {
        if {$key ni {-cell -params -window -nets -manifest}} {
            error "unknown option $key\n$usage"
        }
    }
    set given {}
    foreach key {-cell -params -manifest} {
        if {[dict exists $options $key]} { lappend given $key }
    }
    if {[llength $given] != 1} {
        error "give exactly one of -cell, -params and -manifest\n$usage"
    }
    set layout [file rootname [file tail $mag]]
    if {$given eq "-manifest"} {
        if {[dict exists $options -window] || [dict exists $options -nets]} {
            error "-window and -nets come from the manifest\n$usage"
        }
        return [lmap pair [manifest_pairs [dict get $options -manifest]] {
            lassign $pair name rows window nets
            list $layout/$name $mag $rows $window $nets
        }]
    }
    set rows [rows_of [dict get $options $given]]
    set window ""
    if {[dict exists $options -window]} {
        set window [parse_window [dict get $options -window]]
    }
    set nets {}
    if {[dict exists $options -nets]} {
        set nets [parse_nets [dict get $options -nets]]
    }
    return [list [list $layout $mag $rows $window $nets]]
}

proc dummycheck::main {argv} {
    variable root
    uplevel #0 [list source [file join $root primitives generate.tcl]]

    # a manifest that cannot be read fails its layout, and one that lists no
    # pair leaves nothing to check
    set layout [file rootname [file tail [lindex $argv end]]]
    if {[catch {jobs $argv} jobs]} {
        if {"-manifest" ni $argv} {
            error $jobs
        }
        puts "dummycheck $layout: FAIL: $jobs"
        return 1
    }
    if {$jobs eq ""} {
        puts "dummycheck $layout: no pair in the manifest, nothing to check"
        return 0
    }

    # extract each layout once, however many windows it is checked in
    set extracted [dict create]
    set failed 0
    foreach job $jobs {
        lassign $job name mag rows window nets
        if {$rows eq ""} {
            set problems [list "no dummy rows are expected for this layout"]
        } else {
            if {![dict exists $extracted $mag]} {
                try {
                    dict set extracted $mag [list ok [extraction $mag]]
                } on error message {
                    dict set extracted $mag [list error $message]
                }
            }
            lassign [dict get $extracted $mag] status result
            if {$status eq "ok"} {
                set problems [check_extraction $result $rows $window $nets]
            } else {
                set problems [list $result]
            }
        }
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
