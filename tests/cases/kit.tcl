# device figures from the kit benches

source [file join $::harness::root benches kit kit.tcl]

set switch_names {ron_ohm_um coff_ff_per_um cj_ff_per_um}
set switch_output {Circuit: sg13_lv_nmos switch of 20 interior fingers of 2 um as extracted, two-port at 60 ghz
No. of Data Rows : 1
figure ron_ohm_um 657.773
figure coff_ff_per_um 0.226026
figure cj_ff_per_um 0.254477
junction drain 0.254477 source 0.254477}

check kit_oneport_agrees {
    set folder [scratch kit_oneport]
    set measured [::kit::measure $folder oneport.sp [dict get $::kit::runs switch_tt]]
    set committed [::gieps::inputs::read [file join $::harness::root design kit.tcl]]
    foreach name $switch_names {
        relative [dict get $measured $name] [::gieps::inputs::number $committed $name] 0.05 $name
    }
}

# the switch bench against twenty devices written as Magic extracts them
proc finger_figures {name finger devices} {
    set path [file join $::harness::root benches kit switch.sp]
    set channel [open $path r]
    set bench [read $channel]
    close $channel

    set folder [scratch kit_fingers_$name]
    set text [string map [list ".param wf = 2u " ".param wf = $finger "] $bench]
    if {[string first ".param wf = $finger " $text] < 0} {
        error "switch.sp has no line .param wf = 2u"
    }
    if {$devices ne ""} {
        set line [lsearch -inline -regexp [split $text \n] {^XM }]
        set lines {}
        for {set index 0} {$index < 20} {incr index} {
            lappend lines "X$index d g s 0 sg13_lv_nmos $devices"
        }
        set text [string map [list $line [join $lines \n]] $text]
    }
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set run [dict get $::kit::runs switch_tt]
    return [::kit::parse [::kit::simulate [file join $folder run] $deck $run] $::switch_names]
}

foreach {name finger devices} {
    2um   2u   "ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0"
    1.5um 1.5u "ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0"
} {
    check kit_switch_magic_fingers_$name {
        set bench [finger_figures bench_$name $finger ""]
        set magic [finger_figures magic_$name $finger $devices]
        foreach figure $switch_names {
            relative [dict get $bench $figure] [dict get $magic $figure] 1e-5 $figure
        }
    }
}

# the comparison above sees the device form
foreach {name devices figure fraction} {
    pre_layout "ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=1" coff_ff_per_um 0.1
    outer      "ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0" cj_ff_per_um 0.2
} {
    check kit_switch_sees_$name {
        set bench [finger_figures bench_$name 2u ""]
        set other [finger_figures other_$name 2u $devices]
        set change [expr {abs([dict get $other $figure] / [dict get $bench $figure] - 1.0)}]
        expect {$change > $fraction} "$figure moved by [format %.3g $change] only"
    }
}

check kit_parse_clean {
    set values [::kit::parse $switch_output $switch_names]
    expect {[dict keys $values] eq $switch_names} "parsed [dict keys $values]"
    near [dict get $values coff_ff_per_um] 0.226026 1e-12 coff_ff_per_um
}

foreach {name from to pattern} {
    missing   "figure coff_ff_per_um 0.226026\n" ""                              "figure coff_ff_per_um is missing"
    garbled   "0.226026"                         "0.22.6026"                     "garbled figure line: figure coff_ff_per_um 0.22.6026"
    truncated "figure cj_ff_per_um 0.254477"     "figure cj_ff_per_um"           "garbled figure line: figure cj_ff_per_um"
    nan       "0.254477"                         "nan"                           "figure cj_ff_per_um is not a number: nan"
    twice     "figure cj_ff_per_um 0.254477"     "figure cj_ff_per_um 0.2\nfigure cj_ff_per_um 0.3" "figure cj_ff_per_um is printed twice"
    error     "No. of Data Rows : 1"             "Error: unknown subckt: xm"     "ngspice reported: Error: unknown subckt*"
} {
    check kit_parse_$name {
        set text [string map [list $from $to] $switch_output]
        expect {$text ne $switch_output} "the $name fault left the output as it was"
        refuses {::kit::parse $text $switch_names} $pattern
    }
}

# the switch with its gate as a port

