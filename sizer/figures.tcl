# figures of a bench run, from the data files that its deck wrote

namespace eval ::gieps::figures {
    variable limits [file join $::gieps::root signoff bit90.limits.toml]

    # sweep of the sp deck, which must run the same points (Hz, Hz, count)
    variable sp_sweep {57e9 64e9 15}

    # bisection of the p1db deck, which must run the same bracket (dBm)
    variable p1db_bracket {-5 25}
    variable p1db_steps 6
}

proc ::gieps::figures::run {bench folder} {
    switch -- $bench {
        sp { return [sp $folder] }
        p1db { return [p1db $folder] }
        default { error "bench $bench is not known (known: sp, p1db)" }
    }
}

# rows of complex vectors from wrdata: frequency, then re and im of each vector,
# each vector preceded by its own copy of the frequency
proc ::gieps::figures::read_data {path count} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 * $count} {
            error "$path:$number: expected [expr {3 * $count}] numbers, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path:$number: not a number: $field"
            }
        }
        set frequency [lindex $fields 0]
        set row [list $frequency]
        foreach {f re im} $fields {
            if {$f != $frequency} {
                error "$path:$number: frequencies differ within the line"
            }
            lappend row [list $re $im]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

proc ::gieps::figures::db {pair} {
    lassign $pair re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0} {
        error "a zero magnitude has no level in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc ::gieps::figures::degrees {pair} {
    lassign $pair re im
    return [expr {atan2($im, $re) * 180.0 / $::gieps::pi}]
}

# phase of b minus phase of a along frequency, continuous across the band
proc ::gieps::figures::relative_phase {reference selected} {
    set result {}
    set previous ""
    foreach a $reference b $selected {
        set value [expr {[degrees $b] - [degrees $a]}]
        if {$previous eq ""} {
            set value [expr {$value - 360.0 * round($value / 360.0)}]
        } else {
            set value [expr {$value - 360.0 * round(($value - $previous) / 360.0)}]
        }
        lappend result $value
        set previous $value
    }
    return $result
}

# A figure is taken over the whole band, so every point of the sweep must be in the file, in order.
proc ::gieps::figures::whole_sweep {path rows} {
    variable sp_sweep
    lassign $sp_sweep from to count
    for {set index 0} {$index < $count} {incr index} {
        set frequency [expr {$from + ($to - $from) * $index / ($count - 1.0)}]
        set row [lindex $rows $index]
        if {[llength $row] == 0 || abs([lindex $row 0] - $frequency) > 1e-6 * $frequency} {
            error [format "%s lacks the point at %g GHz of the sweep of %d points from %g to %g GHz (it holds %d points)" \
                $path [expr {$frequency / 1e9}] $count [expr {$from / 1e9}] [expr {$to / 1e9}] [llength $rows]]
        }
    }
    if {[llength $rows] > $count} {
        error [format "%s holds %d points, more than the %d of the sweep" $path [llength $rows] $count]
    }
}

# bit90: states D = 0 (reference) and D = 1 (selected), each with S21, S11, S22
proc ::gieps::figures::sp {folder} {
    variable limits
    set low [dict get [::gieps::inputs::limit $limits phase_min] min]
    set high [dict get [::gieps::inputs::limit $limits phase_max] max]

    set states {}
    foreach state {0 1} {
        set path [file join $folder sp_d$state.txt]
        set rows [read_data $path 3]
        whole_sweep $path $rows
        lappend states $rows
    }
    lassign $states reference selected
    if {[llength $reference] != [llength $selected]} {
        error "the two states hold [llength $reference] and [llength $selected] points"
    }
    foreach a $reference b $selected {
        if {[lindex $a 0] != [lindex $b 0]} {
            error "the two states differ in frequency at [lindex $a 0] Hz"
        }
    }

    set phases [relative_phase [lmap row $reference {lindex $row 1}] [lmap row $selected {lindex $row 1}]]
    set loss {}
    set return_in {}
    set return_out {}
    foreach rows $states {
        foreach row $rows {
            lappend loss [expr {-[db [lindex $row 1]]}]
            lappend return_in [expr {-[db [lindex $row 2]]}]
            lappend return_out [expr {-[db [lindex $row 3]]}]
        }
    }

    set phase_min [tcl::mathfunc::min {*}$phases]
    set phase_max [tcl::mathfunc::max {*}$phases]
    set ok [expr {$phase_min >= $low && $phase_max <= $high}]
    return [list \
        phase_min_deg [format %.3f $phase_min] \
        phase_max_deg [format %.3f $phase_max] \
        insertion_loss_db [format %.3f [tcl::mathfunc::max {*}$loss]] \
        return_loss_in_db [format %.3f [tcl::mathfunc::min {*}$return_in]] \
        return_loss_out_db [format %.3f [tcl::mathfunc::min {*}$return_out]] \
        phase_ok $ok]
}

# points of the p1db deck, one a line: state, small or step, available input power (dBm), gain (dB)
proc ::gieps::figures::read_points {path} {
    set lines [split [::gieps::netlist::read_text $path] \n]

    set points [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != 4} {
            error "$path:$number: expected 4 fields, found [llength $fields]"
        }
        lassign $fields state kind power gain
        if {$state ni {0 1}} {
            error "$path:$number: state $state is neither 0 nor 1"
        }
        if {$kind ni {small step}} {
            error "$path:$number: point $kind is neither small nor step"
        }
        foreach field [list $power $gain] {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path:$number: not a number: $field"
            }
        }
        dict lappend points $state [list $kind $power $gain]
    }
    if {[dict size $points] == 0} {
        error "$path holds no points"
    }
    return $points
}

