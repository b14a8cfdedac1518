# figures of the bit90 p1db bench from made-up compression curves and from a recorded run

namespace eval ::p1db_cases {
    variable record [file join $::harness::root tests fixtures p1db tt_run.txt]
}

# the deck's search on a made-up curve of compression (dB) against input power (dBm)
proc ::p1db_cases::search {state small curve {steps 6}} {
    lassign $::gieps::figures::p1db_bracket low high
    set lines [list [format "%s small -20 %.6g" $state $small]]
    for {set step 0} {$step < $steps} {incr step} {
        set power [expr {($low + $high) / 2.0}]
        set gain [format %.6g [expr {$small - [apply [list power $curve] $power]}]]
        lappend lines [format "%s step %.6g %s" $state $power $gain]
        if {$small - $gain >= 1.0} {
            set high $power
        } else {
            set low $power
        }
    }
    return $lines
}

proc ::p1db_cases::write {folder lines} {
    set channel [open [file join $folder p1db.txt] w]
    puts $channel "* written by tests/cases/p1db.tcl: state, point, available input power (dBm), gain (dB)"
    puts $channel [join $lines \n]
    close $channel
}

proc ::p1db_cases::figures {folder} {
    return [dict create {*}[::gieps::figures::run p1db $folder]]
}

# both states on one curve, each with its own small-signal gain
proc ::p1db_cases::both {name curve} {
    set folder [scratch p1db_$name]
    write $folder [concat [search 0 -2 $curve] [search 1 -3 $curve]]
    return $folder
}

proc ::p1db_cases::lines_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# the deck must search the bracket and step count that the post replays
check p1db_bracket_matches_deck {
    set lines [::p1db_cases::lines_of [file join $::harness::root benches bit90 p1db.sp]]
    set low [lsearch -all -inline -regexp $lines {^\s*set low = -?[0-9.]+\s*$}]
    set high [lsearch -all -inline -regexp $lines {^\s*set high = -?[0-9.]+\s*$}]
    set points [lsearch -all -inline -regexp $lines {^\s*foreach point }]
    expect {[llength $low] == 1 && [llength $high] == 1 && [llength $points] == 1} \
        "the deck sets low [llength $low] times, high [llength $high] times, and has [llength $points] point loops"
    set bracket [list [lindex $low 0 3] [lindex $high 0 3]]
    expect {$bracket == $::gieps::figures::p1db_bracket} \
        "the deck searches $bracket dBm, the post replays $::gieps::figures::p1db_bracket dBm"
    set steps [expr {[llength [lindex $points 0]] - 3}]
    expect {[lrange [lindex $points 0] 2 end] eq [lrange {0 1 2 3 4 5 6 7 8 9} 0 $steps]} \
        "the deck's points are [lrange [lindex $points 0] 2 end]"
    expect {$steps == $::gieps::figures::p1db_steps} \
        "the deck runs $steps steps, the post allows $::gieps::figures::p1db_steps"
}

# 0.2 dB of compression per dB above 5 dBm: the first step, at 10 dBm, is exactly 1 dB down
# and counts as compressed, and the last step below it is 9.53125 dBm at 0.90625 dB
check p1db_linear_exactly_1db {
    set result [::p1db_cases::figures [::p1db_cases::both linear {expr {$power > 5 ? 0.2 * ($power - 5) : 0}}]]
    near [dict get $result p1db_d0_dbm] 10.0 0.0011 p1db_d0_dbm
    near [dict get $result p1db_d1_dbm] 10.0 0.0011 p1db_d1_dbm
    near [dict get $result p1db_dbm] 10.0 0.0011 p1db_dbm
}

# 0.999 dB at 10 dBm stays below, and the search closes on 10 to 10.46875 dBm (1.09275 dB),
# so the 1 dB point is 10 + 0.001 / 0.09375 * 0.46875 = 10.005 dBm
check p1db_just_below_1db {
    set result [::p1db_cases::figures [::p1db_cases::both below {expr {0.999 + 0.2 * ($power - 10)}}]]
    near [dict get $result p1db_dbm] 10.005 0.0011 p1db_dbm
}

# 1.001 dB at 10 dBm counts as compressed, and the search closes on 9.53125 dBm (0.907125 dB)
# to 10 dBm, so the 1 dB point is 9.53125 + 0.092875 / 0.09375 * 0.46875 = 9.995 dBm
check p1db_just_above_1db {
    set result [::p1db_cases::figures [::p1db_cases::both above {expr {1.001 + 0.2 * ($power - 10)}}]]
    near [dict get $result p1db_dbm] 9.995 0.0011 p1db_dbm
}

