# Small test library

namespace eval testlib {
    variable passed 0
    variable failed 0
    variable missed {}
    variable misses {}
    variable magic_rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# Record one result
proc testlib::record {name ok {detail ""}} {
    variable passed
    variable failed
    variable missed
    variable misses
    if {$ok} {
        incr passed
        puts "  pass  $name"
    } elseif {$name in $misses} {
        lappend missed $name
        puts "  miss  $name (listed in tests/misses)"
        if {$detail ne ""} { puts "        $detail" }
    } else {
        incr failed
        puts "  FAIL  $name"
        if {$detail ne ""} { puts "        $detail" }
    }
}

# Run a test body; it passes unless it raises an error
proc test {name body} {
    if {[catch {uplevel 1 $body} message]} {
        testlib::record $name 0 $message
    } else {
        testlib::record $name 1
    }
}

# Raise an error unless a condition holds
proc expect {condition {message ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        if {$message eq ""} { set message "expected $condition" }
        error $message
    }
}

# Run a command that must fail with a message matching a pattern
proc expect_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
    return $message
}

# Run a Tcl script in Magic with environment settings; returns {code output}
proc testlib::magic {script {settings {}}} {
    variable magic_rc
    set pairs [lmap {key value} $settings {string cat $key = $value}]
    set code [catch {exec env {*}$pairs magic -dnull -noconsole -rcfile $magic_rc $script < /dev/null 2>@1} output]
    return [list $code $output]
}

# Write a layout that holds other layouts as subcells; returns its path
#
# Each placement is {LAYOUT.mag X Y}, the place of the subcell's origin in
# um. Magic names the instances CELL_0, CELL_1 and so on in that order.
proc testlib::hierarchy {dir name placements} {
    set lines [list [list cd $dir] "load $name -silent"]
    foreach placement $placements {
        lassign $placement path x y
        lappend lines "box ${x}um ${y}um ${x}um ${y}um" [list getcell [file normalize $path] child 0 0]
    }
    lappend lines "save $name" "quit -noprompt"
    set script [file join $dir $name.tcl]
    set f [open $script w]
    puts $f [join $lines \n]
    close $f
    lassign [magic $script] code output
    if {$code != 0 || ![file exists [file join $dir $name.mag]]} {
        error "the layout $name was not written: $output"
    }
    return [file join $dir $name.mag]
}

# Lines of a case file, less blank lines and comments
proc testlib::lines {path} {
    set f [open $path]
    set lines {}
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend lines $line
    }
    close $f
    return $lines
}

# A fresh temporary folder
proc testlib::tempdir {tag} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lemur-[pid]-$tag]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# A copy of some folders of the project in a fresh folder, with a fault patch applied
proc testlib::patched_copy {tag patch folders} {
    set dir [tempdir $tag]
    foreach folder $folders {
        file copy $folder [file join $dir $folder]
    }
    if {[catch {exec patch -p1 -d $dir < $patch 2>@1} output]} {
        error "the patch does not apply: $output"
    }
    return $dir
}

# Extract one built cell of a copy in Magic; returns its netlist
proc testlib::extract_copy {dir cell} {
    lassign [magic [file join $dir tests extract.tcl] [list LEMUR_OUT [file join $dir extracted] \
        LEMUR_CELLS $cell LEMUR_MAG [file join $dir build mag]]] code output
    if {$code != 0} {
        error "the patched $cell was not extracted: $output"
    }
    return [file join $dir extracted $cell.spice]
}

# Print the closing line and return the exit code
proc testlib::summary {} {
    variable passed
    variable failed
    variable missed
    if {[llength $missed] > 0} {
        puts "listed misses that failed: [join $missed {, }]"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0 ? 1 : 0}]
}
