#!/usr/bin/env tclsh
# Usage: tclsh benches/sizer/compare.tcl ?TOPOLOGY ...?
# Sizes each request of benches/sizer/requests.txt (all, or those named), runs
# fs::compare ota on it and exits 1 when any figure misses.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require faradsizer

if {[catch {fs::simulated::requests [file join $root benches sizer requests.txt]} requests]} {
    puts stderr $requests
    exit 2
}

set topologies [expr {$argc ? $argv : [dict keys $requests]}]
set missed {}
foreach topology $topologies {
    if {![dict exists $requests $topology]} {
        puts stderr "no request for '$topology' in requests.txt"
        exit 2
    }
    fs::size ota -topology $topology {*}[dict get $requests $topology]
    set comparison [fs::compare ota $topology]
    foreach miss [dict get $comparison misses] {
        lappend missed "$topology: $miss"
    }
}
if {[llength $missed]} {
    puts "compare: [llength $missed] misses ([join $missed {; }])"
    exit 1
}
puts "compare: no misses"
