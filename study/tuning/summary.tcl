#!/usr/bin/env tclsh
# Usage: tclsh study/tuning/summary.tcl RESULTS.csv ...

set root [file normalize [file join [file dirname [info script]] ../..]]
lappend auto_path [file join $root tcl]
package require faradsizer

if {![llength $argv]} {
    puts stderr "usage: tclsh study/tuning/summary.tcl RESULTS.csv ..."
    exit 2
}

proc at {figure format} {
    lassign $figure value point target
    return "[format $format $value] ($point, $target)"
}

# CANDIDATES
set failed 0
puts "candidate | least room (V) | least vdeg (V) | worst HD3 at 100 uS (dB) | worst HD3 at 80 or 121 uS, tt ss ff (dB) | worst HD3 at 80 or 121 uS (dB) | most idd (uA) | least saturation margin (V) | meets"
foreach path $argv {
    set name [file tail [file dirname $path]]
    if {[catch {fs::tuning::summary [fs::tuning::read_results $path]} summary]} {
        puts "$name: $summary"
        set failed 1
        continue
    }
    set cells [list $name]
    foreach {key format} {room %.3f vdeg %.3f} {
        lappend cells [expr {[dict exists $summary $key] ? [at [dict get $summary $key] $format] : "none reached"}]
    }
    foreach {key format} {hd3_centre %.1f hd3_ends_corners %.1f hd3_ends %.1f idd %.1f saturation %.3f} {
        lappend cells [at [dict get $summary $key] $format]
    }
    set verdict [expr {[dict get $summary meets] ? "yes" : "no"}]
    if {[llength [dict get $summary unreached]]} {
        append verdict ", not reached at [join [dict get $summary unreached] {, }] uS"
    }
    lappend cells $verdict
    puts [join $cells " | "]
}
exit $failed
