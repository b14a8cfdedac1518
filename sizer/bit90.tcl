# sizing of the bridged-T 0/90 deg bit

namespace eval ::gieps::bit90 {
    # corner, suffix of its kit figures, and the MIM scale of its cornerCAP.lib section
    # (cap_wcs at ss_hot and cap_bcs at ff_cold scale area and edge alike)
    variable corners {tt "" 1.0 ss_hot _ss_hot 1.1 ff_cold _ff_cold 0.9}

    # keys of the extraction pass in design/bit90.tcl
    variable annotated {
        in_ff out_ff mid_ff x_ff g1_ff g2_ff g3_ff
        in_out_ff mid_x_ff in_mid_ff out_mid_ff in_x_ff out_x_ff
        in_g1_ff out_g1_ff mid_g1_ff x_g1_ff in_g2_ff out_g2_ff mid_g2_ff x_g2_ff
        in_g3_ff out_g3_ff mid_g3_ff x_g3_ff g1_g2_ff g1_g3_ff g2_g3_ff
        lw_in_ph lw_out_ph lw_mid_ph lw_x_ph lw_vss_ph
        r_in_ohm r_out_ohm r_mid_ohm r_x_ohm r_vss_ohm
    }

    # every key of design/bit90.tcl
    variable keys [list block kit f0_ghz phase_deg z0_ohm k q lp_ph w1_um w2_um w3_um finger_um c3_form \
        l_um mn_w_um mp_w_um rb_kohm rb_w_um node_pass {*}$annotated]
}

