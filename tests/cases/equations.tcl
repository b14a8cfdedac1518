# closed-form bridged-T equations

set pi [expr {acos(-1.0)}]
set w0 [expr {2.0 * $pi * 60e9}]

# equation (5) against a centred difference of equation (4), at C1 = 20 fF and 90 deg
foreach k {0 0.05 0.1 0.15 0.2} {
    check equation_5_against_4_k_$k [list apply {{k w0 pi} {
        set phi [expr {$pi / 2.0}]
        set l1 [::gieps::bridged_t::l1 $w0 50.0 20e-15 $k $phi]
        set c2 [::gieps::bridged_t::c2 $w0 50.0 20e-15 $k $phi]
        set step [expr {$w0 * 1e-6}]
        set numeric [expr {([::gieps::bridged_t::phase_lag [expr {$w0 + $step}] 50.0 $l1 20e-15 $c2 $k]
            - [::gieps::bridged_t::phase_lag [expr {$w0 - $step}] 50.0 $l1 20e-15 $c2 $k]) / (2.0 * $step)}]
        relative [::gieps::bridged_t::slope_lag 50.0 $l1 20e-15 $c2 $k] $numeric 1e-3 slope
    }} $k $w0 $pi]
}

# (6) and (7) give the target phase and a matched lagging state at w0
check equations_lagging_state_phase {
    set phi [expr {95.5 * $pi / 180.0}]
    set l1 [::gieps::bridged_t::l1 $w0 50.0 5.7e-15 0.05 $phi]
    set c2 [::gieps::bridged_t::c2 $w0 50.0 5.7e-15 0.05 $phi]
    near [expr {[::gieps::bridged_t::phase_lag $w0 50.0 $l1 5.7e-15 $c2 0.05] * 180.0 / $pi}] -95.5 1e-6 phase
}

# the first row of Table I, k = 0
check equations_table_1_first_row {
    set l1 [::gieps::bridged_t::l1 $w0 50.0 20e-15 0.0 [expr {$pi / 2.0}]]
    set c2 [::gieps::bridged_t::c2 $w0 50.0 20e-15 0.0 [expr {$pi / 2.0}]]
    relative [expr {$l1 * 1e12}] 75.6 1e-3 L1
    relative [expr {$c2 * 1e15}] 67.6 1e-3 C2
}
