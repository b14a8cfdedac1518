# values of the sizes file that the netlists and the layout read, refused before anything is written

set committed [::gieps::inputs::read [file join $::harness::root design sizes bit90.tcl]]

# every key the views read: key, least value that passes (- if it must be above 0), greatest (- if
# none), as the kit's generators, the layout and the range drawn clean give them
set limits {
    m1_ng 2 80  m1_rows 1 1  m1_wf_um 1.66 8  m1_w_um 3.32 160  m1_l_um 0.13 1
    m2_ng 1 32  m2_rows 1 1  m2_wf_um 1.47 7.52  m2_w_um 1.47 60.16  m2_l_um 0.13 1
    m3_ng 1 160  m3_rows 1 3  m3_wf_um 0.49 8  m3_w_um 0.49 320  m3_l_um 0.13 1
    mn_w_um 0.28 2  mn_l_um 0.13 0.83  mp_w_um 0.28 2.1  mp_l_um 0.13 0.83
    c2_mim_w_um 2 30  c2_mim_l_um 2 30  c3_mims 0 2  c3_mim_w_um 2 30  c3_mim_l_um 2 30
    rb_w_um 0.5 0.53  rb_l_um 0.5 60
    f0_ghz - -  l1_ph - -  l2_ph - -  k 0 0.5  q - -  lp_ph 0 -
}

proc checked {sizes} {
    ::gieps::sizes::check $sizes drawn
    ::gieps::sizes::check $sizes models
}

# the committed sizes with one switch's fingers set and its total width to match
proc with_fingers {sizes prefix count finger} {
    dict set sizes ${prefix}_ng $count
    dict set sizes ${prefix}_wf_um $finger
    dict set sizes ${prefix}_w_um [expr {$count * $finger}]
    return $sizes
}

# the committed sizes with one value set, keeping a switch's total width to its fingers where the
# count or the finger changes
proc with_value {sizes key value} {
    if {[regexp {^(m[123])_wf_um$} $key -> prefix] && [string is double -strict $value]} {
        return [with_fingers $sizes $prefix [dict get $sizes ${prefix}_ng] $value]
    }
    if {[regexp {^(m[123])_ng$} $key -> prefix] && [string is integer -strict $value]} {
        return [with_fingers $sizes $prefix $value [dict get $sizes ${prefix}_wf_um]]
    }
    dict set sizes $key $value
    return $sizes
}

check sizes_values_committed_pass {
    set count [::gieps::sizes::check $committed drawn]
    expect {$count == 26} "the drawn part checked $count keys, not 26"
    set count [::gieps::sizes::check $committed models]
    expect {$count == 6} "the models part checked $count keys, not 6"
}

# the table holds every key that the cell template, the models and the layout read, and this
# file's limits name the same keys
check sizes_values_table_covers_views {
    set table {}
    dict for {part rows} [dict get $::gieps::sizes::rules bit90] {
        foreach {key kind bounds when source} $rows {
            lappend table $key
        }
    }
    set listed [lmap {key least greatest} $limits {set key}]
    expect {[lsort $table] eq [lsort $listed]} "the table holds [lsort $table], this file [lsort $listed]"

    set read {}
    set template [::gieps::netlist::read_text [file join $::harness::root cells bit90.spice.in]]
    foreach {- key} [regexp -all -inline {@([a-z0-9_]+)@} $template] {
        lappend read $key
    }
    foreach {- prefix} [regexp -all -inline -line {^@fingers (\S+) } $template] {
        lappend read ${prefix}_ng ${prefix}_rows ${prefix}_wf_um ${prefix}_l_um
    }
    foreach {- prefix} [regexp -all -inline -line {^@mims (\S+) } $template] {
        lappend read ${prefix}_mims ${prefix}_mim_w_um ${prefix}_mim_l_um
    }
    foreach {- key} [regexp -all -inline {dict get \$sizes ([a-z0-9_]+)\]} [info body ::gieps::netlist::models]] {
        lappend read $key
    }
    set drawn 0
    foreach {- key} [regexp -all -inline {\[size ([a-z0-9_]+)\]} [::gieps::netlist::read_text [file join $::harness::root layout bit90.tcl]]] {
        lappend read $key
        incr drawn
    }
    expect {$drawn >= 20} "only $drawn size calls found in layout/bit90.tcl"
    foreach key [lsort -unique $read] {
        expect {$key in $table || $key eq "block"} "$key is read by a view but has no rule"
    }
}

