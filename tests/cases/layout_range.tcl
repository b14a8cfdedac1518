# row counts and C3 MIM counts for the layout, and the layout drawn over the range of sizes

set mim_kit {mim_ff_per_um2 1.5 mim_ff_per_um 0.04}

check layout_fold_today {
    foreach {count rows} {75 3 15 1 10 1} {
        set found [::gieps::mapping::rows $count 75 0.13]
        expect {$found == $rows} "$count fingers beside 75 of M3 fold into $found rows, not $rows"
    }
}

# 15 fingers of pitch 1: rows of 5 and 3 lie at ratios 1.25 and 1.07 from 4 and 3.2
check layout_fold_nearest_both_ways {
    set found [::gieps::mapping::fold 15 1.0 4.0]
    expect {$found == 3} "widest 4 gave $found rows, not 3"
    set found [::gieps::mapping::fold 15 1.0 3.2]
    expect {$found == 5} "widest 3.2 gave $found rows, not 5"
}

# a prime count stays in one row rather than one finger to a row
check layout_fold_prime {
    set found [::gieps::mapping::fold 29 0.51 12.0]
    expect {$found == 1} "29 fingers fold into $found rows"
}

# a small M3 would set the widest row at 2.2 um; the 12 um floor keeps 26 fingers of M1 in a row
check layout_fold_floor {
    set found [::gieps::mapping::rows 26 10 0.13]
    expect {$found == 1} "26 fingers beside 10 of M3 fold into $found rows"
}

check layout_fold_garbled {
    refuses {::gieps::mapping::fold 0 0.51 12.0} "a switch of 0 fingers cannot be folded"
    refuses {::gieps::mapping::fold 7.5 0.51 12.0} "a switch of 7.5 fingers cannot be folded"
}

# One 2 um MIM is 1.5 x 4 + 0.04 x 8 = 6.32 fF, so two in series reach down to 3.16 fF. Sides are
# rounded to the 10 nm grid: 6.3 fF (1.997 um) takes one MIM, 6.2 fF (1.980 um) two of 2.82 um.
check layout_mim_count_limits {
    foreach {capacitance count side} {1.99 0 0 3.16 2 2.0 6.2 2 2.82 6.3 1 2.0 6.32 1 2.0 41.8173 1 5.23} {
        lassign [::gieps::mapping::mim_count C3 $capacitance $mim_kit 2.0] found found_side
        expect {$found == $count && $found_side == $side} \
            "$capacitance fF gave $found MIMs of $found_side um, not $count of $side"
    }
}

check layout_mim_count_pair_under_generator {
    refuses {::gieps::mapping::mim_count C3 3.1 $mim_kit 2.0} "C3 MIM = 3.100 fF needs two MIMs of 1.980 um in series*"
    refuses {::gieps::mapping::mim_count C3 2.0 $mim_kit 2.0} "C3 MIM = 2.000 fF needs two MIMs of 1.580 um in series*"
}

check layout_mim_count_bound_garbled {
    refuses {::gieps::mapping::mim_count C3 10 $mim_kit -1} "C3 MIM bound -1 is not a capacitance of zero or more"
    refuses {::gieps::mapping::mim_count C3 10 $mim_kit none} "C3 MIM bound none is not a capacitance of zero or more"
}

# Magic draws a sizes file in a scratch copy of the layout's folders; returns the folder
proc draw_layout {name sizes} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set folder [scratch layout_$name]
    file mkdir [file join $folder layout] [file join $folder design sizes] [file join $folder build layout]
    file copy [file join $::harness::root layout bit90.tcl] [file join $folder layout]
    set text ""
    dict for {key value} $sizes {
        append text [list set $key $value] \n
    }
    set channel [open [file join $folder design sizes bit90.tcl] w]
    puts -nonewline $channel $text
    close $channel
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set start [pwd]
    cd [file join $folder build layout]
    try {
        set status [catch {
            exec env PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $rc ../../layout/bit90.tcl \
                < /dev/null > magic.log 2>@1
        }]
    } finally {
        cd $start
    }
    set channel [open [file join $folder build layout magic.log] r]
    set log [read $channel]
    close $channel
    if {$status != 0} {
        error "magic failed: [lindex [regexp -all -inline -line {^layout/bit90.tcl: .*$} $log] 0]"
    }
    return $folder
}

