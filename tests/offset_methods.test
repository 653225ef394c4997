package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cell [file join $root designs ota_degen ota_degen_core.spice]
set scratch [file join $root build tests offset_methods]
set point [dict merge [fs::ngspice::corner tt] {vdd 1.80}]
set jobs [expr {min(4, [exec nproc])}]
file mkdir $scratch

# GATE STEPS AT TT
# 1 mV in series with one gate at a time, each run through the offset bench on
# the schematic, nominal models
set rows [fs::mismatch::sensitivities $cell ota_degen_core [file join $root benches mismatch_core.sp] \
    $point [file join $scratch steps] $jobs]
set hand [fs::mismatch::combine [lmap row $rows {list [lindex $row 0] [lindex $row 4] [lindex $row 5]}]]

# SAMPLES AT TT
# The 40 samples that the core_offset row judges, drawn by signoff on the
# schematic, each read from its own run log
set samples [file join $scratch samples]
exec signoff sim [file join $root signoff ota_degen.toml] mismatch_core --corner tt --schematic \
    --samples 40 -j $jobs --out $samples >@ stdout 2>@ stderr
set offsets {}
for {set sample 1} {$sample <= 40} {incr sample} {
    set log [file join $samples spec mismatch_core tt_sample_$sample run.log]
    lassign [fs::ngspice::parse $log] figures errors
    if {[llength $errors]} {error "$log: [join $errors {; }]"}
    lappend offsets [expr {[fs::ngspice::figure $figures vos_mv $log] * 1e-3}]
}
set mean [expr {[tcl::mathop::+ {*}$offsets] / 40.0}]
set sum 0.0
foreach offset $offsets {set sum [expr {$sum + ($offset - $mean) ** 2}]}
set sampled [expr {sqrt($sum / 39.0)}]

puts [format "offset at tt: hand sigma %.3f mV from %d gate steps, sample sigma %.3f mV, mean %.3f mV over 40 samples" \
    [expr {[dict get $hand sigma] * 1e3}] [llength $rows] [expr {$sampled * 1e3}] [expr {$mean * 1e3}]]
foreach {device share} [dict get $hand shares] {
    puts [format "  %-8s %5.1f %%" $device [expr {100 * $share}]]
}

# SIGMA
# The kit draws each device's threshold on its own, so the variances add. A
# factor of 2 in any sigma or a missing device moves the sum by far more.
test offset-hand-sum {the hand sum of gate steps agrees with the samples within 25 %} -body {
    set error [fs::measure::relative [dict get $hand sigma] $sampled]
    expr {$error < 0.25 ? "agree" : "hand [dict get $hand sigma] V, samples $sampled V"}
} -result agree

test offset-every-device {every device of the cell was stepped} -body {
    llength $rows
} -result [dict size [fs::mismatch::devices $cell ota_degen_core]]

# NULL SEARCH
# A follower whose gate sits 5 mV above inp is nulled by an input 5 mV low, so
# the search must give -5 mV. The same offset follows from the output current
# at zero input over Gm, which the bench prints before it searches.
set fh [open $cell]
set text [read $fh]
close $fh
set stepped [file join $scratch follower_5mv.spice]
set fh [open $stepped w]
puts $fh [fs::mismatch::with_step $text ota_degen_core xm1a 5e-3]
close $fh
set null_run [fs::ngspice::run [file join $scratch null] [file join $root benches mismatch_core.sp] $point [list $stepped]]

test offset-null-sense {a follower gate 5 mV high gives an offset of -5 mV within 2 %} -body {
    set vos [dict get $null_run vos_mv]
    expr {abs($vos + 5.0) < 0.1 ? "agree" : "vos $vos mV"}
} -result agree

test offset-null-first-order {the null agrees with -i_o(0)/Gm within 3 %} -body {
    set estimate [expr {-[dict get $null_run io_zero_na] * 1e-9 / ([dict get $null_run gm_us] * 1e-6) * 1e3}]
    set vos [dict get $null_run vos_mv]
    expr {[fs::measure::relative $estimate $vos] < 0.03 ? "agree" : "null $vos mV, first order $estimate mV"}
} -result agree

# PSRR
# The .ac ripple transconductance against a transient with 10 mV of ripple at
# 1 MHz, on a cell made unequal by a 20 mV step in one follower source's gate.
set unequal [file join $scratch source_20mv.spice]
set fh [open $unequal w]
puts $fh [fs::mismatch::with_step $text ota_degen_core xiba 20e-3]
close $fh
set psrr_run [fs::ngspice::run [file join $scratch psrr] [file join $root benches mismatch_core.sp] $point [list $unequal]]
set ripple_run [fs::ngspice::run [file join $scratch ripple] [file join $root tests cases core ripple.sp] \
    [dict merge $point [list vdeg_set [dict get $psrr_run vdeg_v]]] [list $unequal]]

test offset-psrr-transient {the .ac ripple transconductance agrees with the transient within 10 %} -body {
    set ac [dict get $psrr_run gdd_na_per_v]
    set transient [dict get $ripple_run gdd_tran_na_per_v]
    expr {[fs::measure::relative $ac $transient] < 0.1 ? "agree" : "ac $ac nA/V, transient $transient nA/V"}
} -result agree

test offset-psrr-figure {psrr_db is Gm over the ripple transconductance in dB} -body {
    set expected [expr {20 * log10([dict get $psrr_run gm_1meg_us] * 1e3 / [dict get $psrr_run gdd_na_per_v])}]
    expr {abs($expected - [dict get $psrr_run psrr_db]) < 0.01 ? "agree" : "$expected against [dict get $psrr_run psrr_db]"}
} -result agree

cleanupTests
