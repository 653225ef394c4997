#!/usr/bin/env tclsh
# Usage: tclsh benches/stage.tcl FOLDER ?-netlist PATH? ?fs::stage::simulate options?
# Runs core_gm, core_hd3 and mismatch_core on the drawn stage into FOLDER and
# prints the table and the wall time; exits 1 when any run fails.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require faradsizer

if {$argc < 1 || $argc % 2 == 0} {
    puts stderr "usage: tclsh benches/stage.tcl FOLDER ?-netlist PATH? ?-corners LIST? ?-samples N? ?-seed N? ?-jobs N? ?-frequency F?"
    exit 2
}
set folder [lindex $argv 0]
set options [lrange $argv 1 end]
set netlist [file join $root designs ota_degen ota_degen_core.spice]
if {[dict exists $options -netlist]} {
    set netlist [dict get $options -netlist]
    dict unset options -netlist
}

set start [clock milliseconds]
if {[catch {fs::stage::simulate $netlist $folder {*}$options} figures]} {
    puts stderr "stage: $figures"
    exit 1
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set fh [open [file join $folder report.txt]]
puts -nonewline [read $fh]
close $fh
puts "stage: [format %.1f $seconds] s wall"
