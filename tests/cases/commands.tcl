# command lines of bin/gieps

proc gieps_run {args} {
    set status [catch {exec tclsh [file join $::harness::root bin gieps] {*}$args 2>@1} output]
    return [list $status $output]
}

# name = value lines into a dict; anything else is a failure
proc gieps_values {args} {
    lassign [gieps_run {*}$args] status output
    if {$status != 0} {
        error "gieps $args failed: $output"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a \"name = value\" line: $line"
        }
        dict set values $name $value
    }
    return $values
}

proc gieps_refuses {pattern args} {
    lassign [gieps_run {*}$args] status output
    if {$status == 0} {
        error "gieps $args exited 0: $output"
    }
    if {![string match $pattern $output]} {
        error "gieps $args said \"$output\", expected $pattern"
    }
}

# The option's own check passes, though the point may still fail for another
# option. A bound that depends on this one lists it as "--name value", with no "=".
proc gieps_accepts {option args} {
    lassign [gieps_run {*}$args] status output
    if {$status != 0 && ([string match "*$option = *" $output] || [string match "*$option is *" $output])} {
        error "gieps $args refused $option: $output"
    }
}

set table_1_point {bridged-t --phase-deg 90 --f0-ghz 60 --c1-ff 20 --k 0.05}
set table_2_point {reflective --lt-ph 140 --total-deg 78.75 --ratio 3 --bits 3 --f0-ghz 60}

# k = 0.05 of Table I
check command_bridged_t_table_1_point {
    set values [gieps_values {*}$table_1_point]
    expect {[dict keys $values] eq {l1_ph c2_ff l2_ph c3_ff}} "printed [dict keys $values]"
    near [dict get $values l1_ph] 79.6 0.05 l1_ph
    near [dict get $values c2_ff] 65.1 0.05 c2_ff
    near [dict get $values l2_ph] 55.630 0.001 l2_ph
    near [dict get $values c3_ff] 126.482 0.001 c3_ff
}

# L_T = 140 pH of Table II
check command_reflective_table_2_point {
    set values [gieps_values {*}$table_2_point]
    set names {cv1_min_ff cfix_ff}
    for {set state 1} {$state <= 8} {incr state} {
        lappend names phase_${state}_deg
    }
    lappend names rms_deg
    expect {[dict keys $values] eq $names} "printed [dict keys $values]"
    foreach {name paper} {cv1_min_ff 2.75 cfix_ff 18.29 phase_1_deg 0 phase_2_deg 5.62 phase_3_deg 12.41
            phase_4_deg 20.70 phase_5_deg 30.94 phase_6_deg 43.67 phase_7_deg 59.47 phase_8_deg 78.75 rms_deg 10.17} {
        near [dict get $values $name] $paper 0.005 $name
    }
}

# the ideal steps follow the total unless a step is given
check command_reflective_step {
    set values [gieps_values {*}$table_2_point --step-deg 11.25]
    near [dict get $values rms_deg] 10.17 0.005 rms_deg
    set values [gieps_values {*}$table_2_point --step-deg 12]
    expect {abs([dict get $values rms_deg] - 10.17) > 0.5} "rms_deg [dict get $values rms_deg] did not follow the step"
}

# each argument just inside and just past its limit
foreach {name option inside outside pattern} {
    k_low       --k          0       -0.001  "*--k = -0.001 must be at least 0*"
    k_high      --k          0.5     0.501   "*--k = 0.501 must be at most 0.5*"
    phase_low   --phase-deg  0.001   0       "*--phase-deg = 0 must be above 0*"
    phase_high  --phase-deg  179.9   180     "*--phase-deg = 180 must be below 180*"
    frequency   --f0-ghz     0.001   0       "*--f0-ghz = 0 must be above 0*"
    c1          --c1-ff      0       -0.001  "*--c1-ff = -0.001 must be at least 0*"
    impedance   --z0-ohm     0.001   0       "*--z0-ohm = 0 must be above 0*"
} {
    check command_bridged_t_$name [list apply {{point option inside outside pattern} {
        gieps_accepts $option bridged-t {*}[dict replace $point $option $inside]
        gieps_refuses $pattern bridged-t {*}[dict replace $point $option $outside]
    }} [lrange $table_1_point 1 end] $option $inside $outside $pattern]
}

foreach {name option inside outside pattern} {
    lt_zero      --lt-ph      95.0    0       "*--lt-ph = 0 must be above 0*"
    total_low    --total-deg  0.001   0       "*--total-deg = 0 must be above 0*"
    total_high   --total-deg  179.9   180     "*--total-deg = 180 must be below 180*"
    ratio        --ratio      1.001   1       "*--ratio = 1 must be above 1*"
    bits_low     --bits       1       0       "*--bits = 0 must be at least 1*"
    bits_high    --bits       6       7       "*--bits = 7 must be at most 6*"
    frequency    --f0-ghz     0.001   0       "*--f0-ghz = 0 must be above 0*"
    impedance    --z0-ohm     0.001   0       "*--z0-ohm = 0 must be above 0*"
    step         --step-deg   0.001   0       "*--step-deg = 0 must be above 0*"
} {
    check command_reflective_$name [list apply {{point option inside outside pattern} {
        gieps_accepts $option reflective {*}[dict replace $point $option $inside]
        gieps_refuses $pattern reflective {*}[dict replace $point $option $outside]
    }} [lrange $table_2_point 1 end] $option $inside $outside $pattern]
}

