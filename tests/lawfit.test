package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases lawfit]
set scratch [file join $root build tests lawfit]
set table [file join $root tables sky130 squarelaw.csv]
file delete -force $scratch
file mkdir $scratch

proc near {value reference {tolerance 1e-9}} {
    expr {abs($value - $reference) <= $tolerance * abs($reference) ? "equal" : "$value against $reference"}
}

# Exact square law, beta 1 mA/V^2 and V_T 0.45 V, on the generator's gate grid
proc square_law {} {
    set vgs {}
    set ids {}
    for {set step 0} {$step <= 180} {incr step} {
        set v [expr {$step * 0.01}]
        lappend vgs $v
        lappend ids [expr {$v > 0.45 ? 1e-3 * ($v - 0.45) ** 2 : 0.0}]
    }
    return [list $vgs $ids]
}

# FIT
test lawfit-fit-exact {exact square-law data gives back beta and V_T} -body {
    lassign [square_law] vgs ids
    set fit [fs::lawfit::fit $vgs $ids 1 2]
    list [near [dict get $fit mu_cox] 1e-3 1e-6] [near [dict get $fit vt] 0.45 1e-6] \
        [near [dict get $fit beta] 1e-3 1e-6] [expr {[dict get $fit rms_error] < 1e-9}]
} -result {equal equal equal 1}

test lawfit-fit-window {the window settles at V_T + 0.15 V to V_T + 0.45 V} -body {
    lassign [square_law] vgs ids
    set fit [fs::lawfit::fit $vgs $ids 1 2]
    lassign [dict get $fit window] lo hi
    list [near $lo 0.6 1e-6] [near $hi 0.9 1e-6] [dict get $fit iterations]
} -result {equal equal 2}

test lawfit-fit-unequal {lists of unequal length} -body {
    fs::lawfit::fit {0.7 0.8 0.9} {1e-5 2e-5} 1 2
} -returnCodes error -result "3 gate voltages for 2 currents"

test lawfit-fit-garbled {a value that is not a number} -body {
    lassign [square_law] vgs ids
    fs::lawfit::fit $vgs [lreplace $ids 70 70 1.2e-4x] 1 2
} -returnCodes error -result "ids value '1.2e-4x' is not a number"

test lawfit-fit-few {three points in the first window} -body {
    fs::lawfit::fit {0.3 0.5 0.7 0.9 1.1 1.3 1.5} {0 1e-6 2e-5 1e-4 2e-4 4e-4 6e-4} 1 2
} -returnCodes error -result "3 points between 0.6000 and 1.2000 V, fewer than 5"

# CONSTANTS FILE
test lawfit-read-good {two devices, each sorted by L, mu_cox in A/V^2} -body {
    set constants [fs::lawfit::read [file join $cases good.csv]]
    set nfet [dict get $constants sky130_fd_pr__nfet_01v8]
    list [dict keys $constants] [lmap row $nfet {lindex $row 0}] \
        [near [lindex $nfet 0 1] 180e-6] [lindex $nfet 0 2]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {0.5 1.0 2.0} equal 0.6}

test lawfit-read-garbled {a garbled value names its line} -body {
    fs::lawfit::read [file join $cases garbled.csv]
} -returnCodes error -match glob -result "*garbled.csv:4: mu_cox_ua_v2 is '2O0.00'"

test lawfit-read-short {a row short of a value names its line} -body {
    fs::lawfit::read [file join $cases short.csv]
} -returnCodes error -match glob -result "*short.csv:4: 7 values for 8 columns"

test lawfit-read-column {a header without the threshold} -body {
    fs::lawfit::read [file join $cases nocolumn.csv]
} -returnCodes error -match glob -result "*nocolumn.csv:2: no column vt_v"

test lawfit-read-generated {a first line that does not say the file is generated} -body {
    fs::lawfit::read [file join $cases notgenerated.csv]
} -returnCodes error -match glob -result "*notgenerated.csv:1: first line does not say the file is generated"

test lawfit-read-absent {no file} -body {
    fs::lawfit::read [file join $cases absent.csv]
} -returnCodes error -match glob -result "no constants file *absent.csv"

# INTERPOLATION IN L
test lawfit-at-grid {exact at a grid point} -body {
    set point [fs::lawfit::at [file join $cases good.csv] sky130_fd_pr__nfet_01v8 1]
    list [near [dict get $point mu_cox] 200e-6] [dict get $point vt]
} -result {equal 0.5}

# A quarter of the way from L 1 to 2 um: 200 + 0.25 * 20 uA/V^2, 0.5 - 0.25 * 0.04 V
test lawfit-at-between {linear between two grid points} -body {
    set point [fs::lawfit::at [file join $cases good.csv] sky130_fd_pr__nfet_01v8 1.25]
    list [near [dict get $point mu_cox] 205e-6] [near [dict get $point vt] 0.49]
} -result {equal equal}

test lawfit-at-below {just below the least L} -body {
    fs::lawfit::at [file join $cases good.csv] sky130_fd_pr__nfet_01v8 0.4999
} -returnCodes error -match glob -result "L 0.4999 um of sky130_fd_pr__nfet_01v8 is outside the fitted range 0.5 to 2.0 um in *"

test lawfit-at-above {just above the greatest L} -body {
    fs::lawfit::at [file join $cases good.csv] sky130_fd_pr__pfet_01v8 1.0001
} -returnCodes error -match glob -result "L 1.0001 um of sky130_fd_pr__pfet_01v8 is outside the fitted range 0.5 to 1.0 um in *"

test lawfit-at-device {a device the file has not} -body {
    fs::lawfit::at [file join $cases good.csv] nokit_fet 1
} -returnCodes error -match glob -result "no device nokit_fet in *good.csv"

# AGAINST NGSPICE
# The committed constants at L 1 um predict the current at 0.3 V of overdrive,
# which a direct operating point of the same device must match within 5 %.
proc operating_point {device deck} {
    global table scratch cases
    set point [fs::lawfit::at $table $device 1]
    set vgs [expr {[dict get $point vt] + 0.3}]
    set predicted [expr {[dict get $point mu_cox] / 2 * 2 / 1 * 0.3 ** 2 * 1e6}]
    set figures [fs::ngspice::run [file join $scratch $deck] [file join $cases $deck.sp] \
        [list process tt temp 27 vgs [format %.4f $vgs]]]
    set simulated [fs::ngspice::figure $figures id_ua [file join $scratch $deck]]
    set error [expr {$predicted / $simulated - 1}]
    expr {abs($error) <= 0.05 ? "within 5 %" : "[format %.1f [expr {100 * $error}]] % off"}
}

test lawfit-op-nfet {nfet_01v8 at L 1 um against its operating point} -body {
    operating_point sky130_fd_pr__nfet_01v8 op_nfet
} -result "within 5 %"

test lawfit-op-pfet {pfet_01v8 at L 1 um against its operating point} -body {
    operating_point sky130_fd_pr__pfet_01v8 op_pfet
} -result "within 5 %"

# REBUILD
test lawfit-rebuild {the committed table is what the generator writes now} -body {
    set rebuilt [file join $scratch squarelaw.csv]
    exec [info nameofexecutable] [file join $root tables sky130 fit_squarelaw.tcl] \
        -out $rebuilt -runs [file join $scratch runs] 2>@1
    set files {}
    foreach path [list $table $rebuilt] {
        set fh [open $path rb]
        lappend files [read $fh]
        close $fh
    }
    expr {[lindex $files 0] eq [lindex $files 1] ? "same bytes" : "differs from $rebuilt"}
} -result "same bytes"

cleanupTests
