# sense of the coupled L1 pair in models/lumped.lib, on an ideal lagging-state bench

proc lagging_s11_db {name k} {
    set pi [expr {acos(-1.0)}]
    set w0 [expr {2.0 * $pi * 60e9}]
    set l1 [::gieps::bridged_t::l1 $w0 50.0 20e-15 0.05 [expr {$pi / 2.0}]]
    set c2 [::gieps::bridged_t::c2 $w0 50.0 20e-15 0.05 [expr {$pi / 2.0}]]
    set folder [scratch coupling_$name]
    set library [file join $::harness::root models lumped.lib]
    set channel [open [file join $folder bench.sp] w]
    puts $channel "ideal lagging state of the bridged-T bit
.include \"$library\"
XL1 in mid out mid ind_pair l=$l1 k=$k q=1e9 f0=60g
C1 in out 20f
C2 mid 0 $c2
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
.control
sp lin 1 60g 60g
let magnitude = mag(S_1_1)
print magnitude
.endc
.end"
    close $channel
    set output [exec ngspice -b [file join $folder bench.sp] 2>@1]
    if {![regexp {magnitude\s*=\s*(\S+)} $output -> magnitude] || ![string is double -strict $magnitude]} {
        error "no S11 in the ngspice output"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# a q of 1e9 leaves each coil under a micro-ohm, so the bench is lossless
check coupling_sense_as_wound {
    set level [lagging_s11_db wound 0.05]
    expect {$level < -40.0} "S11 = $level dB as wound, expected below -40 dB"
}

check coupling_sense_reversed {
    set level [lagging_s11_db reversed -0.05]
    expect {$level > -25.0} "S11 = $level dB with k reversed, expected above -25 dB"
}
