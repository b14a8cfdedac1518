bit90 two-port at 57 to 64 GHz in both states

.param d = 0
Vdd vdd 0 {vdd}
Vd d 0 {d * vdd}

* cell, with the inductance of its drawn routes at each RF port and at VSS
Xdut in_w out_w mid_w x_w d vdd vss_w bit90
Lwin in in_w {bit90_lw_in}
Lwout out out_w {bit90_lw_out}
Lwmid mid mid_w {bit90_lw_mid}
Lwx x x_w {bit90_lw_x}
Lwvss 0 vss_w {bit90_lw_vss}

* coils, with a series coil at each port
XL1 in mid out mid ind_pair l={bit90_l1} k={bit90_k} q={bit90_q} f0={bit90_f0}
XL2 x 0 ind l={bit90_l2} q={bit90_q} f0={bit90_f0}
XLp1 p1 in ind l={bit90_lp} q={bit90_q} f0={bit90_f0}
XLp2 p2 out ind l={bit90_lp} q={bit90_q} f0={bit90_f0}

V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50

* reference impedance of the Touchstone files that wrs2p writes
.csparam Rbase = 50

.control
sp lin 15 57g 64g
wrdata sp_d0.txt S_2_1 S_1_1 S_2_2
wrs2p bit90_d0.s2p
alterparam d = 1
reset
sp lin 15 57g 64g
wrdata sp_d1.txt S_2_1 S_1_1 S_2_2
wrs2p bit90_d1.s2p
.endc
.end
