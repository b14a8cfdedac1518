namespace eval ::kit {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # run, bench, kit library and section, temperature, supply, suffix
    variable runs {
        switch_tt      {bench switch.sp lib {cornerMOSlv.lib mos_tt} temp 27 vdd 1.2 suffix ""}
        switch_ss_hot  {bench switch.sp lib {cornerMOSlv.lib mos_ss} temp 125 vdd 1.08 suffix _ss_hot}
        switch_ff_cold {bench switch.sp lib {cornerMOSlv.lib mos_ff} temp -40 vdd 1.32 suffix _ff_cold}
        gate_tt        {bench gate.sp lib {cornerMOSlv.lib mos_tt} temp 27 vdd 1.2 suffix ""}
        gate_ss_hot    {bench gate.sp lib {cornerMOSlv.lib mos_ss} temp 125 vdd 1.08 suffix _ss_hot}
        gate_ff_cold   {bench gate.sp lib {cornerMOSlv.lib mos_ff} temp -40 vdd 1.32 suffix _ff_cold}
        leak_ff_hot    {bench leak.sp lib {cornerMOSlv.lib mos_ff} temp 125 vdd 1.32 suffix ""}
        rppd_typ       {bench rppd.sp lib {cornerRES.lib res_typ} temp 27 suffix ""}
        mim_typ        {bench mim.sp lib {cornerCAP.lib cap_typ} temp 27 suffix ""}
    }

    variable figures {
        switch.sp  {ron_ohm_um coff_ff_per_um cj_ff_per_um}
        oneport.sp {ron_ohm_um coff_ff_per_um cj_ff_per_um}
        gate.sp    {off_cds_ff_per_um off_cgd_ff_per_um off_cgs_ff_per_um
                    off_cdb_ff_per_um off_csb_ff_per_um off_cgb_ff_per_um
                    on_cds_ff_per_um on_cgd_ff_per_um on_cgs_ff_per_um
                    on_cdb_ff_per_um on_csb_ff_per_um on_cgb_ff_per_um on_ron_ohm_um}
        leak.sp    {gate_leak_na_per_um}
        rppd.sp    {rppd_ohm_sq rppd_end_ohm}
        mim.sp     {mim_ff_per_um2 mim_ff_per_um}
    }

    # share of the greatest capacitance of a run that a capacitance may fall below zero
    variable negative 0.03

    # share by which on_cds may miss the charge partition of the channel
    variable partition 0.03
}

proc ::kit::kit_folder {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $folder]} {
        error "ihp-sg13g2 is not installed under PDK_ROOT = $::env(PDK_ROOT)"
    }
    return $folder
}

# the bench's title, then the corner, then the rest of the bench
proc ::kit::deck {path run} {
    if {![file readable $path]} {
        error "cannot read bench $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set setup [list "* [file tail $path] at [dict get $run lib], [dict get $run temp] C" \
        ".lib [dict get $run lib]" ".temp [dict get $run temp]"]
    if {[dict exists $run vdd]} {
        lappend setup ".param vdd = [dict get $run vdd]"
    }
    return [join [concat [lrange $lines 0 0] $setup [lrange $lines 1 end]] \n]
}

# one ngspice run in a folder of its own, returning all that it printed
proc ::kit::simulate {folder bench run} {
    variable here
    set kit [kit_folder]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [deck [file join $here $bench] $run]
    close $channel

    # The machine's default PDK is sky130A and .spiceinit reads PDK, so the
    # run gets its own PDK and a single thread.
    set start [pwd]
    cd $folder
    try {
        set status [catch {
            exec env PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) OMP_NUM_THREADS=1 \
                ngspice -b run.sp > run.log 2> run.err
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
    if {$status != 0} {
        set lines [lsearch -all -inline -regexp [split $text \n] {(?i)error}]
        error "ngspice failed on $bench in $folder: [join [lrange $lines 0 2] {; }]"
    }
    return $text
}

# "figure name value" lines of a run, one for each expected name
proc ::kit::parse {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[lindex [regexp -all -inline {\S+} $line] 0] ne "figure"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "garbled figure line: $line"
        }
        lassign $fields - name value
        if {$name ni $names} {
            error "unexpected figure $name"
        }
        if {[dict exists $values $name]} {
            error "figure $name is printed twice"
        }
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "figure $name is not a number: $value"
        }
        if {![string is double -strict $value]} {
            error "garbled figure line: $line"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "figure $name is missing"
        }
    }
    return $values
}