check sizes_values_not_a_number {
    foreach {key least greatest} $limits {
        refuses {checked [with_value $committed $key four]} "$key is not a number: four"
    }
}

# forms that Tcl and SPICE read differently, or not at all
check sizes_values_number_forms {
    foreach value {0x10 010 { 5} 5um 1,5 nan inf {} .} {
        refuses {checked [dict replace $committed rb_l_um $value]} "rb_l_um is not a number: $value"
    }
    refuses {checked [dict replace $committed rb_l_um 1e999]} "rb_l_um = 1e999 is beyond the floating-point range"
}

check sizes_values_zero {
    foreach {key least greatest} $limits {
        set sizes [with_value $committed $key 0]
        if {$least eq "0"} {
            checked $sizes
        } else {
            refuses {checked $sizes} "$key = 0 must be *"
        }
    }
}

check sizes_values_negative {
    foreach {key least greatest} $limits {
        set sizes [with_value $committed $key -1]
        if {$key eq "c3_mims"} {
            refuses {checked $sizes} "c3_mims = -1 is not 0, 1 or 2"
        } else {
            refuses {checked $sizes} "$key = -1 must be *"
        }
    }
}

check sizes_values_missing {
    foreach {key least greatest} $limits {
        refuses {checked [dict remove $committed $key]} "$key is missing"
    }
    refuses {checked [dict remove $committed block]} "block is missing"
}

check sizes_values_block_without_rules {
    refuses {checked [dict replace $committed block rtps3]} "block rtps3 has no drawn sizes rules"
}

# one step past each bound (a count, 10 nm or 0.001), with its reason named
proc past {key kind limit direction} {
    set step [dict get {whole 1 grid 0.01 number 0.001 mims 1} $kind]
    return [format [expr {$kind eq "grid" ? "%.2f" : "%.6g"}] [expr {$limit + $direction * $step}]]
}

proc kind_of {key} {
    dict for {part rows} [dict get $::gieps::sizes::rules bit90] {
        foreach {name kind bounds when reasons} $rows {
            if {$name eq $key} {
                return $kind
            }
        }
    }
    error "no rule for $key"
}

check sizes_values_just_outside {
    foreach {key least greatest} $limits {
        set kind [kind_of $key]
        if {$least ni {- 0} && !($kind eq "whole" && $least == 1)} {
            set value [past $key $kind $least -1]
            refuses {checked [with_value $committed $key $value]} "$key = $value must be at least $least (the *)"
        }
        if {$greatest ne "-" && $key ne "c3_mims"} {
            set value [past $key $kind $greatest 1]
            set pattern "$key = $value must be at most $greatest"
            if {$key ne "k"} {
                append pattern " (the *)"
            }
            refuses {checked [with_value $committed $key $value]} $pattern
        }
    }
    refuses {checked [dict replace $committed c3_mims 3]} "c3_mims = 3 is not 0, 1 or 2"
    refuses {checked [dict replace $committed k -0.001]} "k = -0.001 must be at least 0"
    refuses {checked [dict replace $committed lp_ph -0.001]} "lp_ph = -0.001 must be at least 0"
    foreach key {f0_ghz l1_ph l2_ph q} {
        refuses {checked [dict replace $committed $key 0]} "$key = 0 must be above 0"
    }
}

# the committed sizes with a switch's total width drawn as few fingers as its bounds allow
proc with_total {sizes prefix total} {
    set least [::gieps::sizes::bound bit90 ${prefix}_ng min]
    set widest [::gieps::sizes::bound bit90 ${prefix}_wf_um max]
    set count [expr {max($least, int(ceil($total / $widest - 1e-9)))}]
    return [with_fingers $sizes $prefix $count [format %.2f [expr {$total / $count}]]]
}

check sizes_values_just_inside {
    foreach {key least greatest} $limits {
        foreach value [list $least $greatest] {
            if {$value eq "-"} continue
            if {[regexp {^(m[123])_w_um$} $key -> prefix]} {
                checked [with_total $committed $prefix $value]
            } elseif {$key eq "m3_rows"} {
                checked [dict replace [with_fingers $committed m3 45 2] m3_rows $value]
            } else {
                checked [with_value $committed $key $value]
            }
        }
    }
    foreach key {f0_ghz l1_ph l2_ph q} {
        checked [dict replace $committed $key 0.001]
    }
}

