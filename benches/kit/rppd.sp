rppd at w = 0.5 um, b = 0, two lengths

.param width = 0.5u short = 5u long = 20u
.csparam width = {width}
.csparam short = {short}
.csparam long = {long}

V1 a1 0 10m
V2 a2 0 10m
XR1 a1 0 0 rppd w={width} l={short} b=0
XR2 a2 0 0 rppd w={width} l={long} b=0

.control
op
let r_short = -v(a1) / i(V1)
let r_long = -v(a2) / i(V2)
let sheet = (r_long - r_short) * width / (long - short)
let ends = r_short - sheet * short / width
echo figure rppd_ohm_sq $&sheet
echo figure rppd_end_ohm $&ends
echo bars short $&r_short long $&r_long
.endc

.end
