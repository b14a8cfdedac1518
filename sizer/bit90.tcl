# sizing of the bridged-T 0/90 deg bit

namespace eval ::gieps::bit90 {}

proc ::gieps::bit90::size {design kit limits} {
    namespace upvar ::gieps pi pi
    set in ::gieps::inputs::number

    # requirement
    ::gieps::inputs::design_kit $design $kit
    set f0 [expr {[$in $design f0_ghz above 0] * 1e9}]
    set phase [$in $design phase_deg above 0 below 180]
    set z0 [$in $design z0_ohm above 0]
    set k [$in $design k min 0 max 0.5]
    set q [$in $design q above 0]
    set w1 [$in $design w1_um above 0]
    set w2 [$in $design w2_um above 0]
    set w3 [$in $design w3_um above 0]
    set finger [$in $design finger_um min 0.3]
    set length [$in $design l_um min 0.13]
    set mn_w [$in $design mn_w_um min 0.15]
    set mp_w [$in $design mp_w_um min 0.15]
    set rb [expr {[$in $design rb_kohm above 0] * 1e3}]
    set rb_w [$in $design rb_w_um min 0.5]
    set wiring [$in $design port_wiring_ff min 0]
    set mid [$in $design mid_ff min 0]
    set x [$in $design x_ff min 0]
    set pass [::gieps::inputs::whole $design node_pass min 0 max 3]

    # device figures
    set coff [$in $kit coff_ff_per_um above 0]
    set cj [$in $kit cj_ff_per_um above 0]
    set leak [$in $kit gate_leak_na_per_um above 0]
    foreach name {mim_ff_per_um2 rppd_ohm_sq} {
        $in $kit $name above 0
    }
    foreach name {mim_ff_per_um rppd_end_ohm ron_ohm_um} {
        $in $kit $name min 0
    }

    # closed-form elements
    set w0 [expr {2.0 * $pi * $f0}]
    set phi [expr {$phase * $pi / 180.0}]
    set c1 [expr {$coff * $w1 * 1e-15}]
    set form [::gieps::bridged_t::closed_form $w0 $z0 $c1 $k $phi]
    foreach name {l1 c2 c3 l2} {
        set $name [dict get $form $name]
    }

    # switches
    lassign [::gieps::mapping::fingers M1 $w1 $finger] m1_ng m1_wf m1_w
    lassign [::gieps::mapping::fingers M2 $w2 $finger] m2_ng m2_wf m2_w
    lassign [::gieps::mapping::fingers M3 $w3 $finger] m3_ng m3_wf m3_w

    # gate leakage of the switches that are on in either state
    set bound [dict get [::gieps::inputs::limit $limits leakage] max]
    foreach {state width} [list "D = 1 (M1, M2)" [expr {$m1_w + $m2_w}] "D = 0 (M3)" $m3_w] {
        if {$width * $leak > $bound} {
            error [format "gate leakage with %s on is %.1f nA, over the %g nA of the leakage row" \
                $state [expr {$width * $leak}] $bound]
        }
    }

    # capacitors
    set c2_mim [expr {$c2 * 1e15 - ($coff + $cj) * $m2_w - $mid}]
    set c3_mim [expr {$c3 * 1e15 - 2.0 * $cj * $m2_w - ($coff + $cj) * $m3_w - $mid - $x}]
    set c2_side [::gieps::mapping::mim_side C2 $c2_mim $kit]
    set c3_side [::gieps::mapping::mim_side C3 $c3_mim $kit]

    # gate feeds
    set rb_l [::gieps::mapping::rppd_length $rb $rb_w $kit]

    return [dict create \
        block bit90 \
        f0_ghz [expr {$f0 / 1e9}] phase_deg $phase z0_ohm $z0 k $k q $q \
        c1_ff [expr {$c1 * 1e15}] l1_ph [expr {$l1 * 1e12}] c2_ff [expr {$c2 * 1e15}] \
        c3_ff [expr {$c3 * 1e15}] l2_ph [expr {$l2 * 1e12}] \
        m1_ng $m1_ng m1_wf_um $m1_wf m1_w_um $m1_w m1_l_um $length \
        m2_ng $m2_ng m2_wf_um $m2_wf m2_w_um $m2_w m2_l_um $length \
        m3_ng $m3_ng m3_wf_um $m3_wf m3_w_um $m3_w m3_l_um $length \
        mn_w_um $mn_w mn_l_um $length mp_w_um $mp_w mp_l_um $length \
        c2_mim_ff $c2_mim c2_mim_w_um $c2_side c2_mim_l_um $c2_side \
        c3_mim_ff $c3_mim c3_mim_w_um $c3_side c3_mim_l_um $c3_side \
        rb_w_um $rb_w rb_l_um $rb_l \
        port_wiring_ff $wiring mid_ff $mid x_ff $x node_pass $pass]
}