proc ::gieps::bit90::size {design kit limits} {
    set in ::gieps::inputs::number

    # requirement
    ::gieps::inputs::design_kit $design $kit
    set f0 [expr {[$in $design f0_ghz above 0] * 1e9}]
    set phase [$in $design phase_deg above 0 below 180]
    set z0 [$in $design z0_ohm above 0]
    set k [$in $design k min 0 max 0.5]
    set q [$in $design q above 0]
    set lp [$in $design lp_ph min 0]
    set w1 [$in $design w1_um above 0]
    set w2 [$in $design w2_um above 0]
    set w3 [$in $design w3_um above 0]
    set finger [$in $design finger_um min 0.3]
    set length [$in $design l_um min 0.13]
    set mn_w [$in $design mn_w_um min 0.15]
    set mp_w [$in $design mp_w_um min 0.15]
    set rb [expr {[$in $design rb_kohm above 0] * 1e3}]
    set rb_w [$in $design rb_w_um min 0.5]
    set pass [::gieps::inputs::whole $design node_pass min 0 max 3]
    set annotated [dict create]
    foreach name $::gieps::bit90::annotated {
        dict set annotated $name [$in $design $name min 0]
    }

    # device figures
    foreach name {coff_ff_per_um cj_ff_per_um} {
        $in $kit $name above 0
    }
    set leak [$in $kit gate_leak_na_per_um above 0]
    foreach name {mim_ff_per_um2 rppd_ohm_sq} {
        $in $kit $name above 0
    }
    foreach name {mim_ff_per_um rppd_end_ohm ron_ohm_um} {
        $in $kit $name min 0
    }

    # switches
    lassign [::gieps::mapping::fingers M1 $w1 $finger] m1_ng m1_wf m1_w
    lassign [::gieps::mapping::fingers M2 $w2 $finger] m2_ng m2_wf m2_w
    lassign [::gieps::mapping::fingers M3 $w3 $finger] m3_ng m3_wf m3_w
    foreach name {m1 m2 m3} {
        set ${name}_rows [::gieps::mapping::rows [set ${name}_ng] $m3_ng $length \
            [::gieps::sizes::bound bit90 ${name}_rows max]]
    }

    # gate leakage of the switches that are on in either state
    leakage $m1_w $m2_w $m3_w $leak $limits

    # joint refinement from the closed form
    set form3 [::gieps::inputs::word $design c3_form]
    if {$form3 ni {mim switch}} {
        error "c3_form = $form3 is neither mim nor switch"
    }
    set widths [dict create m1_w_um $m1_w m2_w_um $m2_w m3_w_um $m3_w]
    if {[catch {refined $design $kit $widths $annotated $form3} point options]} {
        if {![string match "the refinement *" $point]} {
            return -options $options $point
        }
        error "$point at k = [dict get $design k] and phase_deg = [dict get $design phase_deg][nearest $design $kit $widths $annotated $form3]"
    }
    lassign $point form refined
    set c1 [dict get $form c1]
    if {$form3 eq "switch"} {
        set w3 [dict get $refined w3]
        lassign [::gieps::mapping::fingers M3 $w3 $finger] m3_ng m3_wf m3_w
        dict set widths m3_w_um $m3_w
        foreach name {m1 m2 m3} {
            set ${name}_rows [::gieps::mapping::rows [set ${name}_ng] $m3_ng $length \
                [::gieps::sizes::bound bit90 ${name}_rows max]]
        }
        leakage $m1_w $m2_w $m3_w $leak $limits
    }
    foreach name {l1 c2 c3 l2} {
        set $name [dict get $refined $name]
    }


    # capacitors, C3 as two MIMs in series where one would fall under the generator's 2 um
    set c2_mim [expr {$c2 * 1e15}]
    set c2_side [::gieps::mapping::mim_side C2 $c2_mim $kit]
    set c3_mim [expr {$c3 * 1e15}]
    if {$form3 eq "switch"} {
        lassign {0 0} c3_mims c3_side
    } else {
        lassign [::gieps::mapping::mim_count C3 $c3_mim $kit 0] c3_mims c3_side
    }
    set drawn [dict create c2 [expr {[::gieps::mapping::mim_value $c2_side $kit] * 1e-15}] c3 0.0]
    if {$c3_mims > 0} {
        dict set drawn c3 [expr {[::gieps::mapping::mim_value $c3_side $kit] * 1e-15 / $c3_mims}]
    }

    # lossy figures of each corner, with the drawn MIMs and widths
    set predicted [dict create]
    dict for {corner figures} [corner_figures $design $kit $widths $annotated \
            [dict get $refined l1] [dict get $refined l2] [dict get $drawn c2] [dict get $drawn c3]] {
        dict for {name value} $figures {
            dict set predicted model_${corner}_$name [format %.3f $value]
        }
    }

    # gate feeds
    set rb_l [::gieps::mapping::rppd_length $rb $rb_w $kit]

    set sizes [dict create \
        block bit90 \
        f0_ghz [expr {$f0 / 1e9}] phase_deg $phase z0_ohm $z0 k $k q $q lp_ph $lp \
        c1_ff [expr {$c1 * 1e15}] l1_ph [expr {$l1 * 1e12}] l2_ph [expr {$l2 * 1e12}] \
        closed_l1_ph [expr {[dict get $form l1] * 1e12}] closed_c2_ff [expr {[dict get $form c2] * 1e15}] \
        closed_c3_ff [expr {[dict get $form c3] * 1e15}] closed_l2_ph [expr {[dict get $form l2] * 1e12}] \
        refine_steps [dict get $refined steps] \
        m1_ng $m1_ng m1_wf_um $m1_wf m1_w_um $m1_w m1_l_um $length \
        m2_ng $m2_ng m2_wf_um $m2_wf m2_w_um $m2_w m2_l_um $length \
        m3_ng $m3_ng m3_wf_um $m3_wf m3_w_um $m3_w m3_l_um $length \
        m1_rows $m1_rows m2_rows $m2_rows m3_rows $m3_rows \
        mn_w_um $mn_w mn_l_um $length mp_w_um $mp_w mp_l_um $length \
        c2_mim_ff $c2_mim c2_mim_w_um $c2_side c2_mim_l_um $c2_side \
        c3_mim_ff $c3_mim c3_mims $c3_mims c3_mim_w_um $c3_side c3_mim_l_um $c3_side \
        rb_w_um $rb_w rb_l_um $rb_l \
        node_pass $pass {*}$annotated {*}$predicted]

    # what the views would refuse is not written
    ::gieps::sizes::check $sizes drawn
    ::gieps::sizes::check $sizes models
    return $sizes
}

