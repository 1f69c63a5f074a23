# Phase driver build and a row of five in Magic for the tests

if {[catch {
    set root $::env(LEMUR_ROOT)
    set out [file normalize $::env(LEMUR_OUT)]
    file mkdir $out
    cd $out

    # source the layout and note whether that drew anything
    set before [cellname list allcells]
    source [file join $root layout phase_driver.tcl]
    puts "sourced: [list [expr {[lsort $before] eq [lsort [cellname list allcells]]}]]"

    # build the cell and print what it returns
    set result [phase_driver::build]
    puts "result: [list $result]"
    save phase_driver

    # place five copies side by side, edge to edge, and flatten them
    set width [lindex [dict get $result size] 0]
    load driver_row -silent
    for {set i 0} {$i < 5} {incr i} {
        set x [expr {$i * $width}]
        box ${x}um 0um ${x}um 0um
        getcell phase_driver child 0 0
    }
    select top cell
    flatten driver_row_flat
    load driver_row_flat
    select top cell

    # run the full rules on the row
    drc style drc(full)
    drc check
    drc catchup
    puts "row drc: [drc list count total]"
    puts "row why: [list [drc listall why]]"
} message]} {
    puts stderr "phase_driver_row: $message"
    exit 1
}
quit -noprompt