proc range_sizes {name} {
    return [::gieps::inputs::read [file join $::harness::root tests cases layout_range $name.tcl]]
}

proc expect_drawn {folder} {
    set gds [file join $folder build gds bit90.gds]
    expect {[file exists $gds] && [file size $gds] > 0} "no GDS at $gds"
    set layers [::gieps::wiring::thickness [::gieps::wiring::itf]]
    ::gieps::wiring::routes [file join $folder build layout bit90.wires] $layers
}

foreach name {smallest today largest} {
    check layout_range_$name [string map [list @name@ $name] {
        expect_drawn [draw_layout @name@ [range_sizes @name@]]
    }]
}

check layout_range_smallest_without_c3 {
    set sizes [range_sizes smallest]
    dict set sizes c3_mims 0
    dict set sizes c3_mim_w_um 0
    dict set sizes c3_mim_l_um 0
    expect_drawn [draw_layout smallest_without_c3 $sizes]
}

check layout_range_smallest_one_c3 {
    set sizes [range_sizes smallest]
    dict set sizes c3_mims 1
    expect_drawn [draw_layout smallest_one_c3 $sizes]
}

check layout_range_rows_not_dividing {
    set sizes [range_sizes today]
    dict set sizes m3_ng 76
    dict set sizes m3_w_um 152
    dict set sizes m3_rows 3
    refuses {draw_layout rows_not_dividing $sizes} "*m3_rows = 3 is not an odd count that divides m3_ng = 76*"
}

check layout_range_c3_count_garbled {
    set sizes [range_sizes today]
    dict set sizes c3_mims 3
    refuses {draw_layout c3_count_garbled $sizes} "*c3_mims = 3 is not 0, 1 or 2"
}

# IN's landing rises from its bus and OUT's hangs from its own, so XM1's row keeps them 2 um apart
# only with fingers of 1.66 um or more, which the rule table holds before the layout draws
check layout_range_m1_landings_apart {
    set sizes [range_sizes today]
    dict set sizes m1_w_um 24.9
    dict set sizes m1_wf_um 1.66
    expect_drawn [draw_layout m1_fingers_wide $sizes]
    dict set sizes m1_w_um 24.75
    dict set sizes m1_wf_um 1.65
    refuses {draw_layout m1_fingers_narrow $sizes} "*m1_wf_um = 1.65 must be at least 1.66 (the layout: IN and OUT landings 2 um apart)"
}

# Inner routes of each net, summed from the route file, against those of the layout before the
# port landings (towers on the bus ends) for today's sizes; the landings must not lengthen them.
check layout_range_inner_routes_not_longer {
    set folder [draw_layout inner_today [range_sizes today]]
    set channel [open [file join $folder build layout bit90.wires] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lengths [dict create]
    foreach line $lines {
        lassign $line net role length
        if {$role eq "inner"} {
            if {![dict exists $lengths $net]} {
                dict set lengths $net 0.0
            }
            dict set lengths $net [expr {[dict get $lengths $net] + $length}]
        }
    }
    foreach {net before} {IN 8.32 OUT 8.32 MID 6.28 X 20.10 VSS 16.11} {
        expect {[dict exists $lengths $net]} "$net has no inner route"
        expect {[dict get $lengths $net] <= $before + 0.005} \
            "$net's inner route is [format %.2f [dict get $lengths $net]] um, longer than the $before um before"
    }
}

source [file join $::harness::root tests extract.tcl]

# Every width, length and side of the committed sizes against what Magic extracts from the drawn
# layout, exactly. LVS cannot stand in for this, because it passes a C3 of 4.905 um drawn at 4.91 um.

# devices of an extracted netlist by role: switch fingers by the nets of their diffusions, the
# inverter by its gate on D, MIMs by their plates and the gate resistors
proc drawn_devices {text} {
    set devices [dict create]
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $fields {^(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)$}]
        if {$model eq ""} {
            error "not a device of the cell: $line"
        }
        set nets [lmap node [lrange $fields 1 [lsearch $fields $model]-1] {::gieps::backannotate::net_of $node}]
        set size [dict create]
        foreach field [lrange $fields [lsearch $fields $model]+1 end] {
            if {[regexp {^([wl])=([0-9.]+)u$} $field -> name value]} {
                dict set size $name $value
            }
        }
        if {![dict exists $size w] || ![dict exists $size l]} {
            error "no w and l in: $line"
        }
        switch -- $model {
            sg13_lv_nmos {
                set ends [lsort [list [lindex $nets 0] [lindex $nets 2]]]
                set switches {{IN OUT} m1 {MID X} m2 {VSS X} m3}
                if {[lindex $nets 1] eq "D"} {
                    set role mn
                } elseif {[dict exists $switches $ends]} {
                    set role [dict get $switches $ends]
                } else {
                    error "an nmos between $ends: $line"
                }
            }
            sg13_lv_pmos { set role mp }
            cap_cmim { set role [expr {[lsort $nets] eq {MID X} ? "c2" : "c3"}] }
            rppd { set role rb }
        }
        dict lappend devices $role [list [dict get $size w] [dict get $size l]]
    }
    return $devices
}

