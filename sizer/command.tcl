# equation commands: one design point from command-line options

namespace eval ::gieps::command {}

# "--name value" pairs into a dict keyed by option, each option known and given once
proc ::gieps::command::options {arguments known} {
    set values [dict create]
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index 2} {
        set option [lindex $arguments $index]
        if {$option ni $known} {
            error "unknown option $option (known: [join $known {, }])"
        }
        set value [lindex $arguments [expr {$index + 1}]]
        if {$index + 1 >= $count || $value in $known} {
            error "option $option has no value"
        }
        if {[dict exists $values $option]} {
            error "option $option is given twice"
        }
        dict set values $option $value
    }
    return $values
}

# a path with every symbolic link followed, its last part as well
proc ::gieps::command::real {path} {
    set path [file normalize $path]
    for {set count 0} {$count < 40} {incr count} {
        if {[catch {file type $path} type] || $type ne "link"} {
            return $path
        }
        set path [file normalize [file join [file dirname $path] [file readlink $path]]]
    }
    error "$path: more than 40 symbolic links in a row"
}

proc ::gieps::command::inside {path folder} {
    return [expr {$path eq $folder || [string range $path 0 [string length $folder]] eq "$folder/"}]
}

# The sizes never go over the requirement that was read, nor into design/, whose files only the
# extraction pass rewrites. Both sides are compared with .. and symbolic links resolved.
proc ::gieps::command::sizes_target {sizes_file design_file root given} {
    set target [real $sizes_file]
    if {$target eq [real $design_file]} {
        error "--out $given would write [file tail $sizes_file] over the requirement $design_file that is read"
    }
    set design [real [file join $root design]]
    if {[inside $target $design]} {
        error "--out $given lies in $design, whose files change only through make annotate"
    }
    return $target
}

# "--name value, ..." of the options that a bound was computed from
proc ::gieps::command::naming {given options} {
    return [join [lmap option $options {string cat $option " " [dict get $given $option]}] ", "]
}

# no figure is printed that is not finite
proc ::gieps::command::finite_figures {given figures} {
    foreach {name value} $figures {
        if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "the equations give $name = $value at [naming $given [dict keys $given]]"
        }
    }
    return $figures
}

proc ::gieps::command::angular {given f0} {
    set w0 [expr {2.0 * $::gieps::pi * $f0 * 1e9}]
    if {!($w0 < Inf)} {
        error "--f0-ghz = [dict get $given --f0-ghz] is out of range: w0 leaves the floating-point range"
    }
    return $w0
}

# Tcl stops on an undefined result with a bare "domain error", so it is named by the options
proc ::gieps::command::evaluate {given options script} {
    try {
        return [uplevel 1 $script]
    } trap ARITH {} {
        error "the equations leave the floating-point range at [naming $given $options]"
    }
}

proc ::gieps::command::bridged_t {arguments} {
    set in ::gieps::inputs::number
    set known {--phase-deg --f0-ghz --c1-ff --k --z0-ohm}
    set given [options $arguments $known]
    if {![dict exists $given --z0-ohm]} {
        dict set given --z0-ohm 50
    }
    set phase [$in $given --phase-deg above 0 below 180]
    set f0 [$in $given --f0-ghz above 0]
    set c1 [$in $given --c1-ff min 0]
    set k [$in $given --k min 0 max 0.5]
    set z0 [$in $given --z0-ohm above 0]

    evaluate $given $known {
        set w0 [angular $given $f0]
        set phi [expr {$phase * $::gieps::pi / 180.0}]

        # w0 Z0 enters every term, and the farther of the two from 1 is named where it overflows
        if {!($w0 * $z0 < Inf)} {
            set option [expr {abs(log10($f0)) > abs(log10($z0)) ? "--f0-ghz" : "--z0-ohm"}]
            set other [expr {$option eq "--f0-ghz" ? "--z0-ohm" : "--f0-ghz"}]
            error "$option = [dict get $given $option] is out of range: with [naming $given $other],\
                w0 Z0 leaves the floating-point range"
        }

        set most [expr {[::gieps::bridged_t::c1_max $w0 $z0 $phi] * 1e15}]
        if {!($most > 0)} {
            error [format "%s leave no --c1-ff of 0 or more (its bound is %.7g fF)" \
                [naming $given {--phase-deg --f0-ghz --z0-ohm}] $most]
        }
        if {$c1 >= $most} {
            error [format "--c1-ff = %s must be below %.7g for %s" [dict get $given --c1-ff] $most \
                [naming $given {--phase-deg --f0-ghz --z0-ohm}]]
        }
        set most [expr {[::gieps::bridged_t::phase_max $w0 $z0 [expr {$c1 * 1e-15}] $k] * 180.0 / $::gieps::pi}]
        if {$phase >= $most} {
            error [format "--phase-deg = %s must be below %.7g for %s" [dict get $given --phase-deg] $most \
                [naming $given {--f0-ghz --c1-ff --k --z0-ohm}]]
        }

        set form [::gieps::bridged_t::closed_form $w0 $z0 [expr {$c1 * 1e-15}] $k $phi]
    }
    return [finite_figures $given [list \
        l1_ph [expr {[dict get $form l1] * 1e12}] \
        c2_ff [expr {[dict get $form c2] * 1e15}] \
        l2_ph [expr {[dict get $form l2] * 1e12}] \
        c3_ff [expr {[dict get $form c3] * 1e15}]]]
}

proc ::gieps::command::reflective {arguments} {
    set in ::gieps::inputs::number
    set given [options $arguments {--lt-ph --total-deg --ratio --bits --f0-ghz --z0-ohm --step-deg}]
    if {![dict exists $given --z0-ohm]} {
        dict set given --z0-ohm 50
    }
    set lt [$in $given --lt-ph above 0]
    set total [$in $given --total-deg above 0 below 180]
    set ratio [$in $given --ratio above 1]
    set bits [::gieps::inputs::whole $given --bits min 1 max 6]
    set f0 [$in $given --f0-ghz above 0]
    set z0 [$in $given --z0-ohm above 0]

    # the ideal phases span the design total unless a step is given
    set step [expr {$total / ((1 << $bits) - 1)}]
    if {[dict exists $given --step-deg]} {
        set step [$in $given --step-deg above 0 below 180]
    }

    evaluate $given {--lt-ph --total-deg --ratio --bits --f0-ghz --z0-ohm} {
        set w0 [angular $given $f0]
        set radians [expr {$total * $::gieps::pi / 180.0}]

        set least [expr {[::gieps::reflective::lt_min $w0 $z0 $radians $ratio] * 1e12}]
        if {$lt <= $least} {
            error [format "--lt-ph = %s must be above %.7g for %s" [dict get $given --lt-ph] $least \
                [naming $given {--total-deg --ratio --f0-ghz --z0-ohm}]]
        }
        set most [expr {[::gieps::reflective::lt_max $w0 $z0] * 1e12}]
        if {$lt >= $most} {
            error [format "--lt-ph = %s must be below %.7g for %s" [dict get $given --lt-ph] $most \
                [naming $given {--f0-ghz --z0-ohm}]]
        }

        set point [::gieps::reflective::point $w0 $z0 [expr {$lt * 1e-12}] $radians $ratio $bits]
    }
    set result [list \
        cv1_min_ff [expr {[dict get $point cv1_min] * 1e15}] \
        cfix_ff [expr {[dict get $point cfix] * 1e15}]]
    set state 0
    foreach phase [dict get $point phases] {
        lappend result phase_[incr state]_deg $phase
    }
    lappend result rms_deg [::gieps::reflective::rms [dict get $point phases] $step]
    return [finite_figures $given $result]
}
