# bit90 requirement and design choices, read by bin/gieps size bit90

set block bit90
set kit ihp-sg13g2

# requirement
set f0_ghz 60
set phase_deg 94.74
set z0_ohm 50

# design choices
set k 0.1
set q 15
# series coil at IN and OUT, in the testbench like L1 and L2, with the same Q
set lp_ph 60
set w1_um 40
set w2_um 15
set w3_um 80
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
# from the pass that it names. The gate nets g1, g2 and g3 are nodes of their own, because their
# 10 kohm feeds leave them floating at f0. Capacitance from an RF or gate net to any other net
# (VSS, substrate, D, VDD, dn) counts to VSS. Resistance runs from each port to the drain and
# source pins of the switch fingers on its net, those pins shorted together.
# Pass 0 is the allowance before the first extraction (4 fF from each RF net to VSS, 0 elsewhere).
# The gate keys came in at 0 after pass 2, so until the next pass the RF keys to VSS still hold the
# capacitance to the gates.
set node_pass 2
set in_ff 4.40
set out_ff 3.39
set mid_ff 3.51
set x_ff 21.11
set in_out_ff 8.26
set mid_x_ff 5.43
set in_mid_ff 0.67
set out_mid_ff 0.90
set in_x_ff 0.04
set out_x_ff 0.56
set g1_ff 8.64
set g2_ff 6.09
set g3_ff 18.14
set in_g1_ff 2.64
set out_g1_ff 1.82
set mid_g1_ff 0.02
set x_g1_ff 0.01
set in_g2_ff 0.00
set out_g2_ff 0.05
set mid_g2_ff 1.62
set x_g2_ff 0.97
set in_g3_ff 0.00
set out_g3_ff 0.02
set mid_g3_ff 0.02
set x_g3_ff 4.44
set g1_g2_ff 0.86
set g1_g3_ff 0.00
set g2_g3_ff 1.94
set lw_in_ph 1.25
set lw_out_ph 2.66
set lw_mid_ph 5.05
set lw_x_ph 3.98
set lw_vss_ph 0.00
set r_in_ohm 1.30
set r_out_ohm 1.59
set r_mid_ohm 2.78
set r_x_ohm 0.86
set r_vss_ohm 0.54
