# nodal model of the bit and its joint refinement

namespace eval ::refine_cases {
    variable pi [expr {acos(-1.0)}]
}

# figures per um of a switch, every capacitance at zero but cds
proc ::refine_cases::figures {cds args} {
    set figures [dict create ron_um 1e-6 off_cds $cds]
    foreach name {off_cgd off_cgs off_cdb off_csb off_cgb on_cgd on_cgs on_cdb on_csb on_cgb} {
        dict set figures $name 0.0
    }
    return [dict merge $figures $args]
}

# the bit of design/bit90.tcl's requirement with every parasitic but C1 at zero
proc ::refine_cases::bare {} {
    variable pi
    set w0 [expr {2.0 * $pi * 60e9}]
    set c1 [expr {0.1869 * 30e-15}]
    set form [::gieps::bridged_t::closed_form $w0 50.0 $c1 0.05 [expr {95.5 * $pi / 180.0}]]
    set model [dict create f0 60e9 z0 50.0 k 0.05 q 15 lp 0 rb 10e3 w1 30.0 w2 20.0 w3 150.0 \
        fig1 [figures 0.1869e-15] fig2 [figures 0.0] fig3 [figures 0.0]]
    foreach name {lw_in lw_out lw_mid lw_x lw_vss r_in r_out r_mid r_x r_vss c_in c_out c_mid c_x
            c_in_out c_mid_x c_in_mid c_out_mid c_in_x c_out_x} {
        dict set model $name 0.0
    }
    return [list [dict merge $model $form] $form]
}

# the bare bit with the parasitics of a drawn cell, unequal at IN and OUT and across the gates
proc ::refine_cases::drawn {} {
    lassign [bare] model
    set figures [figures 0.0003e-15 off_cgd 0.48e-15 off_cgs 0.47e-15 off_cdb 0.225e-15 off_csb 0.23e-15 \
        off_cgb 0.062e-15 on_cgd 0.73e-15 on_cgs 0.72e-15 on_cdb 0.25e-15 on_csb 0.255e-15 on_cgb 0.003e-15 \
        ron_um 658.0]
    foreach switch {1 2 3} {
        dict set model fig$switch $figures
    }
    foreach {name value} {lw_in 1.4e-12 lw_out 1.45e-12 lw_mid 4.8e-12 lw_x 3.2e-12 lw_vss 0.5e-12
            c_in 2.1e-15 c_out 2.2e-15 c_mid 1.8e-15 c_x 20e-15 c_in_out 5.2e-15 c_mid_x 5.2e-15
            c_in_mid 0.46e-15 c_out_mid 0.48e-15 c_in_x 0.02e-15 c_out_x 0.09e-15
            c_g1 6.3e-15 c_g2 5.4e-15 c_g3 35e-15 c_x_g3 7.8e-15 c_in_g1 1.7e-15 c_out_g1 1.8e-15 c_mid_g2 1.8e-15
            r_in 5.9 r_out 6.0 r_mid 6.2 r_x 4.8 r_vss 0.3} {
        dict set model $name $value
    }
    dict set model c2 40e-15
    dict set model c3 40e-15
    return $model
}

check refine_bare_returns_closed_form {
    set pi [expr {acos(-1.0)}]
    lassign [::refine_cases::bare] model form
    set refined [::gieps::refine::solve $model [expr {95.5 * $pi / 180.0}]]
    foreach name {l1 c2 c3 l2} {
        relative [dict get $refined $name] [dict get $form $name] 1e-6 $name
    }
}

check refine_drawn_converges {
    set pi [expr {acos(-1.0)}]
    set target [expr {95.5 * $pi / 180.0}]
    set refined [::gieps::refine::solve [::refine_cases::drawn] $target]
    set steps [dict get $refined steps]
    expect {$steps >= 2 && $steps <= 20} "the drawn bit took $steps steps"

    # lossless: on target and, with IN and OUT a little unequal, S11 under -40 dB in both states
    set both [::gieps::refine::states $refined 60e9 0]
    foreach state {0 1} {
        set s11 [::gieps::nodal::magnitude [dict get $both $state S11]]
        expect {$s11 < 0.01} "state $state S11 = $s11 at the refined point"
    }
    near [::gieps::refine::relative $both] $target 1e-8 "relative phase (rad)"
}

