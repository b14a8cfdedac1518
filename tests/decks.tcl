# ngspice runs of the decks in tests/decks, for cases that compare with the sizer

namespace eval ::decks {}

# one ngspice run of a deck in its own folder, with its parameters in
# values.inc, returning what wrdata wrote to gamma.txt
proc ::decks::simulate {folder deck values} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    file copy -force $deck [file join $folder load.sp]
    set channel [open [file join $folder values.inc] w]
    puts $channel "* written by the testbench"
    dict for {name value} $values {
        puts $channel [format ".param %s = %.15g" $name $value]
    }
    close $channel

    set start [pwd]
    cd $folder
    try {
        set status [catch {
            exec env OMP_NUM_THREADS=1 ngspice -b load.sp > run.log 2> run.err
        } message]
    } finally {
        cd $start
    }

    set text ""
    foreach name {run.log run.err} {
        set channel [open [file join $folder $name] r]
        append text [read $channel]
        close $channel
    }
    set errors [lsearch -all -inline -regexp [split $text \n] {(?i)^\s*error}]
    if {$status != 0 || [llength $errors] > 0} {
        set lines [lsearch -all -inline -regexp [split $text \n] {(?i)error|undefined}]
        error "ngspice failed on load.sp in $folder: [join [lrange $lines 0 2] {; }]"
    }

    set path [file join $folder gamma.txt]
    if {![file exists $path]} {
        error "ngspice wrote no gamma.txt in $folder"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the one row of a wrdata file, as a real and imaginary pair for each port
proc ::decks::parse {text count frequency} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] == 0} {
        error "gamma.txt is empty"
    }

    set names frequency
    for {set port 1} {$port <= $count} {incr port} {
        lappend names S_${port}_$port S_${port}_$port
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "gamma.txt has columns \"$header\", expected \"$names\""
    }
    if {[llength $lines] != 2} {
        error "gamma.txt has [expr {[llength $lines] - 1}] rows, expected one"
    }

    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $fields] != [llength $names]} {
        error "garbled row in gamma.txt: [lindex $lines 1]"
    }
    foreach value $fields {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "garbled row in gamma.txt: [lindex $lines 1]"
        }
    }
    if {abs([lindex $fields 0] - $frequency) > 1e-6 * $frequency} {
        error "gamma.txt is at [lindex $fields 0] Hz, expected $frequency Hz"
    }

    set pairs {}
    foreach {real imaginary} [lrange $fields 1 end] {
        lappend pairs [list $real $imaginary]
    }
    return $pairs
}

# The relative phase is the angle of gamma_i times the conjugate of gamma_1,
# so it needs no unwrapping and shares no code with the equations.
proc ::decks::relative {pairs} {
    lassign [lindex $pairs 0] real_1 imaginary_1
    set result {}
    foreach pair $pairs {
        lassign $pair real imaginary
        lappend result [expr {atan2($imaginary * $real_1 - $real * $imaginary_1,
            $real * $real_1 + $imaginary * $imaginary_1) * 180.0 / acos(-1.0)}]
    }
    return $result
}

