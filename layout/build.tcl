# Layout build entry

# Build the cell named by CELL under OUT and write its views and manifest
proc build_layout {} {
    if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {
        error "set CELL to the name of a layout/NAME.tcl"
    }
    set cell $::env(CELL)
    set out build
    if {[info exists ::env(OUT)] && $::env(OUT) ne ""} { set out $::env(OUT) }
    set out [file normalize $out]
    set source [file join [file dirname [file normalize [info script]]] $cell.tcl]
    if {![file readable $source]} {
        error "no layout source at $source"
    }
    set mag [file join $out mag $cell.mag]
    set gds [file join $out gds $cell.gds]
    set manifest [file join $out mag $cell.manifest]
    file delete -force $mag $gds $manifest

    # draw the cell
    uplevel #0 [list source $source]
    if {[namespace which -command ::${cell}::build] eq ""} {
        error "$source defines no ${cell}::build"
    }
    set result [::${cell}::build]
    foreach key {size box ports manifest} {
        if {![dict exists $result $key]} {
            error "${cell}::build returned no $key"
        }
    }

    # save from inside the folder, because a path in save renames the cell
    file mkdir [file dirname $mag] [file dirname $gds]
    load $cell -silent
    set back [pwd]
    cd [file dirname $mag]
    save $cell
    cd $back
    gds write $gds

    # write the manifest, one key a line
    set f [open $manifest w]
    dict for {key value} [dict get $result manifest] {
        puts $f [list $key $value]
    }
    close $f

    lassign [dict get $result size] width height
    puts [format "built %s: %.2f um x %.2f um" $cell $width $height]
}

if {[catch {build_layout} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
