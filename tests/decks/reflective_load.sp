ideal switched-capacitor reflective loads, one port per state at 60 GHz

* lt and c1 to c8, written by the testbench into the run folder
.include values.inc

* Each port drives a load of its own, so S is diagonal and every S_i_i is
* the reflection of state i alone.
L1 p1 n1 {lt}
C1 n1 0 {c1}
L2 p2 n2 {lt}
C2 n2 0 {c2}
L3 p3 n3 {lt}
C3 n3 0 {c3}
L4 p4 n4 {lt}
C4 n4 0 {c4}
L5 p5 n5 {lt}
C5 n5 0 {c5}
L6 p6 n6 {lt}
C6 n6 0 {c6}
L7 p7 n7 {lt}
C7 n7 0 {c7}
L8 p8 n8 {lt}
C8 n8 0 {c8}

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
