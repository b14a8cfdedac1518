# wiring inductance of drawn routes

set layers {TopMetal2 3.0 TopMetal1 2.0 Metal5 0.49}

# Grover's bar, 1000 um by 10 um by 3 um: 0.2 nH/mm (ln(2000/13) + 0.5 + 0.2235 13/1000) = 1.1078 nH
check wiring_bar_by_hand {
    relative [::gieps::wiring::bar 1000.0 10.0 3.0] 1.1078e-9 1e-3 inductance
}

check wiring_kit_thickness {
    set kit [::gieps::wiring::thickness [::gieps::wiring::itf]]
    near [dict get $kit TopMetal2] 3.0 1e-9 TopMetal2
    near [dict get $kit Metal1] 0.42 1e-9 Metal1
}

proc route_file {name text} {
    set path [file join [scratch wiring_$name] routes]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set routes "IN port 10 3 TopMetal2\nIN inner 6 1 Metal5\nOUT port 10 3 TopMetal2\nMID port 5 2 TopMetal1\nMID port 5 2 TopMetal1\nX port 4 2 Metal5\nX inner 12 1 Metal5\nVSS inner 20 10 TopMetal1\n"

check wiring_segments_add {
    set henries [::gieps::wiring::routes [route_file add $routes] $layers]
    relative [dict get $henries MID port] [expr {2.0 * [::gieps::wiring::bar 5.0 2.0 2.0]}] 1e-9 MID
    relative [dict get $henries IN port] [::gieps::wiring::bar 10.0 3.0 3.0] 1e-9 IN
}

check wiring_roles_apart {
    set henries [::gieps::wiring::routes [route_file roles $routes] $layers]
    relative [dict get $henries X port] [::gieps::wiring::bar 4.0 2.0 0.49] 1e-9 "X port"
    relative [dict get $henries X inner] [::gieps::wiring::bar 12.0 1.0 0.49] 1e-9 "X inner"
    expect {[dict get $henries VSS port] == 0.0} "VSS has no port segment but [dict get $henries VSS port] H"
    expect {[dict get $henries OUT inner] == 0.0} "OUT has no inner segment but [dict get $henries OUT inner] H"
}

check wiring_net_missing {
    refuses {::gieps::wiring::routes [route_file missing [regsub -all {X [a-z]+ [0-9]+ [0-9]+ Metal5\n} $routes ""]] $layers} "* has no route for X"
}

check wiring_line_garbled {
    refuses {::gieps::wiring::routes [route_file garbled "$routes\nOUT port ten 3 TopMetal2\n"] $layers} "*:10: not a route line: OUT port ten 3 TopMetal2"
}

check wiring_role_unknown {
    refuses {::gieps::wiring::routes [route_file role "$routes\nOUT middle 1 1 Metal5\n"] $layers} "*not a route line: OUT middle 1 1 Metal5"
}

check wiring_layer_unknown {
    refuses {::gieps::wiring::routes [route_file layer "$routes\nIN port 1 1 Metal9\n"] $layers} "*not a route line: IN port 1 1 Metal9"
}

check wiring_file_missing {
    refuses {::gieps::wiring::routes /nonexistent/routes $layers} "cannot read /nonexistent/routes"
}
