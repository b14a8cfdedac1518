# joint refinement of the bridged-T bit on a nodal model of the cell and its testbench

namespace eval ::gieps::refine {}

# the cell and its testbench in one state
# Values in H, F and ohm. With lossy 0 the coils have no resistance and an on switch is a short.
# The cell's ground (VSS) reaches the testbench's through lw_vss.
proc ::gieps::refine::network {model state lossy} {
    set get {{name} {upvar 1 model model; dict get $model $name}}
    set network {}
    set coil {{name a b henries} {
        upvar 1 network network lossy lossy model model
        if {$henries == 0} {
            lappend network [list S $name $a $b]
        } elseif {$lossy} {
            set omega [expr {2.0 * acos(-1.0) * [dict get $model f0]}]
            lappend network [list L $name $a $name.r $henries] \
                [list R $name $name.r $b [expr {$omega * $henries / [dict get $model q]}]]
        } else {
            lappend network [list L $name $a $b $henries]
        }
    }}

    # port coils and routes
    apply $coil lp1 p1 in [apply $get lp]
    apply $coil lp2 p2 out [apply $get lp]
    foreach net {in out mid x} {
        apply $coil lw_$net $net ${net}_w [apply $get lw_$net]
    }
    apply $coil lw_vss 0 vss_w [apply $get lw_vss]

    # coupled pair from IN and OUT to MID, and L2 from X to ground
    set l1 [apply $get l1]
    if {$lossy} {
        set omega [expr {2.0 * acos(-1.0) * [apply $get f0]}]
        set r1 [expr {$omega * $l1 / [apply $get q]}]
        lappend network [list K l1 in l1a.r $l1 out l1b.r $l1 [apply $get k]] \
            [list R l1a l1a.r mid $r1] [list R l1b l1b.r mid $r1]
    } else {
        lappend network [list K l1 in mid $l1 out mid $l1 [apply $get k]]
    }
    apply $coil l2 x 0 [apply $get l2]

    # switches: M1 and M2 are on in state 1, M3 in state 0
    # Each gate is a node of its own, fed through rb, because the gates float at 60 GHz.
    # The wiring resistance of each net runs from its port to the fingers of its switches, so the
    # switches and their own capacitances sit behind it, and the MIMs and the wiring in front.
    foreach net {in out mid x vss} {
        set ohms [apply $get r_$net]
        lappend network [expr {$lossy && $ohms > 0 ? [list R r_$net ${net}_w ${net}_s $ohms] \
            : [list S r_$net ${net}_w ${net}_s]}]
    }
    foreach {switch a b on} [list 1 in_s out_s [expr {$state == 1}] 2 mid_s x_s [expr {$state == 1}] \
            3 x_s vss_s [expr {$state == 0}]] {
        set values [switch_values $model $switch]
        set gate g$switch
        set mode [expr {$on ? "on" : "off"}]
        if {$on} {
            set ron [dict get $values ron]
            lappend network [expr {$lossy ? [list R m$switch $a $b $ron] : [list S m$switch $a $b]}]
        } else {
            lappend network [list C m$switch $a $b [dict get $values off_cds]]
        }
        foreach {part from to} [list cgd $a $gate cgs $b $gate cgb $gate vss_w cdb $a vss_w csb $b vss_w] {
            lappend network [list C m$switch$part $from $to [dict get $values ${mode}_$part]]
        }
        if {$lossy} {
            lappend network [list R rb$switch $gate 0 [apply $get rb]]
        }
    }

    # capacitors and wiring; c_NET runs to VSS and c_NET_NET between two nets
    lappend network [list C c2 mid_w x_w [apply $get c2]] [list C c3 x_w vss_w [apply $get c3]]
    set node {{net} {expr {[string match g* $net] ? $net : "${net}_w"}}}
    foreach key [lsort [dict keys $model c_*]] {
        set nets [lrange [split $key _] 1 end]
        if {[llength $nets] == 1} {
            lappend network [list C w_[lindex $nets 0] [apply $node [lindex $nets 0]] vss_w [dict get $model $key]]
        } elseif {[llength $nets] == 2} {
            lappend network [list C w_[join $nets _] [apply $node [lindex $nets 0]] [apply $node [lindex $nets 1]] \
                [dict get $model $key]]
        } else {
            error "model key $key names no net or pair of nets"
        }
    }
    foreach net {in out mid x} {
        if {![dict exists $model c_$net]} {
            error "model has no c_$net"
        }
    }

    # a gate with no capacitance left is no node
    return [lsearch -all -inline -not -regexp $network {^C \S+ \S+ \S+ 0(\.0*)?$}]
}

# element values of one switch at its width, from the figures per um
proc ::gieps::refine::switch_values {model switch} {
    set width [dict get $model w$switch]
    set figures [dict get $model fig$switch]
    set values [dict create ron [expr {[dict get $figures ron_um] / $width}]]
    foreach name {off_cds off_cgd off_cgs off_cdb off_csb off_cgb on_cgd on_cgs on_cdb on_csb on_cgb} {
        dict set values $name [expr {[dict get $figures $name] * $width}]
    }
    return $values
}

