# equation commands: one design point from command-line options

namespace eval ::gieps::command {}

# "--name value" pairs into a dict keyed by option, each option known and given once
proc ::gieps::command::options {arguments known} {
    set values [dict create]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        if {$option ni $known} {
            error "unknown option $option (known: [join $known {, }])"
        }
        if {[dict exists $values $option]} {
            error "option $option is given twice"
        }
        dict set values $option $value
    }
    return $values
}

proc ::gieps::command::bridged_t {arguments} {
    set in ::gieps::inputs::number
    set given [options $arguments {--phase-deg --f0-ghz --c1-ff --k --z0-ohm}]
    if {![dict exists $given --z0-ohm]} {
        dict set given --z0-ohm 50
    }
    set phase [$in $given --phase-deg above 0 below 180]
    set f0 [$in $given --f0-ghz above 0]
    set c1 [$in $given --c1-ff min 0]
    set k [$in $given --k min 0 max 0.5]
    set z0 [$in $given --z0-ohm above 0]

    set w0 [expr {2.0 * $::gieps::pi * $f0 * 1e9}]
    set form [::gieps::bridged_t::closed_form $w0 $z0 [expr {$c1 * 1e-15}] $k \
        [expr {$phase * $::gieps::pi / 180.0}]]
    return [list \
        l1_ph [expr {[dict get $form l1] * 1e12}] \
        c2_ff [expr {[dict get $form c2] * 1e15}] \
        l2_ph [expr {[dict get $form l2] * 1e12}] \
        c3_ff [expr {[dict get $form c3] * 1e15}]]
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
        set step [$in $given --step-deg above 0]
    }

    set w0 [expr {2.0 * $::gieps::pi * $f0 * 1e9}]
    set point [::gieps::reflective::point $w0 $z0 [expr {$lt * 1e-12}] \
        [expr {$total * $::gieps::pi / 180.0}] $ratio $bits]
    set result [list \
        cv1_min_ff [expr {[dict get $point cv1_min] * 1e15}] \
        cfix_ff [expr {[dict get $point cfix] * 1e15}]]
    set state 0
    foreach phase [dict get $point phases] {
        lappend result phase_[incr state]_deg $phase
    }
    lappend result rms_deg [::gieps::reflective::rms [dict get $point phases] $step]
    return $result
}
