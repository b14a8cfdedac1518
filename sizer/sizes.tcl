# value rules of a sizes file, as the views read it

namespace eval ::gieps::sizes {
    # Each block has a table per part: drawn holds the keys of the cell netlist and the layout,
    # models those of the inductor models. A row gives the key, its kind, its bounds, the key
    # whose count must be above 0 for it to be read (- if always), and the reason for each bound,
    # in the bounds' order. A reason is the kit generator and its parameter, a rule or room that
    # the layout needs, or the edge of the range that was drawn clean (doc/design.rst, Layout).
    # k and lp_ph keep the sizer's own ranges for design/bit90.tcl.
    # The kit's Magic generators (libs.tech/magic/ihp-sg13g2-fet.tcl, -cap.tcl, -res.tcl) clamp a
    # value outside their limits with no more than a message, and draw every width, length and
    # side on a 10 nm grid (kind grid), so both are checked here.
    variable rules {
        bit90 {
            drawn {
                m1_ng       whole  {min 2 max 80}      -  {{layout "IN and OUT each on a finger's diffusion"} range}
                m1_rows     whole  {min 1 max 1}       -  {{} {layout "one row, as more rows short IN to OUT"}}
                m1_wf_um    grid   {min 1.66 max 8}    -  {{layout "IN and OUT landings 2 um apart"} range}
                m1_w_um     grid   {min 3.32 max 160}  -  {{layout "two fingers of 1.66 um"} range}
                m1_l_um     grid   {min 0.13 max 1}    -  {{generator sg13_lv_nmos lmin} range}
                m2_ng       whole  {min 1 max 32}      -  {{} range}
                m2_rows     whole  {min 1 max 1}       -  {{} {layout "one row, as more rows short MID to X"}}
                m2_wf_um    grid   {min 1.47 max 7.52} -  {{layout "MID and X landings 0.21 um apart"} range}
                m2_w_um     grid   {min 1.47 max 60.16} - {{layout "one finger of 1.47 um"} range}
                m2_l_um     grid   {min 0.13 max 1}    -  {{generator sg13_lv_nmos lmin} range}
                m3_ng       whole  {min 1 max 160}     -  {{} range}
                m3_rows     whole  {min 1 max 3}       -  {{} {layout "three rows, as five short X to VSS"}}
                m3_wf_um    grid   {min 0.49 max 8}    -  {{layout "Metal1 area of the finger stripes"} range}
                m3_w_um     grid   {min 0.49 max 320}  -  {{layout "one finger of 0.49 um"} range}
                m3_l_um     grid   {min 0.13 max 1}    -  {{generator sg13_lv_nmos lmin} range}
                mn_w_um     grid   {min 0.28 max 2}    -  {{layout "the inverter's Metal1 space, M1.b"} range}
                mn_l_um     grid   {min 0.13 max 0.83} -  {{generator sg13_lv_nmos lmin} {layout "NWell space to the substrate tie"}}
                mp_w_um     grid   {min 0.28 max 2.1}  -  {{layout "the inverter's Metal1 space, M1.b"} {layout "the inverter's Metal1 space, M1.b"}}
                mp_l_um     grid   {min 0.13 max 0.83} -  {{generator sg13_lv_pmos lmin} {layout "NWell space to the substrate tie"}}
                c2_mim_w_um grid   {min 2 max 30}      -  {{generator cap_cmim wmin} {generator cap_cmim wmax}}
                c2_mim_l_um grid   {min 2 max 30}      -  {{generator cap_cmim lmin} {generator cap_cmim lmax}}
                c3_mims     mims   {}                  -  {}
                c3_mim_w_um grid   {min 2 max 30}      c3_mims {{generator cap_cmim wmin} {generator cap_cmim wmax}}
                c3_mim_l_um grid   {min 2 max 30}      c3_mims {{generator cap_cmim lmin} {generator cap_cmim lmax}}
                rb_w_um     grid   {min 0.5 max 0.53}  -  {{generator rppd wmin} {layout "EXTBlock space between the resistors"}}
                rb_l_um     grid   {min 0.5 max 60}    -  {{generator rppd lmin} range}
            }
            models {
                f0_ghz      number {above 0}           -  {{}}
                l1_ph       number {above 0}           -  {{}}
                l2_ph       number {above 0}           -  {{}}
                k           number {min 0 max 0.5}     -  {{} {}}
                q           number {above 0}           -  {{}}
                lp_ph       number {min 0}             -  {{}}
            }
        }
    }

