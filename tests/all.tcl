#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh. A failure named in tests/misses is printed as a
# listed miss and not counted; any other failure, skip or crash fails the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# LISTED MISSES
set misses [dict create]
set fh [open [file join $here misses]]
foreach line [split [read $fh] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set name [lindex [split $line] 0]
    dict set misses $name [string trim [string range $line [string length $name] end]]
}
close $fh

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set files [lsort [glob -nocomplain -directory $here $pattern]]
if {![llength $files]} {
    puts "no test files match $pattern"
    puts "0 passed, 1 failed"
    exit 1
}

# RUN
set passed {}
set failed {}
set missed {}
foreach file $files {
    set tail [file tail $file]
    puts "---- $tail"
    set status [catch {exec [info nameofexecutable] $file -verbose bpse 2>@1} output]
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
            incr seen
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            if {[dict exists $misses $name]} {
                lappend missed $name
            } else {
                lappend failed $name
            }
            incr seen
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name why]} {
            lappend failed "$name (skipped: $why)"
            incr seen
        }
    }
    if {$status && ![regexp {Failed\s+[1-9]} $output]} {
        lappend failed "$tail (exited abnormally)"
    }
    if {!$seen} {
        lappend failed "$tail (ran no test)"
    }
    if {$status || [llength $failed] || [llength $missed]} {
        puts $output
    }
}

# SUMMARY
foreach name [dict keys $misses] {
    if {$name in $passed} {
        lappend failed "$name (listed in tests/misses but passes: remove the row)"
    } elseif {$name ni $missed && $pattern eq "*.test"} {
        lappend failed "$name (listed in tests/misses but not run)"
    }
}
puts ""
foreach name $missed {
    puts "listed miss: $name: [dict get $misses $name]"
}
foreach name $failed {
    puts "FAILED: $name"
}
puts "[llength $missed] listed misses, not counted below"
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $failed] ? 1 : 0}]
