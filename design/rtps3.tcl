# rtps3 requirement and design choices, read by bin/gieps size rtps3

set block rtps3
set kit ihp-sg13g2

# requirement
set f0_ghz 60
set bits 3
set step_deg 11.25
set z0_ohm 50

# design choices
set lt_ph 220
set ratio 3
set q 15
set finger_um 2
set l_um 0.13

# gate feeds
set rb_kohm 10
set rb_w_um 0.5

# design-mode search over the total phase of equations (21) and (22)
set total_min_deg 78.75
set total_max_deg 120
set scan_points 84
set refine_steps 40

# wiring allowances, on each load node and on each node between a MIM and its switch
set load_wiring_ff 4
set node_wiring_ff 1
set node_pass 0
