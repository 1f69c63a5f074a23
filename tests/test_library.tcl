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
