# Repeated builds and the guard-ring extraction

source [file join $root primitives generate.tcl]

# Layout text of a .mag file without its timestamp line
proc layout_text {path} {
    set f [open $path]
    set lines [lsearch -all -inline -not -glob [split [read $f] \n] "timestamp *"]
    close $f
    return [join $lines \n]
}

test "a second build gives the same layout text" {
    set first [testlib::tempdir first]
    set second [testlib::tempdir second]
    foreach dir [list $first $second] {
        lassign [testlib::magic primitives/build.tcl [list LEMUR_OUT $dir]] code output
        expect {$code == 0} "build failed: $output"
    }
    set names [dict keys $lemur::cells]
    foreach cell $names {
        set a [layout_text [file join $first mag $cell.mag]]
        set b [layout_text [file join $second mag $cell.mag]]
        expect {$a eq $b} "$cell differs between two builds"
        expect {[string length $a] > 1000} "$cell has almost no layout"
    }
    file delete -force $first $second
}

# Nets of an extracted cell from its .ext file, substrate included
proc extracted_nets {path} {
    set f [open $path]
    set nets {}
    foreach line [split [read $f] \n] {
        # the p-substrate outside an n-well ring is a net of its own
        if {[regexp {^(node|substrate) "([^"]*)"} $line -> kind name]} {
            if {$kind eq "substrate" && $name eq "VSUBS"} { continue }
            lappend nets $name
        }
    }
    close $f
    return $nets
}

# Stand-in for the signoff lvs of a ring: one net named B and no device
proc ring_is_one_net {dir cell} {
    set nets [extracted_nets [file join $dir $cell.ext]]
    expect {$nets eq "B"} "$cell has nets {$nets}, expected only B"
    set f [open [file join $dir $cell.spice]]
    set text [read $f]
    close $f
    set devices [regexp -all -line {^[XMRCD]} $text]
    expect {$devices == 0} "$cell has $devices devices"
}

set rings [dict keys [dict filter $lemur::cells script {cell params} {expr {[dict get $params kind] eq "guardring"}}]]
set ringdir [testlib::tempdir rings]
lassign [testlib::magic tests/extract.tcl [list LEMUR_OUT $ringdir LEMUR_MAG [file normalize build/mag] LEMUR_CELLS $rings]] code output
foreach cell $rings {
    test "$cell extracts as the single net B" {
        expect {$code == 0} "extraction failed: $output"
        ring_is_one_net $ringdir $cell
    }
}
test "a ring split in two is refused" {
    expect_error "*has nets {B B_2}*" {ring_is_one_net tests/cases guardring_split}
}