set gate_names [list {*}[dict get $::kit::figures gate.sp]]
set gate_output {Circuit: sg13_lv_nmos switch of 20 interior fingers of 2 um as extracted, three-port with the gate at 60 ghz
No. of Data Rows : 1
figure off_cds_ff_per_um 0.000337688
figure off_cgd_ff_per_um 0.480508
figure off_cgs_ff_per_um 0.480508
figure off_cdb_ff_per_um 0.225346
figure off_csb_ff_per_um 0.225346
figure off_cgb_ff_per_um 0.0619816
Reset re-loads circuit sg13_lv_nmos switch of 20 interior fingers of 2 um as extracted, three-port with the gate at 60 ghz
No. of Data Rows : 1
figure on_cds_ff_per_um -0.0833011
figure on_cgd_ff_per_um 0.73264
figure on_cgs_ff_per_um 0.73264
figure on_cdb_ff_per_um 0.249819
figure on_csb_ff_per_um 0.249819
figure on_cgb_ff_per_um 0.00297512
figure on_ron_ohm_um 664.122}

check kit_gate_parse_clean {
    set values [::kit::screen [::kit::parse $gate_output $gate_names]]
    expect {[dict keys $values] eq $gate_names} "parsed [dict keys $values]"
    near [dict get $values on_cds_ff_per_um] -0.0833011 1e-12 on_cds_ff_per_um
}

foreach {name from to pattern} {
    missing "figure on_cgb_ff_per_um 0.00297512\n" ""                               "figure on_cgb_ff_per_um is missing"
    garbled "0.0619816"                            "0.06198.16"                     "garbled figure line: figure off_cgb_ff_per_um 0.06198.16"
    unit    "figure on_ron_ohm_um 664.122"         "figure on_ron_ohm_um 664.122 ohm" "garbled figure line: figure on_ron_ohm_um 664.122 ohm"
} {
    check kit_gate_parse_$name {
        set text [string map [list $from $to] $gate_output]
        expect {$text ne $gate_output} "the $name fault left the output as it was"
        refuses {::kit::parse $text $gate_names} $pattern
    }
}

# The greatest capacitance of the clean output is on_cgd (0.73264 fF/um), so
# 3 % of it is 0.0219792 fF/um. With off_cdb raised to 1 fF/um the greatest
# comes first and the bound is 0.03 fF/um.
foreach {name changes outcome} {
    inside          {off_cgb_ff_per_um -0.0219}                          pass
    past            {off_cgb_ff_per_um -0.0220}                          "figure off_cgb_ff_per_um is a negative capacitance: -0.022 fF/um*"
    first_inside    {off_cdb_ff_per_um 1.0 off_cgb_ff_per_um -0.0299}    pass
    first_past      {off_cdb_ff_per_um 1.0 off_cgb_ff_per_um -0.0301}    "figure off_cgb_ff_per_um is a negative capacitance: -0.0301 fF/um*greatest (1 fF/um)"
    on_junction     {on_cdb_ff_per_um -0.0220}                           "figure on_cdb_ff_per_um is a negative capacitance*"
} {
    check kit_gate_negative_$name {
        set values [dict merge [::kit::parse $gate_output $gate_names] $changes]
        if {$outcome eq "pass"} {
            ::kit::screen $values
        } else {
            refuses {::kit::screen $values} $outcome
        }
    }
}

# on_cds against the charge partition, -0.0837063 fF/um for the clean output
foreach {name factor outcome} {
    low_inside  0.971 pass
    low_past    0.969 fail
    high_inside 1.029 pass
    high_past   1.031 fail
    positive    -1.0  fail
} {
    check kit_gate_partition_$name {
        set values [::kit::parse $gate_output $gate_names]
        dict with values {}
        set expected [expr {$off_cds_ff_per_um - ($on_cgd_ff_per_um + $on_cgs_ff_per_um
            - $off_cgd_ff_per_um - $off_cgs_ff_per_um) / 6.0}]
        near $expected -0.0837063 1e-7 "charge partition"
        dict set values on_cds_ff_per_um [expr {$factor * $expected}]
        if {$outcome eq "pass"} {
            ::kit::screen $values
        } else {
            refuses {::kit::screen $values} "figure on_cds_ff_per_um = *charge partition*"
        }
    }
}

check kit_gate_partition_needs_off {
    set values [dict remove [::kit::parse $gate_output $gate_names] off_cgs_ff_per_um]
    refuses {::kit::screen $values} "figure off_cgs_ff_per_um is missing"
}