# rows are odd and divide the fingers, as the layout folds them
check sizes_values_rows_fold {
    refuses {checked [dict replace [with_fingers $committed m3 40 2] m3_rows 3]} \
        "m3_rows = 3 is not an odd count that divides m3_ng = 40"
    refuses {checked [dict replace [with_fingers $committed m3 45 2] m3_rows 2]} \
        "m3_rows = 2 is not an odd count that divides m3_ng = 45"
    checked [dict replace [with_fingers $committed m3 45 2] m3_rows 3]
}

# two C3 MIMs in series are drawn up to 8.8 um, one up to the generator's 30 um
check sizes_values_c3_pair_side {
    checked [dict replace $committed c3_mims 2 c3_mim_w_um 8.8 c3_mim_l_um 8.8]
    refuses {checked [dict replace $committed c3_mims 2 c3_mim_w_um 8.81 c3_mim_l_um 8.81]} \
        "c3_mim_w_um = 8.81 must be at most 8.8 with two MIMs in series (the layout: Metal5 space M5.f)"
    refuses {checked [dict replace $committed c3_mims 2 c3_mim_w_um 8.8 c3_mim_l_um 8.81]} \
        "c3_mim_l_um = 8.81 must be at most 8.8 with two MIMs in series*"
    checked [dict replace $committed c3_mims 1 c3_mim_w_um 8.81 c3_mim_l_um 8.81]
}

# 5 nm off the generators' 10 nm grid is refused, and the next grid line taken
check sizes_values_off_grid {
    set count 0
    dict for {part rows} [dict get $::gieps::sizes::rules bit90] {
        foreach {key kind bounds when reasons} $rows {
            if {$kind ne "grid"} continue
            set value [dict get $committed $key]
            set off [format %.3f [expr {$value + 0.005}]]
            refuses {checked [with_value $committed $key $off]} "$key = $off is off the 10 nm grid on which the kit's generators draw"
            if {![string match m?_w_um $key]} {
                checked [with_value $committed $key [format %.2f [expr {$value + 0.01}]]]
            }
            incr count
        }
    }
    expect {$count == 19} "$count keys on the grid checked, not 19"
    refuses {checked [dict replace $committed mp_w_um 0.375]} "mp_w_um = 0.375 is off the 10 nm grid*"
    refuses {checked [dict replace $committed c3_mim_w_um 4.905 c3_mim_l_um 4.905]} "c3_mim_w_um = 4.905 is off the 10 nm grid*"
    checked [dict replace $committed rb_l_um 19.42000000001]
}

check sizes_values_counts_not_whole {
    foreach key {m1_ng m2_ng m3_ng} {
        refuses {checked [dict replace $committed $key 2.5]} "$key = 2.5 is not a whole number"
        refuses {checked [dict replace $committed $key 1e1]} "$key = 1e1 is not a whole number"
        refuses {checked [dict replace $committed $key 0]} "$key = 0 must be at least *"
    }
    refuses {checked [dict replace $committed c3_mims 1.5]} "c3_mims = 1.5 is not 0, 1 or 2"
    refuses {checked [dict replace $committed c3_mims 1.0]} "c3_mims = 1.0 is not 0, 1 or 2"
}

# the layout draws m*_w_um and the netlist m*_ng fingers of m*_wf_um
check sizes_values_width_product {
    refuses {checked [dict replace $committed m1_w_um 39]} "m1_w_um = 39 is not m1_ng times m1_wf_um (20 x 2 = 40 um)"
    refuses {checked [dict replace $committed m2_wf_um 1.9]} "m2_w_um = 15.04 is not m2_ng times m2_wf_um (8 x 1.9 = 15.2 um)"
    refuses {checked [dict replace $committed m3_ng 41]} "m3_w_um = 80 is not m3_ng times m3_wf_um (41 x 2 = 82 um)"
    checked [dict replace $committed m1_w_um 40.0]
}

# with no C3 the sides are left out of both views, and the sizer writes them as 0
check sizes_values_c3_sides_without_mims {
    set sizes [dict replace $committed c3_mims 0 c3_mim_w_um 0 c3_mim_l_um 0]
    checked $sizes
    checked [dict remove $sizes c3_mim_w_um c3_mim_l_um]
    refuses {checked [dict replace $committed c3_mims 2 c3_mim_w_um 0]} "c3_mim_w_um = 0 must be at least 2 *"
}

