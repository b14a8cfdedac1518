#!/usr/bin/env tclsh
# inner route inductance of bit90 inserted into its extracted netlist, outside sign-off

namespace eval ::inner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell bit90
    variable figures {phase_min_deg phase_max_deg insertion_loss_db return_loss_in_db return_loss_out_db}
    variable tolerance 1e-6
}
lappend auto_path [file join $::inner::root sizer]
package require gieps

interp alias {} ::inner::text_of {} ::gieps::netlist::read_text
interp alias {} ::inner::text_to {} ::gieps::netlist::write_text

# values and piece names as the back-annotation reads them
interp alias {} ::inner::value {} ::gieps::backannotate::value
interp alias {} ::inner::net_of {} ::gieps::backannotate::net_of
interp alias {} ::inner::node_name {} ::gieps::backannotate::node_name

# the lines whose indices are not keys of dropped (the continuations of rewritten lines)
proc ::inner::kept {lines dropped} {
    set result {}
    set index 0
    foreach line $lines {
        if {![dict exists $dropped $index]} {
            lappend result $line
        }
        incr index
    }
    return $result
}

# Reads the cell's subcircuit. Returns the physical lines, and for each logical
# line inside the cell its kind and fields.
proc ::inner::parse {text where} {
    variable cell
    set physical [split $text \n]
    set logical {}
    set index 0
    foreach line $physical {
        if {[string index $line 0] eq "+" && [llength $logical] > 0} {
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
            lset logical end 2 [expr {[lindex $logical end 2] + 1}]
        } else {
            lappend logical [list $index $line 1]
        }
        incr index
    }

    set entries {}
    set ports {}
    set state before
    foreach item $logical {
        lassign $item index line count
        set fields [regexp -all -inline {\S+} $line]
        set at "$where:[expr {$index + 1}]"
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set kind [string tolower [lindex $fields 0]]
        switch -- $state {
            before {
                if {$kind eq ".subckt" && [lindex $fields 1] eq $cell} {
                    set ports [lrange $fields 2 end]
                    set state inside
                    continue
                }
                error "$at: not a line of the extracted netlist: $line"
            }
            after {
                if {$kind eq ".end" && [llength $fields] == 1} {
                    continue
                }
                error "$at: not a line of the extracted netlist: $line"
            }
        }
        if {$kind eq ".ends"} {
            if {[llength $fields] > 2 || ([llength $fields] == 2 && [lindex $fields 1] ne $cell)} {
                error "$at: not a line of the extracted netlist: $line"
            }
            set ends $index
            set state after
            continue
        }
        switch -glob -- $kind {
            r* - c* {
                if {[llength $fields] != 4} {
                    error "$at: not a resistor or capacitor line: $line"
                }
                lassign $fields name a b text
                if {![node_name $a] || ![node_name $b] || [catch {value $text} amount]} {
                    error "$at: not a resistor or capacitor line: $line"
                }
                if {[string match r* $kind] && !($amount > 0)} {
                    error "$at: a resistor must be above 0 ohm: $line"
                }
                lappend entries [dict create kind [string index $kind 0] index $index count $count \
                    name $name nodes [list $a $b] value $amount text $text fields $fields]
            }
            x* {
                set rest [lassign $fields name]
                set nodes {}
                while {[llength $rest] > 0 && [string first = [lindex $rest 0]] < 0} {
                    set rest [lassign $rest node]
                    lappend nodes $node
                }
                set nodes [lrange $nodes 0 end-1]
                if {[llength $nodes] == 0} {
                    error "$at: not a device line: $line"
                }
                foreach node $nodes {
                    if {![node_name $node]} {
                        error "$at: not a device line: $line"
                    }
                }
                lappend entries [dict create kind x index $index count $count name $name nodes $nodes \
                    fields $fields]
            }
            default {
                error "$at: not a line of the extracted netlist: $line"
            }
        }
    }
    if {$state eq "before"} {
        error "$where has no .subckt $cell"
    }
    if {$state eq "inside"} {
        error "$where: .subckt $cell has no .ends"
    }
    return [dict create physical $physical entries $entries ports $ports ends $ends]
}

