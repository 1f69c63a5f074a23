# Cell generation

namespace eval lemur {
    variable home [file dirname [file normalize [info script]]]
}
foreach part {core guardring ccpair mirror tgate mimarray netlist sizes} {
    source [file join $lemur::home $part.tcl]
}

# Check a cell's parameters without drawing
proc lemur::check {kind params} {
    switch -- $kind {
        guardring { check_ring {*}$params }
        ccpair    { check_ccpair {*}$params }
        mirror    { check_mirror {*}$params }
        tgate     { check_tgate {*}$params }
        mimarray  { check_mimarray {*}$params }
        default   { fail "unknown primitive '$kind'" }
    }
}

# Draw one cell and write its layout, GDS and netlist under out
proc lemur::generate {cell kind params out} {
    check $kind $params
    set out [file normalize $out]
    set text [netlist $cell $kind $params]
    foreach sub {mag gds netlist} {
        file mkdir [file join $out $sub]
        file delete -force [file join $out $sub $cell.[dict get {mag mag gds gds netlist spice} $sub]]
    }

    # draw into a fresh cell
    load $cell -silent
    select top cell
    erase *
    switch -- $kind {
        guardring {
            lassign $params width height tap
            ring 0 0 $width $height $tap B
        }
        ccpair - mirror - tgate - mimarray {
            $kind {*}$params
        }
    }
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

