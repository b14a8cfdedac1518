# sizes follow the device figures, and the benches see the sized coils

set design [::gieps::inputs::read [file join $::harness::root design bit90.tcl]]
set kit [::gieps::inputs::read [file join $::harness::root design kit.tcl]]
set limits_file [file join $::harness::root signoff bit90.limits.toml]

# the design choices of the first layout with the pass-0 allowance, so that the C3 cases
# do not follow the committed point
proc ::sizes_first_layout {design} {
    foreach {name value} {phase_deg 95.5 k 0.05 w1_um 30 w2_um 20 w3_um 150 lp_ph 0 c3_form mim
            in_ff 4 out_ff 4 mid_ff 4 x_ff 4} {
        dict set design $name $value
    }
    foreach name {in_out_ff mid_x_ff in_mid_ff out_mid_ff in_x_ff out_x_ff lw_in_ph lw_out_ph lw_mid_ph
            lw_x_ph lw_vss_ph r_in_ohm r_out_ohm r_mid_ohm r_x_ohm r_vss_ohm} {
        dict set design $name 0
    }
    return $design
}


check sizes_follow_coff {
    set before [::gieps::bit90::size $design $kit $limits_file]
    dict set kit coff_ff_per_um [expr {[dict get $kit coff_ff_per_um] * 1.1}]
    set after [::gieps::bit90::size $design $kit $limits_file]
    foreach key {c2_mim_ff c3_mim_ff l1_ph l2_ph} {
        expect {[dict get $after $key] != [dict get $before $key]} "$key stayed [dict get $before $key]"
    }
}

check sizes_mim_value_by_hand {
    # 1.5 fF/um2 and 0.04 fF/um: a 5 um square is 37.5 + 0.8 fF
    near [::gieps::mapping::mim_value 5.0 {mim_ff_per_um2 1.5 mim_ff_per_um 0.04}] 38.3 1e-9 MIM
    near [::gieps::mapping::mim_side C 38.3 {mim_ff_per_um2 1.5 mim_ff_per_um 0.04}] 5.0 1e-9 side
}

check sizes_fingers_on_grid {
    lassign [::gieps::mapping::fingers M 30.0 2.0] count width total
    expect {$count == 15 && $width == 2.0 && $total == 30.0} "30 um in 2 um fingers gave $count x $width"
    lassign [::gieps::mapping::fingers M 25.0 2.0] count width total
    expect {$count == 13 && $width == 1.92} "25 um in 2 um fingers gave $count x $width"
    refuses {::gieps::mapping::fingers M 0.25 2.0} "M finger = 0.25 um is under 0.3 um"
}

# The generators draw on a 10 nm grid, where the 5 nm grid of the first sizes gave 4.905 um for C3
# and Magic drew 4.91 um.
check sizes_on_generator_grid {
    set mim {mim_ff_per_um2 1.5 mim_ff_per_um 0.04}
    foreach {exact side} {4.906 4.91 4.904 4.9 2.004 2.0} {
        set found [::gieps::mapping::mim_side C [::gieps::mapping::mim_value $exact $mim] $mim]
        expect {$found == $side} "a $exact um MIM maps onto $found um, not $side"
    }
    set length [::gieps::mapping::rppd_length 10e3 0.5 {rppd_ohm_sq 260 rppd_end_ohm 0}]
    expect {$length == 19.23} "10 kohm at 0.5 um and 260 ohm per square gave $length um"
    foreach block {bit90 rtps3} {
        dict for {key value} [::gieps::inputs::read [file join $::harness::root design sizes $block.tcl]] {
            if {[string match *_um $key]} {
                expect {abs($value * 100.0 - round($value * 100.0)) < 1e-6} "$block $key = $value is off the 10 nm grid"
            }
        }
    }
}

check sizes_mim_under_generator {
    refuses {::gieps::mapping::mim_side C 5.0 {mim_ff_per_um2 1.5 mim_ff_per_um 0.04}} "*under the generator's 2 um"
}

check sizes_committed_equal_sizer {
    set committed [::gieps::inputs::read [file join $::harness::root design sizes bit90.tcl]]
    set fresh [::gieps::bit90::size $design $kit $limits_file]
    dict for {key value} $fresh {
        expect {[::gieps::netlist::format_value $value] eq [dict get $committed $key]} \
            "$key is [dict get $committed $key] in design/sizes, the sizer gives $value"
    }
}

# the models file that the benches include holds the coils of the committed sizes;
# the case builds it, because a fresh clone has no build folder
check sizes_models_hold_coils {
    set sizes [::gieps::inputs::read [file join $::harness::root design sizes bit90.tcl]]
    set log [file join [scratch sizes_models] make.log]
    if {[catch {exec make -C $::harness::root --no-print-directory build/cells/bit90.spice > $log 2>@1}]} {
        error "make build/cells/bit90.spice failed, see $log"
    }
    set path [file join $::harness::root build models bit90.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach {param key unit} {bit90_l1 l1_ph p bit90_l2 l2_ph p bit90_k k "" bit90_q q ""} {
        expect {[regexp "\\.param $param = (\\S+)$unit\\n" $text -> value]} "$param is not in $path"
        relative $value [dict get $sizes $key] 1e-5 $param
    }
}

# C3 formed by M3 alone: no MIM, and the solved width holds the capacitance that the MIM would
check sizes_c3_by_switch {
    set design [::sizes_first_layout $design]
    set with_mim [::gieps::bit90::size $design $kit $limits_file]
    dict set design c3_form switch
    set alone [::gieps::bit90::size $design $kit $limits_file]
    expect {[dict get $alone c3_mims] == 0 && [dict get $alone c3_mim_w_um] == 0} "C3 MIM drawn with c3_form switch"
    set per_um [expr {[dict get $kit coff_ff_per_um] + [dict get $kit cj_ff_per_um]}]
    set grown [expr {([dict get $alone m3_w_um] - [dict get $with_mim m3_w_um]) * $per_um}]
    # the MIM's capacitance moves into M3, less what the finger grid and the new L1, C2, L2 take
    relative $grown [dict get $with_mim c3_mim_ff] 0.15 "capacitance added to M3 (fF)"
}

check sizes_c3_form_unknown {
    dict set design c3_form nokit
    refuses {::gieps::bit90::size $design $kit $limits_file} "c3_form = nokit is neither mim nor switch"
}

# one MIM down to the generator's 2 um side, then two in series of twice the value, then none
# can be drawn; M3 widens in 2 um steps, at most 60, until the sizer refuses
check sizes_c3_pair_under_one {
    set design [::sizes_first_layout $design]
    set seen {}
    for {set step 0} {$step < 60} {incr step} {
        dict set design w3_um [expr {150 + 2 * $step}]
        if {[catch {::gieps::bit90::size $design $kit $limits_file} sizes]} {
            lappend seen refused
            set refusal $sizes
            break
        }
        set mims [dict get $sizes c3_mims]
        if {[lindex $seen end] ne $mims} {
            lappend seen $mims
        }
        set each [::gieps::mapping::mim_value [dict get $sizes c3_mim_w_um] $kit]
        relative [expr {$each / $mims}] [dict get $sizes c3_mim_ff] 0.05 "C3 from its MIMs with M3 at [dict get $design w3_um] um"
    }
    expect {$seen eq {1 2 refused}} "C3 went through $seen as M3 widened"
    expect {[string match "C3 MIM = * needs two MIMs of * um in series, under the generator*" $refusal]} \
        "the sizer refused with: $refusal"
}
