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
