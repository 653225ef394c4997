package require tcltest 2
namespace import ::tcltest::*

namespace eval original {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "PYTHON_EXE-not-set"}]
    variable cases [file join $root build tests original]
    variable built [file join $root build ota_degen_core ota_degen_core.gds]
}

# Runs a script under $PYTHON_EXE and returns "STATUS: LAST LINE".
proc original::run {script args} {
    variable root
    variable python
    set status 0
    if {[catch {exec $python [file join $root {*}$script] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        } else {
            set status "error"
        }
    }
    return "$status: [lindex [split [string trimright $output \n] \n] end]"
}

proc original::check {gds args} {
    return [run {checks original.py} $gds {*}$args]
}

# Runs the check with PDK_ROOT pointed at another folder and puts the old value back.
proc original::check_kit {kit gds args} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? [list $::env(PDK_ROOT)] : {}}]
    set ::env(PDK_ROOT) $kit
    try {
        return [check $gds {*}$args]
    } finally {
        if {[llength $saved]} {
            set ::env(PDK_ROOT) [lindex $saved 0]
        } else {
            unset ::env(PDK_ROOT)
        }
    }
}

# GENERATED INPUTS
# Old outputs are removed first, so that a generator that stops leaves the tests failing.
file delete -force $original::cases
set original::generated [original::run {tests cases original_cases.py} $original::cases]

test original-0.1 {cases are generated} -body {
    set original::generated
} -match glob -result {0: *empty_libraries/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds}

# BUILT LAYOUT
test original-1.1 {built ota_degen_core passes} -body {
    original::check $original::built --cell ota_degen_core
} -match regexp -result {^0: original: PASS 1 cells against \d+ kit cells$}

# KIT CELL COPIES
test original-2.1 {copy of inv_1 under another name fails} -body {
    original::check [file join $original::cases original_copy.gds]
} -match glob -result {1: original: FAIL own_inverter equals kit cell sky130_fd_sc_hd__inv_1 (R0)*}

test original-2.2 {copy turned by 90 degrees, mirrored and moved fails} -body {
    original::check [file join $original::cases original_copy_turned.gds]
} -match glob -result {1: original: FAIL own_inverter equals kit cell sky130_fd_sc_hd__inv_1 (M45)*}

test original-2.3 {copy placed as a subcell of our own cell fails} -body {
    original::check [file join $original::cases original_nested.gds] --cell own_block
} -match glob -result {1: original: FAIL own_inverter equals kit cell sky130_fd_sc_hd__inv_1 (R0)*}

# JUST PAST THE LIMIT
test original-3.1 {copy with one met1 shape removed passes} -body {
    original::check [file join $original::cases original_copy_less_met1.gds]
} -match regexp -result {^0: original: PASS 1 cells against \d+ kit cells$}

test original-3.2 {copy with one poly shape moved by 5 nm passes} -body {
    original::check [file join $original::cases original_copy_poly_moved.gds]
} -match regexp -result {^0: original: PASS 1 cells against \d+ kit cells$}

# INPUTS THAT CANNOT BE JUDGED
test original-4.1 {missing GDS fails} -body {
    original::check [file join $original::cases original_missing.gds]
} -match glob -result {2: original: FAIL no GDS file at */build/tests/original/original_missing.gds}

test original-4.2 {garbled GDS fails} -body {
    original::check [file join $original::cases original_garbled.gds]
} -match glob -result {2: original: FAIL */original_garbled.gds does not start with a GDS header record}

test original-4.3 {missing cell fails} -body {
    original::check $original::built --cell nocell
} -match glob -result {2: original: FAIL no cell nocell in */ota_degen_core.gds}

test original-4.4 {GDS without diffusion, poly or met1 fails} -body {
    original::check [file join $original::cases original_blank.gds]
} -match glob -result {2: original: FAIL no cell of */original_blank.gds holds diffusion, poly or met1, so nothing was compared}

test original-4.5 {missing kit library fails} -body {
    original::check_kit [file join $original::cases nokit] $original::built --cell ota_degen_core
} -match glob -result {2: original: FAIL no kit library at */nokit/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds}

test original-4.6 {kit library without cells fails} -body {
    original::check_kit [file join $original::cases empty_libraries] $original::built --cell ota_degen_core
} -match glob -result {2: original: FAIL kit library */empty_libraries/*/sky130_fd_sc_hd.gds holds no cell}

cleanupTests
