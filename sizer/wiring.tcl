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

# The layout's route file has one line per drawn segment, NET ROLE length_um
# width_um layer. A port segment lies between the port and the first device on
# the net, and an inner one is a device bus or a wire between devices. Returns
# the inductance in H of the port segments and of the inner ones of each net.
proc ::gieps::wiring::routes {path layers} {
    variable nets
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set henries [dict create]
    foreach net $nets {
        dict set henries $net {port 0.0 inner 0.0 seen 0}
    }
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields net role length width layer
        if {[llength $fields] != 5 || $net ni $nets || $role ni {port inner}
                || ![string is double -strict $length] || !($length > 0)
                || ![string is double -strict $width] || !($width > 0)
                || ![dict exists $layers $layer]} {
            error "$path:$number: not a route line: $line"
        }
        set value [expr {[dict get $henries $net $role] + [bar $length $width [dict get $layers $layer]]}]
        dict set henries $net $role $value
        dict set henries $net seen 1
    }
    foreach net $nets {
        if {![dict get $henries $net seen]} {
            error "$path has no route for $net"
        }
        dict unset henries $net seen
    }
    return $henries
}
