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
# series coil at IN and OUT, in the testbench like L1 and L2, with the same Q
set lp_ph 0
set w1_um 30
set w2_um 20
set w3_um 150
set finger_um 2
# C3 as MIMs (one, or two in series), or formed by M3 alone with its width solved
set c3_form mim
set l_um 0.13

# control inverter and gate feeds
set mn_w_um 0.3
set mp_w_um 0.5
set rb_kohm 10
set rb_w_um 0.5

# extraction pass
# Wiring of the extracted netlist beyond the schematic, written by bin/gieps backannotate bit90
# from the pass that it names. Capacitance from an RF net to any net that is not an RF net counts
# to VSS. Resistance runs from each port to the drain and source pins of the switch fingers on its
# net, those pins shorted together.
# Pass 0 is the allowance before the first extraction.
set node_pass 2
set in_ff 4.11
set out_ff 4.01
set mid_ff 4.39
set x_ff 40.13
set in_out_ff 5.15
set mid_x_ff 4.25
set in_mid_ff 0.39
set out_mid_ff 0.48
set in_x_ff 0.01
set out_x_ff 0.09
set lw_in_ph 1.28
set lw_out_ph 1.52
set lw_mid_ph 5.48
set lw_x_ph 4.05
set lw_vss_ph 0.00
set r_in_ohm 5.94
set r_out_ohm 5.94
set r_mid_ohm 6.24
set r_x_ohm 1.43
set r_vss_ohm 0.57