check command_garbled_numbers {
    gieps_refuses "*--k is not a number: 0,05*" {*}[lreplace $table_1_point 8 8 0,05]
    gieps_refuses "*--lt-ph is not a number: 140pH*" {*}[lreplace $table_2_point 2 2 140pH]
    gieps_refuses "*--bits = 2.5 is not a whole number*" {*}[lreplace $table_2_point 8 8 2.5]
    gieps_refuses "*--ratio is not a number: inf*" {*}[lreplace $table_2_point 6 6 inf]
}

check command_missing_arguments {
    gieps_refuses "*--k is missing*" {*}[lrange $table_1_point 0 6]
    gieps_refuses "*--f0-ghz is missing*" {*}[lrange $table_2_point 0 8]
    gieps_refuses "*option --k has no value*" {*}[lrange $table_1_point 0 7]
    gieps_refuses "*unknown option --q*" {*}$table_1_point --q 15
    gieps_refuses "*option --ratio is given twice*" {*}$table_2_point --ratio 3
    gieps_refuses "*option --f0-ghz has no value*" {*}[lreplace $table_1_point 4 4]
}

# bounds that depend on other options

namespace eval ::commands_cases {
    variable pi [expr {acos(-1.0)}]
}

# the number after "must be below" or "must be above" in a refusal
proc ::commands_cases::bound_in {output} {
    if {![regexp {must be (?:below|above) (\S+) for } $output -> bound] || ![string is double -strict $bound]} {
        error "no bound in \"$output\""
    }
    return $bound
}

proc ::commands_cases::w0 {f0} {
    variable pi
    return [expr {2.0 * $pi * $f0 * 1e9}]
}

# C1 below 500 / (w0 Z0 sin(phi / 2)), in fF
foreach {name phase f0 k z0} {
    90_deg  90   60  0.05  50
    30_deg  30   60  0.3   50
    150_deg 150  20  0.5   75
    10_deg  10   1   0     25
} {
    check command_bridged_t_c1_bound_$name [list apply {{phase f0 k z0} {
        set phi [expr {$phase * $::commands_cases::pi / 180.0}]
        set bound [expr {500.0 / ([::commands_cases::w0 $f0] * $z0 * sin($phi / 2.0)) * 1e15}]
        set point [list --phase-deg $phase --f0-ghz $f0 --k $k --z0-ohm $z0]
        set inside [format %.10g [expr {$bound * (1.0 - 1e-4)}]]
        set outside [format %.10g [expr {$bound * (1.0 + 1e-4)}]]

        set values [gieps_values bridged-t {*}$point --c1-ff $inside]
        expect {[dict get $values c3_ff] > 0} "c3_ff = [dict get $values c3_ff] just inside"

        lassign [gieps_run bridged-t {*}$point --c1-ff $outside] status output
        expect {$status != 0} "--c1-ff $outside passed: $output"
        expect {[string match "*--c1-ff = $outside must be below * for --phase-deg $phase, --f0-ghz $f0, --z0-ohm $z0\n*" $output]} \
            "refused with \"$output\""
        relative [::commands_cases::bound_in $output] $bound 1e-6 "printed bound"

        # the equations still hold there, so the bound is the option's own and not the backstop's
        ::gieps::bridged_t::closed_form [::commands_cases::w0 $f0] $z0 [expr {$outside * 1e-15}] $k $phi
    }} $phase $f0 $k $z0]
}

check command_bridged_t_c1_far_out {
    gieps_refuses "*--c1-ff = 1e9 must be below 37513.* for --phase-deg 90, --f0-ghz 60, --z0-ohm 50\n*" \
        {*}[lreplace $table_1_point 6 6 1e9]
}

# the slope check stays behind the bound
check command_bridged_t_backstop {
    refuses {::gieps::bridged_t::closed_form [::commands_cases::w0 60] 50 1e-6 0.05 [expr {$::commands_cases::pi / 2.0}]} \
        "*equation (5) gives a slope of*"
}

