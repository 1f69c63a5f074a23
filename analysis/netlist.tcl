# Reader of the csamp and front-end netlists: devices, sizes and the trim string

namespace eval netlist {}

# Fail with a message that names this script
proc netlist::fail {message} {
    error "netlist: $message"
}

# Devices of one subcircuit of a netlist as a dict from instance to {nodes model params}
proc netlist::read_netlist {path {cell csamp}} {
    if {![file readable $path]} {
        fail "no netlist at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f

    # join continuation lines and drop quoted expressions, which hold spaces
    set text [regsub -all {\n\+} $text " "]
    set text [regsub -all {'[^']*'} $text "expression"]
    set inside 0
    set devices [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {!$inside} { continue }
        if {[string tolower [lindex $words 0]] eq ".ends"} { break }
        if {![string match -nocase X* [lindex $words 0]]} { continue }
        set params [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]\w*)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        dict set devices [string toupper [lindex $words 0]] [list [lrange $nodes 0 end-1] $model $params]
    }
    if {!$inside} {
        fail "$path holds no subcircuit $cell"
    }
    return $devices
}

# One numeric parameter of one device
proc netlist::param {devices name key {default ""}} {
    if {![dict exists $devices $name]} {
        fail "the netlist has no device $name"
    }
    set params [lindex [dict get $devices $name] 2]
    if {![dict exists $params $key]} {
        if {$default ne ""} { return $default }
        fail "device $name has no parameter $key"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        fail "device $name has $key='$value', not a number"
    }
    return $value
}

# Sizes of the amplifier from its netlist
proc netlist::sizes {devices} {
    set sizes [dict create]
    foreach {key name} {pair XM1 second XM3 enable XM11 trim XMS0} {
        dict set sizes $key [list [param $devices $name w] [param $devices $name l] [param $devices $name m 1]]
    }
    foreach {key name} {c1 XC1 cm XCM1 c3 XC3} {
        dict set sizes $key [list [param $devices $name w] [param $devices $name l]]
    }
    foreach {key name} {rz XRZ1 rt1 XRT1 rcm0 XRCM0 rcm1 XRCM1 rcm2 XRCM2 rcm3 XRCM3} {
        dict set sizes $key [param $devices $name l]
    }
    return $sizes
}

# Trim-string length in um at a code; a set bit shorts its segment
proc netlist::rcm_length {sizes code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        fail "trim code '$code' is not a whole number from 0 to 7"
    }
    set length [dict get $sizes rcm0]
    foreach bit {0 1 2} key {rcm1 rcm2 rcm3} {
        if {!(($code >> $bit) & 1)} {
            set length [expr {$length + [dict get $sizes $key]}]
        }
    }
    return $length
}
