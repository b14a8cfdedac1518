# columns of the datasheet's plots against the sp bench's own figures

namespace eval ::plots_cases {}

# a run folder of three corners, the selected state leading by the given phases
proc ::plots_cases::run {folder phases} {
    foreach corner {tt ss_hot ff_cold} {
        set place [file join $folder spec sp $corner]
        file mkdir $place
        foreach state {0 1} {
            set channel [open [file join $place sp_d$state.txt] w]
            set index 0
            foreach phase $phases {
                set frequency [expr {57e9 + 0.5e9 * $index}]
                set degrees [expr {-150.0 - 3.0 * $index + $state * $phase}]
                set fields {}
                foreach {magnitude angle} [list [expr {0.7 - 0.05 * $state}] $degrees 0.1 40 [expr {0.12 + 0.01 * $state}] -40] {
                    set radians [expr {$angle * acos(-1.0) / 180.0}]
                    lappend fields $frequency [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
                }
                puts $channel [join $fields]
                incr index
            }
            close $channel
        }
    }
}

proc ::plots_cases::columns {path} {
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $channel
    return $rows
}

check plots_agree_with_sp_figures {
    set folder [scratch plots_run]
    # the phase wraps past 180 deg of the selected state at the band's edge
    set phases {88.0 88.5 89.0 89.5 90.0 90.5 91.0 91.5 92.0 92.5 93.0 93.5 94.0 94.5 95.0}
    ::plots_cases::run $folder $phases
    set out [file join $folder plots]
    if {[catch {exec tclsh [file join $::harness::root doc plots bit90_data.tcl] $folder $out 2>@1} message]} {
        error "bit90_data.tcl failed: $message"
    }
    set rows [::plots_cases::columns [file join $out ss_hot.dat]]
    expect {[llength $rows] == 15} "ss_hot.dat holds [llength $rows] rows"
    set figures [dict create {*}[::gieps::figures::sp [file join $folder spec sp ss_hot]]]
    set column [lmap row $rows {lindex $row 1}]
    near [::tcl::mathfunc::min {*}$column] [dict get $figures phase_min_deg] 0.001 "lowest phase of the plot"
    near [::tcl::mathfunc::max {*}$column] [dict get $figures phase_max_deg] 0.001 "highest phase of the plot"
    set loss [::tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}] {*}[lmap row $rows {lindex $row 3}]]
    near $loss [dict get $figures insertion_loss_db] 0.001 "worst loss of the plot"
    # 0.65 in the selected state is 3.742 dB, by hand
    near [lindex $rows 0 3] 3.742 0.001 "loss of D = 1"
}

check plots_corner_missing {
    set folder [scratch plots_missing]
    ::plots_cases::run $folder [lrepeat 15 90.0]
    file delete -force [file join $folder spec sp ff_cold]
    set status [catch {exec tclsh [file join $::harness::root doc plots bit90_data.tcl] $folder [file join $folder plots] 2>@1} message]
    expect {$status != 0 && [string match "*no sp run at ff_cold*" $message]} "a missing corner gave: $message"
}

check plots_garbled_data {
    set folder [scratch plots_garbled]
    ::plots_cases::run $folder [lrepeat 15 90.0]
    set channel [open [file join $folder spec sp tt sp_d1.txt] a]
    puts $channel "6.4e10 0.1 x"
    close $channel
    set status [catch {exec tclsh [file join $::harness::root doc plots bit90_data.tcl] $folder [file join $folder plots] 2>@1} message]
    expect {$status != 0} "a garbled line passed"
}
