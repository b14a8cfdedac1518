# figures of a bench run, from the data files that its deck wrote

namespace eval ::gieps::figures {
    variable limits [file join $::gieps::root signoff bit90.limits.toml]
}

proc ::gieps::figures::run {bench folder} {
    switch -- $bench {
        sp { return [sp $folder] }
        default { error "bench $bench is not known (known: sp)" }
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

# bit90: states D = 0 (reference) and D = 1 (selected), each with S21, S11, S22
proc ::gieps::figures::sp {folder} {
    variable limits
    set low [dict get [::gieps::inputs::limit $limits phase_min] min]
    set high [dict get [::gieps::inputs::limit $limits phase_max] max]

    set states {}
    foreach state {0 1} {
        lappend states [read_data [file join $folder sp_d$state.txt] 3]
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
