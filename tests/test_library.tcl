# The primitive library: kinds found by name, sizes and the sign-off cell list

source [file join $root primitives generate.tcl]

# Cell names of the cells = [...] list of a sign-off configuration
proc toml_cells {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {(?w)^\s*cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "$path: no cells = \[...\] list"
    }
    regsub -all {#[^\n]*} $body "" body
    set cells {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq ""} { continue }
        if {![regexp {^"(\w+)"$} $item -> name]} {
            error "$path: cannot read '$item' in the cells list"
        }
        lappend cells $name
    }
    if {[llength $cells] == 0} {
        error "$path: the cells list is empty"
    }
    return $cells
}

# Raise an error unless the cells of sizes.tcl are those of a configuration
proc same_cells {path} {
    set listed [toml_cells $path]
    set sized [dict keys $lemur::cells]
    set missing [lmap cell $sized {expr {$cell in $listed ? [continue] : $cell}}]
    set extra [lmap cell $listed {expr {$cell in $sized ? [continue] : $cell}}]
    expect {$missing eq "" && $extra eq ""} \
        "$path lacks {$missing} and lists {$extra} against primitives/sizes.tcl"
    expect {[llength [lsort -unique $listed]] == [llength $listed]} "$path lists a cell twice"
}

test "library: every kind file has a generated cell in sizes.tcl" {
    set used [lsort -unique [lmap params [dict values $lemur::cells] {dict get $params kind}]]
    expect {[llength $lemur::kinds] > 0 && $used eq [lsort $lemur::kinds]} "kinds {$lemur::kinds}, used in sizes.tcl {$used}"
}
test "library: every kind defines check, draw, netlist and rings" {
    foreach kind $lemur::kinds {
        foreach procedure {check draw netlist rings} {
            expect {[namespace which -command lemur::${kind}::$procedure] ne ""} "no lemur::${kind}::$procedure"
        }
    }
}
test "library: every size names a known kind and passes its check" {
    dict for {cell params} $lemur::cells {
        expect {[dict get $params kind] in $lemur::kinds} "$cell has the kind [dict get $params kind]"
        lemur::check $params
    }
}
test "library: sizes.tcl and signoff/primitives.toml list the same cells" {
    same_cells signoff/primitives.toml
}
test "library: a cells list that differs from sizes.tcl fails" {
    expect_error "*lacks {mimarray_6x6} and lists {nokit_cell}*" {same_cells tests/cases/primitives_short.toml}
}
test "library: a configuration without a cells list fails" {
    expect_error "*no cells = *list*" {same_cells tests/cases/primitives_nocells.toml}
}
test "library: a cells list with a name out of quotes fails" {
    expect_error "*cannot read 'guardring_medium'*" {same_cells tests/cases/primitives_garbled.toml}
}
test "library: a cells list that is never closed fails" {
    expect_error "*no cells = *" {same_cells tests/cases/primitives_unclosed.toml}
}

# rings and netlists come from the kinds by name
test "library: rings of each kind" {
    foreach {cell rings} {
        guardring_n_small {{B ntap bare}}
        ccpair_large {{B ptap devices}}
        mirror_p_ratio2 {{B ntap devices}}
        tgate_w2 {{VSS ptap devices} {VDD ntap devices}}
        mimarray_4x4 {}
    } {
        expect {[lemur::rings $cell] eq $rings} "$cell has the rings {[lemur::rings $cell]}, expected {$rings}"
    }
}
test "library: an unknown cell has no rings" {
    expect_error "lemur: unknown cell 'nokit'*" {lemur::rings nokit}
}
test "library: netlists from the parameters equal the built ones" {
    dict for {cell params} $lemur::cells {
        set f [open build/netlist/$cell.spice]
        set built [read $f]
        close $f
        expect {[lemur::netlist $cell $params] eq $built} "$cell netlist differs from build/netlist/$cell.spice"
    }
}
test "library: the netlist of an unknown kind is refused" {
    expect_error "lemur: unknown primitive 'nokit'*" {lemur::netlist bad_cell {kind nokit}}
}

# shared via stacks and device rows
test "library: the shared files are not kinds" {
    foreach part {core vias rows netlist rings} {
        expect {$part in $lemur::shared && $part ni $lemur::kinds} "$part is taken as a kind"
    }
}
test "library: a via stack that does not run upwards is refused" {
    expect_error "lemur: a via stack runs up from one of metal1, metal2, metal3, metal4 to a higher metal, got metal3 to metal2" {
        lemur::via_stack 0 0 metal3 metal2
    }
    expect_error "lemur: a via stack runs up*got li to metal2" {lemur::via_stack 0 0 li metal2}
    expect_error "lemur: a via stack runs up*got metal1 to metal6" {lemur::via_stack 0 0 metal1 metal6}
}
test "library: a device row with a strip net short, or gates on neither side, is refused" {
    expect_error "lemur: a row of 2 gates needs 3 strip nets, got 2" {
        lemur::device_row nfet_g5v0d10v5 2 0.5 0 {A B} {G G} above VSS
    }
    expect_error "lemur: the gates of a row go above or below it, got 'left'" {
        lemur::device_row nfet_g5v0d10v5 2 0.5 0 {A VSS B} {G G} left VSS
    }
}

# A via stack from metal1 to metal5 in Magic: alone, and joined to wiring at both ends
set dir [testlib::tempdir vias]
set script [file join $dir stack.tcl]
set f [open $script w]
puts $f [join [list \
    [list source [file normalize primitives/generate.tcl]] \
    "load alone -silent" \
    "lemur::via_stack 0 0 metal1 metal5" \
    "select top cell" "drc check" "drc catchup" \
    {puts "alone: [drc listall why]"} \
    "load joined -silent" \
    "lemur::via_stack 0 0 metal1 metal5" \
    "lemur::rect metal5 -1 -1 1 1" \
    "lemur::rect metal1 -0.5 -0.16 0.5 0.16" \
    "select top cell" "drc check" "drc catchup" \
    {puts "joined: [drc listall why]"} \
    "quit -noprompt"] \n]
close $f
lassign [testlib::magic $script] stack_code stack_output
file delete -force $dir
test "library: a via stack joined to metal1 and metal5 wiring is DRC clean" {
    expect {$stack_code == 0} $stack_output
    expect {[regexp -line {^joined: (.*)$} $stack_output -> errors] && $errors eq ""} "DRC errors: [lindex [regexp -inline -line {^joined: .*$} $stack_output] 0]"
}
test "library: a via stack alone leaves its metal5 pad under the least area" {
    expect {[regexp -line {^alone: (.*)$} $stack_output -> errors]} $stack_output
    expect {[string match "*Metal5 minimum area*" $errors] && ![string match "*Metal3*" $errors] && ![string match "*Metal4*" $errors]} "DRC errors: $errors"
}
