# requirement and kit inputs of the sizer

set design_file [file join $::harness::root design bit90.tcl]
set kit_file [file join $::harness::root design kit.tcl]
set limits_file [file join $::harness::root signoff bit90.limits.toml]
set design [::gieps::inputs::read $design_file]
set kit [::gieps::inputs::read $kit_file]

proc size_with {design kit} {
    return [::gieps::bit90::size $design $kit $::limits_file]
}

check inputs_committed_requirement_sizes {
    size_with $design $kit
}

foreach {name key value pattern} {
    k_negative           k          -0.01   "k = -0.01 must be at least 0"
    k_over_half          k          0.51    "k = 0.51 must be at most 0.5"
    phase_zero           phase_deg  0       "phase_deg = 0 must be above 0"
    phase_180            phase_deg  180     "phase_deg = 180 must be below 180"
    phase_garbled        phase_deg  95,5    "phase_deg is not a number: 95,5"
    phase_nan            phase_deg  nan     "phase_deg is not a number: nan"
    frequency_negative   f0_ghz     -60     "f0_ghz = -60 must be above 0"
    impedance_zero       z0_ohm     0       "z0_ohm = 0 must be above 0"
    width_garbled        w1_um      30um    "w1_um is not a number: 30um"
    finger_under_0_3     finger_um  0.29    "finger_um = 0.29 must be at least 0.3"
    length_under_min     l_um       0.12    "l_um = 0.12 must be at least 0.13"
    node_pass_four       node_pass  4       "node_pass = 4 must be at most 3"
    node_pass_fraction   node_pass  1.5     "node_pass = 1.5 is not a whole number"
    node_capacitance     mid_ff     -1      "mid_ff = -1 must be at least 0"
    kit_unknown          kit        nokit   "kit = nokit is not supported*"
    frequency_hex        f0_ghz     0x3C    "f0_ghz is not a number: 0x3C"
    frequency_octal      f0_ghz     060     "f0_ghz is not a number: 060"
    frequency_past_range f0_ghz     1e400   "f0_ghz = 1e400 is beyond the floating-point range"
    frequency_inf        f0_ghz     inf     "f0_ghz is not a number: inf"
} {
    check inputs_$name [list apply {{design kit key value pattern} {
        dict set design $key $value
        refuses {size_with $design $kit} $pattern
    }} $design $kit $key $value $pattern]
}

foreach key {phase_deg k w3_um kit} {
    check inputs_missing_$key [list apply {{design kit key} {
        dict unset design $key
        refuses {size_with $design $kit} "$key is missing"
    }} $design $kit $key]
}

check inputs_kit_figure_missing {
    dict unset kit coff_ff_per_um
    refuses {size_with $design $kit} "coff_ff_per_um is missing"
}

check inputs_kit_figure_garbled {
    dict set kit cj_ff_per_um 0.27fF
    refuses {size_with $design $kit} "cj_ff_per_um is not a number: 0.27fF"
}

check inputs_kit_differs {
    dict set kit kit nokit
    refuses {size_with $design $kit} "*differs from the device figures' kit nokit"
}

# M2's junctions on X outgrow C3 when M2 is ten times wider, which must stop the sizer
check inputs_negative_mim {
    dict set design w2_um 200
    refuses {size_with $design $kit} "the refinement drives C3 to zero or below*"
}

check inputs_leakage_over_row {
    dict set design w3_um 300
    refuses {size_with $design $kit} "gate leakage with D = 0 (M3) on is * nA, over the 100 nA of the leakage row"
}

check inputs_file_not_set_line {
    set folder [scratch inputs_file]
    set path [file join $folder bad.tcl]
    set channel [open $path w]
    puts $channel "set k 0.05\nputs hello"
    close $channel
    refuses {::gieps::inputs::read $path} "*bad.tcl:2: not a \"set name value\" line: puts hello"
}

check inputs_file_set_twice {
    set folder [scratch inputs_twice]
    set path [file join $folder twice.tcl]
    set channel [open $path w]
    puts $channel "set k 0.05\nset k 0.1"
    close $channel
    refuses {::gieps::inputs::read $path} "*twice.tcl:2: k is set twice"
}

check inputs_file_missing {
    refuses {::gieps::inputs::read /nonexistent/design.tcl} "cannot read /nonexistent/design.tcl"
}

check inputs_limit_row_missing {
    refuses {::gieps::inputs::limit $limits_file no_such_row} "*spec row no_such_row found 0 times"
}

# the command writes nothing when it stops
check inputs_failure_writes_nothing {
    set folder [scratch inputs_nothing]
    foreach part {bin sizer signoff cells} {
        file copy [file join $::harness::root $part] [file join $folder $part]
    }
    file mkdir [file join $folder design]
    file copy $kit_file [file join $folder design kit.tcl]
    set channel [open [file join $folder design bit90.tcl] w]
    dict for {key value} [dict replace $design k 0.7] {
        puts $channel [list set $key $value]
    }
    close $channel
    set status [catch {exec tclsh [file join $folder bin gieps] size bit90 2>@1} output]
    expect {$status != 0} "gieps size exited 0 with k = 0.7"
    expect {[string match "*k = 0.7 must be at most 0.5*" $output]} "message was: $output"
    expect {![file exists [file join $folder build sizes bit90.tcl]]} "a sizes file was written"
}