# The closed form at the design's phase and k, and the joint refinement from it. The MIMs start
# less what the model already holds. With c3_form switch there is no C3 MIM, and M3's width is
# solved in place of C3.
proc ::gieps::bit90::refined {design kit widths annotated form3} {
    namespace upvar ::gieps pi pi
    set in ::gieps::inputs::number
    set w0 [expr {2.0 * $pi * [$in $design f0_ghz above 0] * 1e9}]
    set phi [expr {[$in $design phase_deg above 0 below 180] * $pi / 180.0}]
    set coff [$in $kit coff_ff_per_um above 0]
    set c1 [expr {$coff * [$in $design w1_um above 0] * 1e-15}]
    set form [::gieps::bridged_t::closed_form $w0 [$in $design z0_ohm above 0] $c1 \
        [$in $design k min 0 max 0.5] $phi]
    dict set form c1 $c1

    set model [model $design $kit "" $widths $annotated]
    dict set model l1 [dict get $form l1]
    dict set model l2 [dict get $form l2]
    set coff_ff [expr {$coff * 1e-15}]
    set cj_ff [expr {[$in $kit cj_ff_per_um above 0] * 1e-15}]
    set m2_w [dict get $widths m2_w_um]
    set m3_w [dict get $widths m3_w_um]
    dict set model c2 [expr {max(0.1 * [dict get $form c2], [dict get $form c2] - ($coff_ff + $cj_ff) * $m2_w \
        - [dict get $model c_mid])}]
    set held [expr {2.0 * $cj_ff * $m2_w + [dict get $model c_mid] + [dict get $model c_x]}]
    if {$form3 eq "mim"} {
        dict set model c3 [expr {max(0.1 * [dict get $form c3], [dict get $form c3] - $held - ($coff_ff + $cj_ff) * $m3_w)}]
        return [list $form [::gieps::refine::solve $model $phi]]
    }
    dict set model c3 0.0
    dict set model w3 [expr {max(0.1 * $m3_w, ([dict get $form c3] - $held) / ($coff_ff + $cj_ff))}]
    return [list $form [::gieps::refine::solve $model $phi 20 1e-9 {l1 c2 w3 l2}]]
}

# Where the refinement fails, k and then phase_deg are moved alone toward 0 and 90 deg, in at
# most six halvings each, and the value nearest the given one that converges is named, rounded to
# three digits toward the reference and tried again as printed.
proc ::gieps::bit90::nearest {design kit widths annotated form3} {
    set found {}
    foreach {name reference} {k 0.0 phase_deg 90.0} {
        set given [dict get $design $name]
        if {$given == $reference} {
            continue
        }
        if {[catch {refined [dict replace $design $name $reference] $kit $widths $annotated $form3}]} {
            continue
        }
        set good $reference
        set bad $given
        for {set halving 0} {$halving < 6} {incr halving} {
            set middle [expr {($good + $bad) / 2.0}]
            if {[catch {refined [dict replace $design $name $middle] $kit $widths $annotated $form3}]} {
                set bad $middle
            } else {
                set good $middle
            }
        }
        set shown [format %.6g $good]
        if {$good != 0} {
            set step [expr {10.0 ** (floor(log10(abs($good))) - 2)}]
            set shown [format %.6g [expr {$good > $reference ? floor($good / $step) * $step : ceil($good / $step) * $step}]]
        }
        if {![catch {refined [dict replace $design $name $shown] $kit $widths $annotated $form3}]} {
            lappend found "$name = $shown"
        }
    }
    if {[llength $found] == 0} {
        return "; neither k = 0 nor phase_deg = 90 converges with the other inputs as given, so the switch\
            widths or lp_ph must change"
    }
    return "; with the other inputs as given, [join $found { or }] converges"
}

