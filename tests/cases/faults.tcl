# the planted faults of signoff/bit90.toml follow the committed sizes and bench

check faults_generated_current {
    set folder [scratch faults_generated]
    if {[catch {exec tclsh [file join $::harness::root tests faults generate.tcl] $folder 2>@1} message]} {
        error "tests/faults/generate.tcl failed: $message"
    }
    foreach name {m1_width_halved c2_reduced_30pct states_swapped} {
        set texts {}
        foreach path [list [file join $folder $name.patch] [file join $::harness::root tests faults $name.patch]] {
            set channel [open $path r]
            lappend texts [read $channel]
            close $channel
        }
        expect {[lindex $texts 0] eq [lindex $texts 1]} "tests/faults/$name.patch is not what the generator writes now"
        expect {[string match "Deliberate test bug: *" [lindex $texts 0]]} "$name.patch does not begin by saying it is a test bug"
    }
}

check faults_patches_apply {
    foreach path [lsort [glob [file join $::harness::root tests faults *.patch]]] {
        if {[catch {exec patch -p1 --dry-run --batch -d $::harness::root -i $path 2>@1} message]} {
            error "[file tail $path] does not apply: $message"
        }
    }
}

# the halved M1 keeps whole rows, and C2 with M2's own capacitance comes to 0.7 of its sized value
check faults_sizes_by_hand {
    set sizes [::gieps::inputs::read [file join $::harness::root design sizes bit90.tcl]]
    set kit [::gieps::inputs::read [file join $::harness::root design kit.tcl]]
    set channel [open [file join $::harness::root tests faults m1_width_halved.patch] r]
    set text [read $channel]
    close $channel
    expect {[regexp -line {^\+set m1_ng (\d+)$} $text -> fingers]} "the M1 fault sets no finger count"
    expect {$fingers % [dict get $sizes m1_rows] == 0} "$fingers fingers do not fill [dict get $sizes m1_rows] rows"
    near $fingers [expr {[dict get $sizes m1_ng] / 2.0}] [dict get $sizes m1_rows] "M1 fingers under the fault"

    set channel [open [file join $::harness::root tests faults c2_reduced_30pct.patch] r]
    set text [read $channel]
    close $channel
    expect {[regexp -line {^\+set c2_mim_w_um (\S+)$} $text -> side]} "the C2 fault sets no MIM side"
    set switch [expr {([dict get $kit coff_ff_per_um] + [dict get $kit cj_ff_per_um]) * [dict get $sizes m2_w_um]}]
    set sized [expr {[dict get $sizes c2_mim_ff] + $switch}]
    set faulted [expr {[::gieps::mapping::mim_value $side $kit] + $switch}]
    # the side is on the 5 nm grid, which moves a 4 um MIM by about 0.06 fF
    relative $faulted [expr {0.7 * $sized}] 0.01 "C2 under the fault"
}
