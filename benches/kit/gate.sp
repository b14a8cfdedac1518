sg13_lv_nmos switch of 20 interior fingers of 2 um as extracted, three-port with the gate at 60 GHz

.param wf = 2u fingers = 20
.param width = {wf * fingers}
.param area = {wf * 0.38u / 2} perimeter = {wf + 0.38u}
.param on = 0
.csparam width = {width}

* fingers as extracted, as in switch.sp
XM d g s 0 sg13_lv_nmos w={wf} l=0.13u ng=1 m={fingers} ad={area} as={area} pd={perimeter} ps={perimeter} pre_layout=0

* The gate is a port of its own and takes its dc bias through it, so every
* capacitance to the gate node is read rather than folded into coff.
V1 d 0 dc 0 ac 1 portnum 1 z0 50
V2 s 0 dc 0 ac 1 portnum 2 z0 50
V3 g 0 dc {on * vdd} ac 1 portnum 3 z0 50

.control
* off
sp lin 1 60g 60g
let scale = 1e15 / (2 * pi * real(frequency)) / (width * 1e6)
let cds = -imag(Y_1_2) * scale
let cgd = -imag(Y_1_3) * scale
let cgs = -imag(Y_2_3) * scale
let cdb = imag(Y_1_1 + Y_1_2 + Y_1_3) * scale
let csb = imag(Y_2_2 + Y_2_1 + Y_2_3) * scale
let cgb = imag(Y_3_3 + Y_3_1 + Y_3_2) * scale
echo figure off_cds_ff_per_um $&cds
echo figure off_cgd_ff_per_um $&cgd
echo figure off_cgs_ff_per_um $&cgs
echo figure off_cdb_ff_per_um $&cdb
echo figure off_csb_ff_per_um $&csb
echo figure off_cgb_ff_per_um $&cgb

* on
alterparam on = 1
reset
sp lin 1 60g 60g
let scale = 1e15 / (2 * pi * real(frequency)) / (width * 1e6)
let cds = -imag(Y_1_2) * scale
let cgd = -imag(Y_1_3) * scale
let cgs = -imag(Y_2_3) * scale
let cdb = imag(Y_1_1 + Y_1_2 + Y_1_3) * scale
let csb = imag(Y_2_2 + Y_2_1 + Y_2_3) * scale
let cgb = imag(Y_3_3 + Y_3_1 + Y_3_2) * scale
echo figure on_cds_ff_per_um $&cds
echo figure on_cgd_ff_per_um $&cgd
echo figure on_cgs_ff_per_um $&cgs
echo figure on_cdb_ff_per_um $&cdb
echo figure on_csb_ff_per_um $&csb
echo figure on_cgb_ff_per_um $&cgb

* channel conductance alone, with the gate held by its port
let ron = -width * 1e6 / real(Y_1_2)
echo figure on_ron_ohm_um $&ron
.endc

.end
