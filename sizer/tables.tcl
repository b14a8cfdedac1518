# Tables I and II of the paper against the equations, from the fixtures under tests/fixtures

namespace eval ::gieps::tables {
    variable folder [file join $::gieps::root tests fixtures]

    # design points of the two tables
    variable z0 50.0
    variable f0 60e9
    variable c1 20e-15
    variable phase_deg 90.0
    variable ratio 3.0
    variable bits 3
    variable total_deg 78.75
    variable step_deg 11.25
}

proc ::gieps::tables::names {table} {
    switch -- $table {
        1 { return {l1_ph c2_ff l2_ph c3_ff} }
        2 {
            set names {cv1_min_ff cfix_ff}
            for {set state 1} {$state <= 8} {incr state} {
                lappend names phase_${state}_deg
            }
            return [lappend names rms_deg]
        }
        default { error "table $table is not known (known: 1, 2)" }
    }
}

# the names a row must hold; the ideal column of Table II has no element values
proc ::gieps::tables::row_names {table row} {
    set names [names $table]
    if {$row eq "ideal"} {
        set names [lrange $names 2 end]
    }
    return $names
}

proc ::gieps::tables::printed_number {text} {
    return [regexp {^-?[0-9]+(\.[0-9]+)?$} $text]
}

# half a unit of the last printed digit
proc ::gieps::tables::tolerance {printed} {
    if {![printed_number $printed]} {
        error "not a printed number: $printed"
    }
    return [expr {0.5 * 10.0 ** -[decimals $printed]}]
}

proc ::gieps::tables::decimals {printed} {
    set point [string first . $printed]
    return [expr {$point < 0 ? 0 : [string length $printed] - $point - 1}]
}

# "row name value" lines into a list of {row name printed}, in file order
proc ::gieps::tables::read {path table} {
    set known [names $table]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel

    set entries {}
    set rows {}
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path:$number: expected \"row name value\", found: $line"
        }
        lassign $fields row name printed
        switch -- $table {
            1 { set good [regexp {^k=([0-9.]+)$} $row -> key] }
            2 { set good [expr {$row eq "ideal" || [regexp {^lt_ph=([0-9.]+)$} $row -> key]}] }
        }
        if {!$good || ($row ne "ideal" && ![printed_number $key])} {
            error "$path:$number: not a row of Table $table: $row"
        }
        if {$name ni [row_names $table $row]} {
            error "$path:$number: $name is not an entry of row $row"
        }
        if {![printed_number $printed]} {
            error "$path:$number: not a number: $printed"
        }
        if {[dict exists $seen $row $name]} {
            error "$path:$number: $row $name is given twice"
        }
        dict set seen $row $name $printed
        if {$row ni $rows} {
            lappend rows $row
        }
        lappend entries [list $row $name $printed]
    }

    if {[llength $rows] == 0} {
        error "$path holds no entries"
    }
    if {$table == 2 && "ideal" ni $rows} {
        error "$path has no ideal row"
    }
    if {$table == 2 && [llength $rows] < 2} {
        error "$path has no L_T row"
    }
    foreach row $rows {
        foreach name [row_names $table $row] {
            if {![dict exists $seen $row $name]} {
                error "$path: row $row has no $name"
            }
        }
    }
    return $entries
}

# name of an entry in reports and test cases, such as k_0.05_c3_ff
proc ::gieps::tables::entry_name {row name} {
    return [string map {k= k_ lt_ph= lt_} $row]_$name
}

# every entry of one row, recomputed from the equations in the table's units
proc ::gieps::tables::recompute {table row} {
    variable z0
    variable f0
    variable c1
    variable phase_deg
    variable ratio
    variable bits
    variable total_deg
    variable step_deg
    set pi $::gieps::pi
    set w0 [expr {2.0 * $pi * $f0}]

    if {$table == 1} {
        set k [string range $row 2 end]
        set form [::gieps::bridged_t::closed_form $w0 $z0 $c1 $k [expr {$phase_deg * $pi / 180.0}]]
        return [dict create \
            l1_ph [expr {[dict get $form l1] * 1e12}] \
            c2_ff [expr {[dict get $form c2] * 1e15}] \
            l2_ph [expr {[dict get $form l2] * 1e12}] \
            c3_ff [expr {[dict get $form c3] * 1e15}]]
    }

    if {$row eq "ideal"} {
        set phases {}
        for {set state 1} {$state <= (1 << $bits)} {incr state} {
            lappend phases [expr {($state - 1) * $step_deg}]
        }
        set values [dict create]
    } else {
        set lt [string range $row 6 end]
        set point [::gieps::reflective::point $w0 $z0 [expr {$lt * 1e-12}] \
            [expr {$total_deg * $pi / 180.0}] $ratio $bits]
        set phases [dict get $point phases]
        set values [dict create \
            cv1_min_ff [expr {[dict get $point cv1_min] * 1e15}] \
            cfix_ff [expr {[dict get $point cfix] * 1e15}]]
    }
    set state 0
    foreach phase $phases {
        dict set values phase_[incr state]_deg $phase
    }
    dict set values rms_deg [::gieps::reflective::rms $phases $step_deg]
    return $values
}

# one dict per entry: entry, printed, value, tolerance, difference, within
proc ::gieps::tables::compare {table {path ""}} {
    variable folder
    if {$path eq ""} {
        set path [file join $folder table$table.txt]
    }
    set results {}
    set recomputed [dict create]
    foreach entry [read $path $table] {
        lassign $entry row name printed
        if {![dict exists $recomputed $row]} {
            dict set recomputed $row [recompute $table $row]
        }
        set value [dict get $recomputed $row $name]
        set tolerance [tolerance $printed]
        set difference [expr {$value - $printed}]
        lappend results [dict create entry [entry_name $row $name] printed $printed \
            value $value tolerance $tolerance difference $difference \
            within [expr {abs($difference) <= $tolerance}]]
    }
    return $results
}

proc ::gieps::tables::report {table {path ""}} {
    set lines {}
    foreach result [compare $table $path] {
        set digits [expr {[decimals [dict get $result printed]] + 3}]
        set difference [format %+.*f $digits [dict get $result difference]]
        regsub {^-(0\.?0*)$} $difference {+\1} difference
        lappend lines [list [dict get $result entry] [dict get $result printed] \
            [format %.*f $digits [dict get $result value]] $difference \
            [format "%s %.*f" [expr {[dict get $result within] ? "within" : "outside"}] \
                [expr {$digits - 2}] [dict get $result tolerance]]]
    }

    set lines [linsert $lines 0 {entry paper recomputed difference {verdict tolerance}}]
    set widths {0 0 0 0}
    foreach line $lines {
        foreach column {0 1 2 3} {
            lset widths $column [expr {max([lindex $widths $column], [string length [lindex $line $column]])}]
        }
    }
    set text ""
    foreach line $lines {
        lassign $line entry printed value difference verdict
        lassign $widths first second third fourth
        append text [format "%-*s  %*s  %*s  %*s  %s\n" $first $entry $second $printed \
            $third $value $fourth $difference $verdict]
    }
    return $text
}