# phi below 2 atan(1000 / ((1 + k) / (1 - k) - 2000 w0 C1 Z0)), in deg
foreach {name c1 k f0 z0} {
    c1_zero_k_0.05  0      0.05  60  50
    c1_zero_k_0.5   0      0.5   60  50
    c1_0.02_k_0.2   0.02   0.2   60  50
    c1_0.5_1_ghz    0.5    0.1   1   30
} {
    check command_bridged_t_phase_bound_$name [list apply {{c1 k f0 z0} {
        set w0 [::commands_cases::w0 $f0]
        set excess [expr {(1.0 + $k) / (1.0 - $k) - 2000.0 * $w0 * $c1 * 1e-15 * $z0}]
        expect {$excess > 0} "no phase bound at --c1-ff $c1"
        set bound [expr {2.0 * atan(1000.0 / $excess) * 180.0 / $::commands_cases::pi}]
        set gap [expr {180.0 - $bound}]
        set point [list --f0-ghz $f0 --c1-ff $c1 --k $k --z0-ohm $z0]
        set inside [format %.12g [expr {$bound - 1e-3 * $gap}]]
        set outside [format %.12g [expr {$bound + 1e-3 * $gap}]]

        set values [gieps_values bridged-t {*}$point --phase-deg $inside]
        expect {[dict get $values c3_ff] > 0} "c3_ff = [dict get $values c3_ff] just inside"

        lassign [gieps_run bridged-t {*}$point --phase-deg $outside] status output
        expect {$status != 0} "--phase-deg $outside passed: $output"
        expect {[string match "*--phase-deg = $outside must be below * for --f0-ghz $f0, --c1-ff $c1, --k $k, --z0-ohm $z0\n*" $output]} \
            "refused with \"$output\""
        near [::commands_cases::bound_in $output] $bound 1e-4 "printed bound"
        ::gieps::bridged_t::closed_form $w0 $z0 [expr {$c1 * 1e-15}] $k [expr {$outside * $::commands_cases::pi / 180.0}]
    }} $c1 $k $f0 $z0]
}

# from about 0.08 fF at 60 GHz and 50 ohm the phase has no bound short of 180 deg
check command_bridged_t_phase_unbounded {
    set values [gieps_values bridged-t --phase-deg 179.9999 --f0-ghz 60 --c1-ff 0.2 --k 0.5]
    expect {[dict get $values c3_ff] > 0} "c3_ff = [dict get $values c3_ff]"
}

# L_T above Z0 tan(T/4) (r + 1) / (w0 (r - 1)), in pH
foreach {name total ratio f0 z0} {
    table_2   78.75  3    60  50
    low_ratio 45     1.5  30  75
    wide      170    8    90  25
} {
    check command_reflective_lt_bound_$name [list apply {{total ratio f0 z0} {
        set w0 [::commands_cases::w0 $f0]
        set bound [expr {$z0 * tan($total * $::commands_cases::pi / 720.0) * ($ratio + 1.0) / ($w0 * ($ratio - 1.0)) * 1e12}]
        set point [list --total-deg $total --ratio $ratio --bits 3 --f0-ghz $f0 --z0-ohm $z0]
        set inside [format %.10g [expr {$bound * (1.0 + 1e-4)}]]
        set outside [format %.10g [expr {$bound * (1.0 - 1e-4)}]]

        set values [gieps_values reflective --lt-ph $inside {*}$point]
        expect {[dict get $values cv1_min_ff] > 0 && [dict get $values cfix_ff] > 0} "just inside gave $values"

        # under the C_V1-min bound as well, the option is named and not the element
        set under [format %.10g [expr {$bound * ($ratio - 1.0) / ($ratio + 1.0) * 0.99}]]
        foreach lt [list $outside $under] {
            lassign [gieps_run reflective --lt-ph $lt {*}$point] status output
            expect {$status != 0} "--lt-ph $lt passed: $output"
            expect {[string match "*--lt-ph = $lt must be above * for --total-deg $total, --ratio $ratio, --f0-ghz $f0, --z0-ohm $z0\n*" $output]} \
                "refused with \"$output\""
            relative [::commands_cases::bound_in $output] $bound 1e-6 "printed bound"
        }
    }} $total $ratio $f0 $z0]
}

# the element checks stay behind the bound, C_Fix first and C_V1-min under both
check command_reflective_backstop {
    set w0 [::commands_cases::w0 60]
    set total [expr {78.75 * $::commands_cases::pi / 180.0}]
    refuses {::gieps::reflective::point $w0 50 94.8e-12 $total 3 3} "*C_Fix = -* fF is not positive at L_T = 94.8 pH*"
    refuses {::gieps::reflective::point $w0 50 47.5e-12 $total 3 3} "*C_Fix = -* fF is not positive at L_T = 47.5 pH*"
    refuses {::gieps::reflective::point $w0 50 47.4e-12 $total 3 3} "*C_V1-min = -* fF is not positive at L_T = 47.4 pH*"
}

