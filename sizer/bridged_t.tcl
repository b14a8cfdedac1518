namespace eval ::gieps::bridged_t {
    namespace export *
    variable pi [expr {acos(-1.0)}]

    # step of the centred difference that checks (5), relative to w0
    variable difference_step 1e-5
}

# equation (6)
proc ::gieps::bridged_t::l1 {w0 z0 c1 k phi} {
    set t [expr {tan($phi / 2.0)}]
    return [expr {$z0 * $t / ($w0 * (1.0 - $k) * (1.0 + 2.0 * $w0 * $c1 * $z0 * $t))}]
}

# equation (7)
proc ::gieps::bridged_t::c2 {w0 z0 c1 k phi} {
    set t [expr {tan($phi / 2.0)}]
    set a [expr {1.0 + 2.0 * $w0 * $c1 * $z0 * $t}]
    return [expr {2.0 * $t * (1.0 - $k) * $a / ($w0 * $z0 * ($a * (1.0 - $k) + $t * $t * (1.0 + $k)))}]
}

# equation (4), phase of the lagging state
proc ::gieps::bridged_t::phase_lag {w z0 l1 c1 c2 k} {
    set a [expr {$w * $l1 * (1.0 - $k)}]
    set b [expr {$z0 * (1.0 - 2.0 * $w * $w * $l1 * $c1 * (1.0 - $k))}]
    set c [expr {$w * $c2 * $z0}]
    set d [expr {2.0 - $w * $w * $l1 * $c2 * (1.0 + $k)}]
    return [expr {-atan2($a, $b) - atan2($c, $d)}]
}

# equation (5), slope of the lagging state at w0
proc ::gieps::bridged_t::slope_lag {z0 l1 c1 c2 k} {
    set z2 [expr {$z0 * $z0}]
    set z4 [expr {$z2 * $z2}]
    set num [expr {2.0 * $c2 * ($c1 * $c2 * $z4 + $k * $k * $l1 * $l1 - $l1 * $l1) \
        * (1.0 - $k) * ($l1 + $k * $l1 - 2.0 * $c1 * $z2)}]
    set den [expr {$k ** 3 * $l1 * $l1 * $c2 \
        + $k * $k * (8.0 * $l1 * $c1 * $c1 * $z2 - $l1 * $l1 * $c2 + $l1 * $c2 * $c2 * $z2 + 2.0 * $l1 * $c1 * $c2 * $z2) \
        + 8.0 * $l1 * $c1 * $c1 * $z2 + $l1 * $l1 * $c2 \
        + $k * (4.0 * $l1 * $c1 * $c2 * $z2 - $l1 * $l1 * $c2 - 16.0 * $l1 * $c1 * $c1 * $z2 + $l1 * $c2 * $c2 * $z2 - $c1 * $c2 * $c2 * $z4) \
        + $c1 * $c2 * $c2 * $z4 - 6.0 * $l1 * $c1 * $c2 * $z2}]
    return [expr {$num / ($z0 * $den)}]
}

# equations (6), (7), (10), (12) and (8) at one point, with (5) checked
# against a centred difference of (4); lengths in H and F, phase in rad
proc ::gieps::bridged_t::closed_form {w0 z0 c1 k phi} {
    variable difference_step
    set l1 [l1 $w0 $z0 $c1 $k $phi]
    set c2 [c2 $w0 $z0 $c1 $k $phi]
    set slope [slope_lag $z0 $l1 $c1 $c2 $k]
    set step [expr {$w0 * $difference_step}]
    set numeric [expr {([phase_lag [expr {$w0 + $step}] $z0 $l1 $c1 $c2 $k]
        - [phase_lag [expr {$w0 - $step}] $z0 $l1 $c1 $c2 $k]) / (2.0 * $step)}]
    if {abs($slope - $numeric) > 1e-3 * abs($numeric)} {
        error [format "equation (5) gives a slope of %.6g s against %.6g s from equation (4)" $slope $numeric]
    }
    set c3 [expr {-$slope / $z0}]
    foreach {name value} [list L1 $l1 C2 $c2 C3 $c3] {
        if {!($value > 0)} {
            error [format "%s = %.6g is not positive" $name $value]
        }
    }
    return [dict create l1 $l1 c2 $c2 c3 $c3 l2 [expr {1.0 / ($w0 * $w0 * $c3)}]]
}

# With (6) and (7) in place, each arctangent of (4) has the form
# atan2(u t, 1 + a (1 - u^2)) in u = w / w0, where t = tan(phi / 2), p = w0 C1 Z0,
#   a = 2 p t                                in the first,
#   a = t^2 (1 + k) / ((1 - k) (1 + 2 p t))  in the second.
# L1, C2 and C3 are positive for every phi, k and C1 in range, and (5) is the
# exact slope of (4). Only the centred difference of the check can fail, once
# the zero of a term near u = 1, about sqrt(1 + t^2) / (2 a) away, comes within
# reach of its step h. Each a is held under reach sqrt(1 + t^2), where reach is
# 1 / (100 h) (1000), so the step is at most 1/50 of that distance and the
# difference stays within 4e-4 of (5), against the 1e-3 of the check.
proc ::gieps::bridged_t::reach {} {
    variable difference_step
    return [expr {0.01 / $difference_step}]
}

# the first term bounds C1 from above: C1 < reach / (2 w0 Z0 sin(phi / 2))
proc ::gieps::bridged_t::c1_max {w0 z0 phi} {
    return [expr {[reach] / (2.0 * $w0 * $z0 * sin($phi / 2.0))}]
}

# The second term bounds phi from above. With t in place of sqrt(1 + t^2) it
# holds while t ((1 + k) / (1 - k) - 2 reach p) <= reach, so only a C1 under
# (1 + k) / ((1 - k) 2 reach w0 Z0) limits phi below pi.
proc ::gieps::bridged_t::phase_max {w0 z0 c1 k} {
    set excess [expr {(1.0 + $k) / (1.0 - $k) - 2.0 * [reach] * $w0 * $c1 * $z0}]
    if {$excess <= 0} {
        return $::gieps::pi
    }
    return [expr {2.0 * atan([reach] / $excess)}]
}
