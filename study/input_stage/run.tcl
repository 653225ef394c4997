#!/usr/bin/env tclsh
# Usage: tclsh study/input_stage/run.tcl CANDIDATE|DECK.sp ?POINT ...? ?-jobs N? ?-set NAME=VALUE ...? ?-cell NETLIST? ?-roles FILE?

set root [file normalize [file join [file dirname [info script]] ../..]]
lappend auto_path [file join $root tcl]
package require faradsizer

# STUDY POINTS
# name process vdd temp bias_scale
# Bias currents scale as 1/R_POLY. The kit's ll and hh corners move the xhigh_po sheet
# from 2000 to 1700 and 2300 ohm/sq, so bias_scale is 2000/1700 and 2000/2300 there.
set points {
    tt        tt 1.80  27 1.000
    ss        ss 1.62 100 1.000
    ff        ff 1.98 -40 1.000
    ss_cold   ss 1.62 -40 1.000
    ff_hot    ff 1.62 100 1.000
    ss_rlow   ss 1.62 100 1.176
    tt_rhigh  tt 1.80  27 0.870
    ss_rhigh  ss 1.62 100 0.870
    ff_rhigh  ff 1.98 -40 0.870
}

# Run only when named, by the tuning study
set extra_points {
    tt_cold   tt 1.80 -40 1.000
    tt_hot    tt 1.80 100 1.000
}

proc usage {message} {
    puts stderr "run.tcl: $message"
    puts stderr "usage: tclsh study/input_stage/run.tcl CANDIDATE|DECK.sp ?POINT ...? ?-jobs N? ?-set NAME=VALUE ...? ?-cell NETLIST? ?-roles FILE?"
    exit 2
}

# ARGUMENTS
set jobs 2
set settings {}
set cells {}
set roles ""
set wanted {}
set candidate ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "-jobs"} {
        set jobs [lindex $argv [incr i]]
        if {![string is integer -strict $jobs] || $jobs < 1} {usage "-jobs takes a whole number above 0"}
    } elseif {$word eq "-set"} {
        set setting [lindex $argv [incr i]]
        if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $setting -> key value]} {usage "-set takes NAME=VALUE, not '$setting'"}
        lappend settings $key $value
    } elseif {$word eq "-roles"} {
        set roles [lindex $argv [incr i]]
        if {![file readable $roles]} {usage "no roles file '$roles'"}
    } elseif {$word eq "-cell"} {
        set netlist [lindex $argv [incr i]]
        if {![file readable $netlist]} {usage "no netlist '$netlist'"}
        lappend cells [file normalize $netlist]
    } elseif {$candidate eq ""} {
        set candidate $word
    } else {
        lappend wanted $word
    }
}
if {$candidate eq ""} {usage "no candidate given"}
# A candidate is a deck of this folder, or a path to a deck made elsewhere
if {[file extension $candidate] eq ".sp"} {
    set deck [file normalize $candidate]
    set candidate [file rootname [file tail $candidate]]
} else {
    set deck [file join $root study input_stage $candidate.sp]
}
if {![file readable $deck]} {usage "no deck $deck"}
if {$roles ne "" && [llength $cells] == 0} {usage "-roles needs a -cell"}
set known [dict create]
foreach {name process vdd temp scale} [concat $points $extra_points] {
    dict set known $name [dict create process $process temp $temp vdd $vdd bias_scale $scale celsius $temp]
}
if {[llength $wanted] == 0} {
    foreach {name process vdd temp scale} $points {lappend wanted $name}
}
foreach name $wanted {
    if {![dict exists $known $name]} {usage "unknown point $name (known: [dict keys $known])"}
}

# SETTINGS
# A -set replaces the deck's own .param line of that name, in a copy of the deck
# Every -cell netlist is included in each run, and names the results folder
set base [file join $root build study [file tail [file dirname $deck]] $candidate]
foreach netlist $cells {
    append base _[file rootname [file tail $netlist]]
}
if {[llength $settings]} {
    set fh [open $deck]
    set text [read $fh]
    close $fh
    foreach {key value} $settings {
        set count [regsub -line -all "^\\.param $key=\\S+\\s*\$" $text ".param $key=$value" text]
        if {$count != 1} {usage "the deck has $count lines '.param $key=...', not one"}
        append base _$key$value
    }
    file mkdir $base
    set deck [file join $base deck.sp]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
}

# RUNS
set dirs {}
foreach name $wanted {
    set dir [file join $base $name]
    fs::ngspice::prepare $dir $deck [dict get $known $name] $cells
    lappend dirs $dir
}
set results [fs::ngspice::run_all $dirs $jobs]

# HEADROOM
# With -roles, the margins come from the operating-point tables of each run and
# the devices of the first -cell
if {$roles ne ""} {
    source $roles
    set cell [fs::headroom::read_instances [lindex $cells 0] ota_degen_core]
    set assigned [fs::headroom::roles $cell $cell $core_roles]
    dict for {dir result} $results {
        lassign $result figures errors
        if {[catch {fs::headroom::core_summary [file join $dir run.log] $assigned} summary]} {
            lappend errors $summary
        } else {
            foreach point {trough peak} {
                dict with summary $point {}
                dict set figures headroom_${point}_v [format %.4f $headroom]
                dict set figures pair_margin_${point}_v [format %.4f $follower]
                dict set figures feedback_margin_${point}_v [format %.4f $feedback]
            }
        }
        dict set results $dir [list $figures $errors]
    }
}

# TABLE
set keys {}
dict for {dir result} $results {
    foreach key [dict keys [lindex $result 0]] {
        if {$key ni $keys} {lappend keys $key}
    }
}
set csv [open [file join $base results.csv] w]
puts $csv [join [concat point process vdd temp bias_scale $keys] ,]
set failed 0
puts [format "%-10s %s" point [join $keys " "]]
foreach name $wanted {
    lassign [dict get $results [file join $base $name]] figures errors
    set cells {}
    foreach key $keys {
        lappend cells [expr {[dict exists $figures $key] ? [dict get $figures $key] : "missing"}]
    }
    set point [dict get $known $name]
    puts $csv [join [concat $name [dict get $point process] [dict get $point vdd] \
        [dict get $point temp] [dict get $point bias_scale] $cells] ,]
    puts [format "%-10s %s" $name [join $cells " "]]
    foreach error $errors {
        puts "  $name: $error"
        set failed 1
    }
    if {"missing" in $cells} {set failed 1}
}
close $csv
puts "results in [file join $base results.csv]"
exit $failed
