package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases headroom]

# SHOW TABLES
test headroom-show-good {both sections, the DUT's devices only} -body {
    set tables [fs::headroom::read_show [file join $cases good.out]]
    list [dict keys $tables] [dict keys [dict get $tables trough]] [dict get $tables trough x2 vdsat] \
        [dict get $tables peak x1 vds]
} -result {{trough peak} {x1 x2} 0.25 0.8}

test headroom-show-garbled {a garbled value names its line} -body {
    fs::headroom::read_show [file join $cases garbled.out]
} -returnCodes error -match glob -result "*garbled.out:8: vdsat of x2 is '0.2x5'"

test headroom-show-short {a row shorter than its device line is an error} -body {
    fs::headroom::read_show [file join $cases short.out]
} -returnCodes error -match glob -result "*short.out:7: 2 values of vds for 3 devices"

test headroom-show-missing-row {a device without V_dsat is an error} -body {
    fs::headroom::read_show [file join $cases novdsat.out]
} -returnCodes error -match glob -result "*section trough gives no vdsat for x1"

test headroom-show-mixed {MOS and other devices in one table is an error} -body {
    fs::headroom::read_show [file join $cases mixed.out]
} -returnCodes error -match glob -result "*mixed.out:3: MOS devices and others share one table"

test headroom-show-none {a log without tables is an error} -body {
    fs::headroom::read_show [file join $cases notable.out]
} -returnCodes error -match glob -result "*notable.out holds no operating point table"

test headroom-show-absent {a missing log is an error} -body {
    fs::headroom::read_show [file join $cases nothing.out]
} -returnCodes error -match glob -result "no ngspice log *"

# NETLISTS AND ROLES
test headroom-instances {nets cut at __ and continuation lines joined} -body {
    dict get [fs::headroom::read_instances [file join $cases built.spice] core] x1
} -result {outp vbp vdd sky130_fd_pr__pfet_01v8}

test headroom-instances-ends {a subcircuit without .ends is an error} -body {
    fs::headroom::read_instances [file join $cases noends.spice] core
} -returnCodes error -match glob -result "*noends.spice: .subckt core has no .ends"

test headroom-instances-cell {a missing subcircuit is an error} -body {
    fs::headroom::read_instances [file join $cases built.spice] nocell
} -returnCodes error -match glob -result "*built.spice: no instance of .subckt nocell"

test headroom-roles {fingers either way round take the schematic role, and a shorted device is a dummy} -body {
    set schematic [fs::headroom::read_instances [file join $cases cell.spice] core]
    set built [fs::headroom::read_instances [file join $cases built.spice] core]
    fs::headroom::roles $schematic $built {xload load xin input}
} -result {x1 load x2 load x3 input x4 dummy}

test headroom-roles-stray {a device that matches nothing is an error} -body {
    set schematic [fs::headroom::read_instances [file join $cases cell.spice] core]
    set built [fs::headroom::read_instances [file join $cases stray.spice] core]
    fs::headroom::roles $schematic $built {xload load xin input}
} -returnCodes error -match glob -result "device x4 (*) matches no schematic device"

test headroom-roles-unassigned {a schematic device without a role is an error} -body {
    set schematic [fs::headroom::read_instances [file join $cases cell.spice] core]
    fs::headroom::roles $schematic $schematic {xload load}
} -returnCodes error -result "schematic device xin has no role"

# MARGINS
test headroom-margins-orders {the least margin of a role, with the devices in both orders} -body {
    set low {vds -0.5 vdsat 0.2 id 1e-6}
    set high {vds 0.9 vdsat 0.2 id 1e-6}
    set first [fs::headroom::margins [dict create a $low b $high] {a load b load}]
    set second [fs::headroom::margins [dict create a $high b $low] {a load b load}]
    list [format %.3f [dict get $first load]] [format %.3f [dict get $second load]]
} -result {0.300 0.300}

test headroom-margins-limit {a device just past saturation gives a negative margin} -body {
    format %.3f [dict get [fs::headroom::margins [dict create a {vds 0.199 vdsat 0.2 id 1e-6}] {a load}] load]
} -result -0.001

test headroom-margins-skip {dummies and triode devices are not judged} -body {
    fs::headroom::margins [dict create a {vds 0 vdsat 0.4 id 0}] {a triode b dummy}
} -result {}

test headroom-margins-missing {a judged device without an operating point is an error} -body {
    fs::headroom::margins [dict create] {a load}
} -returnCodes error -result "no operating point for a (load)"

# CORE SUMMARY
# x1 source, x2 mirror, x3 load, x4 follower, x5 feedback. The load is the least
# of the three at the trough and the source at the peak.
set core_assigned {x1 source x2 mirror x3 load x4 follower x5 feedback}
test headroom-core-summary {least of sources, mirrors and loads, followers and feedback apart} -body {
    set summary [fs::headroom::core_summary [file join $cases core.out] $core_assigned]
    lmap point {trough peak} {
        lmap key {headroom follower feedback} {format %.3f [dict get $summary $point $key]}
    }
} -result {{0.400 0.200 0.100} {0.200 0.220 0.080}}

test headroom-core-nopeak {a log without the peak table is an error} -body {
    fs::headroom::core_summary [file join $cases core_nopeak.out] $core_assigned
} -returnCodes error -match glob -result "*core_nopeak.out has no peak table"

test headroom-core-norole {a role with no device is an error} -body {
    fs::headroom::core_summary [file join $cases core.out] {x1 source x2 mirror x3 load x4 follower x5 triode}
} -returnCodes error -match glob -result "*core.out: no feedback device in the trough table"

cleanupTests
