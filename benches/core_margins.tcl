#!/usr/bin/env tclsh
# Usage: tclsh benches/core_margins.tcl RUNS ?CORNER ...?
# RUNS is the --out folder of a 'signoff sim ... core_margins' run.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require faradsizer

source [file join $root benches core_roles.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh benches/core_margins.tcl RUNS ?CORNER ...?"
    exit 2
}
set runs [lindex $argv 0]
set corners [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {tt ss ff}}]
set schematic [fs::headroom::read_instances [file join $root designs ota_degen ota_degen_core.spice] ota_degen_core]

# MARGINS
# headroom is the least of the current sources, mirrors and loads
set failed 0
puts [format "%-6s %-7s %12s %12s %12s %8s" corner input headroom_v follower_v feedback_v dummies]
foreach corner $corners {
    set dir [file join $runs spec core_margins $corner]
    if {[catch {
        set built [fs::headroom::read_instances [file join $dir cells.spice] ota_degen_core]
        set assigned [fs::headroom::roles $schematic $built $core_roles]
        set summary [fs::headroom::core_summary [file join $dir run.log] $assigned]
        set dummies [llength [lsearch -all [dict values $assigned] dummy]]
        foreach point {trough peak} {
            dict with summary $point {}
            puts [format "%-6s %-7s %12.4f %12.4f %12.4f %8d" $corner $point $headroom $follower $feedback $dummies]
        }
    } message]} {
        puts "$corner: $message"
        set failed 1
    }
}
exit $failed
