#!/usr/bin/env tclsh
# Usage: tclsh benches/offset_shares.tcl ?-corner C? ?-cell NETLIST? ?-bias IP,W,L,NF? ?-jobs N? ?-out DIR?

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require faradsizer

set options [dict create -corner tt -cell [file join $root designs ota_degen ota_degen_core.spice] \
    -bias "" -jobs 2 -out [file join $root build shares]]
foreach {key value} $argv {
    if {![dict exists $options $key] || $value eq ""} {
        puts stderr "usage: tclsh benches/offset_shares.tcl ?-corner C? ?-cell NETLIST? ?-bias IP,W,L,NF? ?-jobs N? ?-out DIR?"
        exit 2
    }
    dict set options $key $value
}
dict with options {}
set point [fs::ngspice::corner ${-corner}]

# BENCH BIAS
# Another cell takes the bench's bias current and diode of its own follower
# source, written into a copy of the deck.
set deck [file join $root benches mismatch_core.sp]
file mkdir ${-out}
if {${-bias} ne ""} {
    if {[llength [split ${-bias} ,]] != 4} {
        puts stderr "offset_shares.tcl: -bias takes IP,W,L,NF, not '${-bias}'"
        exit 2
    }
    lassign [split ${-bias} ,] ip w l nf
    set bias [dict create current $ip model sky130_fd_pr__pfet_01v8 w $w l $l nf $nf]
    if {[catch {
        set settings [fs::stage::settings offset_shares.tcl $bias $fs::stage::target $fs::stage::amplitude]
        set deck [fs::stage::write_deck mismatch_core ${-out} $fs::stage::frequency $settings]
    } message]} {
        puts stderr $message
        exit 2
    }
}

# GATE STEPS
set rows [fs::mismatch::sensitivities [file normalize ${-cell}] ota_degen_core \
    $deck $point [file join ${-out} ${-corner}] ${-jobs}]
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
