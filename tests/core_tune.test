package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cell [file join $root designs ota_degen ota_degen_core.spice]
set scratch [file join $root build tests core_tune]

# RUNS AT TT
# core_tune on the schematic, the DC transfer of the same cell at each gate it
# found, and the tuning study's deck on the study's copy of the cell.
set point [dict merge [fs::ngspice::corner tt] {vdd 1.80}]
set tune [fs::ngspice::run [file join $scratch tune] [file join $root benches core_tune.sp] $point [list $cell]]
set slopes [dict create]
foreach target {80 121} {
    set vdeg [dict get $tune vdeg_${target}_v]
    set dir [file join $scratch transfer_$target]
    fs::ngspice::run $dir [file join $root tests cases core transfer.sp] \
        [dict merge $point [list vdeg_set $vdeg]] [list $cell]
    set rows [fs::measure::read_columns [file join $dir transfer.txt] 2]
    set fit [fs::measure::odd_fit [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}]]
    dict set slopes $target [expr {[dict get $fit a1] * 1e6}]
}
set hd3 [fs::ngspice::run [file join $scratch hd3] [file join $root benches core_hd3.sp] $point [list $cell]]
set gm [fs::ngspice::run [file join $scratch gm] [file join $root benches core_gm.sp] $point [list $cell]]
set study_cells [list [file join $root study tuning core.spice] [file join $root study tuning native.spice]]
set study [dict create]
foreach {name process vdd temp scale} {tt tt 1.80 27 1.0 ss_rhigh ss 1.62 100 0.87} {
    dict set study $name [fs::ngspice::run [file join $scratch study_$name] [file join $root study tuning tune.sp] \
        [dict create process $process temp $temp vdd $vdd bias_scale $scale celsius $temp] $study_cells]
}
puts [format "core_tune at tt: vdeg %.4f and %.4f V, DC slopes %.2f and %.2f uS" \
    [dict get $tune vdeg_80_v] [dict get $tune vdeg_121_v] [dict get $slopes 80] [dict get $slopes 121]]

# GM AT THE GATES FOUND
# A gate that tunes to the wrong target, or a swapped pair, is far outside 2 %.
test core-tune-slope {the DC slope at each gate is the target within 2 %} -body {
    set out {}
    foreach target {80 121} {
        set slope [dict get $slopes $target]
        lappend out [expr {[fs::measure::relative $slope $target] < 0.02 ? "agree" : "$target uS: slope $slope uS"}]
    }
    set out
} -result {agree agree}

test core-tune-sense {more Gm needs a higher gate, and room is vdd less the gate} -body {
    list [expr {[dict get $tune vdeg_121_v] > [dict get $tune vdeg_80_v]}] \
        [expr {abs([dict get $tune room_121_v] + [dict get $tune vdeg_121_v] - 1.80) < 1e-4}] \
        [expr {abs([dict get $tune room_80_v] + [dict get $tune vdeg_80_v] - 1.80) < 1e-4}]
} -result {1 1 1}

# STUDY DECK
# The study's copy of the cell and its own bench give the same gates within 2 mV.
test core-tune-study {the tuning study finds the gates that core_tune finds} -body {
    set out {}
    foreach target {80 121} {
        set bench [dict get $tune vdeg_${target}_v]
        set deck [dict get $study tt vdeg_at_$target]
        lappend out [expr {abs($bench - $deck) < 2e-3 ? "agree" : "$target uS: bench $bench V, study $deck V"}]
    }
    set out
} -result {agree agree}

# The study's HD3 at 100 uS and its supply current against core_hd3 and core_gm.
# Their benches differ in how the input is driven, so the HD3 is held to 0.5 dB,
# well inside the 6 dB of a factor of 2 in the third harmonic.
test core-tune-study-hd3 {the tuning study's HD3 and idd at tt match the core benches} -body {
    set bench [dict get $hd3 hd3_db]
    set deck [dict get $study tt hd3_at_100]
    set supply [dict get $gm idd_ua]
    set drawn [dict get $study tt idd_ua]
    list [expr {abs($bench - $deck) < 0.5 ? "agree" : "bench $bench dB, study $deck dB"}] \
        [expr {[fs::measure::relative $drawn $supply] < 0.01 ? "agree" : "bench $supply uA, study $drawn uA"}]
} -result {agree agree}

# The card's law by hand, tnom 25 C, taken to 27 C at the same sheet:
# ss_rhigh has a sheet of 2000/0.87 = 2298.85 ohm/sq and tc1 = -1.47e-3 - 5e-7 * 2298.85
# = -2.61943e-3 per K. At 100 C, 1 + tc1 * 75 + 2.7e-6 * 75^2 = 0.818731; at 27 C,
# 1 + tc1 * 2 + 2.7e-6 * 4 = 0.994772. Their ratio is 0.823033, and with the sheet
# 2298.85/2000 = 1.149425 the resistor factor is 0.946015. At tt, 27 C, it is 1.
test core-tune-poly-law {the study's poly factor against the card's law by hand} -body {
    list [expr {abs([dict get $study ss_rhigh rpoly] - 0.946015) < 1e-4}] \
        [expr {abs([dict get $study tt rpoly] - 1.0) < 1e-9}]
} -result {1 1}

cleanupTests
