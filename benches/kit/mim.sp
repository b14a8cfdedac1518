cap_cmim of two sizes, area and perimeter terms

.param small = 5u large = 20u
.csparam small = {small}
.csparam large = {large}

V1 a1 0 dc 0 ac 1
V2 a2 0 dc 0 ac 1
XC1 a1 0 cap_cmim w={small} l={small}
XC2 a2 0 cap_cmim w={large} l={large}

.control
* At 60 GHz the 55 mohm series arm of the large plate shifts the
* perimeter term by 1 %, so the plates are read at 1 GHz.
ac lin 1 1g 1g
let omega = 2 * pi * real(frequency)
let c_small = imag(-i(V1)) / omega * 1e15
let c_large = imag(-i(V2)) / omega * 1e15
let a_small = (small * 1e6) ^ 2
let a_large = (large * 1e6) ^ 2
let p_small = 4 * small * 1e6
let p_large = 4 * large * 1e6
let area = (c_large * p_small - c_small * p_large) / (a_large * p_small - a_small * p_large)
let edge = (c_small * a_large - c_large * a_small) / (p_small * a_large - p_large * a_small)
echo figure mim_ff_per_um2 $&area
echo figure mim_ff_per_um $&edge
echo plates small $&c_small large $&c_large
.endc

.end
