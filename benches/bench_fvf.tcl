#!/usr/bin/env tclsh
# Usage: tclsh benches/bench_fvf.tcl ?fs::bench options?
# Records the drawn stage as a design of the fvf form at the core benches' own
# bias, Gm and amplitude, runs fs::bench ota degen on it and prints the wall time.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require faradsizer

# Its own store, so that the design that fs::size kept is left alone
set fs::store::sizes [file join $root build benchmark kept]
fs::simulated::record [dict create block ota topology degen form fvf kit sky130 \
    netlist [file join $root designs ota_degen ota_degen_core.spice] bias $fs::stage::bias \
    request {gm 1e-4 vin_pk 0.1 hd3 -50 ibias 2e-5 lmin 1 kit sky130} amplitude 0.1]

set start [clock milliseconds]
if {[catch {fs::bench ota degen {*}$argv} result]} {
    puts stderr "bench_fvf: $result"
    exit 1
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set runs [expr {[llength [dict get $result corners]] * (2 + [dict get $result samples])}]
puts "bench_fvf: $runs ngspice runs, [format %.1f $seconds] s wall"
