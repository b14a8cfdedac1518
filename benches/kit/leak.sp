sg13_lv_nmos switch of 20 fingers of 2 um, gate leakage when on

.param width = 40u
.csparam width = {width}

Vg g 0 {vdd}
Vd d 0 0
Vs s 0 0
XM d g s 0 sg13_lv_nmos w={width} l=0.13u ng=20

.control
op
let leak = -i(Vg) / (width * 1e6) * 1e9
echo figure gate_leak_na_per_um $&leak
.endc

.end