# The deck's bisection is replayed, so a step that is not the middle of the bracket left by
# the steps before it fails. The 1 dB point lies between the last step below 1 dB of
# compression and the last step at or above it, and a search without both fails.
proc ::gieps::figures::compression_point {state points} {
    variable p1db_bracket
    variable p1db_steps
    lassign $p1db_bracket low high

    set small [lsearch -all -inline -index 0 $points small]
    set steps [lsearch -all -inline -index 0 $points step]
    if {[llength $small] != 1} {
        error "state $state has [llength $small] small-signal points, expected 1"
    }
    if {[llength $steps] < $p1db_steps} {
        error "state $state has [llength $steps] of its $p1db_steps bisection steps, and step [expr {[llength $steps] + 1}] is missing"
    }
    if {[llength $steps] > $p1db_steps} {
        error "state $state has [llength $steps] bisection steps, more than the $p1db_steps of the search"
    }
    lassign [lindex $small 0] - small_power small_gain
    if {$small_power >= $low} {
        error "state $state: the small-signal point at $small_power dBm is not below the search from $low dBm"
    }

    set below {}
    set above {}
    set number 0
    foreach point $steps {
        incr number
        lassign $point - power gain
        set middle [expr {($low + $high) / 2.0}]
        if {abs($power - $middle) > 1e-3} {
            error "state $state, step $number: $power dBm, where the bisection of $low to $high dBm gives $middle dBm"
        }
        set compression [expr {$small_gain - $gain}]
        if {$compression >= 1.0} {
            set high $power
            set above [list $power $compression]
        } else {
            set low $power
            set below [list $power $compression]
        }
    }

    lassign $p1db_bracket first last
    if {[llength $above] == 0} {
        error "state $state does not compress by 1 dB within the search from $first to $last dBm"
    }
    if {[llength $below] == 0} {
        error "state $state compresses by 1 dB or more at every step, so its 1 dB point lies below the steps of the search from $first to $last dBm"
    }
    lassign $below power_below compression_below
    lassign $above power_above compression_above
    return [expr {$power_below + (1.0 - $compression_below) * ($power_above - $power_below)
        / ($compression_above - $compression_below)}]
}

# bit90: input 1 dB compression at 60 GHz of each state, and the lower of the two
proc ::gieps::figures::p1db {folder} {
    set path [file join $folder p1db.txt]
    set points [read_points $path]

    set result {}
    set levels {}
    foreach state {0 1} {
        if {![dict exists $points $state]} {
            error "$path holds no points of state $state"
        }
        set level [compression_point $state [dict get $points $state]]
        lappend result p1db_d${state}_dbm [format %.3f $level]
        lappend levels $level
    }
    lappend result p1db_dbm [format %.3f [tcl::mathfunc::min {*}$levels]]
    return $result
}
