#!/usr/bin/env tclsh
# Usage: tclsh benches/offset_shares.tcl ?-corner C? ?-cell NETLIST? ?-jobs N? ?-out DIR?

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require faradsizer

set options [dict create -corner tt -cell [file join $root designs ota_degen ota_degen_core.spice] \
    -jobs 2 -out [file join $root build shares]]
foreach {key value} $argv {
    if {![dict exists $options $key] || $value eq ""} {
        puts stderr "usage: tclsh benches/offset_shares.tcl ?-corner C? ?-cell NETLIST? ?-jobs N? ?-out DIR?"
        exit 2
    }
    dict set options $key $value
}
dict with options {}
set point [fs::ngspice::corner ${-corner}]
dict set point vdd [dict get $point vdd]

# GATE STEPS
set rows [fs::mismatch::sensitivities [file normalize ${-cell}] ota_degen_core \
    [file join $root benches offset_core.sp] $point [file join ${-out} ${-corner}] ${-jobs}]
set combined [fs::mismatch::combine [lmap row $rows {list [lindex $row 0] [lindex $row 4] [lindex $row 5]}]]
set shares [dict get $combined shares]

# TABLE
puts [format "%-8s %-28s %7s %6s %12s %10s %10s %7s" device model w l sensitivity sigma_mv part_mv share]
foreach row $rows {
    lassign $row device model w l sensitivity sigma
    puts [format "%-8s %-28s %7.2f %6.2f %12.4f %10.4f %10.4f %6.1f%%" $device $model $w $l $sensitivity \
        [expr {$sigma * 1e3}] [expr {abs($sensitivity * $sigma) * 1e3}] [expr {100 * [dict get $shares $device]}]]
}
puts [format "hand sigma at %s: %.3f mV, 3-sigma %.2f mV" ${-corner} [expr {[dict get $combined sigma] * 1e3}] \
    [expr {3e3 * [dict get $combined sigma]}]]
