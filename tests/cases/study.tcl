# the design study's score, window centre and point files

source [file join $::harness::root study bit90.tcl]

namespace eval ::study_cases {}

# three corners, each row a little inside its limit
proc ::study_cases::figures {} {
    set figures [dict create]
    foreach corner {tt ss_hot ff_cold} {
        dict set figures $corner [dict create phase_min_deg 88.0 phase_max_deg 92.0 insertion_loss_db 4.0 \
            return_loss_in_db 14.0 return_loss_out_db 15.0]
    }
    return $figures
}

check study_score_by_hand {
    # margins over what each row must keep: (88 - 84) / 1.4, (96 - 92) / 2.6, (5 - 4) / 0.25, (14 - 10) / 0.5
    near [::study::score [::study_cases::figures]] [expr {4.0 / 2.6}] 1e-12 score
}

check study_score_worst_corner_either_order {
    foreach {low high} {ss_hot ff_cold ff_cold ss_hot} {
        set figures [::study_cases::figures]
        dict set figures $low phase_min_deg 85.0
        dict set figures $high phase_min_deg 86.0
        near [::study::score $figures] [expr {1.0 / 1.4}] 1e-12 "score with $low lowest"
    }
}

check study_score_each_row_can_decide {
    foreach {corner name value expected} {
        tt phase_max_deg 95.5 0.5/2.6
        ss_hot insertion_loss_db 4.9 0.1/0.25
        ff_cold return_loss_out_db 10.2 0.2/0.5
        tt return_loss_in_db 10.1 0.1/0.5
    } {
        set figures [::study_cases::figures]
        dict set figures $corner $name $value
        near [::study::score $figures] [expr $expected] 1e-9 "score with $name at $value"
    }
}

check study_score_past_a_limit {
    set figures [::study_cases::figures]
    dict set figures ss_hot phase_min_deg 83.9
    expect {[::study::score $figures] < 0} "a phase under 84 deg scored [::study::score $figures]"
}

check study_score_missing_figure {
    set figures [::study_cases::figures]
    dict unset figures ff_cold return_loss_in_db
    refuses {::study::score $figures} "*return_loss_in_db*"
}

check study_centre_over_corners {
    set figures [::study_cases::figures]
    dict set figures ss_hot phase_min_deg 86.0
    dict set figures ff_cold phase_max_deg 93.0
    near [::study::centre $figures] 89.5 1e-12 centre
}

check study_top_reads_scored_lines {
    set folder [scratch study_top]
    set path [file join $folder model.txt]
    set channel [open $path w]
    puts $channel "# generated"
    puts $channel "  1.50 w1_um=40 k=0.1 phase_deg=95.5 | tt 89.0..92.0 3.50 16.0"
    puts $channel "  none w1_um=60 k=0.1 phase_deg=97 | the refinement drives C3 to zero or below in step 6"
    puts $channel "  0.90 w1_um=50 k=0.05 phase_deg=94 | tt 88.0..93.0 3.90 15.0"
    close $channel
    expect {[::study::top $path 2] eq "w1_um 40 k 0.1 phase_deg 95.5\nw1_um 50 k 0.05 phase_deg 94\n"} \
        "top gave [::study::top $path 2]"
    refuses {::study::top $path 3} "*holds 2 scored points, fewer than 3"
}

check study_points_garbled {
    set folder [scratch study_points]
    set path [file join $folder points.txt]
    set channel [open $path w]
    puts $channel "# a comment"
    puts $channel "w1_um 40 k"
    close $channel
    refuses {::study::read_points $path} "*a point is not a list of name value pairs*"
    refuses {::study::read_points [file join $folder missing.txt]} "*missing.txt*"
}

# a word of a study result that starts at the file system's root
proc ::study_cases::absolute_paths {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {(^|[\s"'=(:])/[A-Za-z0-9_.]} $line]} {
            lappend found $line
        }
    }
    return $found
}

check study_absolute_path_seen {
    expect {[llength [::study_cases::absolute_paths "  none k 0.1 | annotation failed, see /work/x/study.log"]] == 1} \
        "an absolute path went unseen"
    expect {[llength [::study_cases::absolute_paths "  none k 0.1 | annotation failed, see build/study/x/study.log"]] == 0} \
        "a relative path was taken for an absolute one"
    expect {[llength [::study_cases::absolute_paths "  1.03 w1_um=40 | tt 90.8..92.0 3.27 15.8"]] == 0} \
        "a scored row was taken for a path"
}

check study_results_hold_no_absolute_path {
    set files [glob -nocomplain [file join $::harness::root study *.txt]]
    expect {[llength $files] > 0} "no study results found"
    foreach path $files {
        set found [::study_cases::absolute_paths [::gieps::netlist::read_text $path]]
        expect {[llength $found] == 0} "[file tail $path] holds an absolute path: [lindex $found 0]"
    }
}

# a point whose annotation fails names its log relative to the repository
check study_failed_point_names_relative_log {
    set folder [scratch study_failed_point]
    set figures [::study::extract_round $folder]
    set status [dict get $figures status]
    expect {[string match "annotation failed, see build/tests/study_failed_point/study.log" $status]} \
        "the failed point reads: $status"
    expect {[llength [::study_cases::absolute_paths $status]] == 0} "the status holds an absolute path: $status"
}

check study_path_outside_repository {
    refuses {::study::shown /nowhere/study.log} "*is not inside the repository*"
    refuses {::study::shown $::harness::root} "*is not inside the repository*"
    expect {[::study::shown [file join $::harness::root build study x.log]] eq "build/study/x.log"} "a path inside came out wrong"
}
