package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cell [file join $root designs ota_degen ota_degen_core.spice]
set scratch [file join $root build tests bench_fvf]
file delete -force $scratch
file mkdir $scratch
set fs::store::sizes [file join $scratch kept]
set fs::store::netlists [file join $scratch designs]

proc text_of {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# A design of the fvf form, with the follower current at 5 uA in place of the
# benches' 4.6 uA so that the bias can be traced into the runs
set design [dict create block ota topology degen form fvf kit sky130 netlist $cell \
    bias {current 5e-6 model sky130_fd_pr__pfet_01v8 w 6 l 9 nf 3} \
    request {gm 1e-4 vin_pk 0.1 hd3 -50 ibias 2e-5 lmin 1 kit sky130} amplitude 0.1]

proc with_design {changed script} {
    fs::simulated::record $changed
    try {
        return [uplevel 1 $script]
    } finally {
        fs::simulated::record $::design
    }
}

# REFUSED DESIGNS AND OPTIONS
foreach {name path value pattern} {
    nokit kit nokit "unknown kit 'nokit' (known: sky130)"
    nfet bias {current 5e-6 model sky130_fd_pr__nfet_01v8 w 6 l 9 nf 3} "fs::bench ota degen: the vbp diode must stay a sky130_fd_pr__pfet_01v8, not sky130_fd_pr__nfet_01v8"
    bias_garbled bias {current 5x model sky130_fd_pr__pfet_01v8 w 6 l 9 nf 3} "fs::bench ota degen: bias current '5x' is not a number"
    gm_slip {request gm} 100 "fs::bench ota degen: Gm 100 lies outside 1e-06 to 0.01 S"
    amplitude_garbled amplitude 0.1V "fs::bench ota degen: amplitude '0.1V' is not a number"
} {
    test bench_fvf-design-$name "a design with $path $value is refused before any run" -body {
        set changed $design
        dict set changed {*}$path $value
        with_design $changed {fs::bench ota degen -corners tt -dir [file join $scratch refused]}
    } -returnCodes error -result $pattern
}

test bench_fvf-design-no-gm {a design whose request has no Gm is refused} -body {
    set changed $design
    dict unset changed request gm
    with_design $changed {fs::bench ota degen -corners tt -dir [file join $scratch refused]}
} -returnCodes error -result "fs::bench ota degen: the design has no request gm"

test bench_fvf-design-topology {the fvf form on another topology is refused} -body {
    set changed $design
    dict set changed topology basic
    set code [catch {with_design $changed {fs::bench ota basic -corners tt -dir [file join $scratch refused]}} message]
    fs::simulated::forget basic
    list $code $message
} -result {1 {fs::bench ota degen: the fvf form is a degen stage, not basic}}

fs::simulated::record $design

foreach {name arguments pattern} {
    one_sample {-mc 1} "fs::bench: -mc '1' must be a whole number of at least 2"
    no_samples {-mc 0} "fs::bench: -mc '0' must be a whole number of at least 2"
    option {-samples 2} "fs::bench: unknown option '-samples' (known: -corners, -mc, -seed, -jobs, -dir, -frequency)"
    corner {-corners {tt nokit}} "unknown corner 'nokit' (known: tt, ss, ff, sf, fs)"
    frequency {-frequency 100} "fs::bench: -frequency 100 is not a plausible signal frequency (100k is 100 kHz)"
} {
    test bench_fvf-options-$name "fs::bench refuses $arguments on an fvf design" -body {
        fs::bench ota degen {*}$arguments -dir [file join $scratch refused]
    } -returnCodes error -result $pattern
}

test bench_fvf-refused-no-runs {no refused call wrote a run folder} -body {
    file exists [file join $scratch refused]
} -result 0

# LIVE RUN AT TT
set jobs [expr {min(4, [fs::ngspice::cores])}]
set live [file join $scratch live]
set live_status [catch {fs::bench ota degen -corners tt -mc 2 -seed 7 -jobs $jobs -dir $live} live_result]
if {!$live_status} {
    set fh [open [file join $scratch table.txt] w]
    puts $fh [fs::stage::table $live_result]
    close $fh
}

# The figure of a row of the printed table, which must be a plain number
proc row {table label} {
    if {![regexp -line "^  [string map {. \\.} $label] +(\\S+)$" $table -> value]} {
        error "no row '$label' in the table"
    }
    if {![fs::number $value]} {
        error "row '$label' holds '$value', not a number"
    }
    return $value
}

test bench_fvf-live-table {the table at tt holds numbers in plausible ranges} -body {
    if {$live_status} {
        error $live_result
    }
    set table [fs::stage::table $live_result]
    set gm [row $table gm_us]
    set vdeg [row $table vdeg_v]
    set hd3 [row $table hd3_db]
    set mean [row $table "vos mean mV"]
    set sigma [row $table "vos sigma mV"]
    set three [row $table "vos 3 sigma mV"]
    set worst [row $table "vos worst mV"]
    set least [row $table "psrr least dB"]
    set median [row $table "psrr median dB"]
    list [expr {$gm >= 99 && $gm <= 101}] [expr {$vdeg > 0.3 && $vdeg < 1.8}] [expr {$hd3 > -80 && $hd3 < -50}] \
        [expr {abs($mean) < 5}] [expr {$sigma > 0 && $sigma < 5}] [expr {abs($three - 3 * $sigma) < 0.003}] \
        [expr {abs($worst - abs($mean) - $three) < 0.002}] [expr {$least > 60 && $least <= $median}] \
        [row $table "vos samples"] [regexp {mismatch, 2 samples a corner, seeds 7 to 8} $table]
} -result {1 1 1 1 1 1 1 1 2 1}

# The follower sources copy vbp, so the cell's 37.08 uA at 4.6 uA scales to about
# 40.3 uA at 5 uA
test bench_fvf-live-bias {the design's 5 uA reaches every run and moves the supply current} -body {
    if {$live_status} {
        error $live_result
    }
    set idd [row [fs::stage::table $live_result] idd_ua]
    set decks [list [file join $live tt core_gm deck.sp] [file join $live tt core_hd3 deck.sp] \
        [file join $live tt mismatch_core seed_7 deck.sp] [file join $live tt mismatch_core seed_8 deck.sp]]
    list [expr {$idd > 39.5 && $idd < 41.5}] \
        [lmap deck $decks {regexp -all -line {^\.param ip=5e-06( vpk=0\.1 fin=100k)?$} [text_of $deck]}] \
        [regexp {vbp from 5 uA into sky130_fd_pr__pfet_01v8 w 6 l 9 nf 3} [fs::stage::table $live_result]]
} -result {1 {1 1 1 1} 1}

test bench_fvf-live-result {the returned dict names what was run} -body {
    if {$live_status} {
        error $live_result
    }
    list [dict get $live_result form] [dict get $live_result corners] [dict get $live_result samples] \
        [dict get $live_result seed] [format %g [dict get $live_result bias current]] [dict get $live_result target] \
        [dict get $live_result amplitude] [lsort [dict keys [dict get $live_result figures tt]]]
} -result {fvf tt 2 7 5e-06 0.0001 0.1 {gm_us hd3_db hd3_fft_points hd3_fundamental_ua hd3_gm_us hd3_vdeg_v idd_ua psrr_least_db psrr_median_db psrr_samples_db vdeg_v vos_3sigma_mv vos_count vos_mean_mv vos_samples_mv vos_sigma_mv vos_worst_mv}}

# The kept design's bias reaches both sides of the stage's compare: the solve and
# the benches each carry the design's 5 uA
test bench_fvf-compare-kept {fs::compare ota degen on the kept 5 uA design predicts and simulates its supply current} -body {
    fs::simulated::record $design
    set comparison [fs::compare ota degen -samples 0 -dir [file join $scratch compare] -jobs [fs::ngspice::cores]]
    set supply [lmap row [dict get $comparison rows] {
        if {[dict get $row name] ne "supply uA" || [dict get $row corner] ne "tt"} continue
        list [dict get $row predicted] [dict get $row simulated]
    }]
    lassign [lindex $supply 0] predicted simulated
    list [format %g [dict get $comparison setting bias current]] [expr {$predicted > 39.5 && $predicted < 41.5}] \
        [expr {$simulated > 39.5 && $simulated < 41.5}] [dict get $comparison misses] \
        [regexp -all -line {^\.param ip=5e-06} [text_of [file join $scratch compare tt core_gm deck.sp]]]
} -result {5e-06 1 1 {} 1}

cleanupTests
