# switches expanded into fingers and C3 into its MIMs, as the schematic template writes them

set switch {m1_ng 5 m1_rows 1 m1_wf_um 2 m1_l_um 0.13}

# instance lines into dicts of name, nets and parameters in um2 and um
proc finger_lines {text} {
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 14 || [lindex $words 5] ne "sg13_lv_nmos"} {
            error "not a finger line: $line"
        }
        set device [dict create name [lindex $words 0] d [lindex $words 1] g [lindex $words 2] \
            s [lindex $words 3] b [lindex $words 4]]
        foreach pair [lrange $words 6 end] {
            lassign [split $pair =] key value
            regsub {[pu]$} $value "" value
            dict set device $key $value
        }
        lappend devices $device
    }
    return $devices
}

# diffusion summed on each net, area then perimeter
proc diffusion_sums {devices} {
    set sums [dict create]
    foreach device $devices {
        foreach {net area perimeter} [list [dict get $device d] ad pd [dict get $device s] as ps] {
            if {![dict exists $sums $net]} {
                dict set sums $net {0.0 0.0}
            }
            lassign [dict get $sums $net] a p
            dict set sums $net [list [expr {$a + [dict get $device $area]}] [expr {$p + [dict get $device $perimeter]}]]
        }
    }
    return $sums
}

proc expect_sums {sums net area perimeter} {
    lassign [dict get $sums $net] a p
    near $a $area 1e-9 "$net area"
    near $p $perimeter 1e-9 "$net perimeter"
}

check netlist_fingers_count_not_folded {
    dict set switch m1_ng 10
    dict set switch m1_rows 3
    refuses {::gieps::netlist::fingers m1 XM1 IN G1 OUT VSS $switch} "XM1: 10 fingers do not fold into 3 rows*"
}

check netlist_fingers_even_rows {
    dict set switch m1_ng 10
    dict set switch m1_rows 2
    refuses {::gieps::netlist::fingers m1 XM1 IN G1 OUT VSS $switch} "XM1: 10 fingers do not fold into 2 rows*"
}

check netlist_fingers_rows_missing {
    dict unset switch m1_rows
    refuses {::gieps::netlist::fingers m1 XM1 IN G1 OUT VSS $switch} "m1_rows is not in the sizes"
}

check netlist_fingers_count_garbled {
    dict set switch m1_ng five
    refuses {::gieps::netlist::fingers m1 XM1 IN G1 OUT VSS $switch} "m1_ng = five is not a whole number*"
}

check netlist_fingers_width_garbled {
    dict set switch m1_wf_um -2
    refuses {::gieps::netlist::fingers m1 XM1 IN G1 OUT VSS $switch} "m1_wf_um = -2 is not a positive length"
}

# 2 um fingers: an outer stripe gives 2 x 0.34 = 0.68 um2 and 2 (2 + 0.34) = 4.68 um to its
# finger, an inner one 2 x 0.38 = 0.76 um2 and 2 x 2.38 = 4.76 um to its two fingers together.
# Five in a row: IN takes stripes 0, 2, 4 (one outer, two inner), OUT stripes 1, 3, 5 (two inner,
# one outer), so each has 0.68 + 1.52 = 2.2 um2 and 4.68 + 9.52 = 14.2 um.
check netlist_fingers_five_in_one_row {
    set devices [finger_lines [::gieps::netlist::fingers m1 XM1 IN G1 OUT VSS $switch]]
    expect {[llength $devices] == 5} "[llength $devices] fingers"
    set sums [diffusion_sums $devices]
    expect {[lsort [dict keys $sums]] eq {IN OUT}} "diffusion on [dict keys $sums]"
    expect_sums $sums IN 2.2 14.2
    expect_sums $sums OUT 2.2 14.2
}

# Four in a row: IN takes the two outer stripes and one inner, 1.36 + 0.76 = 2.12 um2 and
# 9.36 + 4.76 = 14.12 um, and OUT two inner ones, 1.52 um2 and 9.52 um.
check netlist_fingers_four_in_one_row {
    dict set switch m1_ng 4
    set sums [diffusion_sums [finger_lines [::gieps::netlist::fingers m1 XM1 IN G1 OUT VSS $switch]]]
    expect_sums $sums IN 2.12 14.12
    expect_sums $sums OUT 1.52 9.52
}

# Nine in three rows of three: each row has stripes 0 and 3 outer (IN and OUT) and 1 and 2 inner
# (OUT and IN), so each net has 3 (0.68 + 0.76) = 4.32 um2 and 3 (4.68 + 4.76) = 28.32 um.
check netlist_fingers_nine_in_three_rows {
    dict set switch m1_ng 9
    dict set switch m1_rows 3
    set devices [finger_lines [::gieps::netlist::fingers m1 XM1 IN G1 OUT VSS $switch]]
    expect {[llength $devices] == 9} "[llength $devices] fingers"
    set sums [diffusion_sums $devices]
    expect_sums $sums IN 4.32 28.32
    expect_sums $sums OUT 4.32 28.32
    foreach device $devices index {0 1 2 3 4 5 6 7 8} {
        set at_start [expr {$index % 3 == 0}]
        set at_end [expr {$index % 3 == 2}]
        expect {([dict get $device ad] == 0.68) == $at_start} "finger $index has ad = [dict get $device ad]"
        expect {([dict get $device as] == 0.68) == $at_end} "finger $index has as = [dict get $device as]"
    }
}