# the sizes' count and key pair of each role
proc drawn_roles {sizes} {
    set roles [dict create \
        m1 [list [dict get $sizes m1_ng] m1_wf_um m1_l_um] m2 [list [dict get $sizes m2_ng] m2_wf_um m2_l_um] \
        m3 [list [dict get $sizes m3_ng] m3_wf_um m3_l_um] mn {1 mn_w_um mn_l_um} mp {1 mp_w_um mp_l_um} \
        c2 {1 c2_mim_w_um c2_mim_l_um} c3 [list [dict get $sizes c3_mims] c3_mim_w_um c3_mim_l_um] \
        rb {3 rb_w_um rb_l_um}]
    return [dict filter $roles script {role row} {expr {[lindex $row 0] > 0}}]
}

# an error names the first role whose count or size differs from the sizes
proc compare_drawn {sizes devices} {
    set roles [drawn_roles $sizes]
    if {[lsort [dict keys $devices]] ne [lsort [dict keys $roles]]} {
        error "the layout holds [lsort [dict keys $devices]], the sizes [lsort [dict keys $roles]]"
    }
    dict for {role row} $roles {
        lassign $row count width length
        set drawn [dict get $devices $role]
        if {[llength $drawn] != $count} {
            error "$role: [llength $drawn] devices drawn, the sizes give $count"
        }
        foreach device $drawn {
            lassign $device w l
            if {$w != [dict get $sizes $width] || $l != [dict get $sizes $length]} {
                error "$role: drawn w = $w, l = $l um, the sizes give $width = [dict get $sizes $width], $length = [dict get $sizes $length]"
            }
        }
    }
}

check layout_committed_sizes_drawn_exactly {
    set sizes [::gieps::inputs::read [file join $::harness::root design sizes bit90.tcl]]
    set path [extract_today layout_committed_extracted]
    compare_drawn $sizes [drawn_devices [::gieps::netlist::read_text $path]]
}

# the comparison sees 10 nm either way on C3, a count that differs, and a line it cannot read
check layout_drawn_comparison_edges {
    set sizes [::gieps::inputs::read [file join $::harness::root design sizes bit90.tcl]]
    set devices [dict create]
    dict for {role row} [drawn_roles $sizes] {
        lassign $row count width length
        dict set devices $role [lrepeat $count [list [dict get $sizes $width] [dict get $sizes $length]]]
    }
    compare_drawn $sizes $devices
    set side [dict get $sizes c3_mim_w_um]
    foreach step {0.01 -0.01} {
        set moved [format %.2f [expr {$side + $step}]]
        refuses {compare_drawn [dict replace $sizes c3_mim_w_um $moved] $devices} "c3: drawn w = $side, l = $side um*"
    }
    dict lappend devices m1 {2 0.13}
    refuses {compare_drawn $sizes $devices} "m1: [expr {[dict get $sizes m1_ng] + 1}] devices drawn, the sizes give [dict get $sizes m1_ng]"
    dict unset devices mn
    refuses {compare_drawn $sizes $devices} "the layout holds *, the sizes *"

    set read [drawn_devices "X1 VSS__label4xt68 X cap_cmim l=${side}u w=${side}u\nX2 IN__label0xt7 g1 OUT VSS sg13_lv_nmos ad=0.38p w=2u l=0.13u\n"]
    expect {$read eq [list c3 [list [list $side $side]] m1 {{2 0.13}}]} "read $read"
    refuses {drawn_devices "X1 VSS X cap_cmim l=${side}u\n"} "no w and l in: *"
    refuses {drawn_devices "X1 VSS X sg13_hv_nmos w=1u l=1u\n"} "not a device of the cell: *"
}