proc ::inner::root_of {node} {
    upvar 1 parent parent
    while {[dict get $parent $node] ne $node} {
        set above [dict get $parent [dict get $parent $node]]
        dict set parent $node $above
        set node $above
    }
    return $node
}

# least resistance from the source to every node of its group, Dijkstra over at
# most one settled node per node in the graph
proc ::inner::distances {graph source} {
    set distance [dict create $source 0.0]
    set before [dict create $source ""]
    set settled [dict create]
    set bound [dict size $graph]
    for {set step 0} {$step < $bound} {incr step} {
        set best ""
        dict for {node value} $distance {
            if {![dict exists $settled $node] && ($best eq "" || $value < $least
                    || ($value == $least && [string compare $node $best] < 0))} {
                set best $node
                set least $value
            }
        }
        if {$best eq ""} {
            break
        }
        dict set settled $best 1
        foreach {neighbour ohms name} [dict get $graph $best] {
            set reach [expr {$least + $ohms}]
            if {![dict exists $distance $neighbour] || $reach < [dict get $distance $neighbour]} {
                dict set distance $neighbour $reach
                dict set before $neighbour [list $best $name]
            }
        }
    }
    if {[dict size $settled] != [dict size $distance]} {
        error "the search from $source stopped after $bound steps"
    }
    return [list $distance $before]
}

# Every resistor of a net gets a series inductor of the net's inner sum times its
# resistance over the resistance from the port piece to the farthest device
# terminal. One L/R ratio over the whole net keeps the current shares of its
# resistor network. Returns the rewritten text and each net's path.
proc ::inner::insert {text sums {where netlist}} {
    set parsed [parse $text $where]
    set entries [dict get $parsed entries]

    # pieces joined through resistors, the substrate node 0 aside
    set parent [dict create]
    set terminals [dict create]
    set elements [dict create]
    foreach entry $entries {
        dict set elements [string tolower [dict get $entry name]] 1
        foreach node [dict get $entry nodes] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
            if {[dict get $entry kind] eq "x"} {
                dict set terminals $node 1
            }
        }
        if {[dict get $entry kind] eq "r"} {
            lassign [dict get $entry nodes] a b
            if {$a ne "0" && $b ne "0"} {
                set top [root_of $a]
                set other [root_of $b]
                if {$top ne $other} {
                    dict set parent $other $top
                }
            }
        }
    }
    set names [dict create]
    dict for {node -} $parent {
        set net [net_of $node]
        if {$net eq "" || $node eq "0"} {
            continue
        }
        set top [root_of $node]
        if {[dict exists $names $top] && [lindex [dict get $names $top] 0] ne $net} {
            lassign [dict get $names $top] first piece
            error "$where: resistors join $first ($piece) and $net ($node), a short"
        }
        dict set names $top [list $net $node]
    }

    set plan [dict create]
    set inserted [dict create]
    dict for {net henries} $sums {
        if {$net ni [dict get $parsed ports]} {
            error "$where: net $net is missing from the ports of the cell"
        }
        if {[dict size [dict filter $parent script {node -} {expr {[net_of $node] eq $net}}]] == 0} {
            error "$where: net $net is missing from the cell"
        }
        set graph [dict create]
        set members {}
        set groups [dict create]
        foreach entry $entries {
            lassign [dict get $entry nodes] a b
            if {[dict get $entry kind] ne "r" || $a eq "0" || $b eq "0"} {
                continue
            }
            set top [root_of $a]
            if {![dict exists $names $top] || [lindex [dict get $names $top] 0] ne $net} {
                continue
            }
            dict set groups $top 1
            lappend members $entry
            dict lappend graph $a $b [dict get $entry value] [dict get $entry name]
            dict lappend graph $b $a [dict get $entry value] [dict get $entry name]
        }
        if {[llength $members] == 0} {
            error "$where: net $net has no resistors"
        }
        if {![dict exists $graph $net]} {
            error "$where: the port piece $net is on no resistor of net $net"
        }

        lassign [distances $graph $net] distance before
        set farthest ""
        dict for {node ohms} $distance {
            if {[dict exists $terminals $node] && ($farthest eq "" || $ohms > $span
                    || ($ohms == $span && [string compare $node $farthest] < 0))} {
                set farthest $node
                set span $ohms
            }
        }
        if {$farthest eq "" || !($span > 0)} {
            error "$where: net $net has no device terminal beyond its port piece"
        }
        set path {}
        set node $farthest
        for {set step 0} {$step < [dict size $distance] && $node ne $net} {incr step} {
            lassign [dict get $before $node] node name
            set path [linsert $path 0 $name]
        }
        if {$node ne $net} {
            error "$where: the path of $net to $farthest does not close"
        }
        dict set plan $net [dict create farthest $farthest ohms $span path $path \
            resistors [llength $members] groups [dict size $groups]]
        foreach entry $members {
            dict set inserted [dict get $entry index] \
                [list $entry [expr {$henries * [dict get $entry value] / $span}]]
        }
    }

    # each chosen resistor gets an inner node and an inductor after it, and
    # loses any continuation lines
    set lines [dict get $parsed physical]
    set dropped [dict create]
    dict for {index item} $inserted {
        lassign $item entry henries
        set name [dict get $entry name]
        lassign [dict get $entry nodes] a b
        set middle inner_$name
        set inductor L$middle
        if {[dict exists $parent $middle] || [dict exists $elements [string tolower $inductor]]} {
            error "$where: $middle is taken, so no inductor can follow $name"
        }
        lset lines $index "$name $a $middle [dict get $entry text]\n$inductor $middle $b [format %.12g $henries]"
        for {set extra 1} {$extra < [dict get $entry count]} {incr extra} {
            dict set dropped [expr {$index + $extra}] 1
        }
    }
    return [dict create text [join [kept $lines $dropped] \n] plan $plan]
}

