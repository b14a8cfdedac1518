#!/usr/bin/env tclsh
# design study of bit90
#   tclsh study/bit90.tcl model OUT SHARES      grid on the lossy model, in SHARES processes
#   tclsh study/bit90.tcl top MODEL COUNT       the best points of the grid, one to a line
#   tclsh study/bit90.tcl extract POINTS OUT SHARES ?CONFIG CORNERS?
#                                               each point sized, laid out, extracted and simulated
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require gieps

namespace eval ::study {
    variable root $::root
    variable corners {tt ss_hot ff_cold}
    variable config signoff/bit90.toml

    # margin each row must keep, in its own unit: twice the spread of the phase rows between
    # extractions of one layout, and a quarter and a half dB on loss and return loss
    variable needed {phase_min 1.4 phase_max 2.6 insertion_loss 0.25 return_loss 0.5}

    # the grid of the lossy model, 216 points, each with its target phase centred
    variable grid {
        w1_um {40 50 60}
        w2_um {15 20 25}
        w3_um {120 150 180}
        lp_ph {30 40 50 60}
        k {0.05 0.1}
    }
    variable first_target 97.0
}

# least margin over the corners, each row's margin over what it must keep
proc ::study::score {figures} {
    variable corners
    variable needed
    set worst 1e9
    foreach corner $corners {
        set row [dict get $figures $corner]
        set return_loss [expr {min([dict get $row return_loss_in_db], [dict get $row return_loss_out_db])}]
        foreach {name margin} [list \
                phase_min [expr {[dict get $row phase_min_deg] - 84.0}] \
                phase_max [expr {96.0 - [dict get $row phase_max_deg]}] \
                insertion_loss [expr {5.0 - [dict get $row insertion_loss_db]}] \
                return_loss [expr {$return_loss - 10.0}]] {
            set worst [expr {min($worst, $margin / [dict get $needed $name])}]
        }
    }
    return $worst
}

proc ::study::row {point figures} {
    variable corners
    set text [format "%6.2f" [score $figures]]
    dict for {name value} $point {
        append text " $name=$value"
    }
    foreach corner $corners {
        set row [dict get $figures $corner]
        append text [format " | %s %.1f..%.1f %.2f %.1f" $corner [dict get $row phase_min_deg] \
            [dict get $row phase_max_deg] [dict get $row insertion_loss_db] \
            [expr {min([dict get $row return_loss_in_db], [dict get $row return_loss_out_db])}]]
    }
    return $text
}

# The model keeps the committed extraction's wiring, with the capacitance at X and across M1 and
# M2 scaled by the width of the switch that sets most of it.
proc ::study::estimate {design sizes point} {
    if {[dict get $design node_pass] == 0} {
        return $design
    }
    foreach {key switch} {x_ff m3 in_out_ff m1 mid_x_ff m2} {
        set drawn [dict get $sizes ${switch}_w_um]
        set wanted [dict get $point w[string index $switch 1]_um]
        dict set design $key [expr {[dict get $design $key] * $wanted / $drawn}]
    }
    return $design
}

# figures of the lossy model at every corner, from the sizer's model_* keys
proc ::study::model_figures {sizes} {
    variable corners
    set figures [dict create]
    foreach corner $corners {
        foreach name {phase_min_deg phase_max_deg insertion_loss_db return_loss_in_db return_loss_out_db} {
            dict set figures $corner $name [dict get $sizes model_${corner}_$name]
        }
    }
    return $figures
}

# centre of the phase window over the corners
proc ::study::centre {figures} {
    variable corners
    set low [::tcl::mathfunc::min {*}[lmap corner $corners {dict get $figures $corner phase_min_deg}]]
    set high [::tcl::mathfunc::max {*}[lmap corner $corners {dict get $figures $corner phase_max_deg}]]
    return [expr {($low + $high) / 2.0}]
}

proc ::study::points {} {
    variable grid
    set points [list [dict create]]
    dict for {name values} $grid {
        set grown {}
        foreach point $points {
            foreach value $values {
                lappend grown [dict merge $point [dict create $name $value]]
            }
        }
        set points $grown
    }
    return $points
}

