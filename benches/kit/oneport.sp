sg13_lv_nmos switch of 20 interior fingers of 2 um as extracted, one-ports at 60 GHz

.param wf = 2u fingers = 20
.param width = {wf * fingers}
.param area = {wf * 0.38u / 2} perimeter = {wf + 0.38u}
.csparam width = {width}

* Each port drives a switch of its own, so S is diagonal and every S_i_i
* is a one-port reading.
Von on 0 {vdd}
Voff off 0 0
Rg1 on g1 10k
Rg2 off g2 10k
Rg3 off g3 10k
Rg4 off g4 10k

* fingers as extracted, as in switch.sp
* on, source grounded
XM1 p1 g1 0 0 sg13_lv_nmos w={wf} l=0.13u ng=1 m={fingers} ad={area} as={area} pd={perimeter} ps={perimeter} pre_layout=0
* off, source grounded
XM2 p2 g2 0 0 sg13_lv_nmos w={wf} l=0.13u ng=1 m={fingers} ad={area} as={area} pd={perimeter} ps={perimeter} pre_layout=0
* off, drain grounded
XM3 0 g3 p3 0 sg13_lv_nmos w={wf} l=0.13u ng=1 m={fingers} ad={area} as={area} pd={perimeter} ps={perimeter} pre_layout=0
* off, drain and source tied
XM4 p4 g4 p4 0 sg13_lv_nmos w={wf} l=0.13u ng=1 m={fingers} ad={area} as={area} pd={perimeter} ps={perimeter} pre_layout=0

V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
V4 p4 0 dc 0 ac 1 portnum 4 z0 50

.control
sp lin 1 60g 60g
let um = width * 1e6
let omega = 2 * pi * real(frequency)
let y_on = (1 - S_1_1) / (1 + S_1_1) / 50
let y_drain = (1 - S_2_2) / (1 + S_2_2) / 50
let y_source = (1 - S_3_3) / (1 + S_3_3) / 50
let y_tied = (1 - S_4_4) / (1 + S_4_4) / 50

* The conductance, not the impedance, is read on: the drain junction
* sits across the port and would pull the real part of Z down.
let ron = um / real(y_on)
let cj = imag(y_tied) / 2 / omega / um * 1e15
let coff = (imag(y_drain + y_source) / 2 / omega / um * 1e15) - cj
echo figure ron_ohm_um $&ron
echo figure coff_ff_per_um $&coff
echo figure cj_ff_per_um $&cj
let ron_z = real(1 / y_on) * um
echo impedance ron_ohm_um $&ron_z
.endc

.end
