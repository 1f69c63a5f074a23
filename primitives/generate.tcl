# Cell generation
#
# Sourcing this file loads the whole library: the shared parts, every kind
# file of primitives/ and the sizes. A kind file KIND.tcl defines
# lemur::KIND::check, draw, netlist and rings, which are found by name.

namespace eval lemur {
    variable home [file dirname [file normalize [info script]]]

    # Files of primitives/ that are not a kind of primitive
    variable shared {build core generate netlist rings rows sizes vias}
}

# Source the shared parts, every kind file and the sizes
apply {{} {
    set home $::lemur::home
    foreach part {core vias rows netlist rings} {
        source [file join $home $part.tcl]
    }
    set ::lemur::kinds {}
    foreach path [lsort [glob -directory $home *.tcl]] {
        set kind [file rootname [file tail $path]]
        if {$kind in $::lemur::shared} { continue }
        source $path
        foreach procedure {check draw netlist rings} {
            if {[namespace which -command ::lemur::${kind}::$procedure] eq ""} {
                error "lemur: primitives/$kind.tcl defines no lemur::${kind}::$procedure"
            }
        }
        lappend ::lemur::kinds $kind
    }
    source [file join $home sizes.tcl]
} ::}

# Check a cell's parameter dict without drawing
proc lemur::check {params} {
    set kind [kind_of $params]
    return [::lemur::${kind}::check $params]
}

# Draw one cell and write its layout, GDS and netlist under out
proc lemur::generate {cell params out} {
    set kind [kind_of $params]
    check $params
    set out [file normalize $out]
    set text [netlist $cell $params]
    foreach sub {mag gds netlist} {
        file mkdir [file join $out $sub]
        file delete -force [file join $out $sub $cell.[dict get {mag mag gds gds netlist spice} $sub]]
    }

    # draw into a fresh cell
    load $cell -silent
    select top cell
    erase *
    ::lemur::${kind}::draw $params

    # save from inside the folder, because a path in save renames the cell
    select top cell
    set back [pwd]
    cd [file join $out mag]
    save $cell
    cd $back
    gds write [file join $out gds $cell.gds]
    set f [open [file join $out netlist $cell.spice] w]
    puts -nonewline $f $text
    close $f
}
