# Layout manifests

namespace eval manifest {
    variable keys {rings sense ground driven lined pairs}
    variable taps {ptap ntap}
    variable kinds {devices bare}
}

# Check the keys and the shape of each value of a manifest; returns it
#
# where names the manifest in the messages.
proc manifest::check {manifest where} {
    variable keys
    variable taps
    variable kinds
    if {[catch {dict size $manifest}]} {
        error "$where is not a list of keys and values"
    }
    foreach key [dict keys $manifest] {
        if {$key ni $keys} {
            error "$where has the unknown key '$key', expected [join $keys {, }]"
        }
    }
    foreach key $keys {
        if {![dict exists $manifest $key]} {
            error "$where lacks the key '$key'"
        }
        if {[catch {llength [dict get $manifest $key]}]} {
            error "$where: the $key '[dict get $manifest $key]' is not a list"
        }
    }

    # rings as {net tap kind}, at least one
    set rings [dict get $manifest rings]
    if {[llength $rings] == 0} {
        error "$where lists no ring"
    }
    foreach ring $rings {
        if {[catch {llength $ring} count] || $count != 3} {
            error "$where: cannot read the ring '$ring', expected {NET TAP KIND}"
        }
        lassign $ring net tap kind
        if {$tap ni $taps || $kind ni $kinds} {
            error "$where: the ring '$ring' needs a tap of [join $taps { or }] and a kind of [join $kinds { or }]"
        }
    }

    # lined nets among the sense nets
    foreach net [dict get $manifest lined] {
        if {$net ni [dict get $manifest sense]} {
            error "$where: the lined net '$net' is not a sense net"
        }
    }

    # pairs as {name rows window nets}
    foreach pair [dict get $manifest pairs] {
        if {[catch {llength $pair} count] || $count != 4} {
            error "$where: cannot read the pair '$pair', expected {NAME ROWS WINDOW NETS}"
        }
        lassign $pair name rows window nets
        if {[catch {dict size $rows}] || [catch {llength $window} corners] || $corners != 4 || [catch {llength $nets}]} {
            error "$where: cannot read the pair '$pair', expected {NAME ROWS WINDOW NETS}"
        }
    }
    return $manifest
}

# Read a manifest of one "key value" line a key
proc manifest::read {path} {
    if {![file readable $path]} {
        error "no manifest at $path"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    set manifest [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path: cannot read '$line', expected a key and one value"
        }
        lassign $line key value
        if {[dict exists $manifest $key]} {
            error "$path gives the key '$key' twice"
        }
        dict set manifest $key $value
    }
    return [check $manifest $path]
}

# Write a manifest, one "key value" line a key
proc manifest::write {path manifest} {
    variable keys
    check $manifest "the manifest of $path"
    set f [open $path w]
    foreach key $keys {
        puts $f [list $key [dict get $manifest $key]]
    }
    close $f
}
