# Layout build

namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $layout::root checks manifest.tcl]

# Check the result of a layout procedure against the layout contract
proc layout::check_result {cell result} {
    if {[catch {dict size $result}]} {
        error "${cell}::build returned no dict"
    }
    foreach key {size box ports manifest} {
        if {![dict exists $result $key]} {
            error "${cell}::build returned no $key"
        }
    }
    foreach key {size box} count {2 4} {
        set value [dict get $result $key]
        set numbers [expr {![catch {llength $value} length] && $length == $count}]
        foreach number [expr {$numbers ? $value : {}}] {
            if {![string is double -strict $number]} { set numbers 0 }
        }
        if {!$numbers} {
            error "${cell}::build returned the $key '$value', expected $count numbers in um"
        }
    }
    if {[catch {dict size [dict get $result ports]} count] || $count == 0} {
        error "${cell}::build returned no ports dict, or one without a port"
    }
    dict for {port shape} [dict get $result ports] {
        if {[catch {llength $shape} length] || $length != 5 || ![regexp {^metal[1-5]$} [lindex $shape 0]]} {
            error "${cell}::build gave the port $port as '$shape', expected {LAYER X0 Y0 X1 Y1} on metal1 to metal5"
        }
    }
    manifest::check [dict get $result manifest] "the manifest of $cell"
}

# Cells placed under a cell, at every depth
proc layout::descendants {cell} {
    set found {}
    foreach child [cellname list children $cell] {
        if {$child in $found} { continue }
        lappend found $child {*}[descendants $child]
    }
    return [lsort -unique $found]
}

# Build the layout named by CELL into the folder OUT
proc layout::main {} {
    variable root
    if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {
        error "set CELL to the name of a layout in layout/"
    }
    set cell $::env(CELL)
    set out build
    if {[info exists ::env(OUT)] && $::env(OUT) ne ""} { set out $::env(OUT) }
    set out [file normalize $out]
    set source [file join $root layout $cell.tcl]
    if {$cell eq "build" || ![file readable $source]} {
        error "no layout source at layout/$cell.tcl"
    }

    # draw the cell
    uplevel #0 [list source $source]
    if {[namespace which -command ::${cell}::build] eq ""} {
        error "layout/$cell.tcl defines no ${cell}::build"
    }
    set result [::${cell}::build]
    check_result $cell $result

    # save the cell and every cell under it, from inside the folder, because a
    # path in save renames the cell
    set mag [file join $out mag]
    file mkdir $mag [file join $out gds]
    set back [pwd]
    cd $mag
    foreach child [descendants $cell] {
        load $child
        save $child
    }
    load $cell
    save $cell
    cd $back
    gds write [file join $out gds $cell.gds]
    manifest::write [file join $mag $cell.manifest] [dict get $result manifest]
    lassign [dict get $result size] width height
    puts [format "built %s: %.2f um x %.2f um" $cell $width $height]
}

if {[catch {layout::main} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
