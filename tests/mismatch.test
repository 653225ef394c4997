package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases mismatch]

proc near {value reference} {
    expr {abs($value - $reference) <= 1e-9 * abs($reference) ? "equal" : "$value against $reference"}
}

# THRESHOLD SIGMA
# Hand arithmetic from the kit's delvto lines: the nfet_01v8 scales its whole
# threshold shift by three geometry factors, the other two add the mismatch term
# after theirs.
test mismatch-sigma-nfet {nfet_01v8 with its geometry factors} -body {
    set w 4.4
    set l 3.55
    near [fs::mismatch::sigma_vt sky130_fd_pr__nfet_01v8 $w $l] \
        [expr {3.356e-3 * (0.008*8/$l + 0.992) * (0.035*7/$w + 0.965) * (0.001*56/($w*$l) + 0.999) / sqrt($w*$l)}]
} -result equal

test mismatch-sigma-lvt {nfet_01v8_lvt without them} -body {
    near [fs::mismatch::sigma_vt sky130_fd_pr__nfet_01v8_lvt 4.4 6] [expr {5.456e-3 / sqrt(4.4*6)}]
} -result equal

test mismatch-sigma-pfet {pfet_01v8 without them} -body {
    near [fs::mismatch::sigma_vt sky130_fd_pr__pfet_01v8 6 9] [expr {5.856e-3 / sqrt(6*9)}]
} -result equal

test mismatch-sigma-zero-width {a width of zero is refused} -body {
    fs::mismatch::sigma_vt sky130_fd_pr__nfet_01v8 0 1
} -returnCodes error -result "sky130_fd_pr__nfet_01v8: w = '0' is not a positive size"

test mismatch-sigma-small-width {the least positive width is taken} -body {
    expr {[fs::mismatch::sigma_vt sky130_fd_pr__pfet_01v8 1e-3 1] > 0.1}
} -result 1

test mismatch-sigma-garbled-size {a size with a unit is refused} -body {
    fs::mismatch::sigma_vt sky130_fd_pr__nfet_01v8 2 1u
} -returnCodes error -result "sky130_fd_pr__nfet_01v8: l = '1u' is not a positive size"

test mismatch-sigma-unknown-model {a model the kit has not is an error} -body {
    fs::mismatch::sigma_vt sky130_fd_pr__nfet_nokit 2 1
} -returnCodes error -match glob -result "*: no delvto for sky130_fd_pr__nfet_nokit"

test mismatch-sigma-no-term {a delvto without AGAUSS is an error} -body {
    fs::mismatch::sigma_vt sky130_fd_pr__nfet_01v8 2 1 "" [file join $cases no_mismatch.spice]
} -returnCodes error -result "sky130_fd_pr__nfet_01v8: its delvto draws no mismatch"

test mismatch-constants-garbled {a garbled constant names its line} -body {
    fs::mismatch::constants [file join $cases garbled_constants.spice]
} -returnCodes error -match glob -result "*garbled_constants.spice:4: sw_mm_vth0_sky130_fd_pr__pfet_01v8 is '5.8x6e-03', not a number"

test mismatch-constants-none {a file without constants is an error} -body {
    fs::mismatch::constants [file join $cases no_constants.spice]
} -returnCodes error -match glob -result "*no_constants.spice holds no sw_mm_vth0 constant"

test mismatch-constants-missing {a missing kit file is an error} -body {
    fs::mismatch::constants [file join $cases nothing.spice]
} -returnCodes error -match glob -result "no kit file *nothing.spice"

test mismatch-constant-absent {a constant the delvto names but the kit lacks is an error} -body {
    set constants [dict create sw_mm_vth0_sky130_fd_pr__nfet_01v8 3.356e-3]
    fs::mismatch::sigma_vt sky130_fd_pr__pfet_01v8 2 1 $constants
} -returnCodes error -result "sky130_fd_pr__pfet_01v8: no constant sw_mm_vth0_sky130_fd_pr__pfet_01v8 in the kit"

# GATE STEP
test mismatch-step {the stepped gate sits behind a source of the step} -body {
    set fh [open [file join $cases cell.spice]]
    set text [read $fh]
    close $fh
    set lines [split [fs::mismatch::with_step $text pair xb 1e-3] \n]
    list [lsearch -inline $lines {xb *}] [lsearch -inline $lines {vxb_step *}] [lsearch -inline $lines {xa *}]
} -result {{xb outn xb_stepped_gate tail vss sky130_fd_pr__nfet_01v8 w=4 l=1} {vxb_step xb_stepped_gate inn dc 1e-3} {xa outp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1}}

test mismatch-step-missing {a device the cell has not is an error} -body {
    fs::mismatch::with_step ".subckt pair a b\nxa a b a a m w=1 l=1\n.ends" pair xc 1e-3
} -returnCodes error -result "pair has 0 devices named xc, not one"

test mismatch-step-other-cell {a device of another subcircuit is not stepped} -body {
    fs::mismatch::with_step ".subckt other a b\nxa a b a a m w=1 l=1\n.ends" pair xa 1e-3
} -returnCodes error -result "pair has 0 devices named xa, not one"

test mismatch-devices {sizes of every device} -body {
    fs::mismatch::devices [file join $cases cell.spice] pair
} -result {xa {sky130_fd_pr__nfet_01v8 4 1} xb {sky130_fd_pr__nfet_01v8 4 1}}

test mismatch-devices-size {a device without its length is an error} -body {
    fs::mismatch::devices [file join $cases nosize.spice] pair
} -returnCodes error -match glob -result "*nosize.spice: xa has no l"

# SHARES
test mismatch-combine-orders {the largest share comes first whatever the order of the rows} -body {
    set rows {{xa 1.0 3e-3} {xb -0.5 2e-3} {xc 2.0 0.4e-3}}
    set forward [fs::mismatch::combine $rows]
    set backward [fs::mismatch::combine [lreverse $rows]]
    list [near [dict get $forward sigma] [expr {sqrt(9e-6 + 1e-6 + 0.64e-6)}]] \
        [dict keys [dict get $forward shares]] [dict keys [dict get $backward shares]] \
        [near [dict get $forward shares xa] [expr {9.0 / 10.64}]]
} -result {equal {xa xb xc} {xa xb xc} equal}

test mismatch-combine-garbled {a garbled sensitivity is an error} -body {
    fs::mismatch::combine {{xa 1.x 3e-3}}
} -returnCodes error -result "xa: '1.x' is not a number"

test mismatch-combine-negative {a negative sigma is an error} -body {
    fs::mismatch::combine {{xa 1.0 -1e-3}}
} -returnCodes error -result "xa: negative sigma -1e-3"

test mismatch-combine-empty {no rows is an error} -body {
    fs::mismatch::combine {}
} -returnCodes error -result "no device to combine"

test mismatch-combine-zero {no device that moves the offset is an error} -body {
    fs::mismatch::combine {{xa 0.0 1e-3}}
} -returnCodes error -result "no device moves the offset"

cleanupTests