# the table's kit limits against the defaults procs of the kit's own Magic generators
proc generator_defaults {device} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set file [dict get {sg13_lv_nmos fet sg13_lv_pmos fet cap_cmim cap rppd res} $device]
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-$file.tcl]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -glob $lines "proc sg13g2::${device}_defaults *"]
    if {$start < 0} {
        error "$path has no ${device}_defaults"
    }
    set text ""
    foreach line [lrange $lines $start end] {
        append text $line \n
        if {[info complete $text]} break
    }
    set reader [interp create -safe]
    try {
        $reader eval {namespace eval sg13g2 {}}
        $reader eval $text
        return [$reader eval sg13g2::${device}_defaults]
    } finally {
        interp delete $reader
    }
}

check sizes_values_kit_limits_from_generators {
    set compared 0
    dict for {part rows} [dict get $::gieps::sizes::rules bit90] {
        foreach {key kind bounds when reasons} $rows {
            foreach {bound limit} $bounds reason $reasons {
                lassign $reason source device parameter
                if {$source ne "generator"} continue
                set defaults [generator_defaults $device]
                expect {[dict exists $defaults $parameter]} "$device has no $parameter"
                near $limit [dict get $defaults $parameter] 1e-9 "$key $bound against $device $parameter"
                incr compared
            }
        }
    }
    expect {$compared == 15} "$compared limits compared with the generators, not 15"
}

# every bound has a reason of a known kind, and a bound of the layout's own is inside the generator's
check sizes_values_reasons {
    dict for {part rows} [dict get $::gieps::sizes::rules bit90] {
        foreach {key kind bounds when reasons} $rows {
            expect {[llength $reasons] == [llength $bounds] / 2} "$key has [llength $reasons] reasons for [expr {[llength $bounds] / 2}] bounds"
            foreach reason $reasons {
                ::gieps::sizes::because $reason
            }
        }
    }
    refuses {::gieps::sizes::because {guess}} "unknown reason guess"
    set nmos [generator_defaults sg13_lv_nmos]
    expect {[::gieps::sizes::bound bit90 mn_w_um min] >= [dict get $nmos wmin]} "the inverter's least width is under the generator's"
}

# a scratch tree with what bin/gieps netlist and the layout read, and the sizes given
proc views_tree {name sizes} {
    set folder [scratch sizes_values_$name]
    foreach part {bin sizer layout cells} {
        file copy [file join $::harness::root $part] [file join $folder $part]
    }
    file mkdir [file join $folder design sizes] [file join $folder build layout]
    set text ""
    dict for {key value} $sizes {
        append text [list set $key $value] \n
    }
    ::gieps::netlist::write_text [file join $folder design sizes bit90.tcl] $text
    return $folder
}

# one route for each net, as the layout writes them, for runs that draw nothing; returns the
# file and its text
proc routes_file {folder} {
    set text [join {
        {IN port 4.65 2.10 TopMetal2} {OUT port 7.63 2.10 TopMetal2} {MID port 11.85 2.00 TopMetal2}
        {X port 8.15 2.00 Metal5} {VSS inner 14.76 2.40 Metal5}} \n]\n
    ::gieps::netlist::write_text [file join $folder build layout bit90.wires] $text
    return [dict create build/layout/bit90.wires $text]
}

# exit status and output of a program run in a folder; a program that cannot start is a failure
proc run_in {folder args} {
    set start [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$args < /dev/null 2>@1} output options]
    } finally {
        cd $start
    }
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "[lindex $args 0] did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

proc netlist_run {folder} {
    return [run_in $folder [info nameofexecutable] [file join $folder bin gieps] netlist bit90]
}

proc layout_run {folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    return [run_in [file join $folder build layout] env PDK=ihp-sg13g2 magic -dnull -noconsole \
        -rcfile $rc ../../layout/bit90.tcl]
}

set outputs {build/cells/bit90.spice build/models/bit90.spice build/gds/bit90.gds build/layout/bit90.wires}

proc expect_refused {result prefix message} {
    lassign $result status output
    expect {$status != 0} "exited 0 on a bad value: $output"
    expect {[lsearch -exact [split $output \n] "$prefix: $message"] >= 0} "no \"$prefix: $message\" in: $output"
}

# none of the outputs exists, or each holds the text it held before
proc expect_unwritten {folder {before {}}} {
    foreach path $::outputs {
        set full [file join $folder $path]
        if {[dict exists $before $path]} {
            expect {[::gieps::netlist::read_text $full] eq [dict get $before $path]} "$path was rewritten"
        } else {
            expect {![file exists $full]} "$path was written"
        }
        expect {![file exists $full.tmp]} "$path.tmp was left"
    }
}