proc ::inner::same_devices {original rewritten where} {
    set counts {}
    foreach text [list $original $rewritten] {
        set devices 0
        set capacitors 0
        foreach line [split $text \n] {
            switch -glob -- [string tolower [string index $line 0]] {
                x { incr devices }
                c { incr capacitors }
            }
        }
        lappend counts [list $devices $capacitors]
    }
    lassign $counts before after
    if {$before ne $after} {
        error "$where: [lindex $before 0] devices and [lindex $before 1] capacitors became [join $after { and }]"
    }
}

# Reads the rewritten netlist back: the devices and capacitors must be those of
# the original, and the inductors along each path must add up to the net's sum.
proc ::inner::verify {original rewritten plan sums {where netlist}} {
    variable tolerance
    same_devices $original $rewritten $where

    set fields [dict create]
    foreach line [split $rewritten \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 4} {
            dict set fields [lindex $words 0] [lrange $words 1 end]
        }
    }
    dict for {net entry} $plan {
        set sum 0.0
        foreach resistor [dict get $entry path] {
            set middle inner_$resistor
            set inductor L$middle
            if {![dict exists $fields $resistor] || [lindex [dict get $fields $resistor] 1] ne $middle
                    || ![dict exists $fields $inductor] || [lindex [dict get $fields $inductor] 0] ne $middle} {
                error "$where: resistor $resistor on the path of $net has no inductor in series"
            }
            set sum [expr {$sum + [value [lindex [dict get $fields $inductor] 2]]}]
        }
        set expected [dict get $sums $net]
        if {abs($sum - $expected) > $tolerance * abs($expected)} {
            error [format "%s: the path of %s carries %.6g H, not its inner sum %.6g H" $where $net $sum $expected]
        }
    }
}

