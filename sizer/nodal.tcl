# two-port S-parameters of a lumped network by nodal analysis
#
# A network is a list of elements, each a list:
#   R name a b ohms, C name a b farads, L name a b henries, S name a b (a short),
#   K name a1 b1 l1 a2 b2 l2 k (two coupled coils, currents into a1 and a2 aid).
# Node 0 is ground, and the ports are p1 and p2, each terminated in z0.

namespace eval ::gieps::nodal {}

# complex numbers as {re im}
proc ::gieps::nodal::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::gieps::nodal::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::gieps::nodal::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::gieps::nodal::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc ::gieps::nodal::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc ::gieps::nodal::angle {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0])}]
}

# nodes joined by shorts share one name
proc ::gieps::nodal::merged {network} {
    set parent [dict create]
    set find {{parent node} {
        while {[dict exists $parent $node] && [dict get $parent $node] ne $node} {
            set node [dict get $parent $node]
        }
        return $node
    }}
    foreach element $network {
        if {[lindex $element 0] ne "S"} continue
        lassign $element - name a b
        set ra [apply $find $parent $a]
        set rb [apply $find $parent $b]
        if {$ra eq $rb} continue
        # ground and the ports keep their names, and two ports may meet
        if {($ra eq "0" && $rb ne "0") || ($rb eq "0" && $ra ne "0")} {
            if {$ra in {p1 p2} || $rb in {p1 p2}} {
                error "short $name joins a port to ground"
            }
        }
        if {$ra in {0 p1 p2}} {
            dict set parent $rb $ra
        } else {
            dict set parent $ra $rb
        }
    }
    set map [dict create]
    foreach element $network {
        set nodes [expr {[lindex $element 0] eq "K" ? [lmap index {2 3 5 6} {lindex $element $index}] \
            : [lrange $element 2 3]}]
        foreach node $nodes {
            dict set map $node [apply $find $parent $node]
        }
    }
    return $map
}

proc ::gieps::nodal::stamp {matrixName index a b value} {
    upvar 1 $matrixName matrix
    set i [expr {$a eq "0" ? -1 : [dict get $index $a]}]
    set j [expr {$b eq "0" ? -1 : [dict get $index $b]}]
    foreach {row column sign} [list $i $i 1 $j $j 1 $i $j -1 $j $i -1] {
        if {$row < 0 || $column < 0} continue
        set key $row,$column
        set old [expr {[info exists matrix($key)] ? $matrix($key) : {0.0 0.0}}]
        set matrix($key) [add $old [mul [list $sign 0.0] $value]]
    }
}

# stamp a transadmittance from the voltage a-b to the current into c, out of d
proc ::gieps::nodal::stamp_cross {matrixName index c d a b value} {
    upvar 1 $matrixName matrix
    foreach {row rowSign} [list $c 1 $d -1] {
        if {$row eq "0"} continue
        foreach {column columnSign} [list $a 1 $b -1] {
            if {$column eq "0"} continue
            set key [dict get $index $row],[dict get $index $column]
            set old [expr {[info exists matrix($key)] ? $matrix($key) : {0.0 0.0}}]
            set matrix($key) [add $old [mul [list [expr {$rowSign * $columnSign}] 0.0] $value]]
        }
    }
}