# one number rule for requirement and sizes files: each form is refused or taken by both alike
check inputs_number_rule_shared {
    foreach value {0x3C 060 1e400 inf nan 60.0.0 " 60" 6e1 60. .5 +60 -1e-3} {
        set requirement [catch {::gieps::inputs::number [dict create f0_ghz $value] f0_ghz} first]
        set sizes [catch {::gieps::sizes::value [dict create f0_ghz $value] f0_ghz} second]
        expect {$requirement == $sizes} "$value: the requirement reader gave \"$first\", the sizes reader \"$second\""
    }
    expect {[::gieps::inputs::number {f0_ghz 6e1} f0_ghz] == 60.0} "6e1 read as something other than 60"
}

check inputs_pdk_root_unset {
    set saved [array get ::env PDK_ROOT]
    try {
        unset -nocomplain ::env(PDK_ROOT)
        refuses {::gieps::inputs::kit ihp-sg13g2} "PDK_ROOT is not set, so kit = ihp-sg13g2 cannot be found"
        set ::env(PDK_ROOT) ""
        refuses {::gieps::inputs::kit ihp-sg13g2} "PDK_ROOT is not set, so kit = ihp-sg13g2 cannot be found"
        set ::env(PDK_ROOT) [file join $::harness::root build tests no_kit_here]
        refuses {::gieps::inputs::kit ihp-sg13g2} "kit = ihp-sg13g2 is not installed under PDK_ROOT (*no_kit_here)"
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
}

check inputs_folder_named_as_file {
    set folder [scratch inputs_folder]
    refuses {::gieps::inputs::read $folder} "cannot read $folder, which is a folder"
}

# a requirement holds only its block's keys, and names the block that is sized
check inputs_requirement_keys {
    set folder [scratch inputs_requirement]
    set path [file join $folder bit90.tcl]
    set text [::gieps::netlist::read_text $design_file]
    ::gieps::netlist::write_text $path $text
    set read [::gieps::inputs::requirement $path bit90 $::gieps::bit90::keys]
    expect {[dict size $read] == [llength $::gieps::bit90::keys]} \
        "design/bit90.tcl holds [dict size $read] keys, the block reads [llength $::gieps::bit90::keys]"
    ::gieps::netlist::write_text $path "${text}set w4_um 12\n"
    refuses {::gieps::inputs::requirement $path bit90 $::gieps::bit90::keys} "*bit90.tcl: w4_um is not a key of the bit90 requirement"
    ::gieps::netlist::write_text $path [string map {"set block bit90" "set block rtps3"} $text]
    refuses {::gieps::inputs::requirement $path bit90 $::gieps::bit90::keys} "*bit90.tcl: block = rtps3, where bit90 is sized"
    ::gieps::netlist::write_text $path [string map {"set block bit90\n" ""} $text]
    refuses {::gieps::inputs::requirement $path bit90 $::gieps::bit90::keys} "block is missing"
    set rtps3 [::gieps::inputs::requirement [file join $::harness::root design rtps3.tcl] rtps3 $::gieps::rtps3::keys]
    expect {[dict size $rtps3] == [llength $::gieps::rtps3::keys]} \
        "design/rtps3.tcl holds [dict size $rtps3] keys, the block reads [llength $::gieps::rtps3::keys]"
}

# A point that the refinement cannot reach names the input to change, and the value it names sizes.
# k = 0.5 is inside the sizer's range and phase 179.9 deg inside the requirement's.
foreach {name key value names} {
    k_half       k          0.5    {k phase_deg}
    phase_179_9  phase_deg  179.9  {phase_deg}
} {
    check inputs_refinement_names_$name [list apply {{design kit key value names} {
        dict set design $key $value
        if {![catch {size_with $design $kit} message]} {
            error "$key = $value sized"
        }
        expect {[string match "the refinement drives * to zero or below in step * at k = * and phase_deg = *; with the other inputs as given, * converges" $message]} \
            "message: $message"
        set named [regexp -all -inline {(k|phase_deg) = ([0-9.]+)} [lindex [split $message \;] 1]]
        expect {[lsort [lmap {- name -} $named {set name}]] eq [lsort $names]} "named $named, expected $names"
        foreach {- name number} $named {
            size_with [dict replace $design $name $number] $kit
        }
    }} $design $kit $key $value $names]
}

check inputs_refinement_names_neither {
    dict set design w2_um 200
    refuses {size_with $design $kit} "the refinement drives C3 to zero or below in step * at k = 0.1 and phase_deg = 94.74; neither k = 0 nor phase_deg = 90 converges with the other inputs as given, so the switch widths or lp_ph must change"
}