    # switches whose total width the layout reads beside the netlist's fingers
    variable switches {bit90 {m1 m2 m3}}

    # two C3 MIMs in series bring C3's Metal5 beside X's, and M5.f needs 0.6 um past 8.8 um
    variable pair_side_max 8.8
}

# one bound of a key of a block's table
proc ::gieps::sizes::bound {block key bound} {
    variable rules
    dict for {part rows} [dict get $rules $block] {
        foreach {name kind bounds when reasons} $rows {
            if {$name eq $key && [dict exists $bounds $bound]} {
                return [dict get $bounds $bound]
            }
        }
    }
    error "$block has no $bound bound on $key"
}

proc ::gieps::sizes::value {sizes key} {
    if {![dict exists $sizes $key]} {
        error "$key is missing"
    }
    return [::gieps::inputs::decimal $key [dict get $sizes $key]]
}

# the words that give a bound's reason after its message
proc ::gieps::sizes::because {reason} {
    switch -- [lindex $reason 0] {
        generator { return " (the [lindex $reason 1] generator's [lindex $reason 2])" }
        layout { return " (the layout: [lindex $reason 1])" }
        range { return " (the edge of the range drawn clean)" }
        "" { return "" }
        default { error "unknown reason $reason" }
    }
}

proc ::gieps::sizes::rule {sizes key kind bounds reasons} {
    set value [value $sizes $key]

    if {$kind eq "mims"} {
        if {$value ni {0 1 2}} {
            error "$key = $value is not 0, 1 or 2"
        }
        return
    }

    foreach {bound limit} $bounds reason $reasons {
        if {[catch {::gieps::inputs::number $sizes $key $bound $limit} message]} {
            error $message[because $reason]
        }
    }

    if {$kind eq "whole" && ![regexp {^(0|[1-9][0-9]*)$} $value]} {
        error "$key = $value is not a whole number"
    }
    if {$kind eq "grid" && abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
        error "$key = $value is off the 10 nm grid on which the kit's generators draw"
    }
}

# every rule of one part of a block's table; the block comes from the sizes
proc ::gieps::sizes::check {sizes part} {
    variable rules
    variable switches
    set block [::gieps::inputs::word $sizes block]
    if {![dict exists $rules $block $part]} {
        error "block $block has no $part sizes rules"
    }

    set count 0
    foreach {key kind bounds when reasons} [dict get $rules $block $part] {
        if {$when ne "-" && [value $sizes $when] == 0} {
            continue
        }
        rule $sizes $key $kind $bounds $reasons
        incr count
    }

    # the layout draws the total width, the netlist its fingers
    if {$part eq "drawn" && [dict exists $switches $block]} {
        foreach prefix [dict get $switches $block] {
            set total [dict get $sizes ${prefix}_w_um]
            set fingers [dict get $sizes ${prefix}_ng]
            set finger [dict get $sizes ${prefix}_wf_um]
            set product [expr {$fingers * $finger}]
            if {abs($total - $product) > 0.001} {
                error [format "%s_w_um = %s is not %s_ng times %s_wf_um (%s x %s = %s um)" \
                    $prefix $total $prefix $prefix $fingers $finger [format %.6g $product]]
            }

            # rows are odd, so that the top bus takes the even stripes and the bottom bus the odd
            set rows [dict get $sizes ${prefix}_rows]
            if {$rows % 2 == 0 || $fingers % $rows != 0} {
                error "${prefix}_rows = $rows is not an odd count that divides ${prefix}_ng = $fingers"
            }
        }
    }
    variable pair_side_max
    if {$part eq "drawn" && $block eq "bit90" && [dict get $sizes c3_mims] == 2} {
        foreach key {c3_mim_w_um c3_mim_l_um} {
            if {[dict get $sizes $key] > $pair_side_max} {
                error "$key = [dict get $sizes $key] must be at most $pair_side_max with two MIMs in series[because {layout "Metal5 space M5.f"}]"
            }
        }
    }
    return $count
}
