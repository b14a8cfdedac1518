# element values to kit devices

namespace eval ::gieps::mapping {}

# finger count and width for a total width, each finger on the 10 nm grid
proc ::gieps::mapping::fingers {name total finger} {
    set count [expr {max(1, int(ceil($total / $finger - 1e-9)))}]
    set width [expr {round($total / $count * 100.0) / 100.0}]
    if {$width < 0.3} {
        error "$name finger = $width um is under 0.3 um"
    }
    return [list $count $width [expr {round($count * $width * 100.0) / 100.0}]]
}

# side of a square cap_cmim for a capacitance, off the grid
proc ::gieps::mapping::mim_exact_side {name capacitance kit} {
    set area [dict get $kit mim_ff_per_um2]
    set edge [dict get $kit mim_ff_per_um]
    if {!($capacitance > 0)} {
        error [format "%s MIM = %.3f fF is not positive" $name $capacitance]
    }
    return [expr {(-4.0 * $edge + sqrt(16.0 * $edge * $edge + 4.0 * $area * $capacitance)) / (2.0 * $area)}]
}

# side of a square cap_cmim for a capacitance, on the 5 nm grid
proc ::gieps::mapping::mim_side {name capacitance kit} {
    set side [mim_exact_side $name $capacitance $kit]
    set side [expr {round($side * 200.0) / 200.0}]
    if {$side < 2.0} {
        error [format "%s MIM = %.3f fF needs a side of %.3f um, under the generator's 2 um" $name $capacitance $side]
    }
    if {$side > 30.0} {
        error [format "%s MIM = %.3f fF needs a side of %.3f um, over the generator's 30 um" $name $capacitance $side]
    }
    return $side
}

proc ::gieps::mapping::mim_value {side kit} {
    return [expr {[dict get $kit mim_ff_per_um2] * $side * $side + [dict get $kit mim_ff_per_um] * 4.0 * $side}]
}

# rppd length for a resistance at a width, bar 0, on the 5 nm grid
proc ::gieps::mapping::rppd_length {ohms width kit} {
    set sheet [dict get $kit rppd_ohm_sq]
    set ends [dict get $kit rppd_end_ohm]
    set length [expr {($ohms - $ends) * $width / $sheet}]
    if {$length < 0.5} {
        error [format "gate resistor of %.0f ohm needs l = %.3f um, under 0.5 um" $ohms $length]
    }
    return [expr {round($length * 200.0) / 200.0}]
}
