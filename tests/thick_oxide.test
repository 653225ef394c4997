package require tcltest 2
namespace import ::tcltest::*

namespace eval thick {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "PYTHON_EXE-not-set"}]
    variable cases [file join $root build tests thick_oxide]
    variable reports [file join $root tests cases thick_oxide]
    variable built [file join $root build ota_degen_core ota_degen_core.gds]
}

# Runs a command and returns its exit status and its whole output.
proc thick::execute {command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        } else {
            set status "error"
        }
    }
    return [list $status [string trimright $output \n]]
}

# Returns "STATUS: LAST LINE".
proc thick::last {command} {
    lassign [execute $command] status output
    return "$status: [lindex [split $output \n] end]"
}

# Returns "STATUS: RULE COUNT ..." for the category lines, sorted by rule name.
proc thick::rules {command} {
    lassign [execute $command] status output
    set flagged {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+): (\d+) \(} $line -> rule count]} {
            lappend flagged "$rule $count"
        }
    }
    return "$status: [join [lsort $flagged] {, }]"
}

proc thick::check {gds args} {
    variable root
    variable python
    return [list $python [file join $root checks thick_oxide.py] $gds {*}$args]
}

proc thick::report {lyrdb args} {
    variable root
    variable python
    return [list $python [file join $root tests cases thick_oxide_report.py] $lyrdb {*}$args]
}

# Runs a script with environment variables set and puts the old values back.
proc thick::with_env {settings script} {
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [expr {[info exists ::env($name)] ? [list 1 $::env($name)] : [list 0 {}]}]
        set ::env($name) $value
    }
    try {
        return [uplevel 1 $script]
    } finally {
        foreach {name old} $saved {
            if {[lindex $old 0]} {
                set ::env($name) [lindex $old 1]
            } else {
                unset ::env($name)
            }
        }
    }
}

# GENERATED INPUTS
# Old outputs are removed first, so that a generator that stops leaves the tests failing.
file delete -force $thick::cases
set thick::generated [thick::last [list $thick::python [file join $thick::root tests cases thick_oxide_cases.py] $thick::cases]]

test thick-0.1 {cases are generated} -body {
    set thick::generated
} -match glob -result {0: *partial_deck/sky130A/libs.tech/klayout/drc/sky130A.lydrc}

# BUILT LAYOUT
test thick-1.1 {built ota_degen_core passes} -body {
    thick::last [thick::check $thick::built --cell ota_degen_core]
} -result {0: thick_oxide: PASS 32 thick-oxide rules clean in ota_degen_core}

# HVI TO THIN-OXIDE TAP
test thick-2.1 {thin p-tap 0.18 um from the HVI edge passes} -body {
    thick::last [thick::check [file join $thick::cases thick_tap_180.gds]]
} -result {0: thick_oxide: PASS 32 thick-oxide rules clean in thick_tap_180}

test thick-2.2 {thin p-tap 0.17 um from the HVI edge fails} -body {
    thick::last [thick::check [file join $thick::cases thick_tap_170.gds]]
} -result {1: thick_oxide: FAIL thick_tap_170 breaks 1 thick-oxide rule (hvdifftap.23 1)}

test thick-2.3 {thin p-tap 0.17 um from the HVI edge gives one category line} -body {
    thick::rules [thick::check [file join $thick::cases thick_tap_170.gds]]
} -result {1: hvdifftap.23 1}

# POLY AT THE HVI EDGE
test thick-3.1 {poly strip inside HVI passes} -body {
    thick::last [thick::check [file join $thick::cases thick_poly_inside.gds]]
} -result {0: thick_oxide: PASS 32 thick-oxide rules clean in thick_poly_inside}

test thick-3.2 {poly strip across the HVI edge fails} -body {
    thick::rules [thick::check [file join $thick::cases thick_poly_crossing.gds]]
} -result {1: hvpoly.14 1}

# TWO FAULTS
test thick-4.1 {tap and poly faults, tap drawn first, give two category lines} -body {
    thick::rules [thick::check [file join $thick::cases thick_pair_tap_first.gds]]
} -result {1: hvdifftap.23 1, hvpoly.14 1}

test thick-4.2 {tap and poly faults, poly drawn first, give two category lines} -body {
    thick::rules [thick::check [file join $thick::cases thick_pair_poly_first.gds]]
} -result {1: hvdifftap.23 1, hvpoly.14 1}

test thick-4.3 {two faults fail with both rules on the last line} -body {
    thick::last [thick::check [file join $thick::cases thick_pair_poly_first.gds]]
} -result {1: thick_oxide: FAIL thick_pair breaks 2 thick-oxide rules (hvdifftap.23 1, hvpoly.14 1)}

# NAMED CELL
test thick-5.1 {clean cell named in a file with two top cells passes} -body {
    thick::last [thick::check [file join $thick::cases thick_two_tops.gds] --cell thick_tap_180]
} -result {0: thick_oxide: PASS 32 thick-oxide rules clean in thick_tap_180}

test thick-5.2 {faulty cell named in a file with two top cells fails} -body {
    thick::last [thick::check [file join $thick::cases thick_two_tops.gds] --cell thick_tap_170]
} -result {1: thick_oxide: FAIL thick_tap_170 breaks 1 thick-oxide rule (hvdifftap.23 1)}