check command_floating_point_range {
    gieps_refuses "*--f0-ghz = 1e300 is out of range: w0 leaves the floating-point range\n*" \
        {*}[lreplace $table_1_point 4 4 1e300]
    gieps_refuses "*--f0-ghz = 1e300 is out of range: w0 leaves the floating-point range\n*" \
        {*}[lreplace $table_2_point 10 10 1e300]
    gieps_refuses "*leave the floating-point range at --phase-deg 90, --f0-ghz 1e-300, --c1-ff 20, --k 0.05, --z0-ohm 50\n*" \
        {*}[lreplace $table_1_point 4 4 1e-300]
}

# 1e400 is a numeral that Tcl reads as Inf
check command_beyond_floating_point {
    gieps_refuses "*--f0-ghz = 1e400 is beyond the floating-point range\n*" {*}[lreplace $table_1_point 4 4 1e400]
    gieps_refuses "*--lt-ph = 1e400 is beyond the floating-point range\n*" {*}[lreplace $table_2_point 2 2 1e400]
}

# w0 Z0 overflows with C1 at its documented least value, 0, and the larger input is named
check command_bridged_t_overflow_names_option {
    gieps_refuses "*--z0-ohm = 1e300 is out of range: with --f0-ghz 60, w0 Z0 leaves the floating-point range\n*" \
        bridged-t --phase-deg 90 --f0-ghz 60 --c1-ff 0 --k 0.05 --z0-ohm 1e300
    gieps_refuses "*--f0-ghz = 1e200 is out of range: with --z0-ohm 1e100, w0 Z0 leaves the floating-point range\n*" \
        bridged-t --phase-deg 90 --f0-ghz 1e200 --c1-ff 0 --k 0.05 --z0-ohm 1e100
    gieps_refuses "*--z0-ohm = 1e200 is out of range: with --f0-ghz 1e100, w0 Z0 leaves the floating-point range\n*" \
        bridged-t --phase-deg 90 --f0-ghz 1e100 --c1-ff 0 --k 0.05 --z0-ohm 1e200
}

# the ideal phases of a step of 1e308 deg overflow, so the step is held below 180 deg like the total
check command_reflective_step_bound {
    gieps_refuses "*--step-deg = 1e308 must be below 180\n*" {*}$table_2_point --step-deg 1e308
    gieps_refuses "*--step-deg = 180 must be below 180\n*" {*}$table_2_point --step-deg 180
    set values [gieps_values {*}$table_2_point --step-deg 179.9]
    expect {[dict get $values rms_deg] < Inf} "rms_deg = [dict get $values rms_deg]"
}

# no figure that is not finite is printed
check command_finite_figures {
    refuses {::gieps::command::finite_figures {--k 0.1} {l1_ph 1.0 c2_ff Inf}} \
        "the equations give c2_ff = Inf at --k 0.1"
    refuses {::gieps::command::finite_figures {--k 0.1} {l1_ph -Inf}} "the equations give l1_ph = -Inf at --k 0.1"
    refuses {::gieps::command::finite_figures {--k 0.1} {l1_ph NaN}} "the equations give l1_ph = NaN at --k 0.1"
    expect {[::gieps::command::finite_figures {--k 0.1} {l1_ph 1e308}] eq {l1_ph 1e308}} "1e308 was refused"
}

# one number rule for options, requirement files and sizes files
check command_hex_refused {
    gieps_refuses "*--c1-ff is not a number: 0x10\n*" bridged-t --phase-deg 90 --f0-ghz 60 --c1-ff 0x10 --k 0.05
    gieps_refuses "*--f0-ghz is not a number: 060\n*" bridged-t --phase-deg 90 --f0-ghz 060 --c1-ff 20 --k 0.05
}

# L_T under 1e6 Z0 / w0, where the phases still reach the total
foreach {name f0 z0} {
    table_2     60   50
    tiny_z0     60   1e-3
    low_f0      0.5  200
} {
    check command_reflective_lt_long_$name [list apply {{f0 z0} {
        set bound [expr {1e6 * $z0 / [::commands_cases::w0 $f0] * 1e12}]
        set point [list --total-deg 78.75 --ratio 3 --bits 3 --f0-ghz $f0 --z0-ohm $z0]
        set inside [format %.10g [expr {$bound * (1.0 - 1e-4)}]]
        set outside [format %.10g [expr {$bound * (1.0 + 1e-4)}]]

        set values [gieps_values reflective --lt-ph $inside {*}$point]
        near [dict get $values phase_8_deg] 78.75 1e-6 phase_8_deg

        lassign [gieps_run reflective --lt-ph $outside {*}$point] status output
        expect {$status != 0} "--lt-ph $outside passed: $output"
        expect {[string match "*--lt-ph = $outside must be below * for --f0-ghz $f0, --z0-ohm $z0\n*" $output]} \
            "refused with \"$output\""
        relative [::commands_cases::bound_in $output] $bound 1e-6 "printed bound"
    }} $f0 $z0]
}

# without the bound, 140 pH at 1e-300 ohm gave phases of 0 deg throughout and exited 0
check command_reflective_lt_long_vanishing_z0 {
    gieps_refuses "*--lt-ph = 140 must be below * for --f0-ghz 60, --z0-ohm 1e-300\n*" {*}$table_2_point --z0-ohm 1e-300
}