# Each net's inner sum becomes one inductor from its port node to NET_core, and
# NET_core takes every reference to the port node inside the cell. The .subckt
# line keeps NET, so the bench still meets the outer end of the route.
proc ::inner::lump {text sums {where netlist}} {
    set parsed [parse $text $where]
    set entries [dict get $parsed entries]

    # ngspice folds case, so names are compared in lower case
    set references [dict create]
    set taken [dict create]
    foreach entry $entries {
        dict set taken [string tolower [dict get $entry name]] 1
        foreach node [dict get $entry nodes] {
            dict incr references $node
            dict set taken [string tolower $node] 1
        }
    }

    set plan [dict create]
    set renamed [dict create]
    dict for {net henries} $sums {
        if {$net ni [dict get $parsed ports]} {
            error "$where: net $net is missing from the ports of the cell"
        }
        if {[dict size [dict filter $references script {node -} {expr {[net_of $node] eq $net}}]] == 0} {
            error "$where: net $net is missing from the cell"
        }
        if {![dict exists $references $net]} {
            error "$where: the port piece $net is on no line of the cell"
        }
        if {![string is double -strict $henries] || !($henries > 0)} {
            error "$where: the inner sum of $net is $henries H, not above 0"
        }
        set core ${net}_core
        set inductor Linner$net
        foreach name [list $core $inductor] {
            if {[dict exists $taken [string tolower $name]]} {
                error "$where: $name is taken, so $net cannot be lumped"
            }
        }
        dict set renamed $net $core
        dict set plan $net [dict create core $core inductor $inductor henries $henries \
            references [dict get $references $net]]
    }

    # a renamed line is written whole on one line, without its continuations
    set lines [dict get $parsed physical]
    set dropped [dict create]
    foreach entry $entries {
        set fields [dict get $entry fields]
        set changed 0
        for {set position 1} {$position <= [llength [dict get $entry nodes]]} {incr position} {
            set node [lindex $fields $position]
            if {[dict exists $renamed $node]} {
                lset fields $position [dict get $renamed $node]
                set changed 1
            }
        }
        if {!$changed} {
            continue
        }
        set index [dict get $entry index]
        lset lines $index [join $fields]
        for {set extra 1} {$extra < [dict get $entry count]} {incr extra} {
            dict set dropped [expr {$index + $extra}] 1
        }
    }

    set added {}
    dict for {net entry} $plan {
        lappend added "[dict get $entry inductor] $net [dict get $entry core] [format %.12g [dict get $entry henries]]"
    }
    set ends [dict get $parsed ends]
    lset lines $ends "[join $added \n]\n[lindex $lines $ends]"

    return [dict create text [join [kept $lines $dropped] \n] plan $plan]
}

# Reads a lumped netlist back: one inductor of each net's inner sum inside the
# cell, and every other line that of the original with the port node renamed.
proc ::inner::verify_lumped {original rewritten sums {where netlist}} {
    variable tolerance
    same_devices $original $rewritten $where

    # inductor lines become comments, so the rest keeps its line numbers
    set rest {}
    set found [dict create]
    set inside 0
    foreach line [split $rewritten \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -nocase -- [lindex $words 0] {
            {^\.subckt$} { set inside 1 }
            {^\.ends$} { set inside 0 }
            {^Linner} {
                lassign $words name a b henries
                if {[llength $words] != 4 || ![dict exists $sums $a] || [dict exists $found $a]} {
                    error "$where: not an inductor of the lumped rule: $line"
                }
                if {!$inside} {
                    error "$where: $name is outside the cell"
                }
                dict set found $a [list $name $b [value $henries]]
                set line "* $line"
            }
        }
        lappend rest $line
    }
    dict for {net henries} $sums {
        set inductor Linner$net
        set core ${net}_core
        if {![dict exists $found $net] || [lrange [dict get $found $net] 0 1] ne [list $inductor $core]} {
            error "$where: net $net has no inductor $inductor from $net to $core"
        }
        set value [lindex [dict get $found $net] 2]
        if {abs($value - $henries) > $tolerance * abs($henries)} {
            error [format "%s: %s carries %.6g H, not the inner sum %.6g H of %s" $where $inductor $value $henries $net]
        }
    }

    set before [parse $original $where]
    set after [parse [join $rest \n] $where]
    if {[dict get $before ports] ne [dict get $after ports]} {
        error "$where: the ports [dict get $before ports] became [dict get $after ports]"
    }
    set old [dict get $before entries]
    set new [dict get $after entries]
    if {[llength $old] != [llength $new]} {
        error "$where: the cell held [llength $old] lines and holds [llength $new]"
    }
    set back [dict create]
    dict for {net -} $sums {
        dict set back ${net}_core $net
    }
    foreach was $old is $new {
        set fields [dict get $is fields]
        for {set position 1} {$position <= [llength [dict get $is nodes]]} {incr position} {
            set node [lindex $fields $position]
            if {[dict exists $sums $node]} {
                error "$where: [dict get $is name] still reaches the port node $node"
            }
            if {[dict exists $back $node]} {
                lset fields $position [dict get $back $node]
            }
        }
        if {$fields ne [dict get $was fields]} {
            error "$where: \"[join [dict get $is fields]]\" does not follow \"[join [dict get $was fields]]\""
        }
    }
}