foreach {name first second low} {
    lower_state_0 {expr {0.25 * ($power - 4)}} {expr {0.25 * ($power - 7)}} 8
    lower_state_1 {expr {0.25 * ($power - 7)}} {expr {0.25 * ($power - 4)}} 8
} {
    check p1db_$name [list apply {{name first second low} {
        set folder [scratch p1db_$name]
        ::p1db_cases::write $folder [concat [::p1db_cases::search 0 -2 $first] [::p1db_cases::search 1 -3 $second]]
        set result [::p1db_cases::figures $folder]
        near [dict get $result p1db_d0_dbm] [expr {$name eq "lower_state_0" ? 8 : 11}] 0.0011 p1db_d0_dbm
        near [dict get $result p1db_d1_dbm] [expr {$name eq "lower_state_0" ? 11 : 8}] 0.0011 p1db_d1_dbm
        near [dict get $result p1db_dbm] $low 0.0011 p1db_dbm
    }} $name $first $second $low]
}

# the states may come in either order in the file
check p1db_state_1_written_first {
    set folder [scratch p1db_state_1_first]
    ::p1db_cases::write $folder [concat [::p1db_cases::search 1 -3 {expr {0.25 * ($power - 4)}}] \
        [::p1db_cases::search 0 -2 {expr {0.25 * ($power - 7)}}]]
    set result [::p1db_cases::figures $folder]
    near [dict get $result p1db_d0_dbm] 11 0.0011 p1db_d0_dbm
    near [dict get $result p1db_d1_dbm] 8 0.0011 p1db_d1_dbm
    near [dict get $result p1db_dbm] 8 0.0011 p1db_dbm
}

check p1db_never_compresses {
    set folder [::p1db_cases::both never {expr {0.02 * ($power + 5)}}]
    refuses {::p1db_cases::figures $folder} "*state 0 does not compress by 1 dB within the search from -5 to 25 dBm*"
}

# a 1 dB point at 24.9 dBm lies above the last step (24.53125 dBm), so the search does not hold it
check p1db_above_last_step {
    set folder [::p1db_cases::both top {expr {0.2 * ($power - 19.9)}}]
    refuses {::p1db_cases::figures $folder} "*does not compress by 1 dB within the search*"
}

check p1db_compressed_at_every_step {
    set folder [::p1db_cases::both every {expr {0.2 * ($power + 10)}}]
    refuses {::p1db_cases::figures $folder} "*compresses by 1 dB or more at every step*"
}

# one state alone failing is enough
check p1db_one_state_never_compresses {
    set folder [scratch p1db_one_never]
    ::p1db_cases::write $folder [concat [::p1db_cases::search 0 -2 {expr {0.25 * ($power - 7)}}] \
        [::p1db_cases::search 1 -3 {expr {0.02 * ($power + 5)}}]]
    refuses {::p1db_cases::figures $folder} "*state 1 does not compress by 1 dB*"
}

check p1db_seven_steps {
    set folder [scratch p1db_seven]
    set curve {expr {0.25 * ($power - 7)}}
    ::p1db_cases::write $folder [concat [::p1db_cases::search 0 -2 $curve 7] [::p1db_cases::search 1 -3 $curve]]
    refuses {::p1db_cases::figures $folder} "*state 0 has 7 bisection steps, more than the 6 of the search*"
}

# a search cut short would take its last bracket as the 1 dB point, so 5 of 6 steps fails
check p1db_five_steps {
    set folder [scratch p1db_five]
    set curve {expr {0.25 * ($power - 7)}}
    ::p1db_cases::write $folder [concat [::p1db_cases::search 0 -2 $curve] [::p1db_cases::search 1 -3 $curve 5]]
    refuses {::p1db_cases::figures $folder} "*state 1 has 5 of its 6 bisection steps, and step 6 is missing*"
}

# the whole run recorded at tt, with state 1 cut to 4 of its steps
check p1db_recorded_run_cut {
    set folder [scratch p1db_recorded_cut]
    set lines [::p1db_cases::lines_of $::p1db_cases::record]
    set kept {}
    set count 0
    foreach line $lines {
        if {[regexp {^1 step } $line] && [incr count] > 4} {
            continue
        }
        lappend kept $line
    }
    ::p1db_cases::write $folder $kept
    refuses {::p1db_cases::figures $folder} "*state 1 has 4 of its 6 bisection steps, and step 5 is missing*"
}

# 0.25 dB per dB above 7 dBm: the steps run 10 dBm (0.75 dB), then 17.5 dBm (2.625 dB)
check p1db_step_off_the_bisection {
    set folder [::p1db_cases::both off {expr {0.25 * ($power - 7)}}]
    set lines [lrange [::p1db_cases::lines_of [file join $folder p1db.txt]] 1 end]
    expect {[lindex $lines 2] eq "0 step 17.5 -4.625"} "the second step reads [lindex $lines 2]"
    ::p1db_cases::write $folder [lreplace $lines 2 2 "0 step 17 -4.625"]
    refuses {::p1db_cases::figures $folder} "*state 0, step 2: 17 dBm, where the bisection of 10 to 25 dBm gives 17.5 dBm*"
}