# The gate floats behind 10 kohm in switch.sp, so folding the gate node of
# gate.sp away must give that bench's figures. The on state has no committed
# capacitance, so its conductance and the folded drain-source capacitance are
# held to ron_ohm_um instead.
proc gate_agrees {kit suffix} {
    set omega [expr {2 * acos(-1) * 60e9}]
    foreach state {off on} {
        set figures {}
        foreach name {cds cgd cgs cdb csb cgb} {
            lappend figures [::gieps::inputs::number $kit ${state}_${name}_ff_per_um$suffix]
        }
        set $state [::kit::floating {*}$figures]
    }

    set ron [::gieps::inputs::number $kit on_ron_ohm_um$suffix above 0]
    set coupling [expr {$omega * $ron * [dict get $on coff] * 1e-15}]
    set folded [dict create coff [dict get $off coff] cj [dict get $off cj] \
        ron [expr {$ron / (1.0 + $coupling * $coupling)}]]

    foreach {name figure} {coff coff_ff_per_um cj cj_ff_per_um ron ron_ohm_um} {
        set committed [::gieps::inputs::number $kit $figure$suffix above 0]
        set value [dict get $folded $name]
        if {abs($value / $committed - 1.0) > 0.02} {
            error [format "%s%s = %.4g, the gate figures folded give %.4g" $figure $suffix $committed $value]
        }
    }
    return $folded
}

set gate_kit [::gieps::inputs::read [file join $::harness::root design kit.tcl]]

foreach {corner suffix} {tt "" ss_hot _ss_hot ff_cold _ff_cold} {
    check kit_gate_floating_$corner {
        gate_agrees $gate_kit $suffix
    }

    # pairs of off figures that differ by far more than 2 %; off_cgd and
    # off_cgs are equal in the symmetric device, so their swap is no fault
    foreach {first second} {cgd cgb cdb cgd cds cdb csb cgs} {
        check kit_gate_swapped_${first}_${second}_$corner {
            set one off_${first}_ff_per_um$suffix
            set two off_${second}_ff_per_um$suffix
            set a [dict get $gate_kit $one]
            set b [dict get $gate_kit $two]
            expect {abs($a - $b) > 0.1 * max(abs($a), abs($b))} "$one = $a and $two = $b hardly differ"
            dict set gate_kit $one $b
            dict set gate_kit $two $a
            refuses {gate_agrees $gate_kit $suffix} "*the gate figures folded give*"
        }
    }
}

check kit_gate_swap_on_ron {
    set ron [dict get $gate_kit on_ron_ohm_um]
    dict set gate_kit on_ron_ohm_um [dict get $gate_kit on_ron_ohm_um_ss_hot]
    dict set gate_kit on_ron_ohm_um_ss_hot $ron
    refuses {gate_agrees $gate_kit ""} "ron_ohm_um = *"
    refuses {gate_agrees $gate_kit _ss_hot} "ron_ohm_um_ss_hot = *"
}

# a kit file with one gate line taken out or spoilt
foreach {name from to pattern} {
    missing "set off_cgb_ff_per_um 0.06198\n"   ""                                  "off_cgb_ff_per_um is missing"
    value   "set off_cgb_ff_per_um 0.06198"     "set off_cgb_ff_per_um 0.06.198"    "off_cgb_ff_per_um is not a number: 0.06.198"
    line    "set off_cgb_ff_per_um 0.06198"     "set off_cgb_ff_per_um"             "*not a \"set name value\" line: set off_cgb_ff_per_um"
} {
    check kit_gate_file_$name {
        set path [file join $::harness::root design kit.tcl]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set changed [string map [list $from $to] $text]
        expect {$changed ne $text} "the $name fault left design/kit.tcl as it was"

        set copy [file join [scratch kit_gate_file_$name] kit.tcl]
        set channel [open $copy w]
        puts -nonewline $channel $changed
        close $channel
        refuses {gate_agrees [::gieps::inputs::read $copy] ""} $pattern
    }
}

check kit_failed_run_keeps_file {
    set folder [scratch kit_failed_run]
    set output [file join $folder kit.tcl]
    set channel [open $output w]
    puts $channel "# before"
    close $channel

    set runs [dict create switch_tt [dict get $::kit::runs switch_tt] \
        switch_nokit {bench switch.sp lib {cornerMOSlv.lib mos_nokit} temp 27 vdd 1.2 suffix _nokit}]
    refuses {::kit::generate $runs $folder $output} "ngspice failed on switch.sp*"

    set channel [open $output r]
    set text [read $channel]
    close $channel
    expect {$text eq "# before\n"} "kit.tcl changed to: $text"
    expect {![file exists $output.tmp]} "a temp file is left"
}

# the committed figures are those the benches give now
check kit_committed_file_is_current {
    set folder [scratch kit_current]
    set text [::kit::generate $::kit::runs $folder [file join $folder kit.tcl]]
    set channel [open [file join $::harness::root design kit.tcl] r]
    set committed [read $channel]
    close $channel
    expect {$text eq $committed} "design/kit.tcl differs from a fresh run of benches/kit/kit.tcl"
}
