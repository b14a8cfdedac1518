# a small case runner: every case passes, fails, or is a listed miss

namespace eval ::harness {
    variable passed 0
    variable failed 0
    variable missed {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable misses [dict create]
    namespace export check expect refuses near relative scratch
}

# A case whose body returns without error passes. The body runs in a scope of
# its own that starts with a copy of every global scalar, so no case sees
# another's changes.
proc ::harness::check {name body} {
    variable passed
    variable failed
    variable missed
    variable misses
    set setup ""
    foreach variable [info globals] {
        if {![array exists ::$variable] && [info exists ::$variable]} {
            append setup [list set $variable [set ::$variable]] \n
        }
    }
    set status [catch {apply [list {} $setup$body ::]} message]
    if {[dict exists $misses $name]} {
        if {$status == 0} {
            puts "FIXED  $name (listed as a miss: [dict get $misses $name])"
            incr failed
        } else {
            puts "MISS   $name: [dict get $misses $name]"
            lappend missed $name
        }
        return
    }
    if {$status == 0} {
        incr passed
    } else {
        incr failed
        puts "FAIL   $name: $message"
    }
}

proc ::harness::expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# the body must fail with a message matching the pattern
proc ::harness::refuses {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "did not fail, expected a message matching $pattern"
    }
    if {![string match -nocase $pattern $message]} {
        error "failed with \"$message\", expected $pattern"
    }
}

proc ::harness::near {value expected tolerance {what value}} {
    if {abs($value - $expected) > $tolerance} {
        error "$what = $value, expected $expected within $tolerance"
    }
}

proc ::harness::relative {value expected fraction {what value}} {
    if {abs($value - $expected) > $fraction * abs($expected)} {
        error [format "%s = %.6g, expected %.6g within %.3g %%" $what $value $expected [expr {100.0 * $fraction}]]
    }
}

# a scratch folder for one case, under build/tests
proc ::harness::scratch {name} {
    variable root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}