# exit status, standard output and standard error, run from a folder
proc ::commands_cases::streams {folder args} {
    set logs [file join $::harness::root build tests commands_streams]
    file mkdir $logs
    set out [file join $logs stdout.txt]
    set err [file join $logs stderr.txt]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec tclsh [file join $::harness::root bin gieps] {*}$args > $out 2> $err} message options]
    } finally {
        cd $here
    }
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "gieps $args did not run: $message"
        }
        set code [lindex $reason 2]
    }
    set texts {}
    foreach path [list $out $err] {
        lappend texts [::gieps::netlist::read_text $path]
        file delete $path
    }
    return [list $code {*}$texts]
}

foreach spelling {help --help -h} {
    check command_help_[string trimleft $spelling -] [list apply {{spelling} {
        lassign [::commands_cases::streams $::harness::root $spelling] code out err
        expect {$code == 0} "gieps $spelling exited $code"
        expect {$err eq ""} "gieps $spelling wrote to stderr: $err"
        foreach text {"usage: gieps size BLOCK" "gieps figures sp|p1db DIR" "build/signoff/bit90/spec/sp/tt"
                "gieps size BLOCK \[--design FILE --out DIR\]" "gieps table 1|2"} {
            expect {[string first $text $out] >= 0} "gieps $spelling does not print \"$text\": $out"
        }
    }} $spelling]
}
unset spelling

# the first line names the argument that is wrong, then the whole usage follows
foreach {name arguments first} {
    unknown_command  frobnicate             "gieps: frobnicate is not a command"
    no_command       {}                     "gieps: no command was given"
    help_with_more   {help size}            "gieps: help takes no argument, and size was given"
    help_me          {help me}              "gieps: help takes no argument, and me was given"
    dash_h_with_more {-h me}                "gieps: -h takes no argument, and me was given"
    table_alone      table                  "gieps: table needs a table number"
    table_3          {table 3}              "gieps: table 3 is not a table of the paper's (1 or 2)"
    table_1_5        {table 1.5}            "gieps: table 1.5 is not a table of the paper's (1 or 2)"
    table_twice      {table 1 2}            "gieps: table takes a table number only, and 2 is one too many"
    size_alone       size                   "gieps: size needs a block"
    figures_short    {figures sp}           "gieps: figures needs a bench (sp or p1db) and its run folder"
    figures_alone    figures                "gieps: figures needs a bench (sp or p1db) and its run folder"
    netlist_long     {netlist bit90 bit90}  "gieps: netlist takes a block only, and bit90 is one too many"
    backannotate_one {backannotate bit90}   "gieps: backannotate needs a block and a sign-off folder"
} {
    check command_usage_$name [list apply {{arguments first} {
        lassign [::commands_cases::streams $::harness::root {*}$arguments] code out err
        expect {$code == 2} "gieps $arguments exited $code"
        expect {$out eq ""} "gieps $arguments wrote to stdout: $out"
        set lines [split $err \n]
        expect {[lindex $lines 0] eq $first} "gieps $arguments began with \"[lindex $lines 0]\", not \"$first\""
        expect {[string match "usage: gieps *gieps figures sp|p1db DIR*" [join [lrange $lines 1 end] \n]]} \
            "gieps $arguments wrote no usage after its first line: $err"
    }} $arguments $first]
}
unset name arguments first

foreach table {1 2} {
    check command_table_${table}_header [list apply {{table} {
        lassign [::commands_cases::streams $::harness::root table $table] code out err
        expect {$code == 0 && $err eq ""} "gieps table $table exited $code: $err"
        set lines [split [string trimright $out \n] \n]
        set header [regexp -all -inline {\S+} [lindex $lines 0]]
        expect {$header eq {entry paper recomputed difference verdict tolerance}} "first line \"[lindex $lines 0]\""
        set first [regexp -all -inline {\S+} [lindex $lines 1]]
        expect {[llength $first] == [llength $header] && [string is double -strict [lindex $first 2]]} \
            "second line \"[lindex $lines 1]\" does not fit the header"
    }} $table]
}
unset table

# sizing a variant from another folder

# modification time and contents of every file under the repository's folders, or "absent"
proc ::commands_cases::tree_state {folders} {
    set state {}
    foreach folder $folders {
        set pending [list [file join $::harness::root $folder]]
        if {![file exists [lindex $pending 0]]} {
            lappend state $folder absent
            continue
        }
        for {set depth 0} {$depth < 8 && [llength $pending] > 0} {incr depth} {
            set next {}
            foreach path [lsort $pending] {
                foreach file [lsort [glob -nocomplain -types f -directory $path *]] {
                    lappend state $file [file mtime $file] [::gieps::netlist::read_text $file]
                }
                lappend next {*}[glob -nocomplain -types d -directory $path *]
            }
            set pending $next
        }
        if {[llength $pending] > 0} {
            error "$folder is deeper than 8 folders"
        }
    }
    return $state
}

