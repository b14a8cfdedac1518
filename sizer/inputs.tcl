# reading requirement and kit files

namespace eval ::gieps::inputs {}

# A file holds only "set name value" lines and comments. Its text is parsed here and never
# evaluated, so a file can neither run commands nor reach the caller.
proc ::gieps::inputs::read {path} {
    set text [text $path]

    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3 || [lindex $line 0] ne "set"} {
            error "$path:$number: not a \"set name value\" line: $line"
        }
        lassign $line - name value
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "$path:$number: bad name $name"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name is set twice"
        }
        dict set values $name $value
    }
    return $values
}

# a block's requirement file, every key one that the block reads and the block the one sized
proc ::gieps::inputs::requirement {path block keys} {
    set design [read $path]
    dict for {name value} $design {
        if {$name ni $keys} {
            error "$path: $name is not a key of the $block requirement"
        }
    }
    set named [word $design block]
    if {$named ne $block} {
        error "$path: block = $named, where $block is sized"
    }
    return $design
}

proc ::gieps::inputs::text {path} {
    if {[file isdirectory $path]} {
        error "cannot read $path, which is a folder"
    }
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Every file and option takes numbers in the one decimal form that Tcl and SPICE read alike.
# Hex, octal and padded forms are refused, as Tcl takes 010 as 8 where SPICE takes it as 10.
proc ::gieps::inputs::numeral {value} {
    return [regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
}

# a numeral, and an error naming the quantity where it is not one or leaves the floating-point range
proc ::gieps::inputs::decimal {name value} {
    if {![numeral $value]} {
        error "$name is not a number: $value"
    }
    if {!(abs(double($value)) < Inf)} {
        error "$name = $value is beyond the floating-point range"
    }
    return $value
}

proc ::gieps::inputs::number {values name args} {
    if {![dict exists $values $name]} {
        error "$name is missing"
    }
    set value [decimal $name [dict get $values $name]]
    foreach {bound limit} $args {
        switch -- $bound {
            above { set bad [expr {$value <= $limit}]; set words "must be above $limit" }
            min   { set bad [expr {$value < $limit}];  set words "must be at least $limit" }
            below { set bad [expr {$value >= $limit}]; set words "must be below $limit" }
            max   { set bad [expr {$value > $limit}];  set words "must be at most $limit" }
            default { error "unknown bound $bound" }
        }
        if {$bad} {
            error "$name = $value $words"
        }
    }
    return [expr {double($value)}]
}

proc ::gieps::inputs::whole {values name args} {
    set value [number $values $name {*}$args]
    if {$value != int($value)} {
        error "$name = [dict get $values $name] is not a whole number"
    }
    return [expr {int($value)}]
}

proc ::gieps::inputs::word {values name} {
    if {![dict exists $values $name]} {
        error "$name is missing"
    }
    return [dict get $values $name]
}

# the kit must be one that this machine has
proc ::gieps::inputs::kit {name} {
    set known {ihp-sg13g2}
    if {$name ni $known} {
        error "kit = $name is not supported (known: [join $known {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit = $name cannot be found"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) $name]]} {
        error "kit = $name is not installed under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $name
}

# the design's kit must be installed and be the kit of the device figures
proc ::gieps::inputs::design_kit {design kit} {
    set name [kit [word $design kit]]
    if {$name ne [word $kit kit]} {
        error "kit = $name differs from the device figures' kit [dict get $kit kit]"
    }
    return $name
}

# the bounds of one [[spec]] row of a limits file, as a dict with min and/or max
proc ::gieps::inputs::limit {path row} {
    set lines [split [text $path] \n]

    set rows [dict create]
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set current [expr {$line eq {[[spec]]} ? [dict size $rows] : ""}]
            if {$current ne ""} {
                dict set rows $current [dict create]
            }
            continue
        }
        if {$current eq "" || ![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        dict set rows $current $key [string trim $value {"}]
    }

    set found {}
    dict for {index fields} $rows {
        if {[dict exists $fields name] && [dict get $fields name] eq $row} {
            lappend found $fields
        }
    }
    if {[llength $found] != 1} {
        error "$path: spec row $row found [llength $found] times"
    }
    set bounds [dict create]
    foreach key {min max} {
        if {[dict exists [lindex $found 0] $key]} {
            set value [dict get [lindex $found 0] $key]
            if {![string is double -strict $value]} {
                error "$path: $row $key is not a number: $value"
            }
            dict set bounds $key [expr {double($value)}]
        }
    }
    if {[dict size $bounds] == 0} {
        error "$path: spec row $row has neither min nor max"
    }
    return $bounds
}