# NO THICK OXIDE
test thick-6.1 {cell without HVI passes only as such} -body {
    lassign [thick::execute [thick::check [file join $thick::cases thick_none.gds]]] status output
    list $status [lrange [split $output \n] end-1 end]
} -result {0 {{thick_none holds no HVI (75/20)} {thick_oxide: PASS no thick oxide in thick_none}}}

# INPUTS THAT CANNOT BE JUDGED
test thick-7.1 {missing GDS fails} -body {
    thick::last [thick::check [file join $thick::cases thick_missing.gds]]
} -match glob -result {2: thick_oxide: FAIL no GDS file at */build/tests/thick_oxide/thick_missing.gds}

test thick-7.2 {garbled GDS fails} -body {
    thick::last [thick::check [file join $thick::cases thick_garbled.gds]]
} -match glob -result {2: thick_oxide: FAIL */thick_garbled.gds does not start with a GDS header record}

test thick-7.3 {truncated GDS fails} -body {
    thick::last [thick::check [file join $thick::cases thick_truncated.gds]]
} -match glob -result {2: thick_oxide: FAIL cannot read */thick_truncated.gds as GDS (*}

test thick-7.4 {wrong cell name fails} -body {
    thick::last [thick::check $thick::built --cell nocell]
} -match glob -result {2: thick_oxide: FAIL no cell nocell in */ota_degen_core.gds}

test thick-7.5 {two top cells without a cell name fail} -body {
    thick::last [thick::check [file join $thick::cases thick_two_tops.gds]]
} -match glob -result {2: thick_oxide: FAIL */thick_two_tops.gds has 2 top cells (thick_tap_170, thick_tap_180), name one with --cell}

# DECK AND TOOLS
test thick-8.1 {missing deck fails} -body {
    thick::with_env [list PDK_ROOT [file join $thick::cases nokit]] {
        thick::last [thick::check [file join $thick::cases thick_tap_180.gds]]
    }
} -match glob -result {2: thick_oxide: FAIL no KLayout deck at */nokit/sky130A/libs.tech/klayout/drc/sky130A.lydrc}

test thick-8.2 {deck that stops with an error fails} -body {
    thick::with_env [list PDK_ROOT [file join $thick::cases crashing_deck]] {
        thick::last [thick::check [file join $thick::cases thick_tap_180.gds]]
    }
} -result {2: thick_oxide: FAIL deck stopped with exit status 1}

test thick-8.3 {deck that runs past the time limit fails} -body {
    thick::with_env [list PDK_ROOT [file join $thick::cases sleeping_deck] THICK_OXIDE_TIMEOUT 3] {
        thick::last [thick::check [file join $thick::cases thick_tap_180.gds]]
    }
} -result {2: thick_oxide: FAIL deck did not finish within 3 s}

test thick-8.4 {deck that writes no report fails} -body {
    thick::with_env [list PDK_ROOT [file join $thick::cases silent_deck]] {
        thick::last [thick::check [file join $thick::cases thick_tap_180.gds]]
    }
} -match glob -result {2: thick_oxide: FAIL deck wrote no report at */thick_tap_180.lyrdb}

test thick-8.5 {deck that runs only hvi.1 and hvi.2 fails} -body {
    thick::with_env [list PDK_ROOT [file join $thick::cases partial_deck]] {
        thick::last [thick::check [file join $thick::cases thick_tap_180.gds]]
    }
} -match glob -result {2: thick_oxide: FAIL report lacks 30 thick-oxide rules (hvi.4, hvnwell.8, *), so the deck did not run them}

test thick-8.6 {missing klayout program fails} -body {
    thick::with_env [list PATH $thick::cases] {
        thick::last [thick::check [file join $thick::cases thick_tap_180.gds]]
    }
} -result {2: thick_oxide: FAIL no klayout program on PATH}

# Python started with -S leaves out site-packages, where the klayout module lies.
test thick-8.7 {missing klayout module fails} -body {
    thick::last [list $thick::python -S [file join $thick::root checks thick_oxide.py] $thick::built]
} -match glob -result {2: thick_oxide: FAIL no klayout module in *}

# REPORT READER
test thick-9.1 {report that is not XML fails} -body {
    thick::last [thick::report [file join $thick::reports garbled.lyrdb]]
} -match glob -result {2: thick_oxide: FAIL report */garbled.lyrdb is not XML (*}

test thick-9.2 {report without hvpoly.14 and hvntm_angle fails} -body {
    thick::last [thick::report [file join $thick::reports lacking.lyrdb]]
} -result {2: thick_oxide: FAIL report lacks 2 thick-oxide rules (hvpoly.14, hvntm_angle), so the deck did not run them}

test thick-9.3 {report with categories and items in reverse order counts both rules} -body {
    thick::rules [thick::report [file join $thick::reports reversed.lyrdb]]
} -result {1: hvdifftap.23 1, hvpoly.14 2}

test thick-9.4 {report for another cell fails} -body {
    thick::last [thick::report [file join $thick::reports reversed.lyrdb] --cell ota_degen_core]
} -result {2: thick_oxide: FAIL report is for cell thick_pair, not ota_degen_core}

test thick-9.5 {missing report fails} -body {
    thick::last [thick::report [file join $thick::reports missing.lyrdb]]
} -match glob -result {2: thick_oxide: FAIL deck wrote no report at */missing.lyrdb}

cleanupTests
