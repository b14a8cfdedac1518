# Tables I and II of the paper against the equations

namespace eval ::tables_cases {
    variable fixtures [file join $::harness::root tests fixtures]
    variable generator [file join $fixtures paper_tables.tcl]
    variable rows [dict create \
        1 {k=0 k=0.05 k=0.1 k=0.15 k=0.2} \
        2 {lt_ph=100 lt_ph=120 lt_ph=140 lt_ph=160 lt_ph=180 ideal}]
    variable pi [expr {acos(-1.0)}]
    variable w0 [expr {2.0 * $pi * 60e9}]
}

proc ::tables_cases::expected_entries {table} {
    variable rows
    set entries {}
    foreach row [dict get $rows $table] {
        foreach name [::gieps::tables::row_names $table $row] {
            lappend entries [::gieps::tables::entry_name $row $name]
        }
    }
    return $entries
}

# printed strings of one fixture, keyed by row and name
proc ::tables_cases::printed {table} {
    variable fixtures
    set values [dict create]
    foreach entry [::gieps::tables::read [file join $fixtures table$table.txt] $table] {
        lassign $entry row name printed
        dict set values $row $name $printed
    }
    return $values
}

# relative phases in degrees of the eight states for given element values
proc ::tables_cases::phases {lt_ph cv1_ff cfix_ff} {
    variable w0
    set absolute {}
    for {set state 1} {$state <= 8} {incr state} {
        set capacitance [::gieps::reflective::state_capacitance $state [expr {$cv1_ff * 1e-15}] \
            [expr {$cfix_ff * 1e-15}] 3.0 3]
        set x [::gieps::reflective::reactance $w0 [expr {$lt_ph * 1e-12}] $capacitance]
        lappend absolute [::gieps::reflective::phase_out $x 50.0]
    }
    return [::gieps::reflective::relative $absolute]
}

proc ::tables_cases::write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# a paper-like text with made-up numbers, laid out as the paper's plain text
proc ::tables_cases::synthetic {{changes {}}} {
    set degree \u00b0
    set lines [list \
        "Some text before the tables." \
        "" \
        "TABLE I" \
        "MADE-UP PARAMETERS" \
        "" \
        "k\tL_1 (pH)\tC_2 (fF)\tL_2 (pH)\tC_3 (fF)" \
        "0\t10.1\t20.2\t30\t40.4" \
        "0.3\t11.5\t21.25\t31\t41" \
        "" \
        "More text." \
        "" \
        "TABLE II" \
        "MADE-UP SETTINGS" \
        "OF A MADE-UP SHIFTER" \
        "" \
        "L_T (pH)\t50\t70\tIdeal Phases" \
        "\$C_{V1-\\min}\$ (fF)\t1.23\t4.5\tNA" \
        "C_{Fix} (fF)\t6.78\t9.01\tNA" \
        "Relative Phase shifts in State 1 to 8 ($degree)\t0\t0\t0" \
        "\t1.5\t2.5\t10" \
        "\t3.5\t4.5\t20" \
        "\t5.5\t6.5\t30" \
        "\t7.5\t8.5\t40" \
        "\t9.5\t10.5\t50" \
        "\t11.5\t12.5\t60" \
        "80\t80\t80\t80" \
        "RMS Phase Error ($degree)\t3.3\t4.4\t0" \
        "" \
        "Text after the tables."]
    return [string map $changes [join $lines \n]]
}

# run the generator on a synthetic text in a scratch folder; returns the folder
proc ::tables_cases::generate {name {changes {}}} {
    variable generator
    set folder [::harness::scratch $name]
    write [file join $folder paper.txt] [synthetic $changes]
    exec tclsh $generator [file join $folder paper.txt] $folder
    return $folder
}

proc ::tables_cases::generator_refuses {name changes pattern} {
    variable generator
    set folder [::harness::scratch $name]
    write [file join $folder paper.txt] [synthetic $changes]
    ::harness::refuses {exec tclsh $generator [file join $folder paper.txt] $folder} $pattern
    set written [glob -nocomplain -directory $folder table*.txt]
    if {[llength $written] > 0} {
        error "the generator failed but wrote [join $written {, }]"
    }
}

