package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cell [file join $root designs ota_degen ota_degen_core.spice]
set scratch [file join $root build tests core_methods]

# BENCH RUNS AT TT
# The benches on the schematic, run here through fs::ngspice, and the DC transfer
# of the same cell at the degeneration gate that core_gm tuned.
set point [dict merge [fs::ngspice::corner tt] {vdd 1.80}]
set gm_run [fs::ngspice::run [file join $scratch gm] [file join $root benches core_gm.sp] $point [list $cell]]

# The HD3 bench is run once more with its signal at 1 kHz, where the cell is
# quasi-static, so that the DC transfer must give the same HD3. At 100 kHz the
# cell's own dynamics add about 3 dB, which the DC transfer cannot show.
set fh [open [file join $root benches core_hd3.sp]]
set text [read $fh]
close $fh
foreach {old new} {
    ".param ip=4.6u vpk=0.1 fin=100k" ".param ip=4.6u vpk=0.1 fin=1k"
} {
    if {[string first $old $text] < 0} {error "core_hd3.sp has no '$old' to slow down"}
    set text [string map [list $old $new] $text]
}
file mkdir $scratch
set fh [open [file join $scratch hd3_1khz.sp] w]
puts -nonewline $fh $text
close $fh
set hd3_run [fs::ngspice::run [file join $scratch hd3] [file join $scratch hd3_1khz.sp] $point [list $cell]]
set bias_run [fs::ngspice::run [file join $scratch bias] [file join $root benches core_bias.sp] $point [list $cell]]
fs::ngspice::run [file join $scratch margins] [file join $root benches core_margins.sp] $point [list $cell]
set vdeg [dict get $gm_run vdeg_v]
fs::ngspice::run [file join $scratch transfer] [file join $root tests cases core transfer.sp] \
    [dict merge $point [list vdeg_set $vdeg]] [list $cell]
set rows [fs::measure::read_columns [file join $scratch transfer transfer.txt] 2]
set fit [fs::measure::odd_fit [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}]]

puts [format "core at tt: .ac Gm %.3f uS, DC slope %.3f uS, FFT HD3 at 1 kHz %.2f dB, DC fit HD3 %.2f dB" \
    [dict get $gm_run gm_us] [expr {[dict get $fit a1] * 1e6}] [dict get $hd3_run hd3_db] [fs::measure::hd3_db $fit 0.1]]

# GM
# The .ac Gm at 100 kHz against the slope of the DC transfer at zero input
test core-gm-slope {.ac Gm agrees with the DC slope within 2 %} -body {
    set slope [expr {[dict get $fit a1] * 1e6}]
    set ac [dict get $gm_run gm_us]
    expr {[fs::measure::relative $ac $slope] < 0.02 ? "agree" : "ac $ac uS, slope $slope uS"}
} -result agree

# HD3
# The FFT HD3 at 100 mV peak against the third harmonic of the odd fit of the
# DC transfer over the same swing. A factor of 2 in the third harmonic is 6 dB.
test core-hd3-fit {FFT HD3 at 1 kHz agrees with the DC fit within 1 dB} -body {
    set fitted [fs::measure::hd3_db $fit 0.1]
    set fft [dict get $hd3_run hd3_db]
    expr {abs($fitted - $fft) < 1.0 ? "agree" : "fft $fft dB, fit $fitted dB"}
} -result agree

test core-gm-sense {the DC slope has the sign of the definition} -body {
    expr {[dict get $fit a1] > 0}
} -result 1

# HEADROOM
# The margins come from the models' V_DS and V_dsat. Node voltages give V_DS a
# second way (follower: gate of the feedback device less the source; feedback
# device: the source), so the V_dsat that each margin implies must be positive
# and below V_DS. A margin taken the wrong way round gives neither.
test core-headroom-follower {follower margin implies a V_dsat inside V_DS} -body {
    set vds [expr {[dict get $bias_run vgate_v] - [dict get $bias_run vsource_v]}]
    set vdsat [expr {$vds - [dict get $bias_run follower_margin_trough_v]}]
    expr {$vdsat > 0.02 && $vdsat < $vds ? "inside" : "V_DS $vds V, implied V_dsat $vdsat V"}
} -result inside

test core-headroom-feedback {feedback margin implies a V_dsat inside V_DS} -body {
    set vds [dict get $bias_run vsource_v]
    set vdsat [expr {$vds - [dict get $bias_run feedback_margin_trough_v]}]
    expr {$vdsat > 0.02 && $vdsat < $vds ? "inside" : "V_DS $vds V, implied V_dsat $vdsat V"}
} -result inside

# The operating-point tables that make core reads on the extracted netlist give,
# on the schematic, the margins that core_bias probes by device name.
test core-headroom-tables {margins from the tables equal the probed ones within 1 mV} -body {
    set schematic [fs::headroom::read_instances $cell ota_degen_core]
    source [file join $root benches core_roles.tcl]
    set roles [fs::headroom::roles $schematic $schematic $core_roles]
    set tables [fs::headroom::read_show [file join $scratch margins run.log]]
    set least [fs::headroom::margins [dict get $tables trough] $roles]
    set pairs [list \
        [expr {min([dict get $least source], [dict get $least mirror], [dict get $least load])}] [dict get $bias_run headroom_trough_v] \
        [dict get $least follower] [dict get $bias_run follower_margin_trough_v] \
        [dict get $least feedback] [dict get $bias_run feedback_margin_trough_v]]
    set worst 0
    foreach {table probe} $pairs {set worst [expr {max($worst, abs($table - $probe))}]}
    expr {$worst < 1e-3 ? "agree" : "differ by $worst V: $pairs"}
} -result agree

# The loads and mirrors sit at the 0.9 V outputs, so no margin can pass 0.9 V
test core-headroom-outputs {source, mirror and load margin lies below the output's 0.9 V} -body {
    set margin [dict get $bias_run headroom_trough_v]
    expr {$margin > 0 && $margin < 0.9 ? "below" : "margin $margin V"}
} -result below

# The transfer deck takes its gate from the test. Without it the run must fail
# rather than fall back on a gate of its own.
test core-transfer-needs-gate {the DC transfer without vdeg_set fails} -body {
    fs::ngspice::run [file join $scratch transfer_nogate] [file join $root tests cases core transfer.sp] $point [list $cell]
} -returnCodes error -match glob -result "ngspice run in *transfer_nogate failed:*"

cleanupTests
