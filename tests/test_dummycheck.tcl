# Dummy check

source [file join $root checks dummycheck.tcl]
source [file join $root primitives generate.tcl]

# Run the check as a command; returns {code output}
proc dummycheck_run {args} {
    set code [catch {exec tclsh checks/dummycheck.tcl {*}$args 2>@1} output]
    return [list $code $output]
}

# The check must fail on a case with a message matching the pattern
proc dummy_refused {cell mag pattern} {
    lassign [dummycheck_run -cell $cell $mag] code output
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*$pattern*" $output]} "no '$pattern' in: $output"
}

# Layout text of a .mag file without its timestamp line
proc dummy_layout_text {path} {
    set f [open $path]
    set lines [lsearch -all -inline -not -glob [split [read $f] \n] "timestamp *"]
    close $f
    return [join $lines \n]
}

# expected rows against counts worked out from the patterns
test "dummycheck: ccpair_medium has two rows of ABBA with a dummy at each end" {
    # 8 fingers a device over 2 rows is 2 finger pairs a device in each row:
    # ABBA, 8 fingers and 2 dummies
    set rows [lemur::dummies ccpair_medium]
    expect {[llength $rows] == 2} "[llength $rows] rows, expected 2"
    foreach row $rows {
        expect {[dict get $row devices] == 10} "[dict get $row devices] devices, expected 10"
        expect {[dict get $row left] eq "S" && [dict get $row right] eq "S"} "dummies on [dict get $row left] and [dict get $row right]"
        expect {[dict get $row w] == 2 && [dict get $row l] == 1} "W [dict get $row w] L [dict get $row l]"
        expect {[dict get $row type] eq "nfet_g5v0d10v5"} "type [dict get $row type]"
    }
}
test "dummycheck: a 2-row pair of 4 fingers a device has rows of AB and BA" {
    # 1 finger pair a device in each row: 4 fingers and 2 dummies
    set rows [lemur::ccpair::dummies {type nfet_g5v0d10v5 w 1 l 0.5 fingers 4 rows 2}]
    expect {[llength $rows] == 2} "[llength $rows] rows, expected 2"
    expect {[lmap row $rows {dict get $row devices}] eq "6 6"} "devices [lmap row $rows {dict get $row devices}], expected 6 6"
}
test "dummycheck: mirror_ratio4 has one row of O O R O O with its dummies" {
    # 1 reference pair and 4 output pairs: 10 fingers and 2 dummies
    set rows [lemur::dummies mirror_ratio4]
    expect {[llength $rows] == 1} "[llength $rows] rows, expected 1"
    set row [lindex $rows 0]
    expect {[dict get $row devices] == 12} "[dict get $row devices] devices, expected 12"
    expect {[dict get $row left] eq "S" && [dict get $row right] eq "S"} "dummies on [dict get $row left] and [dict get $row right]"
}
test "dummycheck: a switch and a ring have no dummy rows" {
    expect {[lemur::dummies tgate_w1] eq ""}
    expect {[lemur::dummies guardring_small] eq ""}
}
test "dummycheck: an unknown cell has no expected rows" {
    expect_error "*unknown cell 'nokit'*" {lemur::dummies nokit}
}

# planted defects and the cell as generated
test "dummycheck: ccpair_medium without the poly of the lower row's right dummy" {
    dummy_refused ccpair_medium tests/cases/dummy_removed_ccpair_medium.mag "row 1 right end is not a dummy on S: gate GA"
}
test "dummycheck: mirror_p_ratio1 without the poly of its left dummy" {
    dummy_refused mirror_p_ratio1 tests/cases/dummy_removed_mirror_p_ratio1.mag "row 1 left end is not a dummy on S: gate D1"
}
test "dummycheck: a removed dummy leaves a row short of one device" {
    dummy_refused ccpair_medium tests/cases/dummy_removed_ccpair_medium.mag "row 1 has 9 devices, expected 10"
}
test "dummycheck: a dummy gate on GB" {
    dummy_refused ccpair_small tests/cases/dummy_wrong_net.mag "row 1 left end is not a dummy on S: gate GB"
}
test "dummycheck: ccpair_small as generated passes" {
    lassign [dummycheck_run -cell ccpair_small tests/cases/dummy_ok.mag] code output
    expect {$code == 0} $output
    expect {[string match "*dummycheck dummy_ok: pass*" $output]} $output
}
test "dummycheck: a layout of another size" {
    dummy_refused mirror_ratio1 tests/cases/dummy_ok.mag "has W 1.000, expected 2.000"
}

# layouts that cannot be checked
test "dummycheck: a missing file" { dummy_refused ccpair_small tests/cases/nokit.mag "no layout at" }
test "dummycheck: a garbled layout file" { dummy_refused ccpair_small tests/cases/garbled.mag "cannot be read" }
test "dummycheck: a cell without dummy rows" { dummy_refused tgate_w1 build/mag/tgate_w1.mag "no dummy rows are expected" }
test "dummycheck: a layout without devices" { dummy_refused ccpair_small build/mag/guardring_small.mag "the extraction holds no device" }
test "dummycheck: a layout that holds a subcell" {
    set dir [testlib::tempdir hier]
    set script [file join $dir hier.tcl]
    set f [open $script w]
    puts $f [join [list \
        "load hier -silent" \
        "box 0 0 10 10" \
        [list getcell [file normalize tests/cases/dummy_ok.mag]] \
        [list save [file join $dir hier.mag]] \
        "quit -noprompt"] \n]
    close $f
    lassign [testlib::magic $script] code output
    expect {$code == 0} "the layout was not written: $output"
    dummy_refused ccpair_small [file join $dir hier.mag] "holds subcells"
    file delete -force $dir
}
test "dummycheck: a garbled device line" {
    set dir [testlib::tempdir ext]
    set f [open [file join $dir garbled.ext] w]
    puts $f {device msubckt sky130_fd_pr__nfet_g5v0d10v5 68 0 69 1 l=100 "B" "S"}
    close $f
    expect_error "*cannot read 'device msubckt*" {dummycheck::read_ext [file join $dir garbled.ext]}
    file delete -force $dir
}

# every built pair and mirror must pass, and no other cell is checked
lassign [dummycheck_run] code output
set checked [lmap line [split $output \n] {
    if {![regexp {^dummycheck (\S+):} $line -> cell]} { continue }
    set cell
}]
set paired [dict keys [dict filter $lemur::cells script {cell params} {expr {[dict get $params kind] in {ccpair mirror}}}]]
test "dummycheck: exactly the pairs and mirrors are checked" {
    expect {[lsort -unique $checked] eq [lsort $paired]} "checked {[lsort -unique $checked]}"
    expect {$code == 0} $output
}
foreach cell $paired {
    test "dummycheck: $cell passes" {
        expect {[string match "*dummycheck $cell: pass*" $output]} [join [lsearch -all -inline [split $output \n] "*$cell*"] "; "]
    }
}

test "dummycheck: the case layouts regenerate unchanged" {
    set dir [testlib::tempdir dummycases]
    lassign [testlib::magic tests/cases/make_dummy_cases.tcl [list LEMUR_OUT $dir]] code output
    expect {$code == 0} "generation failed: $output"
    foreach name {dummy_ok dummy_removed_ccpair_medium dummy_removed_mirror_p_ratio1 dummy_wrong_net} {
        set fresh [file join $dir $name.mag]
        expect {[file exists $fresh]} "no $name.mag was written"
        expect {[dummy_layout_text $fresh] eq [dummy_layout_text tests/cases/$name.mag]} "$name.mag differs from its regenerated layout"
    }
    file delete -force $dir
}
