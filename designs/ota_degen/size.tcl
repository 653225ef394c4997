#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require faradsizer

# With -out DIR the stage's netlist goes to DIR/ota_degen/ in place of designs/ota_degen/,
# so that make build can hold the committed netlist to a fresh one.
if {[llength $argv] == 2 && [lindex $argv 0] eq "-out"} {
    set fs::store::netlists [file normalize [lindex $argv 1]]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh designs/ota_degen/size.tcl ?-out DIR?"
    exit 2
}

fs::size ota -topology degen -gm 100u -vin_pk 100m -hd3 -50 -ibias 20u -lmin 1