# the refinement's model at one corner, from the design, the kit figures and the drawn widths
# An empty corner is the typical one, whose figures carry no suffix.
proc ::gieps::bit90::model {design kit corner widths annotated} {
    set suffix [expr {$corner in {"" tt} ? "" : "_$corner"}]
    set in ::gieps::inputs::number
    set model [dict create \
        f0 [expr {[$in $design f0_ghz above 0] * 1e9}] z0 [$in $design z0_ohm above 0] \
        k [$in $design k min 0 max 0.5] q [$in $design q above 0] lp [expr {[$in $design lp_ph min 0] * 1e-12}] \
        rb [expr {[$in $design rb_kohm above 0] * 1e3}]]

    # every finger alike, so one set of figures per um serves the three switches
    set figures [dict create ron_um [$in $kit ron_ohm_um$suffix above 0]]
    foreach name {off_cds off_cgd off_cgs off_cdb off_csb off_cgb on_cgd on_cgs on_cdb on_csb on_cgb} {
        dict set figures $name [expr {[$in $kit ${name}_ff_per_um$suffix min 0] * 1e-15}]
    }
    foreach switch {1 2 3} {
        dict set model w$switch [dict get $widths m${switch}_w_um]
        dict set model fig$switch $figures
    }

    dict for {name value} $annotated {
        switch -glob -- $name {
            *_ff {dict set model c_[string range $name 0 end-3] [expr {$value * 1e-15}]}
            lw_*_ph {dict set model [string range $name 0 end-3] [expr {$value * 1e-12}]}
            r_*_ohm {dict set model [string range $name 0 end-4] $value}
            default {error "annotated key $name has no place in the model"}
        }
    }
    return $model
}

# figures of the lossy model at every corner for drawn values (H, F, um)
proc ::gieps::bit90::corner_figures {design kit widths annotated l1 l2 c2 c3} {
    set result [dict create]
    foreach {corner suffix scale} $::gieps::bit90::corners {
        set lossy [model $design $kit $corner $widths $annotated]
        dict set lossy l1 $l1
        dict set lossy l2 $l2
        dict set lossy c2 [expr {$c2 * $scale}]
        dict set lossy c3 [expr {$c3 * $scale}]
        dict set result $corner [::gieps::refine::figures $lossy]
    }
    return $result
}

# the same figures for a committed sizes file, with the design's extraction pass
proc ::gieps::bit90::sizes_figures {design kit sizes} {
    set annotated [dict create]
    foreach name $::gieps::bit90::annotated {
        dict set annotated $name [::gieps::inputs::number $design $name min 0]
    }
    set widths [dict create]
    foreach name {m1_w_um m2_w_um m3_w_um} {
        dict set widths $name [dict get $sizes $name]
    }
    set c3 0.0
    if {[dict get $sizes c3_mims] > 0} {
        set c3 [expr {[::gieps::mapping::mim_value [dict get $sizes c3_mim_w_um] $kit] * 1e-15 / [dict get $sizes c3_mims]}]
    }
    set design [dict merge $design [dict create k [dict get $sizes k] q [dict get $sizes q] lp_ph [dict get $sizes lp_ph]]]
    return [corner_figures $design $kit $widths $annotated [expr {[dict get $sizes l1_ph] * 1e-12}] \
        [expr {[dict get $sizes l2_ph] * 1e-12}] \
        [expr {[::gieps::mapping::mim_value [dict get $sizes c2_mim_w_um] $kit] * 1e-15}] $c3]
}

proc ::gieps::bit90::leakage {m1_w m2_w m3_w leak limits} {
    set bound [dict get [::gieps::inputs::limit $limits leakage] max]
    foreach {state width} [list "D = 1 (M1, M2)" [expr {$m1_w + $m2_w}] "D = 0 (M3)" $m3_w] {
        if {$width * $leak > $bound} {
            error [format "gate leakage with %s on is %.1f nA, over the %g nA of the leakage row" \
                $state [expr {$width * $leak}] $bound]
        }
    }
}
