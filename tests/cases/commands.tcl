# bridged-t and reflective command lines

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

# the option's own check passes; the point may still fail for its elements
proc gieps_accepts {option args} {
    lassign [gieps_run {*}$args] status output
    if {$status != 0 && [string match "*$option*" $output]} {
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

# The short-coil bounds at a total of 78.75 deg and r = 3 come from (21) and
# (22): C_V1-min needs w0 L_T > Z0 tan(T/4), that is 47.46 pH, and C_Fix
# needs w0 L_T (r - 1) > Z0 tan(T/4) (r + 1), that is 94.91 pH.
foreach {name option inside outside pattern} {
    lt_zero      --lt-ph      0.001   0       "*--lt-ph = 0 must be above 0*"
    total_low    --total-deg  0.001   0       "*--total-deg = 0 must be above 0*"
    total_high   --total-deg  179.9   180     "*--total-deg = 180 must be below 180*"
    ratio        --ratio      1.001   1       "*--ratio = 1 must be above 1*"
    bits_low     --bits       1       0       "*--bits = 0 must be at least 1*"
    bits_high    --bits       6       7       "*--bits = 7 must be at most 6*"
    frequency    --f0-ghz     0.001   0       "*--f0-ghz = 0 must be above 0*"
    impedance    --z0-ohm     0.001   0       "*--z0-ohm = 0 must be above 0*"
    step         --step-deg   0.001   0       "*--step-deg = 0 must be above 0*"
    cfix_short   --lt-ph      95.0    94.8    "*C_Fix = -* fF is not positive at L_T = 94.8 pH*"
    cv1_short    --lt-ph      47.5    47.4    "*C_V1-min = -* fF is not positive at L_T = 47.4 pH*"
} {
    check command_reflective_$name [list apply {{point option inside outside pattern} {
        gieps_accepts $option reflective {*}[dict replace $point $option $inside]
        gieps_refuses $pattern reflective {*}[dict replace $point $option $outside]
    }} [lrange $table_2_point 1 end] $option $inside $outside $pattern]
}

# between the two bounds only C_Fix is negative, and above both the point holds
check command_reflective_between_bounds {
    gieps_values reflective {*}[dict replace [lrange $table_2_point 1 end] --lt-ph 95.0]
    gieps_refuses "*C_Fix = -* fF is not positive at L_T = 47.5 pH*" reflective {*}[dict replace [lrange $table_2_point 1 end] --lt-ph 47.5]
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
}
