# value rules of a sizes file, as the views read it

namespace eval ::gieps::sizes {
    # Each block has a table per part: drawn holds the keys of the cell netlist and the layout,
    # models those of the inductor models. A row gives the key, its kind, its bounds, the key
    # whose count must be above 0 for it to be read (- if always), and the generator and
    # parameters that set the bounds, in the bounds' order. k and lp_ph keep the sizer's own
    # ranges for design/bit90.tcl.
    # The kit's Magic generators (libs.tech/magic/ihp-sg13g2-fet.tcl, -cap.tcl, -res.tcl) clamp a
    # value outside their limits with no more than a message, so the limits are checked here.
    variable rules {
        bit90 {
            drawn {
                m1_ng       whole  {min 1}         -        {}
                m1_rows     whole  {min 1}         -        {}
                m1_wf_um    number {min 0.15}      -        {sg13_lv_nmos wmin}
                m1_w_um     number {min 0.15}      -        {sg13_lv_nmos wmin}
                m1_l_um     number {min 0.13}      -        {sg13_lv_nmos lmin}
                m2_ng       whole  {min 1}         -        {}
                m2_rows     whole  {min 1}         -        {}
                m2_wf_um    number {min 0.15}      -        {sg13_lv_nmos wmin}
                m2_w_um     number {min 0.15}      -        {sg13_lv_nmos wmin}
                m2_l_um     number {min 0.13}      -        {sg13_lv_nmos lmin}
                m3_ng       whole  {min 1}         -        {}
                m3_rows     whole  {min 1}         -        {}
                m3_wf_um    number {min 0.15}      -        {sg13_lv_nmos wmin}
                m3_w_um     number {min 0.15}      -        {sg13_lv_nmos wmin}
                m3_l_um     number {min 0.13}      -        {sg13_lv_nmos lmin}
                mn_w_um     number {min 0.15}      -        {sg13_lv_nmos wmin}
                mn_l_um     number {min 0.13}      -        {sg13_lv_nmos lmin}
                mp_w_um     number {min 0.15}      -        {sg13_lv_pmos wmin}
                mp_l_um     number {min 0.13}      -        {sg13_lv_pmos lmin}
                c2_mim_w_um number {min 2 max 30}  -        {cap_cmim wmin wmax}
                c2_mim_l_um number {min 2 max 30}  -        {cap_cmim lmin lmax}
                c3_mims     mims   {}              -        {}
                c3_mim_w_um number {min 2 max 30}  c3_mims  {cap_cmim wmin wmax}
                c3_mim_l_um number {min 2 max 30}  c3_mims  {cap_cmim lmin lmax}
                rb_w_um     number {min 0.5}       -        {rppd wmin}
                rb_l_um     number {min 0.5}       -        {rppd lmin}
            }
            models {
                f0_ghz      number {above 0}       -        {}
                l1_ph       number {above 0}       -        {}
                l2_ph       number {above 0}       -        {}
                k           number {min 0 max 0.5} -        {}
                q           number {above 0}       -        {}
                lp_ph       number {min 0}         -        {}
            }
        }
    }

    # switches whose total width the layout reads beside the netlist's fingers
    variable switches {bit90 {m1 m2 m3}}
}

# A finite number that Tcl and SPICE read alike. Hex, octal and padded forms are refused, as Tcl
# takes 010 as 8 where SPICE takes it as 10.
proc ::gieps::sizes::value {sizes key} {
    if {![dict exists $sizes $key]} {
        error "$key is missing"
    }
    set value [dict get $sizes $key]
    if {![regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
            || ![string is double -strict $value]
            || [string match -nocase *inf* [expr {double($value)}]]} {
        error "$key is not a number: $value"
    }
    return $value
}

proc ::gieps::sizes::rule {sizes key kind bounds source} {
    set value [value $sizes $key]

    if {$kind eq "mims"} {
        if {$value ni {0 1 2}} {
            error "$key = $value is not 0, 1 or 2"
        }
        return
    }

    set parameters [lassign $source generator]
    foreach {bound limit} $bounds parameter $parameters {
        if {[catch {::gieps::inputs::number $sizes $key $bound $limit} message]} {
            if {$generator ne ""} {
                append message " (the $generator generator's $parameter)"
            }
            error $message
        }
    }

    if {$kind eq "whole" && ![regexp {^(0|[1-9][0-9]*)$} $value]} {
        error "$key = $value is not a whole number"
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
    foreach {key kind bounds when source} [dict get $rules $block $part] {
        if {$when ne "-" && [value $sizes $when] == 0} {
            continue
        }
        rule $sizes $key $kind $bounds $source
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
        }
    }
    return $count
}
