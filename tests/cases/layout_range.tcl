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

# one 2 um MIM is 1.5 x 4 + 0.04 x 8 = 6.32 fF, so two in series reach down to 3.16 fF
check layout_mim_count_limits {
    foreach {capacitance count side} {1.99 0 0 3.16 2 2.0 6.3 2 2.845 6.32 1 2.0 41.8173 1 5.225} {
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
    dict set sizes m3_rows 7
    refuses {draw_layout rows_not_dividing $sizes} "*XM3: 75 fingers do not fold into 7 rows*"
}

check layout_range_c3_count_garbled {
    set sizes [range_sizes today]
    dict set sizes c3_mims 3
    refuses {draw_layout c3_count_garbled $sizes} "*c3_mims = 3 is not 0, 1 or 2"
}

# IN's landing rises from its bus and OUT's hangs from its own, so XM1's row keeps them 2 um apart
# only with fingers of 1.66 um or more
check layout_range_m1_landings_apart {
    set sizes [range_sizes today]
    dict set sizes m1_w_um 25.5
    dict set sizes m1_wf_um 1.7
    expect_drawn [draw_layout m1_fingers_wide $sizes]
    dict set sizes m1_w_um 24
    dict set sizes m1_wf_um 1.6
    refuses {draw_layout m1_fingers_narrow $sizes} "*XM1's fingers of 1.6 um bring the IN and OUT landings within 2.0 um"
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