proc ::inner::rewrite {rule text sums {where netlist}} {
    switch -- $rule {
        spread {
            set result [insert $text $sums $where]
            verify $text [dict get $result text] [dict get $result plan] $sums $where
        }
        lumped {
            set result [lump $text $sums $where]
            verify_lumped $text [dict get $result text] $sums $where
        }
        default {
            error "no rule $rule, only spread or lumped"
        }
    }
    return $result
}

# inner sums in H of each net of the route file
proc ::inner::sums {wires layers} {
    set result [dict create]
    dict for {net henries} [::gieps::wiring::routes $wires $layers] {
        dict set result $net [dict get $henries inner]
    }
    return $result
}

# signoff's data and logs are dropped from the copy first, so none can stand in for the rerun
proc ::inner::simulate {folder home} {
    foreach name {sp_d0.txt sp_d1.txt run.log run.log.cmd post.log post.log.cmd} {
        file delete [file join $folder $name]
    }
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {
        exec env HOME=$home OMP_NUM_THREADS=1 timeout 600 ngspice -b run.sp > $log 2>@1
    } message]
    cd $here
    if {$status} {
        error "ngspice failed in $folder, see $log"
    }
}

proc ::inner::post {folder} {
    variable root
    variable figures
    if {[catch {exec tclsh [file join $root bin gieps] figures sp [file normalize $folder] 2>@1} output]} {
        error "bin/gieps figures sp $folder failed: $output"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            error "bin/gieps figures sp $folder gave no $name: $output"
        }
    }
    return $result
}

# The models file that run.sp includes names the tree that built the run, and
# its wires file must be no newer than the extraction.
proc ::inner::wires_of {rundir deck} {
    variable cell
    set models ""
    foreach line [split [text_of $deck] \n] {
        if {[regexp "^\\.include\\s+\"?(\[^\"\]+/build/models/$cell\\.spice)\"?\\s*\$" $line -> models]} {
            break
        }
    }
    if {$models eq ""} {
        error "$deck includes no build/models/$cell.spice"
    }
    set wires [file join [file dirname [file dirname $models]] layout $cell.wires]
    set netlist [file join $rundir netlists $cell.spice]
    if {![file readable $wires] || ![file readable $netlist]} {
        error "cannot read $wires or $netlist"
    }
    if {[file mtime $wires] > [file mtime $netlist]} {
        error "$wires is newer than $netlist, so the run is not of this layout"
    }
    return $wires
}

