# the band of each corner of a sign-off run, as columns for doc/plots/bit90.gp
#   tclsh doc/plots/bit90_data.tcl RUNDIR OUTDIR
# RUNDIR is the --out folder of a signoff run or sim of signoff/bit90.toml with the sp bench.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root sizer]
package require gieps

proc angle {pair} {
    lassign $pair re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}

proc band {folder} {
    set states {}
    foreach state {0 1} {
        lappend states [::gieps::figures::read_data [file join $folder sp_d$state.txt] 3]
    }
    lassign $states off on
    if {[llength $off] != [llength $on]} {
        error "$folder: the two states hold [llength $off] and [llength $on] frequencies"
    }
    set text "# GHz  phase_deg  il_d0_db  il_d1_db  rl_in_d0_db  rl_in_d1_db  rl_out_d0_db  rl_out_d1_db\n"
    foreach row0 $off row1 $on {
        lassign $row0 frequency s21_0 s11_0 s22_0
        lassign $row1 frequency1 s21_1 s11_1 s22_1
        if {$frequency != $frequency1} {
            error "$folder: the states differ in frequency ($frequency, $frequency1)"
        }
        set phase [expr {[angle $s21_1] - [angle $s21_0]}]
        if {$phase < 0} {
            set phase [expr {$phase + 360.0}]
        }
        append text [format "%.4f %.3f %.3f %.3f %.3f %.3f %.3f %.3f\n" [expr {$frequency / 1e9}] $phase \
            [expr {-[::gieps::figures::db $s21_0]}] [expr {-[::gieps::figures::db $s21_1]}] \
            [expr {-[::gieps::figures::db $s11_0]}] [expr {-[::gieps::figures::db $s11_1]}] \
            [expr {-[::gieps::figures::db $s22_0]}] [expr {-[::gieps::figures::db $s22_1]}]]
    }
    return $text
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots/bit90_data.tcl RUNDIR OUTDIR"
    exit 2
}
lassign $argv run out
if {[catch {
    file mkdir $out
    foreach corner {tt ss_hot ff_cold} {
        set folder [file join $run spec sp $corner]
        if {![file isdirectory $folder]} {
            error "$run holds no sp run at $corner"
        }
        ::gieps::netlist::write_text [file join $out $corner.dat] [band $folder]
    }
} message]} {
    puts stderr "bit90_data: $message"
    exit 1
}
