# perturbations of the committed sizes that broke no row in the review's random draw
# Each case expects some row of the specification to break on the lossy model at some corner. A case
# under which no row breaks is a listed miss: the rows cannot see that change.

namespace eval ::survivors {}

proc ::survivors::broken {design sizes} {
    set kit [::gieps::inputs::read [file join $::harness::root design kit.tcl]]
    set limits [file join $::harness::root signoff bit90.limits.toml]
    set bounds [dict create]
    foreach {row figure} {phase_min phase_min_deg phase_max phase_max_deg insertion_loss insertion_loss_db
            return_loss_in return_loss_in_db return_loss_out return_loss_out_db} {
        dict set bounds $figure [::gieps::inputs::limit $limits $row]
    }
    set broken {}
    dict for {corner figures} [::gieps::bit90::sizes_figures $design $kit $sizes] {
        dict for {figure bound} $bounds {
            set value [dict get $figures $figure]
            if {([dict exists $bound min] && $value < [dict get $bound min])
                    || ([dict exists $bound max] && $value > [dict get $bound max])} {
                lappend broken "$figure at $corner ([format %.2f $value])"
            }
        }
    }
    return $broken
}

proc ::survivors::expect_broken {change} {
    set design [::gieps::inputs::read [file join $::harness::root design bit90.tcl]]
    set sizes [::gieps::inputs::read [file join $::harness::root design sizes bit90.tcl]]
    lassign [apply [list {design sizes} "$change\nreturn \[list \$design \$sizes\]"] $design $sizes] design sizes
    set broken [broken $design $sizes]
    expect {[llength $broken] > 0} "no row breaks"
}

# the committed sizes meet every row on the lossy model, so a row that breaks below is the change's
check survivors_reference_meets_rows {
    set design [::gieps::inputs::read [file join $::harness::root design bit90.tcl]]
    set sizes [::gieps::inputs::read [file join $::harness::root design sizes bit90.tcl]]
    set broken [::survivors::broken $design $sizes]
    expect {[llength $broken] == 0} "the committed sizes break [join $broken {, }]"
}

# the check itself sees a change that breaks a row: M1 at a fifth of its width
check survivors_check_sees_m1 {
    ::survivors::expect_broken {
        dict set sizes m1_w_um [expr {[dict get $sizes m1_w_um] / 5.0}]
    }
}

check survivors_inverter_nmos_half {
    ::survivors::expect_broken {
        dict set sizes mn_w_um [expr {[dict get $sizes mn_w_um] / 2.0}]
    }
}

check survivors_k_half {
    ::survivors::expect_broken {
        dict set sizes k [expr {[dict get $sizes k] * 0.5}]
    }
}

check survivors_k_point_eight {
    ::survivors::expect_broken {
        dict set sizes k [expr {[dict get $sizes k] * 0.8}]
    }
}

# 1.4 times the rppd length is about 1.4 times its resistance, the end resistance being 1.4 % of it
check survivors_gate_resistors_longer {
    ::survivors::expect_broken {
        dict set design rb_kohm [expr {[dict get $design rb_kohm] * 1.4}]
    }
}

# the port coils sit in the bench alone, so the layout and its extraction stay as committed
check survivors_port_coils_point_nine {
    ::survivors::expect_broken {
        dict set sizes lp_ph [expr {[dict get $sizes lp_ph] * 0.9}]
    }
}

# port coils at 45 pH, drawn twice in the draw of seed 20261222
check survivors_port_coils_45 {
    ::survivors::expect_broken {
        dict set sizes lp_ph 45
    }
}

# M2 at 11 fingers of the same width, drawn and extracted as such in that draw
check survivors_m2_eleven_fingers {
    ::survivors::expect_broken {
        dict set sizes m2_ng 11
        dict set sizes m2_w_um [format %.2f [expr {11 * [dict get $sizes m2_wf_um]}]]
    }
}
