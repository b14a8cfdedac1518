set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
lappend auto_path [file join $::harness::root sizer]
package require gieps
namespace import -force ::harness::*

# cases that fail and stay in as known misses, with their reason
set channel [open [file join $here misses] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*([A-Za-z0-9_.:-]+)\s+(.+)$} $line -> name reason] && [string index $name 0] ne "#"} {
        dict set ::harness::misses $name $reason
    }
}
close $channel

set files [lsort [glob -nocomplain [file join $here cases *.tcl]]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $here cases $name.tcl}]
}
foreach file $files {
    source $file
}

if {[llength $::harness::missed] > 0} {
    puts "listed misses: [join $::harness::missed {, }]"
}
puts "$::harness::passed passed, $::harness::failed failed"
exit [expr {$::harness::failed > 0}]
