# switched-capacitor reflective load, equations (13) to (23)

namespace eval ::gieps::reflective {}

# The paper numbers states from 1, state 1 holding every varactor at r times
# its minimum. The project's code c is state - 1 and the control word B is
# its complement, so B = 1 on a bit connects that bit's capacitor.
proc ::gieps::reflective::code_of_state {state bits} {
    set count [expr {1 << $bits}]
    if {![string is integer -strict $state] || $state < 1 || $state > $count} {
        error "state $state is outside 1 to $count"
    }
    return [expr {$state - 1}]
}

proc ::gieps::reflective::word_of_code {code bits} {
    set count [expr {1 << $bits}]
    if {![string is integer -strict $code] || $code < 0 || $code >= $count} {
        error "code or word $code is outside 0 to [expr {$count - 1}]"
    }
    return [expr {($count - 1) & ~$code}]
}

proc ::gieps::reflective::state_of_word {word bits} {
    return [expr {[word_of_code $word $bits] + 1}]
}

# bit i of the word (i from 1, the smallest capacitor) is connected
proc ::gieps::reflective::bit_on {word i} {
    return [expr {($word >> ($i - 1)) & 1}]
}

# equation (19), the load capacitance of one state
proc ::gieps::reflective::state_capacitance {state cv1 cfix ratio bits} {
    set word [word_of_code [code_of_state $state $bits] $bits]
    set total $cfix
    for {set i 1} {$i <= $bits} {incr i} {
        set factor [expr {[bit_on $word $i] ? $ratio : 1.0}]
        set total [expr {$total + $factor * (1 << ($i - 1)) * $cv1}]
    }
    return $total
}

# equation (17)
proc ::gieps::reflective::reactance {w lt capacitance} {
    return [expr {$w * $lt - 1.0 / ($w * $capacitance)}]
}

# equation (13), as a list of real and imaginary parts
proc ::gieps::reflective::gamma {x z0} {
    set denominator [expr {$x * $x + $z0 * $z0}]
    return [list [expr {($x * $x - $z0 * $z0) / $denominator}] [expr {2.0 * $x * $z0 / $denominator}]]
}

# equation (14)
proc ::gieps::reflective::phase_out {x z0} {
    return [expr {-$::gieps::pi - 2.0 * atan($x / $z0)}]
}

# equation (15)
proc ::gieps::reflective::total_phase {x_max x_min z0} {
    return [expr {2.0 * abs(atan($x_max / $z0) - atan($x_min / $z0))}]
}

# tan of a quarter of the total, and the denominator shared by (21) and (22)
proc ::gieps::reflective::quarter {w0 z0 lt total} {
    set t [expr {tan($total / 4.0)}]
    return [list $t [expr {$w0 * $w0 * $lt * $lt - $z0 * $z0 * $t * $t}]]
}

# equation (21)
proc ::gieps::reflective::cv1_min {w0 z0 lt total ratio bits} {
    lassign [quarter $w0 $z0 $lt $total] t denominator
    return [expr {2.0 * $z0 * $t / (((1 << $bits) - 1) * $w0 * ($ratio - 1.0) * $denominator)}]
}

# equation (22)
proc ::gieps::reflective::cfix {w0 z0 lt total ratio bits} {
    lassign [quarter $w0 $z0 $lt $total] t denominator
    return [expr {($w0 * $lt * ($ratio - 1.0) - $z0 * $t * ($ratio + 1.0)) / ($w0 * ($ratio - 1.0) * $denominator)}]
}

# Shortest L_T of a design point. (21) and (22) share the denominator
# w0^2 L_T^2 - Z0^2 tan^2(T/4), so C_V1-min is positive for w0 L_T > Z0 tan(T/4),
# and C_Fix needs w0 L_T (r - 1) > Z0 tan(T/4) (r + 1), the higher of the two.
proc ::gieps::reflective::lt_min {w0 z0 total ratio} {
    return [expr {$z0 * tan($total / 4.0) * ($ratio + 1.0) / ($w0 * ($ratio - 1.0))}]
}

# Longest L_T. X of (17) is the small difference of w0 L_T and 1 / (w0 C), so
# it carries a rounding error of about 1e-16 w0 L_T. Holding w0 L_T under
# 1e6 Z0 keeps the phases of (14) within 1e-7 deg.
proc ::gieps::reflective::lt_max {w0 z0} {
    return [expr {1e6 * $z0 / $w0}]
}

# relative phases in degrees, each state minus state 1, from absolute phases
# in radians; a step of more than 180 deg between neighbours is unwrapped
proc ::gieps::reflective::relative {phases} {
    set result {}
    set previous 0.0
    set first [lindex $phases 0]
    foreach phase $phases {
        set value [expr {($phase - $first) * 180.0 / $::gieps::pi}]
        set value [expr {$value - 360.0 * round(($value - $previous) / 360.0)}]
        lappend result $value
        set previous $value
    }
    return $result
}

# equation (23), against ideal steps of step degrees from state 1
proc ::gieps::reflective::rms {relative step} {
    set count [llength $relative]
    if {$count < 2} {
        error "the rms error needs at least two states"
    }
    set sum 0.0
    for {set i 1} {$i < $count} {incr i} {
        set error [expr {[lindex $relative $i] - $i * $step}]
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# element values and ideal phases of one design point; lengths in H, F, rad
proc ::gieps::reflective::point {w0 z0 lt total ratio bits} {
    set cv1 [cv1_min $w0 $z0 $lt $total $ratio $bits]
    set fixed [cfix $w0 $z0 $lt $total $ratio $bits]
    lassign [quarter $w0 $z0 $lt $total] t denominator
    if {!($denominator > 0) || !($cv1 > 0)} {
        error [format "C_V1-min = %.4g fF is not positive at L_T = %.4g pH" [expr {$cv1 * 1e15}] [expr {$lt * 1e12}]]
    }
    if {!($fixed > 0)} {
        error [format "C_Fix = %.4g fF is not positive at L_T = %.4g pH" [expr {$fixed * 1e15}] [expr {$lt * 1e12}]]
    }

    set phases {}
    set count [expr {1 << $bits}]
    for {set state 1} {$state <= $count} {incr state} {
        set x [reactance $w0 $lt [state_capacitance $state $cv1 $fixed $ratio $bits]]
        lappend phases [phase_out $x $z0]
    }
    return [dict create cv1_min $cv1 cfix $fixed phases [relative $phases]]
}
