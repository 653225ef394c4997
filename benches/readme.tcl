#!/usr/bin/env tclsh
# Usage: tclsh benches/readme.tcl ?-out DIR?
# Runs the README's example commands as written, once in one tclsh session and once
# split over two, from the project's root, and exits 1 when a session fails.

set root [file dirname [file dirname [file normalize [info script]]]]

# SESSIONS
# The README's indented blocks that load the package, split at blank lines: one
# whole session, and a first and second session each headed by its comment.
proc readme_sessions {path} {
    if {[catch {open $path} fh]} {
        error "no README $path"
    }
    set lines [split [read $fh] \n]
    close $fh
    set chunks {}
    set chunk {}
    foreach line [concat $lines [list ""]] {
        if {[string range $line 0 3] eq "    " && [string trim $line] ne ""} {
            lappend chunk [string range $line 4 end]
            continue
        }
        if {[llength $chunk]} {
            lappend chunks [join $chunk \n]
            set chunk {}
        }
    }
    set sessions [dict create]
    foreach chunk $chunks {
        if {![regexp -line {^package require faradsizer$} $chunk]} continue
        set first [lindex [split $chunk \n] 0]
        switch -- $first {
            "# first session" {set name first}
            "# second session" {set name second}
            default {set name one}
        }
        if {[dict exists $sessions $name]} {
            error "$path: two blocks of the $name session"
        }
        dict set sessions $name $chunk
    }
    foreach name {one first second} {
        if {![dict exists $sessions $name]} {
            error "$path: no block of the $name session"
        }
    }
    set commands {}
    foreach name {one first second} {
        dict set commands $name [lsearch -all -inline -regexp [split [dict get $sessions $name] \n] {^fs::}]
    }
    if {[dict get $commands one] ne [concat [dict get $commands first] [dict get $commands second]]} {
        error "$path: the two sessions' commands are not the one session's"
    }
    return $sessions
}

# SCRIPT in a tclsh of its own from the project's root, its output written to LOG;
# returns the exit status
# A script given on stdin would run in tclsh's interactive mode, which prints an
# error and goes on with exit status 0, so the session is a file.
proc run_session {script log} {
    global root
    file mkdir [file dirname $log]
    set file [file rootname $log].tcl
    set fh [open $file w]
    puts $fh $script
    close $fh
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] $file >& $log}]
    cd $here
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join $root build readme]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-out"} {
        set out [file normalize [lindex $argv 1]]
    } elseif {[llength $argv]} {
        puts stderr "usage: tclsh benches/readme.tcl ?-out DIR?"
        exit 2
    }
    if {[catch {readme_sessions [file join $root README.md]} sessions]} {
        puts stderr "readme: $sessions"
        exit 2
    }

    set failed {}
    foreach {form names} {one {one} two {first second}} {
        foreach name $names {
            set start [clock seconds]
            set log [file join $out $name.txt]
            set status [run_session [dict get $sessions $name] $log]
            puts "readme: the $name session [expr {$status ? "failed" : "ran"}] in [expr {[clock seconds] - $start}] s ($log)"
            if {$status} {
                lappend failed $name
                break
            }
        }
    }
    if {[llength $failed]} {
        puts "readme: failed in the [join $failed { and }] session"
        exit 1
    }
    puts "readme: the example commands ran in one session and in two"
}