check netlist_fingers_nets_and_form {
    dict set switch m1_ng 6
    set devices [finger_lines [::gieps::netlist::fingers m1 XM1 IN G1 OUT VSS $switch]]
    foreach device $devices index {0 1 2 3 4 5} {
        expect {[dict get $device name] eq "XM1_$index"} "finger $index is named [dict get $device name]"
        foreach {key value} {d IN g G1 s OUT b VSS w 2 l 0.13 ng 1 pre_layout 0} {
            expect {[dict get $device $key] eq $value} "finger $index has $key = [dict get $device $key], not $value"
        }
    }
    # six in a row end on an even stripe, so the last finger's outer stripe is IN's
    expect {[dict get [lindex $devices end] ad] == 0.68 && [dict get [lindex $devices end] as] == 0.38} \
        "last finger has ad = [dict get [lindex $devices end] ad], as = [dict get [lindex $devices end] as]"
}

check netlist_fingers_one_per_row {
    dict set switch m1_ng 3
    dict set switch m1_rows 3
    foreach device [finger_lines [::gieps::netlist::fingers m1 XM1 IN G1 OUT VSS $switch]] {
        expect {[dict get $device ad] == 0.68 && [dict get $device as] == 0.68} "a lone finger has [dict get $device ad] and [dict get $device as]"
    }
}

set mim {c3_mims 1 c3_mim_w_um 2.5 c3_mim_l_um 2.5}

check netlist_mims_none {
    dict set mim c3_mims 0
    set text [::gieps::netlist::mims c3 XC3 VSS X $mim]
    expect {[string index $text 0] eq "*" && [llength [split $text \n]] == 1} "no MIM gave: $text"
}

check netlist_mims_one {
    expect {[::gieps::netlist::mims c3 XC3 VSS X $mim] eq "XC3 VSS X cap_cmim w=2.5u l=2.5u"} "one MIM gave something else"
}

check netlist_mims_two_in_series {
    dict set mim c3_mims 2
    set lines [split [::gieps::netlist::mims c3 XC3 VSS X $mim] \n]
    expect {$lines eq {{XC3A XC3_TOPS X cap_cmim w=2.5u l=2.5u} {XC3B XC3_TOPS VSS cap_cmim w=2.5u l=2.5u}}} \
        "two MIMs gave: $lines"
}

check netlist_mims_three {
    dict set mim c3_mims 3
    refuses {::gieps::netlist::mims c3 XC3 VSS X $mim} "c3_mims = 3 is not 0, 1 or 2"
}

check netlist_mims_side_missing {
    dict unset mim c3_mim_l_um
    refuses {::gieps::netlist::mims c3 XC3 VSS X $mim} "c3_mim_l_um is not in the sizes"
}

proc template_file {name text} {
    set path [file join [scratch netlist_$name] cell.spice.in]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

check netlist_directive_short {
    set path [template_file short "* cell\n@fingers m1 XM1 IN G1 OUT@\n"]
    refuses {::gieps::netlist::fill $path $switch} "*cell.spice.in:2: @fingers takes 6 words*"
}

check netlist_directive_failure_names_line {
    set path [template_file failure "* cell\n\n@fingers m1 XM1 IN G1 OUT VSS@\n"]
    refuses {::gieps::netlist::fill $path [dict remove $switch m1_rows]} "*cell.spice.in:3: m1_rows is not in the sizes"
}

# the cell template filled from the range's sizes files
foreach {name fingers c3_lines} {today {15 10 75} {XC3} smallest {8 5 10} {XC3A XC3B} largest {30 20 150} {XC3}} {
    check netlist_template_$name [string map [list @name@ $name @fingers@ $fingers @c3@ $c3_lines] {
        set sizes [::gieps::inputs::read [file join $::harness::root tests cases layout_range @name@.tcl]]
        set text [::gieps::netlist::fill [file join $::harness::root cells bit90.spice.in] $sizes]
        foreach prefix {XM1 XM2 XM3} count {@fingers@} {
            set found [regexp -all -line "^${prefix}_\[0-9\]+ " $text]
            expect {$found == $count} "$found $prefix fingers, not $count"
        }
        set mims [regexp -all -inline -line {^XC3\S*} $text]
        expect {$mims eq {@c3@}} "C3 lines $mims"
        expect {![regexp -line {^XM[123] } $text]} "a switch is left as one device"
    }]
}