proc ::commands_cases::variant {path phase} {
    set text [::gieps::netlist::read_text [file join $::harness::root design bit90.tcl]]
    if {[regsub -line {^set phase_deg \S+$} $text "set phase_deg $phase" text] != 1} {
        error "design/bit90.tcl has no single phase_deg line"
    }
    ::gieps::netlist::write_text $path $text
}

check command_size_variant {
    set folder [scratch command_size_variant]
    set committed [::gieps::inputs::read [file join $::harness::root design sizes bit90.tcl]]
    expect {[dict get $committed phase_deg] != 92.5} "the committed phase is already 92.5 deg"
    ::commands_cases::variant [file join $folder variant.tcl] 92.5
    set before [::commands_cases::tree_state {design build/sizes}]

    lassign [::commands_cases::streams $folder size bit90 --design variant.tcl --out out] code out err
    expect {$code == 0} "size with --design exited $code: $err"

    expect {[::commands_cases::tree_state {design build/sizes}] eq $before} "design/ or build/sizes/ changed"
    expect {[lsort [glob -nocomplain -tails -directory $folder *]] eq {out variant.tcl}} \
        "the folder holds [glob -nocomplain -tails -directory $folder *]"
    expect {[glob -nocomplain -tails -directory [file join $folder out] *] eq {bit90.tcl}} \
        "out holds [glob -nocomplain -tails -directory [file join $folder out] *]"
    set path [file join $folder out bit90.tcl]
    expect {[string first "wrote $path" $out] == 0} "printed \"$out\""

    set header [lindex [split [::gieps::netlist::read_text $path] \n] 0]
    set source [file join $folder variant.tcl]
    expect {$header eq "# generated by bin/gieps size bit90 from $source and design/kit.tcl"} "header \"$header\""

    set sizes [::gieps::inputs::read $path]
    expect {[dict get $sizes phase_deg] == 92.5} "phase_deg = [dict get $sizes phase_deg]"
    foreach key {l1_ph l2_ph c2_mim_ff c3_mim_ff model_tt_phase_min_deg} {
        expect {[dict get $sizes $key] != [dict get $committed $key]} "$key stayed [dict get $committed $key]"
    }
}

# --out alone sizes the committed requirement, and writes what bin/gieps size writes to build/sizes
foreach block {bit90 rtps3} {
    check command_size_out_alone_$block [list apply {{block} {
        set folder [scratch command_size_out_$block]
        set before [::commands_cases::tree_state {design build/sizes}]
        lassign [::commands_cases::streams $folder size $block --out .] code out err
        expect {$code == 0} "size $block --out exited $code: $err"
        expect {[::commands_cases::tree_state {design build/sizes}] eq $before} "design/ or build/sizes/ changed"
        expect {[glob -nocomplain -tails -directory $folder *] eq "$block.tcl"} \
            "the folder holds [glob -nocomplain -tails -directory $folder *]"
        set written [::gieps::netlist::read_text [file join $folder $block.tcl]]
        expect {$written eq [::gieps::netlist::read_text [file join $::harness::root design sizes $block.tcl]]} \
            "$block.tcl differs from design/sizes/$block.tcl"
    }} $block]
}
unset block

