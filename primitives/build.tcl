# Build the primitive cells in Magic

source [file join [file dirname [file normalize [info script]]] generate.tcl]

# Build the cells named in LEMUR_CELLS, or all of them, under LEMUR_OUT
proc lemur::main {} {
    variable cells
    set out build
    set names {}
    if {[info exists ::env(LEMUR_OUT)]} { set out $::env(LEMUR_OUT) }
    if {[info exists ::env(LEMUR_CELLS)]} { set names $::env(LEMUR_CELLS) }
    if {$names eq ""} {
        set names [dict keys $cells]
    }
    foreach cell $names {
        if {![dict exists $cells $cell]} {
            fail "unknown cell '$cell'"
        }
        puts "building $cell"
        generate $cell [dict get $cells $cell] $out
    }
}

if {[catch {lemur::main} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
