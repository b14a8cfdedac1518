sg13_lv_nmos switch of 20 interior fingers of 2 um as extracted, two-port at 60 GHz

.param wf = 2u fingers = 20
.param width = {wf * fingers}
.param area = {wf * 0.38u / 2} perimeter = {wf + 0.38u}
.param on = 1
.csparam width = {width}

* gate fed through 10 kohm, so it floats at 60 GHz as in the bit
Vg bias 0 {on * vdd}
Rg bias g 10k

* Each finger is a device of its own with half of each 0.38 um stripe and
* pre_layout=0, as Magic extracts it, because the model gives such a finger
* more gate-drain capacitance than a finger of one device of ng fingers.
* One instance with m = fingers gives the same figures as that many instances.
XM d g s 0 sg13_lv_nmos w={wf} l=0.13u ng=1 m={fingers} ad={area} as={area} pd={perimeter} ps={perimeter} pre_layout=0

V1 d 0 dc 0 ac 1 portnum 1 z0 50
V2 s 0 dc 0 ac 1 portnum 2 z0 50

.control
* on
sp lin 1 60g 60g
let um = width * 1e6
let ron = real(-1 / Y_1_2) * um
echo figure ron_ohm_um $&ron

* off
alterparam on = 0
reset
sp lin 1 60g 60g
let um = width * 1e6
let omega = 2 * pi * real(frequency)
let coff = -imag(Y_1_2) / omega / um * 1e15
let cj_drain = imag(Y_1_1 + Y_1_2) / omega / um * 1e15
let cj_source = imag(Y_2_2 + Y_2_1) / omega / um * 1e15
let cj = (cj_drain + cj_source) / 2
echo figure coff_ff_per_um $&coff
echo figure cj_ff_per_um $&cj
echo junction drain $&cj_drain source $&cj_source
.endc

.end