foreach {name arguments pattern} {
    missing_design   {--design absent.tcl --out out}           "*cannot read */command_size_refused/absent.tcl*"
    garbled_design   {--design garbled.tcl --out out}          "*garbled.tcl:1: not a \"set name value\" line*"
    garbled_value    {--design bad_phase.tcl --out out}        "*phase_deg*"
    unknown_option   {--design variant.tcl --outdir out}       "*unknown option --outdir (known: --design, --out)*"
    repeated_option  {--design variant.tcl --out out --out o2} "*option --out is given twice*"
    repeated_design  {--design variant.tcl --design variant.tcl --out out} "*option --design is given twice*"
    missing_out      {--design variant.tcl --out}              "*option --out has no value*"
    missing_file     {--design --out out}                      "*option --design has no value*"
    design_alone     {--design variant.tcl}                    "*--design needs --out*"
    into_build_sizes {--design variant.tcl --out ROOT/build/sizes} "*is build/sizes, which holds the sizes of design/bit90.tcl*"
    into_committed   {--design variant.tcl --out ROOT/design/sizes} "*--out ROOT/design/sizes lies in ROOT/design, whose files change only through make annotate*"
    unknown_key      {--design unknown_key.tcl --out out}      "*unknown_key.tcl: w4_um is not a key of the bit90 requirement*"
    other_block      {--design other_block.tcl --out out}      "*other_block.tcl: block = rtps3, where bit90 is sized*"
    hex_value        {--design hex.tcl --out out}              "*f0_ghz is not a number: 0x3C*"
    past_range       {--design huge.tcl --out out}             "*f0_ghz = 1e400 is beyond the floating-point range*"
    design_folder    {--design out_folder --out out}           "*cannot read */command_size_refused/out_folder, which is a folder*"
    unknown_block    {--design variant.tcl --out out}          "*block bit91 is not known*"
} {
    check command_size_refuses_$name [list apply {{name arguments pattern} {
        set folder [scratch command_size_refused]
        ::commands_cases::variant [file join $folder variant.tcl] 92.5
        ::commands_cases::variant [file join $folder bad_phase.tcl] 92,5
        ::gieps::netlist::write_text [file join $folder garbled.tcl] "set phase_deg\n"
        set text [::gieps::netlist::read_text [file join $folder variant.tcl]]
        ::gieps::netlist::write_text [file join $folder unknown_key.tcl] "${text}set w4_um 12\n"
        ::gieps::netlist::write_text [file join $folder other_block.tcl] [string map {"set block bit90" "set block rtps3"} $text]
        ::gieps::netlist::write_text [file join $folder hex.tcl] [string map {"set f0_ghz 60" "set f0_ghz 0x3C"} $text]
        ::gieps::netlist::write_text [file join $folder huge.tcl] [string map {"set f0_ghz 60" "set f0_ghz 1e400"} $text]
        file mkdir [file join $folder out_folder]
        set block [expr {$name eq "unknown_block" ? "bit91" : "bit90"}]
        set arguments [lmap word $arguments {string map [list ROOT $::harness::root] $word}]
        set pattern [string map [list ROOT $::harness::root] $pattern]
        set before [::commands_cases::tree_state {design build/sizes}]
        set files [lsort [glob -nocomplain -tails -directory $folder *]]

        lassign [::commands_cases::streams $folder size $block {*}$arguments] code out err
        expect {$code != 0} "size $block $arguments exited 0: $out"
        expect {[string match $pattern $err]} "size $block $arguments said \"$err\", expected $pattern"
        expect {[::commands_cases::tree_state {design build/sizes}] eq $before} "design/ or build/sizes/ changed"
        expect {[lsort [glob -nocomplain -tails -directory $folder *]] eq $files} \
            "the folder holds [glob -nocomplain -tails -directory $folder *]"
    }} $name $arguments $pattern]
}
unset name arguments pattern

# a variant named bit90.tcl is never replaced by its own sizes
foreach {name out} {
    over_variant     V
    over_variant_up  V/sub/..
    over_variant_dot V/.
} {
    check command_size_refuses_$name [list apply {{out} {
        set folder [scratch command_size_over_variant]
        file mkdir [file join $folder V sub]
        set path [file join $folder V bit90.tcl]
        ::commands_cases::variant $path 92.5
        set text [::gieps::netlist::read_text $path]
        lassign [::commands_cases::streams $folder size bit90 --design V/bit90.tcl --out $out] code output err
        expect {$code == 1} "size bit90 --design V/bit90.tcl --out $out exited $code: $output"
        expect {[string match "*--out $out would write bit90.tcl over the requirement $path that is read*" $err]} \
            "size bit90 --design V/bit90.tcl --out $out said \"$err\""
        expect {[::gieps::netlist::read_text $path] eq $text} "the variant was changed"
    }} $out]
}
unset name out

# The requirement and design/ are never written by size, however the folder is spelt; run from the
# repository, with links made in a scratch folder.
foreach {name arguments pattern} {
    out_design        {--out design}                             "*--out design would write bit90.tcl over the requirement design/bit90.tcl that is read*"
    out_design_named  {--design design/bit90.tcl --out design}   "*--out design would write bit90.tcl over the requirement */design/bit90.tcl that is read*"
    out_design_up     {--out build/../design}                    "*--out build/../design would write bit90.tcl over the requirement design/bit90.tcl that is read*"
    out_design_sizes  {--out design/sizes}                       "*--out design/sizes lies in */design, whose files change only through make annotate*"
    out_design_link   {--out LINKS/design}                       "*--out LINKS/design would write bit90.tcl over the requirement design/bit90.tcl that is read*"
    out_file_link     {--out LINKS/file}                         "*--out LINKS/file would write bit90.tcl over the requirement design/bit90.tcl that is read*"
    out_kit_link      {--design LINKS/variant.tcl --out LINKS/kit}  "*--out LINKS/kit lies in */design, whose files change only through make annotate*"
} {
    check command_size_refuses_$name [list apply {{arguments pattern} {
        set links [scratch command_size_links]
        file link -symbolic [file join $links design] [file join $::harness::root design]
        file mkdir [file join $links file] [file join $links kit]
        file link -symbolic [file join $links file bit90.tcl] [file join $::harness::root design bit90.tcl]
        file link -symbolic [file join $links kit bit90.tcl] [file join $::harness::root design kit.tcl]
        ::commands_cases::variant [file join $links variant.tcl] 92.5
        set arguments [lmap word $arguments {string map [list LINKS $links] $word}]
        set pattern [string map [list LINKS $links] $pattern]
        set before [::commands_cases::tree_state {design build/sizes}]

        lassign [::commands_cases::streams $::harness::root size bit90 {*}$arguments] code out err
        expect {$code == 1} "size bit90 $arguments exited $code: $out"
        expect {[string match $pattern $err]} "size bit90 $arguments said \"$err\", expected $pattern"
        expect {[::commands_cases::tree_state {design build/sizes}] eq $before} "design/ or build/sizes/ changed"
    }} $arguments $pattern]
}
unset name arguments pattern

