rtps3 lossy switched-capacitor reflective loads, one port per state at 60 GHz

* element values and each state's switch resistances, written by the testbench
.include values.inc

* coil with its series resistance, C_Fix with the load wiring, and three
* branches of a MIM over the switch node, whose resistance is ron / W when
* the bit is connected and 1 Tohm when it is not
.subckt load p rl=1 lt=1 cfix=1 m0=1 m1=1 m2=1 n0=1 n1=1 n2=1 r0=1 r1=1 r2=1
R1 p a {rl}
L1 a b {lt}
Cfix b 0 {cfix}
Cm0 b d0 {m0}
Cn0 d0 0 {n0}
Rs0 d0 0 {r0}
Cm1 b d1 {m1}
Cn1 d1 0 {n1}
Rs1 d1 0 {r1}
Cm2 b d2 {m2}
Cn2 d2 0 {n2}
Rs2 d2 0 {r2}
.ends

X1 p1 load rl={rl} lt={lt} cfix={cfix} m0={m0} m1={m1} m2={m2} n0={n0} n1={n1} n2={n2} r0={r1_0} r1={r1_1} r2={r1_2}
X2 p2 load rl={rl} lt={lt} cfix={cfix} m0={m0} m1={m1} m2={m2} n0={n0} n1={n1} n2={n2} r0={r2_0} r1={r2_1} r2={r2_2}
X3 p3 load rl={rl} lt={lt} cfix={cfix} m0={m0} m1={m1} m2={m2} n0={n0} n1={n1} n2={n2} r0={r3_0} r1={r3_1} r2={r3_2}
X4 p4 load rl={rl} lt={lt} cfix={cfix} m0={m0} m1={m1} m2={m2} n0={n0} n1={n1} n2={n2} r0={r4_0} r1={r4_1} r2={r4_2}
X5 p5 load rl={rl} lt={lt} cfix={cfix} m0={m0} m1={m1} m2={m2} n0={n0} n1={n1} n2={n2} r0={r5_0} r1={r5_1} r2={r5_2}
X6 p6 load rl={rl} lt={lt} cfix={cfix} m0={m0} m1={m1} m2={m2} n0={n0} n1={n1} n2={n2} r0={r6_0} r1={r6_1} r2={r6_2}
X7 p7 load rl={rl} lt={lt} cfix={cfix} m0={m0} m1={m1} m2={m2} n0={n0} n1={n1} n2={n2} r0={r7_0} r1={r7_1} r2={r7_2}
X8 p8 load rl={rl} lt={lt} cfix={cfix} m0={m0} m1={m1} m2={m2} n0={n0} n1={n1} n2={n2} r0={r8_0} r1={r8_1} r2={r8_2}

V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
V4 p4 0 dc 0 ac 1 portnum 4 z0 50
V5 p5 0 dc 0 ac 1 portnum 5 z0 50
V6 p6 0 dc 0 ac 1 portnum 6 z0 50
V7 p7 0 dc 0 ac 1 portnum 7 z0 50
V8 p8 0 dc 0 ac 1 portnum 8 z0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
sp lin 1 60g 60g
wrdata gamma.txt S_1_1 S_2_2 S_3_3 S_4_4 S_5_5 S_6_6 S_7_7 S_8_8
.endc
.end
