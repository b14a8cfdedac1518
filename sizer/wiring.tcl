# wiring inductance of a cell's drawn routes

namespace eval ::gieps::wiring {
    variable nets {IN OUT MID X VSS}
}

# metal thickness in um by layer name, from the kit's interconnect description
proc ::gieps::wiring::thickness {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set layers [dict create]
    foreach {- name value} [regexp -all -inline {CONDUCTOR\s+(\S+)\s+\{[^\}]*THICKNESS=([0-9.eE+-]+)} $text] {
        dict set layers $name $value
    }
    if {[dict size $layers] == 0} {
        error "$path holds no conductor thickness"
    }
    return $layers
}

proc ::gieps::wiring::itf {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]
}

# partial self-inductance of a rectangular bar in H (Grover), sizes in um
proc ::gieps::wiring::bar {length width thickness} {
    set sum [expr {$width + $thickness}]
    set value [expr {2e-7 * $length * 1e-6 * (log(2.0 * $length / $sum) + 0.5 + 0.2235 * $sum / $length)}]
    if {!($value > 0)} {
        error "a bar of $length by $width by $thickness um gives no positive inductance"
    }
    return $value
}

# the layout's route file: NET length_um width_um layer, one line per segment
proc ::gieps::wiring::routes {path layers} {
    variable nets
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set henries [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields net length width layer
        if {[llength $fields] != 4 || $net ni $nets
                || ![string is double -strict $length] || !($length > 0)
                || ![string is double -strict $width] || !($width > 0)
                || ![dict exists $layers $layer]} {
            error "$path:$number: not a route line: $line"
        }
        set value [bar $length $width [dict get $layers $layer]]
        if {[dict exists $henries $net]} {
            set value [expr {$value + [dict get $henries $net]}]
        }
        dict set henries $net $value
    }
    foreach net $nets {
        if {![dict exists $henries $net]} {
            error "$path has no route for $net"
        }
    }
    return $henries
}