# figures of a run folder given relative to the caller's folder

# A band of 15 points with unequal phases and levels, the worst of each figure in a different place.
# Five points set the figures, and the ten between them are milder.
proc ::commands_cases::sp_run {folder} {
    variable pi
    file mkdir $folder
    set phases {}
    set levels {0 {} 1 {}}
    foreach phase {91.5 89.0 93.2 90.4 88.7} level0 {{0.90 0.10 0.30} {0.85 0.12 0.10} {0.80 0.20 0.10}
            {0.88 0.10 0.12} {0.90 0.10 0.10}} level1 {{0.70 0.15 0.10} {0.75 0.10 0.10} {0.72 0.10 0.25}
            {0.65 0.18 0.10} {0.70 0.10 0.10}} {
        lappend phases $phase 90.5 90.5
        dict lappend levels 0 $level0 {0.90 0.10 0.10} {0.90 0.10 0.10}
        dict lappend levels 1 $level1 {0.75 0.10 0.10} {0.75 0.10 0.10}
    }
    foreach state {0 1} {
        set lines {}
        set index 0
        foreach phase $phases magnitudes [dict get $levels $state] {
            set frequency [expr {57e9 + 0.5e9 * $index}]
            set angle [expr {-100.0 - 2.0 * $index + $state * $phase}]
            set fields {}
            foreach magnitude $magnitudes degrees [list $angle 30 -30] {
                set radians [expr {$degrees * $pi / 180.0}]
                lappend fields $frequency [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
            }
            lappend lines [join $fields]
            incr index
        }
        ::gieps::netlist::write_text [file join $folder sp_d$state.txt] [join $lines \n]\n
    }
}

proc ::commands_cases::figures_of {output} {
    set values [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "not a \"name = value\" line: $line"
        }
        dict set values $name $value
    }
    return $values
}

check command_figures_relative_folder {
    set folder [scratch command_figures_relative]
    set run [file join $folder run sp tt]
    ::commands_cases::sp_run $run
    set expected [dict create phase_min_deg 88.700 phase_max_deg 93.200 \
        insertion_loss_db [format %.3f [expr {-20.0 * log10(0.65)}]] \
        return_loss_in_db [format %.3f [expr {-20.0 * log10(0.2)}]] \
        return_loss_out_db [format %.3f [expr {-20.0 * log10(0.3)}]] phase_ok 1]

    # from the repository's parent, as the issue ran it, then from the scratch folder and the run folder
    set parent [file dirname $::harness::root]
    set name [file tail $::harness::root]
    set relative [string range $run [string length $parent/] end]
    set here [pwd]
    cd $parent
    try {
        set status [catch {exec tclsh [file join $name bin gieps] figures sp $relative 2>@1} output]
    } finally {
        cd $here
    }
    expect {$status == 0} "figures from $parent failed: $output"
    expect {[::commands_cases::figures_of $output] eq $expected} "figures from $parent: $output"

    foreach {from path} [list $folder run/sp/tt $run .] {
        lassign [::commands_cases::streams $from figures sp $path] code out err
        expect {$code == 0} "figures sp $path from $from exited $code: $err"
        expect {[::commands_cases::figures_of $out] eq $expected} "figures sp $path from $from: $out"
    }

    lassign [::commands_cases::streams $folder figures sp run/sp/ff] code out err
    expect {$code == 1 && [string match "*cannot read $folder/run/sp/ff/sp_d0.txt*" $err]} \
        "a missing run folder gave $code: $err"
}

# on a fresh clone the views have not drawn the layout yet, and the message says what builds it
check command_fresh_clone_routes {
    set folder [scratch command_fresh_clone]
    foreach part {bin sizer signoff cells design} {
        file copy [file join $::harness::root $part] [file join $folder $part]
    }
    foreach arguments {{netlist bit90} {backannotate bit90 build/signoff/bit90}} {
        set status [catch {exec tclsh [file join $folder bin gieps] {*}$arguments 2>@1} output]
        expect {$status != 0} "gieps $arguments exited 0: $output"
        expect {[string match "*build/layout/bit90.wires is missing; make views draws the layout, which writes it*" $output]} \
            "gieps $arguments said: $output"
        expect {![file exists [file join $folder build]]} "gieps $arguments wrote into build/"
    }
}