proc ::tables_cases::lines_of {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# every entry of both tables

foreach table {1 2} {
    set status [catch {::gieps::tables::compare $table} results]
    set found [dict create]
    if {$status == 0} {
        foreach result $results {
            dict set found [dict get $result entry] $result
        }
    }
    foreach entry [::tables_cases::expected_entries $table] {
        if {$status != 0} {
            set body [list error "table $table fixture: $results"]
        } elseif {![dict exists $found $entry]} {
            set body [list error "table $table fixture has no entry $entry"]
        } else {
            set result [dict get $found $entry]
            set body [list near [dict get $result value] [dict get $result printed] \
                [dict get $result tolerance] $entry]
        }
        check table_${table}_$entry $body
    }
    check table_${table}_fixture_holds_exactly_the_paper_entries [list apply {{table} {
        set entries [lmap result [::gieps::tables::compare $table] {dict get $result entry}]
        set expected [::tables_cases::expected_entries $table]
        expect {$entries eq $expected} "fixture entries: $entries"
    }} $table]
}
unset -nocomplain table status results found entry result body

# Table I, the printed C3 and L2 follow the printed L1 and C2

foreach k {0 0.05 0.1 0.15 0.2} {
    check table_1_k_${k}_c3_from_printed_l1_c2 [list apply {{k} {
        set printed [dict get [::tables_cases::printed 1] k=$k]
        set slope [::gieps::bridged_t::slope_lag 50.0 [expr {[dict get $printed l1_ph] * 1e-12}] 20e-15 \
            [expr {[dict get $printed c2_ff] * 1e-15}] $k]
        set c3 [expr {-$slope / 50.0 * 1e15}]
        near $c3 [dict get $printed c3_ff] [::gieps::tables::tolerance [dict get $printed c3_ff]] C3
    }} $k]

    check table_1_k_${k}_l2_from_printed_c3 [list apply {{k} {
        set printed [dict get [::tables_cases::printed 1] k=$k]
        set l2 [expr {1e12 / ($::tables_cases::w0 ** 2 * [dict get $printed c3_ff] * 1e-15)}]
        near $l2 [dict get $printed l2_ph] [::gieps::tables::tolerance [dict get $printed l2_ph]] L2
    }} $k]

    check table_1_k_${k}_l2_from_printed_l1_c2 [list apply {{k} {
        set printed [dict get [::tables_cases::printed 1] k=$k]
        set slope [::gieps::bridged_t::slope_lag 50.0 [expr {[dict get $printed l1_ph] * 1e-12}] 20e-15 \
            [expr {[dict get $printed c2_ff] * 1e-15}] $k]
        set l2 [expr {1e12 / ($::tables_cases::w0 ** 2 * (-$slope / 50.0))}]
        near $l2 [dict get $printed l2_ph] [::gieps::tables::tolerance [dict get $printed l2_ph]] L2
    }} $k]
}
unset k

# Table II, the printed phases follow the unrounded C_V1-min and C_Fix

foreach lt {100 180} {
    check table_2_lt_${lt}_phases_from_printed_cv1_cfix [list apply {{lt} {
        set printed [dict get [::tables_cases::printed 2] lt_ph=$lt]
        set phases [::tables_cases::phases $lt [dict get $printed cv1_min_ff] [dict get $printed cfix_ff]]
        set outside {}
        for {set state 2} {$state <= 8} {incr state} {
            set paper [dict get $printed phase_${state}_deg]
            set value [lindex $phases [expr {$state - 1}]]
            if {abs($value - $paper) > [::gieps::tables::tolerance $paper]} {
                lappend outside [format "state %d %.4f against %s" $state $value $paper]
            }
        }
        expect {[llength $outside] == 0} [join $outside {, }]
    }} $lt]
}
unset lt

check table_2_lt_100_phases_nearer_recomputed_cv1 {
    set printed [dict get [::tables_cases::printed 2] lt_ph=100]
    set values [::gieps::tables::recompute 2 lt_ph=100]
    set cfix [dict get $values cfix_ff]
    set from_recomputed [::tables_cases::phases 100 [dict get $values cv1_min_ff] $cfix]
    set from_printed [::tables_cases::phases 100 [dict get $printed cv1_min_ff] $cfix]
    for {set state 2} {$state <= 8} {incr state} {
        set paper [dict get $printed phase_${state}_deg]
        set near_recomputed [expr {abs([lindex $from_recomputed $state-1] - $paper)}]
        set near_printed [expr {abs([lindex $from_printed $state-1] - $paper)}]
        expect {$near_recomputed < $near_printed} \
            "state $state is $near_recomputed from the recomputed C_V1-min, $near_printed from the printed"
    }
}

# the recomputed phase, rounded to the printed digits, lies this many units from the print
foreach {lt units} {100 -1 180 1} {
    check table_2_lt_${lt}_phase_6_deg_one_unit_off [list apply {{lt units} {
        set paper [dict get [::tables_cases::printed 2] lt_ph=$lt phase_6_deg]
        set digits [::gieps::tables::decimals $paper]
        set rounded [format %.*f $digits [dict get [::gieps::tables::recompute 2 lt_ph=$lt] phase_6_deg]]
        set offset [expr {round(($paper - $rounded) * 10 ** $digits)}]
        expect {$offset == $units} "printed $paper, recomputed rounds to $rounded, $offset units apart"
    }} $lt $units]
}
unset lt units

# tolerance and verdict

foreach {printed tolerance} {75.6 0.05 57 0.5 16.00 0.005 0 0.5 -2.125 0.0005} {
    check table_tolerance_of_$printed [list apply {{printed tolerance} {
        near [::gieps::tables::tolerance $printed] $tolerance 1e-15 tolerance
    }} $printed $tolerance]
}
unset printed tolerance

foreach garbled {7.x 1e3 .5 {}} {
    check table_tolerance_refuses_[string map {{} empty . point} $garbled] [list apply {{garbled} {
        refuses {::gieps::tables::tolerance $garbled} "*not a printed number*"
    }} $garbled]
}
unset garbled

# the recomputed phase of state 6 at 100 pH is 37.008612, so each pair below
# straddles half a unit of its last printed digit
foreach {printed within tolerance} {37.0086 1 0.00005 37.0087 0 0.00005 37.009 1 0.0005 37.008 0 0.0005} {
    check table_verdict_lt_100_phase_6_printed_$printed [list apply {{printed within tolerance} {
        set folder [scratch table_verdict_$printed]
        set lines [::tables_cases::lines_of [file join $::tables_cases::fixtures table2.txt]]
        set index [lsearch -exact $lines "lt_ph=100 phase_6_deg 37.00"]
        expect {$index >= 0} "no lt_ph=100 phase_6_deg line in the fixture"
        lset lines $index "lt_ph=100 phase_6_deg $printed"
        set path [file join $folder table2.txt]
        ::tables_cases::write $path [join $lines \n]\n
        set result [lsearch -inline -index 1 [::gieps::tables::compare 2 $path] lt_100_phase_6_deg]
        expect {[dict get $result within] == $within} "within reads [dict get $result within]"
        set word [expr {$within ? "within" : "outside"}]
        expect {[regexp "(^|\n)lt_100_phase_6_deg +$printed +\\S+ +\\S+ +$word $tolerance\n" \
            [::gieps::tables::report 2 $path]]} "no report line for $printed reading $word $tolerance"
    }} $printed $within $tolerance]
}
unset printed within tolerance

# fixture reader

check table_reader_missing_file {
    refuses {::gieps::tables::read [file join [scratch table_reader_missing_file] table1.txt] 1} "*cannot read*"
}

check table_reader_unknown_table {
    refuses {::gieps::tables::read [file join $::tables_cases::fixtures table1.txt] 3} "*table 3 is not known*"
}

# each change is made to a copy of the fixture: the line replaces k=0.05 c3_ff,
# is dropped from the copy or is added to it
foreach {name table change line pattern} {
    two_fields      1 replace {k=0.05 c3_ff}              {*expected "row name value"*}
    four_fields     1 replace {k=0.05 c3_ff 126.6 fF}     {*expected "row name value"*}
    non_number      1 replace {k=0.05 c3_ff 126.6x}       {*not a number: 126.6x*}
    exponent        1 replace {k=0.05 c3_ff 1.266e2}      {*not a number: 1.266e2*}
    unknown_name    1 replace {k=0.05 c4_ff 126.6}        {*c4_ff is not an entry*}
    bad_row         1 replace {k=x c3_ff 126.6}           {*not a row of Table 1*}
    row_of_table_2  1 replace {lt_ph=100 c3_ff 126.6}     {*not a row of Table 1*}
    missing_entry   1 drop    {k=0.05 c3_ff 126.6}        {*row k=0.05 has no c3_ff*}
    duplicate_entry 1 add     {k=0.05 c3_ff 126.6}        {*k=0.05 c3_ff is given twice*}
    ideal_element   2 add     {ideal cv1_min_ff 1}        {*cv1_min_ff is not an entry of row ideal*}
    no_ideal_row    2 drop    ideal*                      {*has no ideal row*}
} {
    check table_reader_$name [list apply {{name table change line pattern} {
        set folder [scratch table_reader_$name]
        set lines [::tables_cases::lines_of [file join $::tables_cases::fixtures table$table.txt]]
        switch -- $change {
            replace {
                set index [lsearch -exact $lines {k=0.05 c3_ff 126.6}]
                expect {$index >= 0} "no k=0.05 c3_ff line in the fixture"
                lset lines $index $line
            }
            drop {
                set count [llength $lines]
                set lines [lsearch -all -inline -glob -not $lines $line]
                expect {[llength $lines] < $count} "no line matches $line"
            }
            add { lappend lines $line }
        }
        ::tables_cases::write [file join $folder table$table.txt] [join $lines \n]\n
        refuses {::gieps::tables::read [file join $folder table$table.txt] $table} $pattern
    }} $name $table $change $line $pattern]
}
unset name table change line pattern

check table_reader_comments_only {
    set folder [scratch table_reader_comments_only]
    ::tables_cases::write [file join $folder table1.txt] "# nothing here\n"
    refuses {::gieps::tables::read [file join $folder table1.txt] 1} "*holds no entries*"
}

# generator, on made-up numbers

check table_generator_synthetic {
    set folder [::tables_cases::generate table_generator_synthetic]
    set first "# generated by tclsh tests/fixtures/paper_tables.tcl PAPER from Table I of the paper; do not edit"
    set lines [::tables_cases::lines_of [file join $folder table1.txt]]
    expect {[lindex $lines 0] eq $first} "first line reads [lindex $lines 0]"
    expect {[string match "# PAPER is a plain-text copy of \"A 57-to-64-GHz *\"" [lindex $lines 1]]} \
        "second line reads [lindex $lines 1]"
    set expected {
        {k=0 l1_ph 10.1} {k=0 c2_ff 20.2} {k=0 l2_ph 30} {k=0 c3_ff 40.4}
        {k=0.3 l1_ph 11.5} {k=0.3 c2_ff 21.25} {k=0.3 l2_ph 31} {k=0.3 c3_ff 41}
    }
    expect {[lrange $lines 2 end] eq [lrange $expected 0 end]} "Table I entries read [lrange $lines 2 end]"
    expect {[string first $folder [join $lines]] < 0} "the fixture names the path of its source"
}

check table_generator_synthetic_table_2 {
    set folder [::tables_cases::generate table_generator_synthetic_table_2]
    set lines [::tables_cases::lines_of [file join $folder table2.txt]]
    expect {[string match "*from Table II of the paper; do not edit" [lindex $lines 0]]} \
        "first line reads [lindex $lines 0]"
    set entries [lrange $lines 2 end]
    expect {[llength $entries] == 31} "[llength $entries] entries, expected 31"
    foreach line {
        {lt_ph=50 cv1_min_ff 1.23} {lt_ph=70 cfix_ff 9.01} {lt_ph=50 phase_1_deg 0}
        {lt_ph=70 phase_2_deg 2.5} {lt_ph=50 phase_7_deg 11.5} {lt_ph=70 phase_8_deg 80}
        {lt_ph=70 rms_deg 4.4} {ideal phase_2_deg 10} {ideal phase_8_deg 80} {ideal rms_deg 0}
    } {
        expect {$line in $entries} "no line \"$line\""
    }
    expect {[lsearch -glob $entries "ideal c*"] < 0} "the ideal column gave element values"
}

check table_generator_output_reads_back {
    set folder [::tables_cases::generate table_generator_output_reads_back]
    set one [::gieps::tables::read [file join $folder table1.txt] 1]
    set two [::gieps::tables::read [file join $folder table2.txt] 2]
    expect {[llength $one] == 8 && [llength $two] == 31} "read [llength $one] and [llength $two] entries"
}

check table_generator_four_caption_lines {
    set folder [::tables_cases::generate table_generator_four_caption_lines \
        [list "TABLE I\nMADE-UP PARAMETERS\n\n" "TABLE I\nMADE-UP\nPARAMETERS\n\n\n"]]
    expect {[file exists [file join $folder table1.txt]]} "no table1.txt"
}

foreach {name changes pattern} [list \
    five_caption_lines [list "TABLE I\nMADE-UP PARAMETERS\n\n" "TABLE I\nMADE-UP\nPARAMETERS\n\n\n\n"] \
        "*no header row within four lines of \"TABLE I\"*" \
    table_1_four_cells [list "0.3\t11.5\t21.25\t31\t41\n" "0.3\t11.5\t21.25\t31\n"] \
        "*Table I row has 4 cells, expected 5*" \
    table_1_six_cells [list "0.3\t11.5\t21.25\t31\t41\n" "0.3\t11.5\t21.25\t31\t41\t42\n"] \
        "*Table I row has 6 cells, expected 5*" \
    table_1_non_number [list "\t40.4\n" "\t40.4x\n"] \
        "*not a number: \"40.4x\"*" \
    table_1_header [list "L_2 (pH)\tC_3 (fF)" "C_3 (fF)\tL_2 (pH)"] \
        "*Table I header is not*" \
    table_1_repeated_k [list "0.3\t11.5" "0\t11.5"] \
        "*k = 0 appears twice*" \
    table_1_no_rows [list "0\t10.1\t20.2\t30\t40.4\n0.3\t11.5\t21.25\t31\t41\n" ""] \
        "*\"TABLE I\" has no rows*" \
    missing_table_1 [list "TABLE I\n" "TABLE ONE\n"] \
        "*expected one line \"TABLE I\", found 0*" \
    missing_table_2 [list "TABLE II\n" ""] \
        "*expected one line \"TABLE II\", found 0*" \
    table_2_twice [list "More text." "TABLE II"] \
        "*expected one line \"TABLE II\", found 2*" \
    table_2_short_row [list "\t3.5\t4.5\t20\n" "\t3.5\t20\n"] \
        "*Table II row has 3 cells, expected 4*" \
    table_2_long_row [list "\t3.5\t4.5\t20\n" "\t3.5\t4.5\t4.6\t20\n"] \
        "*Table II row has 5 cells, expected 4*" \
    table_2_state_8_short [list "80\t80\t80\t80\n" "80\t80\t80\n"] \
        "*state-8 row has 3 cells, expected 4*" \
    table_2_state_8_no_lead [list "80\t80\t80\t80\n" "\t80\t80\t80\n"] \
        "*not a number: \"\"*" \
    table_2_state_8_lead [list "80\t80\t80\t80\n" "81\t80\t80\t80\n"] \
        "*state-8 row starts with 81, not its ideal phase 80*" \
    table_2_non_number [list "\t9.5\t10.5\t50\n" "\t9.5\tten\t50\n"] \
        "*not a number: \"ten\"*" \
    table_2_label [list "C_{Fix} (fF)" "C_{fixed} (fF)"] \
        "*expected the row \"C_{Fix} (fF)\"*" \
    table_2_ideal_value [list "4.5\tNA" "4.5\t5"] \
        "*ideal column of cv1_min_ff should read NA*" \
    table_2_missing_row [list "\t11.5\t12.5\t60\n" ""] \
        "*Table II has 10 rows under its header, expected 11*" \
    table_2_header [list "\tIdeal Phases" "\tIdeal"] \
        "*Table II header is not*" \
] {
    check table_generator_refuses_$name [list ::tables_cases::generator_refuses \
        table_generator_refuses_$name $changes $pattern]
}
unset name changes pattern

check table_generator_missing_paper {
    set folder [scratch table_generator_missing_paper]
    refuses {exec tclsh $::tables_cases::generator [file join $folder paper.txt] $folder} "*cannot read*"
    expect {[llength [glob -nocomplain -directory $folder *]] == 0} "the generator wrote into $folder"
}

check table_generator_no_arguments {
    refuses {exec tclsh $::tables_cases::generator} "*usage*"
}

# command line

foreach table {1 2} {
    check table_command_table_$table [list apply {{table} {
        set output [exec tclsh [file join $::harness::root bin gieps] table $table]
        set lines [split [string trimright $output \n] \n]
        set header [lindex $lines 0]
        expect {[regexp -all -inline {\S+} $header] eq {entry paper recomputed difference verdict tolerance}} \
            "header line \"$header\""
        set lines [lrange $lines 1 end]
        set expected [::tables_cases::expected_entries $table]
        expect {[llength $lines] == [llength $expected]} \
            "[llength $lines] lines under the header, expected one for each of [llength $expected] entries"
        foreach line $lines entry $expected {
            expect {[lindex $line 0] eq $entry} "line \"$line\" where $entry was expected"
            expect {[llength $line] == 6 && [lindex $line 4] in {within outside}} "line \"$line\" is not an entry line"
        }
    }} $table]
}
unset table

check table_command_table_3 {
    refuses {exec tclsh [file join $::harness::root bin gieps] table 3} "*usage*"
}