# one share of the grid: every count-th point from the index on, one line per point
# The point is sized at the first target, and again with the target moved by the distance of the
# window's centre from 90 deg.
proc ::study::model_share {index count} {
    variable root
    variable first_target
    set design [::gieps::inputs::read [file join $root design bit90.tcl]]
    set kit [::gieps::inputs::read [file join $root design kit.tcl]]
    set sizes [::gieps::inputs::read [file join $root design sizes bit90.tcl]]
    set limits [file join $root signoff bit90.limits.toml]
    set points [points]
    for {set at $index} {$at < [llength $points]} {incr at $count} {
        set point [lindex $points $at]
        set trial [estimate [dict merge $design $point] $sizes $point]
        set target $first_target
        set failed [catch {
            dict set trial phase_deg $target
            set figures [model_figures [::gieps::bit90::size $trial $kit $limits]]
            set target [format %.2f [expr {$target + 90.0 - [centre $figures]}]]
            dict set trial phase_deg $target
            set figures [model_figures [::gieps::bit90::size $trial $kit $limits]]
        } message]
        dict set point phase_deg $target
        if {$failed} {
            puts [list -1e9 "  none [join [lmap {name value} $point {list $name=$value}]] | $message"]
        } else {
            puts [list [score $figures] [row $point $figures]]
        }
    }
}

# the whole grid in shares run side by side, each in its own tclsh
proc ::study::model {out shares} {
    variable root
    set channels {}
    for {set index 0} {$index < $shares} {incr index} {
        lappend channels [open [list | tclsh [file join $root study bit90.tcl] share $index $shares 2>@1] r]
    }
    set lines {}
    foreach channel $channels {
        foreach line [split [read $channel] \n] {
            if {$line eq ""} continue
            if {[catch {llength $line} length] || $length != 2 || ![string is double -strict [lindex $line 0]]} {
                error "a share of the grid printed: $line"
            }
            lappend lines $line
        }
        if {[catch {close $channel} message]} {
            error "a share of the grid failed: $message"
        }
    }
    set count [llength [points]]
    if {[llength $lines] != $count} {
        error "the grid has $count points and the shares gave [llength $lines]"
    }
    set text "# generated by tclsh study/bit90.tcl model, $count points of the lossy model, best first\n"
    foreach line [lsort -real -decreasing -index 0 $lines] {
        append text [lindex $line 1] \n
    }
    ::gieps::netlist::write_text $out $text
}

# A point's design file: the committed one with the point's choices, starting from pass 0 with
# the committed extraction's wiring as its allowance.
proc ::study::design_text {tree point} {
    set channel [open [file join $tree design bit90.tcl] r]
    set text [read $channel]
    close $channel
    dict set point node_pass 0
    dict for {name value} $point {
        set pattern "(?n)^set $name \\S+$"
        if {[regexp -all $pattern $text] != 1} {
            error "design/bit90.tcl sets $name other than once"
        }
        regsub $pattern $text [list set $name $value] text
    }
    return $text
}

# sizes, views, extraction and back-annotation in a copy of the tree, then the sp bench at
# every corner on the extracted netlist; the target is then moved by the distance of the window's
# centre from 90 deg, and the whole is done once more
proc ::study::extract_point {point folder} {
    variable root
    file delete -force $folder
    file mkdir $folder
    exec rsync -a --exclude .git --exclude build $root/ $folder/
    ::gieps::netlist::write_text [file join $folder design bit90.tcl] [design_text $root $point]
    set figures [extract_round $folder]
    if {[dict get $figures status] ne "ok"} {
        return $figures
    }
    dict set point phase_deg [format %.2f [expr {[dict get $point phase_deg] + 90.0 - [centre $figures]}]]
    ::gieps::netlist::write_text [file join $folder design bit90.tcl] [design_text $folder $point]
    set figures [extract_round $folder]
    dict set figures point $point
    return $figures
}

# a path inside the repository as the study writes it, relative to the repository, so that no
# machine's folder reaches a committed result
proc ::study::shown {path} {
    variable root
    set parts [file split [file normalize $path]]
    set base [file split $root]
    set depth [llength $base]
    if {[llength $parts] <= $depth || [lrange $parts 0 [expr {$depth - 1}]] ne $base} {
        error "$path is not inside the repository $root"
    }
    return [file join {*}[lrange $parts $depth end]]
}

