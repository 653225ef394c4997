#!/usr/bin/env tclsh
# Usage: tclsh benches/chapter/run.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require faradsizer
fs::compare chapter
