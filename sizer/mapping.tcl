# element values to kit devices

namespace eval ::gieps::mapping {}

# The kit's Magic generators round every width, length and side to 10 nm, so the sizes are
# written on that grid and the schematic holds what the layout draws.
proc ::gieps::mapping::on_grid {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# finger count and width for a total width
proc ::gieps::mapping::fingers {name total finger} {
    set count [expr {max(1, int(ceil(double($total) / $finger - 1e-9)))}]
    set width [on_grid [expr {double($total) / $count}]]
    if {$width < 0.3} {
        error "$name finger = $width um is under 0.3 um"
    }
    return [list $count $width [on_grid [expr {$count * $width}]]]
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

# side of a square cap_cmim for a capacitance, on the grid
proc ::gieps::mapping::mim_side {name capacitance kit} {
    set side [on_grid [mim_exact_side $name $capacitance $kit]]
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

# rppd length for a resistance at a width, bar 0, on the grid
proc ::gieps::mapping::rppd_length {ohms width kit} {
    set sheet [dict get $kit rppd_ohm_sq]
    set ends [dict get $kit rppd_end_ohm]
    set length [expr {($ohms - $ends) * $width / $sheet}]
    if {$length < 0.5} {
        error [format "gate resistor of %.0f ohm needs l = %.3f um, under 0.5 um" $ohms $length]
    }
    return [on_grid $length]
}

# Fold a switch into the odd number of rows, up to most, whose row width comes nearest the widest
# row, by ratio and fewer rows first. Odd only, so that the top bus always takes the even stripes
# and the bottom bus the odd ones.
proc ::gieps::mapping::fold {count pitch widest {most ""}} {
    if {![string is integer -strict $count] || $count < 1} {
        error "a switch of $count fingers cannot be folded"
    }
    if {$most eq ""} {
        set most $count
    }
    set best 0
    for {set rows 1} {$rows <= min($count, $most)} {incr rows 2} {
        if {$count % $rows != 0} continue
        set miss [expr {abs(log($count / $rows * $pitch / $widest))}]
        if {$best == 0 || $miss < $best_miss - 1e-9} {
            set best $rows
            set best_miss $miss
        }
    }
    return $best
}

# Row count of a switch, at most the rows that the layout draws. The widest row is M3 in three
# rows, as the layout was first drawn, but never under 12 um, about the room beside the gate
# resistors, so that a small M3 does not stack the other switches into rows of one or two fingers.
proc ::gieps::mapping::rows {count m3_count length {most ""}} {
    set pitch [expr {$length + 0.38}]
    set widest [expr {max($m3_count * $pitch / 3.0 + 0.5, 12.0)}]
    return [fold $count $pitch $widest $most]
}

# MIMs for a capacitance: none under the bound, one down to the generator's 2 um side, else two
# equal MIMs in series, each of twice the capacitance. Returns the count and the side of each.
proc ::gieps::mapping::mim_count {name capacitance kit bound} {
    if {![string is double -strict $bound] || $bound < 0} {
        error "$name MIM bound $bound is not a capacitance of zero or more"
    }
    if {$capacitance < $bound} {
        return {0 0}
    }
    set one [on_grid [mim_exact_side $name $capacitance $kit]]
    if {$one >= 2.0} {
        return [list 1 [mim_side $name $capacitance $kit]]
    }
    set each [expr {2.0 * $capacitance}]
    set two [on_grid [mim_exact_side $name $each $kit]]
    if {$two < 2.0} {
        error [format "%s MIM = %.3f fF needs two MIMs of %.3f um in series, under the generator's 2 um, and is over the %g fF under which it is left out" \
            $name $capacitance $two $bound]
    }
    return [list 2 $two]
}
