# figures of the bit90 sp bench from synthetic data files

proc write_state {folder state rows} {
    set channel [open [file join $folder sp_d$state.txt] w]
    foreach row $rows {
        set fields {}
        foreach pair [lrange $row 1 end] {
            lappend fields [lindex $row 0] {*}$pair
        }
        puts $channel [join $fields]
    }
    close $channel
}

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# a band of 15 points, the selected state leading the reference by the given phases
proc band {folder phases {s21 {0.7 0.7}} {s11 {0.2 0.2}} {s22 {0.2 0.2}}} {
    set reference {}
    set selected {}
    set index 0
    foreach phase $phases {
        set frequency [expr {57e9 + 0.5e9 * $index}]
        set base [expr {-100.0 - 2.0 * $index}]
        lappend reference [list $frequency [polar [lindex $s21 0] $base] \
            [polar [lindex $s11 0] 30] [polar [lindex $s22 0] -30]]
        lappend selected [list $frequency [polar [lindex $s21 1] [expr {$base + $phase}]] \
            [polar [lindex $s11 1] 60] [polar [lindex $s22 1] -60]]
        incr index
    }
    write_state $folder 0 $reference
    write_state $folder 1 $selected
}

proc flat {value} {
    return [lrepeat 15 $value]
}

proc figures {folder} {
    return [dict create {*}[::gieps::figures::run sp $folder]]
}

set limits [file join $::harness::root signoff bit90.limits.toml]
set phase_low [dict get [::gieps::inputs::limit $limits phase_min] min]
set phase_high [dict get [::gieps::inputs::limit $limits phase_max] max]

check figures_window_is_locked_rows {
    expect {$phase_low == 84.0 && $phase_high == 96.0} "phase rows read as $phase_low to $phase_high"
}

foreach {name phases ok low high} {
    dip_84_1_first  {84.1 90 90 90 90 90 90 90 90 90 90 90 90 90 90}      1 84.1 90
    dip_83_9_first  {83.9 90 90 90 90 90 90 90 90 90 90 90 90 90 90}      0 83.9 90
    dip_84_1_last   {90 90 90 90 90 90 90 90 90 90 90 90 90 90 84.1}      1 84.1 90
    dip_83_9_last   {90 90 90 90 90 90 90 90 90 90 90 90 90 90 83.9}      0 83.9 90
    peak_95_9_first {95.9 90 90 90 90 90 90 90 90 90 90 90 90 90 90}      1 90 95.9
    peak_96_1_first {96.1 90 90 90 90 90 90 90 90 90 90 90 90 90 90}      0 90 96.1
    peak_95_9_last  {90 90 90 90 90 90 90 90 90 90 90 90 90 90 95.9}      1 90 95.9
    peak_96_1_last  {90 90 90 90 90 90 90 90 90 90 90 90 90 90 96.1}      0 90 96.1
} {
    check figures_$name [list apply {{name phases ok low high} {
        set folder [scratch figures_$name]
        band $folder $phases
        set result [figures $folder]
        near [dict get $result phase_min_deg] $low 0.0011 phase_min_deg
        near [dict get $result phase_max_deg] $high 0.0011 phase_max_deg
        expect {[dict get $result phase_ok] == $ok} "phase_ok = [dict get $result phase_ok], expected $ok"
    }} $name $phases $ok $low $high]
}

# a lagging selected state must read negative and fail, so the sense is not lost
check figures_sense_lagging_fails {
    set folder [scratch figures_sense]
    band $folder [flat -90]
    set result [figures $folder]
    near [dict get $result phase_min_deg] -90 0.0011 phase_min_deg
    expect {[dict get $result phase_ok] == 0} "a lagging state passed"
}

# phase across the wrap at 180 deg stays continuous
check figures_phase_continuous {
    set folder [scratch figures_wrap]
    band $folder {170 175 179 181 185 190 190 190 190 190 190 190 190 190 190}
    set result [figures $folder]
    near [dict get $result phase_min_deg] 170 0.0011 phase_min_deg
    near [dict get $result phase_max_deg] 190 0.0011 phase_max_deg
}

# hand values: |S21| 0.5 is 6.0206 dB of loss, |S11| 0.1 is 20 dB, |S22| 0.25 is 12.0412 dB
check figures_levels_by_hand {
    set folder [scratch figures_levels]
    band $folder [flat 90] {0.9 0.5} {0.1 0.05} {0.25 0.05}
    set result [figures $folder]
    near [dict get $result insertion_loss_db] 6.021 0.0011 insertion_loss_db
    near [dict get $result return_loss_in_db] 20.0 0.0011 return_loss_in_db
    near [dict get $result return_loss_out_db] 12.041 0.0011 return_loss_out_db
}

# the worst state is found whichever state holds it
check figures_worst_state_either_order {
    set folder [scratch figures_order]
    band $folder [flat 90] {0.5 0.9} {0.05 0.1} {0.05 0.25}
    set result [figures $folder]
    near [dict get $result insertion_loss_db] 6.021 0.0011 insertion_loss_db
    near [dict get $result return_loss_in_db] 20.0 0.0011 return_loss_in_db
    near [dict get $result return_loss_out_db] 12.041 0.0011 return_loss_out_db
}