check refine_one_step_past_bound {
    set pi [expr {acos(-1.0)}]
    set target [expr {95.5 * $pi / 180.0}]
    set model [::refine_cases::drawn]
    set steps [dict get [::gieps::refine::solve $model $target] steps]
    set again [::gieps::refine::solve $model $target $steps]
    expect {[dict get $again steps] == $steps} "the bound of $steps changed the step count"
    refuses {::gieps::refine::solve $model $target [expr {$steps - 1}]} \
        "the refinement did not converge in [expr {$steps - 1}] steps*"
}

check refine_target_out_of_reach {
    # a 3 deg bit asks the lagging state for a coil under zero
    lassign [::refine_cases::bare] model
    dict set model c3 1e-18
    refuses {::gieps::refine::solve $model [expr {179.0 * acos(-1.0) / 180.0}] 5} "*"
}

check refine_model_missing_value {
    set model [::refine_cases::drawn]
    dict unset model c_mid
    refuses {::gieps::refine::states $model 60e9 0} "*c_mid*"
}

check refine_negative_capacitance {
    set model [::refine_cases::drawn]
    dict set model c_x -1e-15
    refuses {::gieps::refine::states $model 60e9 0} "capacitor w_x = -1e-15 is negative"
}

# series L and shunt C between the ports, against the textbook forms
check nodal_series_coil_by_hand {
    set frequency 60e9
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set s [::gieps::nodal::sparameters [list {L a p1 p2 100e-12}] $frequency 50.0]
    set reactance [expr {$omega * 100e-12}]
    # S21 = 2 Z0 / (2 Z0 + j X), S11 = j X / (2 Z0 + j X)
    set expected21 [::gieps::nodal::div {100.0 0.0} [list 100.0 $reactance]]
    set expected11 [::gieps::nodal::div [list 0.0 $reactance] [list 100.0 $reactance]]
    foreach part {0 1} {
        near [lindex [dict get $s S21] $part] [lindex $expected21 $part] 1e-12 "S21 part $part"
        near [lindex [dict get $s S11] $part] [lindex $expected11 $part] 1e-12 "S11 part $part"
    }
}

check nodal_shunt_capacitor_by_hand {
    set frequency 60e9
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set s [::gieps::nodal::sparameters [list {S a p1 p2} {C b p1 0 50e-15}] $frequency 50.0]
    # S21 = 2 / (2 + j w C Z0)
    set expected [::gieps::nodal::div {2.0 0.0} [list 2.0 [expr {$omega * 50e-15 * 50.0}]]]
    near [lindex [dict get $s S21] 0] [lindex $expected 0] 1e-12 "re S21"
    near [lindex [dict get $s S21] 1] [lindex $expected 1] 1e-12 "im S21"
}

check nodal_coupled_coils_by_hand {
    # two coils in series aiding: l1 + l2 + 2 M between the ports
    set frequency 60e9
    set coupled [::gieps::nodal::sparameters [list {K k p1 m 80e-12 m p2 80e-12 0.3}] $frequency 50.0]
    set single [::gieps::nodal::sparameters [list {L l p1 p2 208e-12}] $frequency 50.0]
    foreach part {0 1} {
        near [lindex [dict get $coupled S21] $part] [lindex [dict get $single S21] $part] 1e-12 "S21 part $part"
    }
    # opposing: l1 + l2 - 2 M
    set opposed [::gieps::nodal::sparameters [list {K k p1 m 80e-12 p2 m 80e-12 0.3}] $frequency 50.0]
    set single [::gieps::nodal::sparameters [list {L l p1 p2 112e-12}] $frequency 50.0]
    near [lindex [dict get $opposed S21] 1] [lindex [dict get $single S21] 1] 1e-12 "opposed im S21"
}

check nodal_floating_node {
    refuses {::gieps::nodal::sparameters [list {L a p1 p2 100e-12} {C b n m 1e-15}] 60e9 50.0} "*singular*"
}