# The lumped rule also runs each net alone, to show which net moves the figures.
proc ::inner::study {rundir outdir {rule spread}} {
    variable figures
    if {$rule ni {spread lumped}} {
        error "no rule $rule, only spread or lumped"
    }
    set rundir [file normalize $rundir]
    set outdir [file normalize $outdir]
    set corners [lsort [glob -nocomplain -type d -tails -directory [file join $rundir spec sp] *]]
    if {[llength $corners] == 0} {
        error "$rundir/spec/sp holds no corner"
    }
    set init [file join $rundir spice .spiceinit]
    if {![file readable $init]} {
        error "cannot read $init"
    }
    file mkdir $outdir
    foreach name {without with spice} {
        file delete -force [file join $outdir $name]
    }
    file mkdir [file join $outdir spice]
    file copy $init [file join $outdir spice .spiceinit]
    set home [file join $outdir spice]

    set layers [::gieps::wiring::thickness [::gieps::wiring::itf]]
    set rows {}
    set plans [dict create]
    foreach corner $corners {
        set source [file join $rundir spec sp $corner]
        set wires [wires_of $rundir [file join $source run.sp]]
        set sums [sums $wires $layers]
        set signed [post $source]

        # the rerun must give signoff's own figures before anything is changed
        set plain [file join $outdir without $corner]
        file mkdir [file dirname $plain]
        file copy $source $plain
        simulate $plain $home
        set without [post $plain]
        foreach name $figures {
            if {[dict get $without $name] ne [dict get $signed $name]} {
                error "the rerun at $corner gives $name [dict get $without $name], signoff's run [dict get $signed $name]"
            }
        }

        set variants [list all $sums]
        if {$rule eq "lumped"} {
            dict for {net henries} $sums {
                lappend variants $net [dict create $net $henries]
            }
        }
        foreach {nets chosen} $variants {
            set changed [file join $outdir with $nets $corner]
            file mkdir [file dirname $changed]
            file copy $source $changed
            set netlist [file join $changed cells.spice]
            set result [rewrite $rule [text_of $netlist] $chosen $netlist]
            text_to $netlist [dict get $result text]
            if {$nets eq "all"} {
                dict set plans $corner [dict get $result plan]
            }
            simulate $changed $home
            set with [post $changed]

            foreach name $figures {
                set before [dict get $without $name]
                set after [dict get $with $name]
                lappend rows [list $corner $nets $name $before $after [format %+.3f [expr {$after - $before}]]]
            }
        }
    }
    return [dict create rule $rule rows $rows plans $plans sums $sums]
}

proc ::inner::table {rows} {
    set lines [list [format "%-8s %-5s %-20s %10s %10s %10s" corner nets figure without with change]]
    foreach row $rows {
        lappend lines [format "%-8s %-5s %-20s %10s %10s %10s" {*}$row]
    }
    return [join $lines \n]
}

proc ::inner::paths {plans sums} {
    set lines [list [format "%-8s %-5s %8s %10s %7s %10s  %s" corner net pH resistors groups ohms "farthest terminal"]]
    dict for {corner plan} $plans {
        dict for {net entry} $plan {
            lappend lines [format "%-8s %-5s %8.3f %10d %7d %10.3f  %s" $corner $net \
                [expr {[dict get $sums $net] * 1e12}] [dict get $entry resistors] [dict get $entry groups] \
                [dict get $entry ohms] [dict get $entry farthest]]
        }
    }
    return [join $lines \n]
}

proc ::inner::ports {plans} {
    set lines [list [format "%-8s %-5s %8s %10s  %s" corner net pH references inductor]]
    dict for {corner plan} $plans {
        dict for {net entry} $plan {
            lappend lines [format "%-8s %-5s %8.3f %10d  %s" $corner $net [expr {[dict get $entry henries] * 1e12}] \
                [dict get $entry references] "[dict get $entry inductor] $net [dict get $entry core]"]
        }
    }
    return [join $lines \n]
}

proc ::inner::report {result} {
    if {[dict get $result rule] eq "lumped"} {
        set head [ports [dict get $result plans]]
    } else {
        set head [paths [dict get $result plans] [dict get $result sums]]
    }
    return "rule [dict get $result rule]\n\n$head\n\n[table [dict get $result rows]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2 || [llength $::argv] > 3} {
        puts stderr "usage: tclsh study/inner.tcl RUNDIR OUTDIR ?spread|lumped?"
        exit 2
    }
    if {[catch {::inner::study {*}$::argv} result]} {
        puts stderr "inner: $result"
        exit 1
    }
    set report [::inner::report $result]
    ::inner::text_to [file join [file normalize [lindex $::argv 1]] table.txt] $report\n
    puts $report
}