check p1db_small_signal_missing {
    set folder [::p1db_cases::both no_small {expr {0.25 * ($power - 7)}}]
    set lines [lrange [::p1db_cases::lines_of [file join $folder p1db.txt]] 1 end]
    ::p1db_cases::write $folder [lsearch -all -inline -not -glob $lines "1 small *"]
    refuses {::p1db_cases::figures $folder} "*state 1 has 0 small-signal points, expected 1*"
}

check p1db_small_signal_twice {
    set folder [::p1db_cases::both two_small {expr {0.25 * ($power - 7)}}]
    set lines [lrange [::p1db_cases::lines_of [file join $folder p1db.txt]] 1 end]
    ::p1db_cases::write $folder [linsert $lines 0 "0 small -30 -2"]
    refuses {::p1db_cases::figures $folder} "*state 0 has 2 small-signal points, expected 1*"
}

check p1db_small_signal_inside_search {
    set folder [::p1db_cases::both small_inside {expr {0.25 * ($power - 7)}}]
    set lines [lrange [::p1db_cases::lines_of [file join $folder p1db.txt]] 1 end]
    ::p1db_cases::write $folder [lreplace $lines 0 0 "0 small 0 -2"]
    refuses {::p1db_cases::figures $folder} "*small-signal point at 0 dBm is not below the search from -5 dBm*"
}

check p1db_state_missing {
    set folder [scratch p1db_state_missing]
    ::p1db_cases::write $folder [::p1db_cases::search 0 -2 {expr {0.25 * ($power - 7)}}]
    refuses {::p1db_cases::figures $folder} "*holds no points of state 1*"
}

check p1db_missing_file {
    set folder [scratch p1db_missing]
    refuses {::p1db_cases::figures $folder} "*cannot read*p1db.txt*"
}

check p1db_empty_file {
    set folder [scratch p1db_empty]
    ::p1db_cases::write $folder {}
    refuses {::p1db_cases::figures $folder} "*holds no points*"
}

check p1db_garbled_line {
    set folder [::p1db_cases::both garbled {expr {0.25 * ($power - 7)}}]
    set channel [open [file join $folder p1db.txt] a]
    puts $channel "1 step 10.9375"
    close $channel
    refuses {::p1db_cases::figures $folder} "*p1db.txt:16: expected 4 fields, found 3*"
}

check p1db_nan_gain {
    set folder [::p1db_cases::both nan {expr {0.25 * ($power - 7)}}]
    set lines [lrange [::p1db_cases::lines_of [file join $folder p1db.txt]] 1 end]
    ::p1db_cases::write $folder [lreplace $lines 3 3 "0 step 13.75 nan"]
    refuses {::p1db_cases::figures $folder} "*p1db.txt:5: not a number: nan*"
}

check p1db_unknown_state {
    set folder [::p1db_cases::both unknown_state {expr {0.25 * ($power - 7)}}]
    set channel [open [file join $folder p1db.txt] a]
    puts $channel "2 small -20 -2"
    close $channel
    refuses {::p1db_cases::figures $folder} "*state 2 is neither 0 nor 1*"
}

check p1db_unknown_point {
    set folder [::p1db_cases::both unknown_point {expr {0.25 * ($power - 7)}}]
    set lines [lrange [::p1db_cases::lines_of [file join $folder p1db.txt]] 1 end]
    ::p1db_cases::write $folder [lreplace $lines 1 1 "0 half 10 -3.5"]
    refuses {::p1db_cases::figures $folder} "*point half is neither small nor step*"
}

# a run of the deck at tt: state 0 closes on 8.59375 dBm (0.9644 dB) and 9.0625 dBm (1.20012 dB),
# state 1 on 10.4688 dBm (0.87057 dB) and 10.9375 dBm (1.09559 dB)
check p1db_recorded_run {
    set folder [scratch p1db_recorded]
    file copy $::p1db_cases::record [file join $folder p1db.txt]
    set result [::p1db_cases::figures $folder]
    near [dict get $result p1db_d0_dbm] 8.6645 0.0011 p1db_d0_dbm
    near [dict get $result p1db_d1_dbm] 10.7384 0.0011 p1db_d1_dbm
    near [dict get $result p1db_dbm] 8.6645 0.0011 p1db_dbm
}

check p1db_command_fails_nonzero {
    set folder [scratch p1db_command]
    set status [catch {exec tclsh [file join $::harness::root bin gieps] figures p1db $folder 2>@1} output]
    expect {$status != 0} "bin/gieps figures p1db exited 0 on an empty folder: $output"
}