check figures_missing_file {
    set folder [scratch figures_missing]
    band $folder [flat 90]
    file delete [file join $folder sp_d1.txt]
    refuses {figures $folder} "*cannot read*sp_d1.txt*"
}

check figures_garbled_line {
    set folder [scratch figures_garbled]
    band $folder [flat 90]
    set channel [open [file join $folder sp_d0.txt] a]
    puts $channel "5.7e10 0.1 0.2 5.7e10"
    close $channel
    refuses {figures $folder} "*sp_d0.txt:16: expected 9 numbers*"
}

check figures_nan {
    set folder [scratch figures_nan]
    band $folder [flat 90]
    set channel [open [file join $folder sp_d1.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder sp_d1.txt] w]
    puts -nonewline $channel [regsub {^(\S+ \S+ )\S+} $text {\1nan}]
    close $channel
    refuses {figures $folder} "*not a number: nan*"
}

check figures_empty_file {
    set folder [scratch figures_empty]
    band $folder [flat 90]
    close [open [file join $folder sp_d0.txt] w]
    refuses {figures $folder} "*holds no data*"
}

# the deck must sweep the points that the post holds every figure over
check figures_sweep_matches_deck {
    set text [::gieps::netlist::read_text [file join $::harness::root benches bit90 sp.sp]]
    set sweeps [regexp -all -inline -line {^sp lin (\d+) (\S+)g (\S+)g$} $text]
    expect {[llength $sweeps] == 8} "the deck has [expr {[llength $sweeps] / 4}] sp sweeps, not 2"
    foreach {- count from to} $sweeps {
        lassign $::gieps::figures::sp_sweep low high points
        expect {$from * 1e9 == $low && $to * 1e9 == $high && $count == $points} \
            "the deck sweeps $count points from $from to $to GHz, the post holds $::gieps::figures::sp_sweep"
    }
}

# a band cut short reads better than the whole band, so a missing point fails
proc cut_band {folder state keep} {
    set path [file join $folder sp_d$state.txt]
    set lines [split [string trim [::gieps::netlist::read_text $path]] \n]
    ::gieps::netlist::write_text $path [join [lmap index $keep {lindex $lines $index}] \n]\n
}

check figures_fourteen_points_last_missing {
    set folder [scratch figures_fourteen_last]
    band $folder [flat 90]
    cut_band $folder 1 {0 1 2 3 4 5 6 7 8 9 10 11 12 13}
    refuses {figures $folder} "*sp_d1.txt lacks the point at 64 GHz of the sweep of 15 points from 57 to 64 GHz (it holds 14 points)"
}

check figures_fourteen_points_first_missing {
    set folder [scratch figures_fourteen_first]
    band $folder [flat 90]
    cut_band $folder 0 {1 2 3 4 5 6 7 8 9 10 11 12 13 14}
    refuses {figures $folder} "*sp_d0.txt lacks the point at 57 GHz of the sweep*"
}

check figures_fourteen_points_middle_missing {
    set folder [scratch figures_fourteen_middle]
    band $folder [flat 90]
    cut_band $folder 0 {0 1 2 3 4 5 6 8 9 10 11 12 13 14}
    cut_band $folder 1 {0 1 2 3 4 5 6 8 9 10 11 12 13 14}
    refuses {figures $folder} "*sp_d0.txt lacks the point at 60.5 GHz of the sweep*"
}

# both files cut to 57 to 59 GHz
check figures_five_points_both_states {
    set folder [scratch figures_five]
    band $folder [flat 90]
    cut_band $folder 0 {0 1 2 3 4}
    cut_band $folder 1 {0 1 2 3 4}
    refuses {figures $folder} "*sp_d0.txt lacks the point at 59.5 GHz of the sweep of 15 points from 57 to 64 GHz (it holds 5 points)"
}

check figures_one_point_each {
    set folder [scratch figures_one]
    band $folder [flat 90]
    cut_band $folder 0 {7}
    cut_band $folder 1 {7}
    refuses {figures $folder} "*sp_d0.txt lacks the point at 57 GHz*"
}

check figures_sixteen_points {
    set folder [scratch figures_sixteen]
    band $folder [flat 90]
    set channel [open [file join $folder sp_d0.txt] a]
    puts $channel [lindex [split [::gieps::netlist::read_text [file join $folder sp_d0.txt]] \n] 14]
    close $channel
    refuses {figures $folder} "*sp_d0.txt holds 16 points, more than the 15 of the sweep"
}

check figures_unknown_bench {
    refuses {::gieps::figures::run nobench /tmp} "*bench nobench is not known*"
}

check figures_command_fails_nonzero {
    set folder [scratch figures_command]
    set status [catch {exec tclsh [file join $::harness::root bin gieps] figures sp $folder 2>@1} output]
    expect {$status != 0} "bin/gieps figures exited 0 on an empty folder: $output"
}