check sizes_values_netlist_committed {
    set folder [views_tree netlist_committed $committed]
    routes_file $folder
    lassign [netlist_run $folder] status output
    expect {$status == 0} "bin/gieps netlist failed on the committed sizes: $output"
    set cell [::gieps::netlist::read_text [file join $folder build cells bit90.spice]]
    set models [::gieps::netlist::read_text [file join $folder build models bit90.spice]]
    expect {[string first "XC2 MID X cap_cmim w=4.73u l=4.73u" $cell] >= 0} "no C2 of 4.73 um in the cell netlist"
    expect {[string first ".param bit90_l1 = 107.933p" $models] >= 0} "no L1 of 107.933 pH in the models"
    expect {[string first ".param bit90_lp = 60p" $models] >= 0} "no Lp of 60 pH in the models"
}

check sizes_values_netlist_mim_side_word {
    set folder [views_tree netlist_mim_side_word [dict replace $committed c2_mim_w_um four]]
    set before [routes_file $folder]
    expect_refused [netlist_run $folder] "gieps netlist" "c2_mim_w_um is not a number: four"
    expect_unwritten $folder $before
}

check sizes_values_netlist_negative_inductance {
    set folder [views_tree netlist_negative_inductance [dict replace $committed l1_ph -107.9]]
    set before [routes_file $folder]
    expect_refused [netlist_run $folder] "gieps netlist" "l1_ph = -107.9 must be above 0"
    expect_unwritten $folder $before
}

check sizes_values_netlist_missing_key {
    set folder [views_tree netlist_missing_key [dict remove $committed lp_ph]]
    set before [routes_file $folder]
    expect_refused [netlist_run $folder] "gieps netlist" "lp_ph is missing"
    expect_unwritten $folder $before
}

check sizes_values_netlist_keeps_earlier_files {
    set folder [views_tree netlist_keeps_earlier [dict replace $committed m3_ng 0]]
    set before [routes_file $folder]
    foreach path {build/cells/bit90.spice build/models/bit90.spice} {
        ::gieps::netlist::write_text [file join $folder $path] "* earlier $path\n"
        dict set before $path "* earlier $path\n"
    }
    expect_refused [netlist_run $folder] "gieps netlist" "m3_ng = 0 must be at least 1"
    expect_unwritten $folder $before
}

# magic draws the committed sizes, and the netlist follows from its routes
check sizes_values_layout_committed {
    set folder [views_tree layout_committed $committed]
    lassign [layout_run $folder] status output
    expect {$status == 0} "magic failed on the committed sizes: [lindex [regexp -all -inline -line {^layout/bit90.tcl: .*$} $output] 0]"
    foreach path {build/gds/bit90.gds build/layout/bit90.wires} {
        expect {[file size [file join $folder $path]] > 0} "no $path"
    }
    lassign [netlist_run $folder] status output
    expect {$status == 0} "bin/gieps netlist failed after the layout: $output"
}

# both views refuse a bad value with one message and write nothing
foreach {name key value message} {
    word c2_mim_w_um four {c2_mim_w_um is not a number: four}
    kit_minimum m1_l_um 0.12 {m1_l_um = 0.12 must be at least 0.13 (the sg13_lv_nmos generator's lmin)}
    width m2_w_um 16 {m2_w_um = 16 is not m2_ng times m2_wf_um (8 x 1.88 = 15.04 um)}
    negative_inductance l1_ph -107.9 {l1_ph = -107.9 must be above 0}
} {
    check sizes_values_layout_$name [string map [list @name@ $name @key@ $key @value@ $value @message@ $message] {
        set folder [views_tree layout_@name@ [dict replace $committed @key@ @value@]]
        expect_refused [layout_run $folder] layout/bit90.tcl {@message@}
        expect_refused [netlist_run $folder] "gieps netlist" {@message@}
        expect_unwritten $folder
    }]
}

check sizes_values_layout_missing_key {
    set folder [views_tree layout_missing_key [dict remove $committed rb_l_um]]
    set before [dict create]
    foreach path {build/gds/bit90.gds build/layout/bit90.wires} {
        ::gieps::netlist::write_text [file join $folder $path] "earlier $path\n"
        dict set before $path "earlier $path\n"
    }
    expect_refused [layout_run $folder] layout/bit90.tcl "rb_l_um is missing"
    expect_unwritten $folder $before
}