# Gaussian elimination with partial pivoting
proc ::gieps::nodal::solve {size matrixName rhs} {
    upvar 1 $matrixName given
    array set matrix [array get given]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            if {![info exists matrix($i,$j)]} {set matrix($i,$j) {0.0 0.0}}
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best [magnitude $matrix($column,$column)]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[magnitude $matrix($row,$column)] > $best} {
                set best [magnitude $matrix($row,$column)]
                set pivot $row
            }
        }
        if {$best == 0.0} {
            error "the nodal matrix is singular (a node without a path to ground or a port)"
        }
        if {$pivot != $column} {
            for {set j 0} {$j < $size} {incr j} {
                set swap $matrix($column,$j)
                set matrix($column,$j) $matrix($pivot,$j)
                set matrix($pivot,$j) $swap
            }
            set swap [lindex $rhs $column]
            lset rhs $column [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [div $matrix($row,$column) $matrix($column,$column)]
            if {[magnitude $factor] == 0.0} continue
            for {set j $column} {$j < $size} {incr j} {
                set matrix($row,$j) [sub $matrix($row,$j) [mul $factor $matrix($column,$j)]]
            }
            lset rhs $row [sub [lindex $rhs $row] [mul $factor [lindex $rhs $column]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [sub $sum [mul $matrix($row,$j) [lindex $result $j]]]
        }
        lset result $row [div $sum $matrix($row,$row)]
    }
    return $result
}

# S11, S21, S12 and S22 at one frequency, as a dict of complex numbers
proc ::gieps::nodal::sparameters {network frequency z0} {
    set map [merged $network]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set index [dict create]
    foreach node [lsort -unique [dict values $map]] {
        if {$node ne "0"} {
            dict set index $node [dict size $index]
        }
    }
    set rows [dict create]
    foreach port {p1 p2} {
        if {![dict exists $map $port]} {
            error "the network has no port $port"
        }
        dict set rows $port [dict get $index [dict get $map $port]]
    }

    array set matrix {}
    foreach element $network {
        set kind [lindex $element 0]
        if {$kind eq "S"} continue
        if {$kind eq "K"} {
            lassign $element - name a1 b1 l1 a2 b2 l2 k
            set nodes [lmap node [list $a1 $b1 $a2 $b2] {dict get $map $node}]
            lassign $nodes a1 b1 a2 b2
            if {!($l1 > 0 && $l2 > 0 && abs($k) < 1)} {
                error "coupled coils $name need positive inductance and |k| < 1"
            }
            set mutual [expr {$k * sqrt($l1 * $l2)}]
            set determinant [expr {$l1 * $l2 - $mutual * $mutual}]
            # inverse inductance matrix over j omega
            set scale [expr {-1.0 / ($omega * $determinant)}]
            set g11 [list 0.0 [expr {$scale * $l2}]]
            set g22 [list 0.0 [expr {$scale * $l1}]]
            set g12 [list 0.0 [expr {-$scale * $mutual}]]
            stamp_cross matrix $index $a1 $b1 $a1 $b1 $g11
            stamp_cross matrix $index $a1 $b1 $a2 $b2 $g12
            stamp_cross matrix $index $a2 $b2 $a1 $b1 $g12
            stamp_cross matrix $index $a2 $b2 $a2 $b2 $g22
            continue
        }
        lassign $element - name a b value
        set a [dict get $map $a]
        set b [dict get $map $b]
        if {$a eq $b} continue
        switch -- $kind {
            R {
                if {!($value > 0)} {error "resistor $name = $value is not positive"}
                set admittance [list [expr {1.0 / $value}] 0.0]
            }
            C {
                if {$value < 0} {error "capacitor $name = $value is negative"}
                set admittance [list 0.0 [expr {$omega * $value}]]
            }
            L {
                if {!($value > 0)} {error "inductor $name = $value is not positive"}
                set admittance [list 0.0 [expr {-1.0 / ($omega * $value)}]]
            }
            default {
                error "element $name has unknown kind $kind"
            }
        }
        stamp matrix $index $a $b $admittance
    }
    set size [dict size $index]
    set g0 [list [expr {1.0 / $z0}] 0.0]
    foreach port {p1 p2} {
        stamp matrix $index [dict get $map $port] 0 $g0
    }

    # a 2 V source behind z0 at each port in turn
    set result [dict create]
    foreach {driven other} {1 2 2 1} {
        set rhs [lrepeat $size {0.0 0.0}]
        lset rhs [dict get $rows p$driven] [list [expr {2.0 / $z0}] 0.0]
        set voltages [solve $size matrix $rhs]
        dict set result S$driven$driven [sub [lindex $voltages [dict get $rows p$driven]] {1.0 0.0}]
        dict set result S$other$driven [lindex $voltages [dict get $rows p$other]]
    }
    return $result
}

# the same network as an ngspice deck, for a second calculation
proc ::gieps::nodal::deck {network title frequencies z0} {
    set lines [list $title]
    foreach element $network {
        set kind [lindex $element 0]
        switch -- $kind {
            R - C - L {
                lassign $element - name a b value
                lappend lines "$kind$name $a $b [format %.12g $value]"
            }
            S {
                lassign $element - name a b
                lappend lines "V$name $a $b dc 0"
            }
            K {
                lassign $element - name a1 b1 l1 a2 b2 l2 k
                lappend lines "La$name $a1 $b1 [format %.12g $l1]" "Lb$name $a2 $b2 [format %.12g $l2]" \
                    "K$name La$name Lb$name [format %.12g $k]"
            }
        }
    }
    lassign $frequencies from to count
    lappend lines "Vp1 p1 0 dc 0 ac 1 portnum 1 z0 $z0" "Vp2 p2 0 dc 0 ac 1 portnum 2 z0 $z0" \
        ".control" "sp lin $count $from $to" "wrdata sp.txt S_1_1 S_2_1 S_2_2" ".endc" ".end"
    return [join $lines \n]\n
}