check nodal_port_to_ground {
    refuses {::gieps::nodal::sparameters [list {S a p1 0} {L b p1 p2 1e-12}] 60e9 50.0} "*port to ground*"
}

check nodal_unknown_element {
    refuses {::gieps::nodal::sparameters [list {Q a p1 p2 1}] 60e9 50.0} "*unknown kind*"
}

# the reduction over a band takes the worst of each state, in either order
check refine_band_worst_in_both_orders {
    set a [dict create phase 88.0 loss_0 3.0 loss_1 4.0 return_in_0 12.0 return_in_1 15.0 return_out_0 14.0 return_out_1 11.0]
    set b [dict create phase 93.0 loss_0 4.5 loss_1 2.0 return_in_0 16.0 return_in_1 10.5 return_out_0 10.8 return_out_1 13.0]
    foreach samples [list [list $a $b] [list $b $a]] {
        set result [::gieps::refine::band $samples]
        near [dict get $result phase_min_deg] 88.0 0 phase_min
        near [dict get $result phase_max_deg] 93.0 0 phase_max
        near [dict get $result insertion_loss_db] 4.5 0 loss
        near [dict get $result return_loss_in_db] 10.5 0 return_in
        near [dict get $result return_loss_out_db] 10.8 0 return_out
    }
}

check refine_band_garbled {
    set good [dict create phase 88.0 loss_0 3.0 loss_1 4.0 return_in_0 12.0 return_in_1 15.0 return_out_0 14.0 return_out_1 11.0]
    refuses {::gieps::refine::band {}} "no samples*"
    set missing $good
    dict unset missing loss_1
    refuses {::gieps::refine::band [list $good $missing]} "*no loss_1"
    set garbled $good
    dict set garbled phase nan
    refuses {::gieps::refine::band [list $garbled $good]} "*phase is not a number*"
    dict set garbled phase 9x
    refuses {::gieps::refine::band [list $good $garbled]} "*phase is not a number*"
}

# the lossy model against ngspice running the same network
check refine_lossy_against_ngspice {
    set pi [expr {acos(-1.0)}]
    set model [::gieps::refine::solve [::refine_cases::drawn] [expr {95.5 * $pi / 180.0}]]
    set ours [::gieps::refine::states $model 60e9 1]
    set theirs [dict create]
    foreach state {0 1} {
        set folder [scratch refine_ngspice_$state]
        set channel [open [file join $folder run.sp] w]
        puts -nonewline $channel [::gieps::nodal::deck [::gieps::refine::network $model $state 1] \
            "bit90 lossy nodal model, state $state" {60e9 60e9 1} 50]
        close $channel
        set start [pwd]
        cd $folder
        try {
            set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>@1}]
        } finally {
            cd $start
        }
        expect {$status == 0} "ngspice failed in $folder"
        set channel [open [file join $folder sp.txt] r]
        set fields [regexp -all -inline {\S+} [read $channel]]
        close $channel
        # frequency, then the real and imaginary part of each vector, its frequency repeated
        expect {[llength $fields] == 9} "sp.txt in $folder holds [llength $fields] fields, not 9"
        dict set theirs $state S11 [list [lindex $fields 1] [lindex $fields 2]]
        dict set theirs $state S21 [list [lindex $fields 4] [lindex $fields 5]]
    }
    set degrees [expr {180.0 / $pi}]
    foreach state {0 1} {
        foreach key {S11 S21} {
            set a [dict get $ours $state $key]
            set b [dict get $theirs $state $key]
            near [expr {20.0 * log10([::gieps::nodal::magnitude $a])}] \
                [expr {20.0 * log10([::gieps::nodal::magnitude $b])}] 0.2 "state $state $key (dB)"
        }
        set a [dict get $ours $state S21]
        set b [dict get $theirs $state S21]
        near [expr {[::gieps::nodal::angle [::gieps::nodal::div $a $b]] * $degrees}] 0.0 0.2 \
            "state $state S21 phase against ngspice (deg)"
    }
}
