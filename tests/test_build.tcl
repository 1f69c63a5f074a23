# Layout build entry

source [file join $root checks manifest.tcl]

# A project folder of its own, with the build entry, the manifest writer and
# the given layout sources; returns its path
proc build_tree {sources} {
    set dir [testlib::tempdir build_tree]
    file mkdir [file join $dir layout] [file join $dir checks]
    file copy layout/build.tcl [file join $dir layout build.tcl]
    file copy checks/manifest.tcl [file join $dir checks manifest.tcl]
    dict for {name text} $sources {
        set f [open [file join $dir layout $name.tcl] w]
        puts $f $text
        close $f
    }
    return $dir
}

# Run the build entry of a tree on one cell; returns {code output}
proc build_run {dir cell} {
    return [testlib::magic [file join $dir layout build.tcl] [list CELL $cell OUT [file join $dir out]]]
}

# A layout of one metal2 port beside a subcell, whose result is changed by a script
proc sample_source {change} {
    return [string map [list CHANGE $change] {
namespace eval sample {}
proc sample::build {} {
    load sample_child -silent
    select top cell
    erase *
    box 0um 0um 1um 1um
    paint metal1
    load sample -silent
    select top cell
    erase *
    box 0um 0um 0um 0um
    getcell sample_child child 0 0
    box 2um 0um 3um 1um
    paint metal2
    label A c metal2
    port make
    set result [dict create size {3 1} box {0 0 3 1} ports {A {metal2 2 0 3 1}} \
        manifest {rings {{B ptap bare}} sense {} ground {} driven {} lined {} pairs {}}]
    CHANGE
    return $result
}
}]
}

test "build: a layout with a subcell writes both cells, its GDS and its manifest" {
    set dir [build_tree [list sample [sample_source ""]]]
    lassign [build_run $dir sample] code output
    set out [file join $dir out]
    set files [lmap path {mag/sample.mag mag/sample_child.mag gds/sample.gds mag/sample.manifest} {
        expr {[file exists [file join $out $path]] ? $path : [continue]}
    }]
    set manifest ""
    if {[file exists [file join $out mag sample.manifest]]} {
        set manifest [manifest::read [file join $out mag sample.manifest]]
    }
    file delete -force $dir
    expect {$code == 0} $output
    expect {[string match "*built sample: 3.00 um x 1.00 um*" $output]} $output
    expect {[llength $files] == 4} "only $files were written"
    expect {[dict get $manifest rings] eq {{B ptap bare}} && [dict get $manifest pairs] eq ""} "manifest $manifest"
}
foreach {case change pattern} {
    "a result without a box" {dict unset result box} "build: sample::build returned no box"
    "a size of one number" {dict set result size 3} "build: sample::build returned the size '3', expected 2 numbers in um"
    "a port on a via" {dict set result ports A {via2 2 0 3 1}} "build: sample::build gave the port A as 'via2 2 0 3 1', expected {LAYER X0 Y0 X1 Y1} on metal1 to metal5"
    "no port" {dict set result ports {}} "build: sample::build returned no ports dict, or one without a port"
    "a manifest without rings" {dict set result manifest rings {}} "build: the manifest of sample lists no ring"
} {
    test "build: $case fails" {
        set dir [build_tree [list sample [sample_source $change]]]
        lassign [build_run $dir sample] code output
        set written [file exists [file join $dir out mag sample.manifest]]
        file delete -force $dir
        expect {$code != 0} "the build passed: $output"
        expect {[string match "*$pattern*" $output]} $output
        expect {!$written} "a manifest was written"
    }
}
test "build: a layout source without its build procedure fails" {
    set dir [build_tree {empty {namespace eval empty {}}}]
    lassign [build_run $dir empty] code output
    file delete -force $dir
    expect {$code != 0} "the build passed: $output"
    expect {[string match "*build: layout/empty.tcl defines no empty::build*" $output]} $output
}
test "build: a layout that stops with an error fails" {
    set dir [build_tree {broken {namespace eval broken {}
proc broken::build {} { error "lemur: no room for the pair" }}}]
    lassign [build_run $dir broken] code output
    file delete -force $dir
    expect {$code != 0} "the build passed: $output"
    expect {[string match "*build: lemur: no room for the pair*" $output]} $output
}
test "build: the entry is not a layout" {
    set dir [build_tree {}]
    lassign [build_run $dir build] code output
    file delete -force $dir
    expect {$code != 0} "the build passed: $output"
    expect {[string match "*build: no layout source at layout/build.tcl*" $output]} $output
}
test "build: a layout that does not exist fails" {
    set dir [testlib::tempdir build_out]
    lassign [testlib::magic layout/build.tcl [list CELL nokit OUT $dir]] code output
    file delete -force $dir
    expect {$code != 0} "the build passed: $output"
    expect {[string match "*build: no layout source at layout/nokit.tcl*" $output]} $output
}
test "build: a run without CELL fails" {
    lassign [testlib::magic layout/build.tcl] code output
    expect {$code != 0} "the build passed: $output"
    expect {[string match "*build: set CELL to the name of a layout*" $output]} $output
}
