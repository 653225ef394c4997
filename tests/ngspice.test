package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases ngspice]
set scratch [file join $root build tests ngspice]

# PARSE
test ngspice-parse-good {figures of a clean log} -body {
    lassign [fs::ngspice::parse [file join $cases good.out]] figures errors
    list [dict get $figures gm_us] [dict get $figures hd3_db] $errors
} -result {1.002e2 -53.4 {}}

test ngspice-parse-garbled {a garbled figure is an error, never a number} -body {
    lassign [fs::ngspice::parse [file join $cases garbled.out]] figures errors
    list [dict exists $figures hd3_db] [llength $errors]
} -result {0 1}

test ngspice-parse-error-line {an ngspice error line voids the run} -body {
    lassign [fs::ngspice::parse [file join $cases error.out]] figures errors
    string match "Error: no such vector*" [lindex $errors 0]
} -result 1

test ngspice-parse-error-after-progress {an error line that follows a progress line on the same line of the log voids the run} -body {
    lassign [fs::ngspice::parse [file join $cases error_after_progress.out]] figures errors
    string match "Error: no such vector*" [lindex $errors 0]
} -result 1

test ngspice-parse-missing {a missing log is an error} -body {
    lassign [fs::ngspice::parse [file join $cases nothing.out]] figures errors
    llength $errors
} -result 1

# RUN
test ngspice-run-corners {one run a corner, each with its own drain current} -body {
    set tt [fs::ngspice::run [file join $scratch tt] [file join $cases probe.sp] [dict merge [fs::ngspice::corner tt]]]
    set ff [fs::ngspice::run [file join $scratch ff] [file join $cases probe.sp] [dict merge [fs::ngspice::corner ff]]]
    expr {[dict get $tt id_ua] > 0.1 && [dict get $ff id_ua] > 0.1 && [dict get $tt id_ua] != [dict get $ff id_ua]}
} -result 1

test ngspice-run-broken {a deck with an unknown model fails, naming its folder} -body {
    fs::ngspice::run [file join $scratch broken] [file join $cases broken.sp] [fs::ngspice::corner tt]
} -returnCodes error -match glob -result "ngspice run in */broken failed:*"

test ngspice-run-missing-deck {a missing deck fails} -body {
    fs::ngspice::run [file join $scratch missing] [file join $cases nothing.sp] [fs::ngspice::corner tt]
} -returnCodes error -match glob -result "no deck *"

test ngspice-corner-unknown {a corner the kit has not is an error} -body {
    fs::ngspice::corner nokit
} -returnCodes error -match glob -result "unknown corner 'nokit'*"

cleanupTests
