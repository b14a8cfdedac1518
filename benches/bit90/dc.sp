bit90 control leakage from VDD and D in both states

.param d = 0
Vdd vdd 0 {vdd}
Vd d 0 {d * vdd}

* 0 V sources stand in for the coils that ground the RF ports, whose few ohms drop only
* nanovolts at these currents
Vin in 0 0
Vout out 0 0
Vmid mid 0 0
Vx x 0 0

Xdut in out mid x d vdd 0 bit90

* each state adds the magnitudes of both currents, because D sinks the inverter's gate
* current while it is low
.control
op
let state = abs(i(Vdd)) + abs(i(Vd))
set d0 = "$&state"
alterparam d = 1
reset
op
let state = abs(i(Vdd)) + abs(i(Vd))
set d1 = "$&state"

let d0_na = 1e9 * $d0
let d1_na = 1e9 * $d1
let leakage_na = d0_na
if d1_na > d0_na
  let leakage_na = d1_na
end
echo leakage_d0_na = $&d0_na
echo leakage_d1_na = $&d1_na
echo leakage_na = $&leakage_na
.endc

.end