# S21 of both states and S11, S22 at one frequency
proc ::gieps::refine::states {model frequency lossy} {
    set result [dict create]
    foreach state {0 1} {
        set network [network $model $state $lossy]
        dict set result $state [::gieps::nodal::sparameters $network $frequency [dict get $model z0]]
    }
    return $result
}

# relative phase of S21, state 1 over state 0, in rad
proc ::gieps::refine::relative {states} {
    set ratio [::gieps::nodal::div [dict get $states 1 S21] [dict get $states 0 S21]]
    return [::gieps::nodal::angle $ratio]
}

# match of each state, target phase and equal slopes, all near one in size
proc ::gieps::refine::residuals {model target} {
    set f0 [dict get $model f0]
    set step [expr {$f0 * 1e-4}]
    set centre [states $model $f0 0]
    set below [states $model [expr {$f0 - $step}] 0]
    set above [states $model [expr {$f0 + $step}] 0]
    set result {}
    foreach state {0 1} {
        set ratio [::gieps::nodal::div [dict get $centre $state S11] [dict get $centre $state S21]]
        lappend result [lindex $ratio 1]
    }
    lappend result [expr {[relative $centre] - $target}]
    set slope [expr {([relative $above] - [relative $below]) / (2.0 * $step) * $f0}]
    lappend result $slope
    return $result
}

proc ::gieps::refine::solve_linear {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "the refinement's Jacobian is singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $result $j]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc ::gieps::refine::largest {values} {
    set most 0.0
    foreach value $values {
        set most [expr {max($most, abs($value))}]
    }
    return $most
}

# Newton steps on L1, C2, C3 and L2 from the model's values
# Each unknown moves by its own relative amount, so the Jacobian is taken in relative units. A step
# that would leave an element at or below zero is halved.
proc ::gieps::refine::solve {model target {bound 20} {tolerance 1e-9} {unknowns {l1 c2 c3 l2}}} {
    set residual [residuals $model $target]
    set steps 0
    while {[largest $residual] > $tolerance} {
        if {$steps >= $bound} {
            error [format "the refinement did not converge in %d steps (largest residual %.3g)" \
                $bound [largest $residual]]
        }
        incr steps

        set jacobian [lrepeat 4 [lrepeat 4 0.0]]
        set column 0
        foreach name $unknowns {
            set trial $model
            dict set trial $name [expr {[dict get $model $name] * (1.0 + 1e-6)}]
            set moved [residuals $trial $target]
            foreach row {0 1 2 3} {
                lset jacobian $row $column [expr {([lindex $moved $row] - [lindex $residual $row]) / 1e-6}]
            }
            incr column
        }
        set change [solve_linear $jacobian [lmap value $residual {expr {-$value}}]]

        set scale 1.0
        for {set halving 0} {$halving < 10} {incr halving} {
            set below {}
            foreach name $unknowns relative $change {
                if {1.0 + $scale * $relative <= 0.0} {lappend below [string toupper $name]}
            }
            if {[llength $below] == 0} break
            set scale [expr {$scale / 2.0}]
        }
        if {[llength $below] > 0} {
            error "the refinement drives [join $below {, }] to zero or below in step $steps"
        }
        foreach name $unknowns relative $change {
            dict set model $name [expr {[dict get $model $name] * (1.0 + $scale * $relative)}]
        }
        set residual [residuals $model $target]
    }
    dict set model steps $steps
    return $model
}

# band figures of the lossy model: phase range, worst loss and worst return loss
proc ::gieps::refine::figures {model {from 57e9} {to 64e9} {count 15}} {
    set samples {}
    for {set point 0} {$point < $count} {incr point} {
        set frequency [expr {$from + ($to - $from) * $point / ($count - 1)}]
        set both [states $model $frequency 1]
        set sample [dict create phase [expr {[relative $both] * 180.0 / acos(-1.0)}]]
        foreach state {0 1} {
            foreach {name key} {loss S21 return_in S11 return_out S22} {
                dict set sample ${name}_$state \
                    [expr {-20.0 * log10([::gieps::nodal::magnitude [dict get $both $state $key]])}]
            }
        }
        lappend samples $sample
    }
    return [band $samples]
}

# least and greatest over the samples of a band, each state's loss and return loss in dB
proc ::gieps::refine::band {samples} {
    if {[llength $samples] == 0} {
        error "no samples in the band"
    }
    set names {phase loss_0 loss_1 return_in_0 return_in_1 return_out_0 return_out_1}
    foreach name $names {
        set $name {}
    }
    foreach sample $samples {
        foreach name $names {
            if {![dict exists $sample $name]} {
                error "a sample has no $name"
            }
            set value [dict get $sample $name]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "a sample's $name is not a number: $value"
            }
            lappend $name $value
        }
    }
    set min ::tcl::mathfunc::min
    set max ::tcl::mathfunc::max
    return [dict create phase_min_deg [$min {*}$phase] phase_max_deg [$max {*}$phase] \
        insertion_loss_db [$max {*}$loss_0 {*}$loss_1] \
        return_loss_in_db [$min {*}$return_in_0 {*}$return_in_1] \
        return_loss_out_db [$min {*}$return_out_0 {*}$return_out_1]]
}
