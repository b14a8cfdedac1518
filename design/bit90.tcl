# bit90 requirement and design choices, read by bin/gieps size bit90

set block bit90
set kit ihp-sg13g2

# requirement
set f0_ghz 60
set phase_deg 95.5
set z0_ohm 50

# design choices
set k 0.05
set q 15
set w1_um 30
set w2_um 20
set w3_um 150
set finger_um 2
set l_um 0.13

# control inverter and gate feeds
set mn_w_um 0.3
set mp_w_um 0.5
set rb_kohm 10
set rb_w_um 0.5

# wiring allowance per RF port, before the first extraction
set port_wiring_ff 4

# node capacitance to ground on MID and X, and the extraction pass it came from
set mid_ff 0
set x_ff 0
set node_pass 0