proc ::study::extract_round {folder} {
    variable corners
    variable config
    set log [file join $folder study.log]
    if {[catch {exec make -C $folder --no-print-directory annotate >> $log 2>@1}]} {
        return [dict create status "annotation failed, see [shown $log]"]
    }
    set start [pwd]
    cd $folder
    try {
        catch {exec signoff sim $config sp --corner [join $corners ,] --samples 0 \
            --out build/study -j 1 > build/study.txt 2>@1}
    } finally {
        cd $start
    }
    set channel [open [file join $folder build study.txt] r]
    set text [read $channel]
    close $channel
    set figures [dict create status ok]
    foreach corner $corners {
        if {![regexp -line "^sp $corner: (.*)$" $text -> line]} {
            return [dict create status "no figures at $corner, see [shown [file join $folder build study.txt]]"]
        }
        foreach pair [split $line ,] {
            lassign [split [string trim $pair] =] name value
            dict set figures $corner $name $value
        }
    }
    return $figures
}

# the best points of the model's grid, as lines of name value pairs
proc ::study::top {model count} {
    set channel [open $model r]
    set lines [split [read $channel] \n]
    close $channel
    set text ""
    set taken 0
    foreach line $lines {
        if {$taken >= $count} break
        if {![regexp {^\s*(-?[0-9.]+) ([^|]+)\|} $line -> score point]} continue
        append text [string map {= " "} [string trim $point]] \n
        incr taken
    }
    if {$taken < $count} {
        error "$model holds $taken scored points, fewer than $count"
    }
    return $text
}

# points as lines of name value pairs
proc ::study::read_points {points} {
    set channel [open $points r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[catch {llength $line} length] || $length % 2 != 0} {
            error "$points: a point is not a list of name value pairs: $line"
        }
        lappend result $line
    }
    return $result
}

# one share of the points, each in its own copy of the tree; a point that fails is kept with its reason
proc ::study::extract_share {points index count} {
    variable root
    set all [read_points $points]
    for {set at $index} {$at < [llength $all]} {incr at $count} {
        set line [lindex $all $at]
        set folder [file join $root build study [file rootname [file tail $points]]_[expr {$at + 1}]]
        set figures [extract_point $line $folder]
        if {[dict get $figures status] ne "ok"} {
            puts [list $at "  none $line | [dict get $figures status]"]
        } else {
            set point [dict get $figures point]
            dict unset figures status
            dict unset figures point
            puts [list $at [row $point $figures]]
        }
    }
}

proc ::study::extract {points out shares} {
    variable root
    variable config
    variable corners
    set count [llength [read_points $points]]
    set channels {}
    for {set index 0} {$index < $shares} {incr index} {
        lappend channels [open [list | tclsh [file join $root study bit90.tcl] extract-share $points $index $shares \
            $config [join $corners ,] 2>@1] r]
    }
    set rows [dict create]
    foreach channel $channels {
        foreach line [split [read $channel] \n] {
            if {$line eq ""} continue
            if {[catch {llength $line} length] || $length != 2 || ![string is integer -strict [lindex $line 0]]} {
                error "a share of the points printed: $line"
            }
            dict set rows [lindex $line 0] [lindex $line 1]
        }
        if {[catch {close $channel} message]} {
            error "a share of the points failed: $message"
        }
    }
    if {[dict size $rows] != $count} {
        error "$points holds $count points and the shares gave [dict size $rows]"
    }
    set text "# generated by tclsh study/bit90.tcl extract [file tail $points], on the extracted netlist after the annotation loop, in the order of the points\n"
    for {set at 0} {$at < $count} {incr at} {
        append text [dict get $rows $at] \n
    }
    ::gieps::netlist::write_text $out $text
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            model {
                if {[llength $argv] != 3} {error "usage: study/bit90.tcl model OUT SHARES"}
                ::study::model [lindex $argv 1] [lindex $argv 2]
            }
            share {
                ::study::model_share [lindex $argv 1] [lindex $argv 2]
            }
            extract {
                if {[llength $argv] ni {4 6}} {error "usage: study/bit90.tcl extract POINTS OUT SHARES ?CONFIG CORNERS?"}
                if {[llength $argv] == 6} {
                    set ::study::config [lindex $argv 4]
                    set ::study::corners [split [lindex $argv 5] ,]
                }
                ::study::extract {*}[lrange $argv 1 3]
            }
            top {
                if {[llength $argv] != 3} {error "usage: study/bit90.tcl top MODEL COUNT"}
                puts -nonewline [::study::top {*}[lrange $argv 1 2]]
            }
            extract-share {
                set ::study::config [lindex $argv 4]
                set ::study::corners [split [lindex $argv 5] ,]
                ::study::extract_share {*}[lrange $argv 1 3]
            }
            default {
                error "usage: study/bit90.tcl model OUT SHARES | extract POINTS OUT SHARES"
            }
        }
    } message]} {
        puts stderr "study: $message"
        exit 1
    }
}
