# device figures from the kit benches

source [file join $::harness::root benches kit kit.tcl]

set switch_names {ron_ohm_um coff_ff_per_um cj_ff_per_um}
set switch_output {Circuit: sg13_lv_nmos switch
No. of Data Rows : 1
figure ron_ohm_um 658.028
figure coff_ff_per_um 0.186899
figure cj_ff_per_um 0.277037
junction drain 0.268053 source 0.286021}

check kit_oneport_agrees {
    set folder [scratch kit_oneport]
    set measured [::kit::measure $folder oneport.sp [dict get $::kit::runs switch_tt]]
    set committed [::gieps::inputs::read [file join $::harness::root design kit.tcl]]
    foreach name $switch_names {
        relative [dict get $measured $name] [::gieps::inputs::number $committed $name] 0.05 $name
    }
}

check kit_parse_clean {
    set values [::kit::parse $switch_output $switch_names]
    expect {[dict keys $values] eq $switch_names} "parsed [dict keys $values]"
    near [dict get $values coff_ff_per_um] 0.186899 1e-12 coff_ff_per_um
}

foreach {name from to pattern} {
    missing   "figure coff_ff_per_um 0.186899\n" ""                              "figure coff_ff_per_um is missing"
    garbled   "0.186899"                         "0.18.6899"                     "garbled figure line: figure coff_ff_per_um 0.18.6899"
    truncated "figure cj_ff_per_um 0.277037"     "figure cj_ff_per_um"           "garbled figure line: figure cj_ff_per_um"
    nan       "0.277037"                         "nan"                           "figure cj_ff_per_um is not a number: nan"
    twice     "figure cj_ff_per_um 0.277037"     "figure cj_ff_per_um 0.2\nfigure cj_ff_per_um 0.3" "figure cj_ff_per_um is printed twice"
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