# capacitances of one run, every *_ff_per_um figure
proc ::kit::screen {values} {
    variable negative
    variable partition

    set greatest 0.0
    dict for {name value} $values {
        if {[string match *_ff_per_um $name]} {
            set greatest [expr {max($greatest, $value)}]
        }
    }

    # In the on state the channel is a distributed RC line and its gate
    # charge is shared between drain and source, so -Im Y12 holds minus one
    # sixth of the channel's gate capacitance. on_cds is held to that value
    # instead of the sign rule.
    dict for {name value} $values {
        if {![string match *_ff_per_um $name] || $name eq "on_cds_ff_per_um"} {
            continue
        }
        if {$value < -$negative * $greatest} {
            error [format "figure %s is a negative capacitance: %.4g fF/um, more than %g %% of the greatest (%.4g fF/um)" \
                $name $value [expr {100.0 * $negative}] $greatest]
        }
    }

    if {[dict exists $values on_cds_ff_per_um]} {
        foreach name {off_cds off_cgd off_cgs on_cgd on_cgs on_cds} {
            if {![dict exists $values ${name}_ff_per_um]} {
                error "figure ${name}_ff_per_um is missing"
            }
            set $name [dict get $values ${name}_ff_per_um]
        }
        set expected [expr {$off_cds - ($on_cgd + $on_cgs - $off_cgd - $off_cgs) / 6.0}]
        if {abs($on_cds - $expected) > $partition * abs($expected)} {
            error [format "figure on_cds_ff_per_um = %.4g fF/um, the channel's charge partition gives %.4g fF/um" \
                $on_cds $expected]
        }
    }
    return $values
}

proc ::kit::measure {folder bench run} {
    variable figures
    return [screen [parse [simulate $folder $bench $run] [dict get $figures $bench]]]
}

# coff and cj with the gate node folded away, as when it floats behind its bias resistor
proc ::kit::floating {cds cgd cgs cdb csb cgb} {
    set total [expr {$cgd + $cgs + $cgb}]
    if {$total <= 0} {
        error "the gate has no capacitance: cgd + cgs + cgb = $total"
    }
    set coff [expr {$cds + $cgd * $cgs / $total}]
    set drain [expr {$cdb + $cgd * $cgb / $total}]
    set source [expr {$csb + $cgs * $cgb / $total}]
    return [dict create coff $coff cj [expr {($drain + $source) / 2.0}] drain $drain source $source]
}

# every run first, then design/kit.tcl in one rename, so a failure writes nothing
proc ::kit::generate {runs build output} {
    set text "# generated by benches/kit/kit.tcl from benches/kit/*.sp; do not edit\n"
    append text [list set kit ihp-sg13g2] \n
    dict for {name run} $runs {
        set values [measure [file join $build $name] [dict get $run bench] $run]
        append text "# $name, [dict get $run lib], [dict get $run temp] C"
        if {[dict exists $run vdd]} {
            append text ", [dict get $run vdd] V"
        }
        append text \n
        dict for {figure value} $values {
            append text [list set $figure[dict get $run suffix] [format %.4g $value]] \n
        }
    }

    file mkdir [file dirname $output]
    set channel [open $output.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.tmp $output
    return $text
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        ::kit::generate $::kit::runs [file join $::kit::root build kit] [file join $::kit::root design kit.tcl]
    } text]} {
        puts stderr "kit: $text; design/kit.tcl is left as it was"
        exit 1
    }
    puts -nonewline $text
    puts "wrote design/kit.tcl"
}
