namespace eval ::gieps::bridged_t {
    namespace export *
    variable pi [expr {acos(-1.0)}]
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
    set l1 [l1 $w0 $z0 $c1 $k $phi]
    set c2 [c2 $w0 $z0 $c1 $k $phi]
    set slope [slope_lag $z0 $l1 $c1 $c2 $k]
    set step [expr {$w0 * 1e-5}]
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
