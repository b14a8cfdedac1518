# sizes follow the device figures, and the benches see the sized coils

set design [::gieps::inputs::read [file join $::harness::root design bit90.tcl]]
set kit [::gieps::inputs::read [file join $::harness::root design kit.tcl]]
set limits_file [file join $::harness::root signoff bit90.limits.toml]

check sizes_follow_coff {
    set before [::gieps::bit90::size $design $kit $limits_file]
    dict set kit coff_ff_per_um [expr {[dict get $kit coff_ff_per_um] * 1.1}]
    set after [::gieps::bit90::size $design $kit $limits_file]
    foreach key {c2_mim_w_um c3_mim_w_um l1_ph} {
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
