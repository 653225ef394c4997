#!/usr/bin/env tclsh
# Usage: tclsh benches/sizer/notch.tcl ?-case FILE? ?-jobs N? ?-dir DIR?
# Holds the beta ratio at which pass 1's eq. 2.10 cancels the cubic term of the
# crossed pairs to the notch that ngspice finds on a fixed pair 1. Exits 0 when it
# holds, 1 on a miss or an undecided search, 2 when the check cannot run.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require faradsizer

set options [dict create -case [file join $root tests cases notch pair1.txt] \
    -jobs [fs::ngspice::cores] -dir [file join $root build notch]]
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh benches/sizer/notch.tcl ?-case FILE? ?-jobs N? ?-dir DIR?"
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "notch: unknown option '$key' (known: [join [dict keys $options] {, }])"
        exit 2
    }
    dict set options $key $value
}
if {[catch {
    fs::simulated::count notch -jobs [dict get $options -jobs] 1
    set case [fs::notch::read_case [dict get $options -case]]
    file delete -force [dict get $options -dir]
    set check [fs::notch::check $case [dict get $options -dir] [dict get $options -jobs]]
} message]} {
    puts stderr "notch: $message"
    exit 2
}
puts [fs::notch::report $check [dict get $case corner]]
exit [expr {[dict get $check judgement verdict] eq "held" ? 0 : 1}]
