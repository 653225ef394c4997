package require tcltest 2
namespace import ::tcltest::*

namespace eval guard {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "PYTHON_EXE-not-set"}]
    variable cases [file join $root build tests guard]
    variable built [file join $root build ota_degen_core ota_degen_core.gds]
    variable variants [file join $root build tests guard_built]
}

# Runs a script under $PYTHON_EXE and returns "STATUS: LAST LINE".
proc guard::run {script args} {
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

proc guard::check {gds args} {
    return [run {checks guard_ring.py} $gds {*}$args]
}

# GENERATED INPUTS
# Old outputs are removed first, so that a generator that stops leaves the tests failing.
file delete -force $guard::cases $guard::variants
set guard::generated [guard::run {tests cases guard_cases.py} $guard::cases]
set guard::synthetic [guard::run {tests guard_variants.py} [file join $guard::cases guard_pair.gds] $guard::cases]
set guard::edited [guard::run {tests guard_variants.py} $guard::built $guard::variants --cell ota_degen_core]

test guard-0.1 {synthetic cases are generated} -body {
    set guard::generated
} -match glob -result {0: *guard_garbled.gds}

test guard-0.2 {ring variants of the synthetic pair are written} -body {
    set guard::synthetic
} -match glob -result {0: *guard_pair_ring_gap.gds}

test guard-0.3 {ring variants of the built layout are written} -body {
    set guard::edited
} -match glob -result {0: *ota_degen_core_ring_gap.gds}

# BUILT LAYOUT
test guard-1.1 {built ota_degen_core passes} -body {
    guard::check $guard::built --cell ota_degen_core
} -match glob -result {0: guard_ring: PASS ring on vss *}

test guard-1.2 {built layout with its ring removed fails} -body {
    guard::check [file join $guard::variants ota_degen_core_ring_removed.gds] --cell ota_degen_core
} -match regexp -result {^1: guard_ring: FAIL (the p-tap on vss forms no closed ring|no closed p-tap ring on vss encloses all \d+ input-pair gates \(the best holds \d+\))$}

test guard-1.3 {built layout with a one-contact gap in its ring fails} -body {
    guard::check [file join $guard::variants ota_degen_core_ring_gap.gds] --cell ota_degen_core
} -match regexp -result {^1: guard_ring: FAIL (the p-tap on vss forms no closed ring|no closed p-tap ring on vss encloses all \d+ input-pair gates \(the best holds \d+\))$}

# SYNTHETIC PAIR
test guard-2.1 {pair inside a vss ring passes} -body {
    guard::check [file join $guard::cases guard_pair.gds]
} -result {0: guard_ring: PASS ring on vss at (-2.000, -2.000; 7.500, 5.000) encloses all 2 input-pair gates (1 on inp, 1 on inn)}

test guard-2.2 {ring around device A only fails} -body {
    guard::check [file join $guard::cases guard_ring_a_only.gds]
} -result {1: guard_ring: FAIL no closed p-tap ring on vss encloses all 2 input-pair gates (the best holds 1)}

test guard-2.3 {ring around device B only fails} -body {
    guard::check [file join $guard::cases guard_ring_b_only.gds]
} -result {1: guard_ring: FAIL no closed p-tap ring on vss encloses all 2 input-pair gates (the best holds 1)}

test guard-2.4 {pair with its ring removed fails} -body {
    guard::check [file join $guard::cases guard_pair_ring_removed.gds]
} -result {1: guard_ring: FAIL the p-tap on vss forms no closed ring}

test guard-2.5 {pair with a one-contact gap in its ring fails} -body {
    guard::check [file join $guard::cases guard_pair_ring_gap.gds]
} -result {1: guard_ring: FAIL the p-tap on vss forms no closed ring}

test guard-2.6 {pair drawn without a ring fails} -body {
    guard::check [file join $guard::cases guard_no_ring.gds]
} -result {1: guard_ring: FAIL the p-tap on vss forms no closed ring}

test guard-2.7 {ring not tied to vss fails} -body {
    guard::check [file join $guard::cases guard_ring_floating.gds]
} -result {1: guard_ring: FAIL the p-tap on vss forms no closed ring}

# INPUTS THAT CANNOT BE JUDGED
test guard-3.1 {missing GDS fails} -body {
    guard::check [file join $guard::cases guard_missing.gds]
} -match glob -result {2: guard_ring: FAIL no GDS file at */build/tests/guard/guard_missing.gds}

test guard-3.2 {garbled GDS fails} -body {
    guard::check [file join $guard::cases guard_garbled.gds]
} -match glob -result {2: guard_ring: FAIL */guard_garbled.gds does not start with a GDS header record}

test guard-3.3 {truncated GDS fails} -body {
    guard::check [file join $guard::cases guard_truncated.gds]
} -match glob -result {2: guard_ring: FAIL cannot read */guard_truncated.gds as GDS (*}

test guard-3.4 {missing cell fails} -body {
    guard::check [file join $guard::cases guard_pair.gds] --cell nocell
} -match glob -result {2: guard_ring: FAIL no cell nocell in */guard_pair.gds}

test guard-3.5 {cell with no input pair fails} -body {
    guard::check [file join $guard::cases guard_no_pair.gds]
} -result {2: guard_ring: FAIL no input-pair gate on inp or inn (no poly of that net crosses diff)}

test guard-3.6 {cell without inp, inn and vss labels fails} -body {
    guard::check [file join $guard::cases guard_no_labels.gds]
} -result {2: guard_ring: FAIL no label inp or inn or vss on a conductor of cell guard_no_labels}

# PLANTED FAULT
test guard-4.1 {guard_ring_removed patch applies to layout/guard.tcl} -body {
    set patch [file join $guard::root tests faults guard_ring_removed.patch]
    set status [catch {exec patch -p1 --dry-run -d $guard::root -i $patch 2>@1} output]
    list $status [string trim $output]
} -result {0 {checking file layout/guard.tcl}}

cleanupTests
