package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cell [file join $root designs ota_degen ota_degen_core.spice]
set cases [file join $root tests cases stage]
set scratch [file join $root build tests stage]
file delete -force $scratch
file mkdir $scratch

proc text_of {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Lines of OLD and NEW that differ, as {old new} pairs; the line counts must agree
proc changes {old new} {
    set before [split $old \n]
    set after [split $new \n]
    if {[llength $before] != [llength $after]} {
        return "[llength $before] lines became [llength $after]"
    }
    set pairs {}
    foreach line $before changed $after {
        if {$line ne $changed} {
            lappend pairs [list $line $changed]
        }
    }
    return $pairs
}

# SLOWED DECK
test stage-slowed-hd3 {core_hd3 at 1 kHz changes fin and the three ac lines alone} -body {
    set deck [file join $root benches core_hd3.sp]
    set text [text_of $deck]
    changes $text [fs::stage::slowed $text 1k $deck]
} -result [list \
    {{.param ip=4.6u vpk=0.1 fin=100k} {.param ip=4.6u vpk=0.1 fin=1000}} \
    {{ac lin 1 100k 100k} {ac lin 1 1000 1000}} \
    {{ac lin 1 100k 100k} {ac lin 1 1000 1000}} \
    {{    ac lin 1 100k 100k} {    ac lin 1 1000 1000}}]

test stage-slowed-gm {core_gm, which has no signal, changes its three ac lines alone} -body {
    set deck [file join $root benches core_gm.sp]
    set text [text_of $deck]
    changes $text [fs::stage::slowed $text 1e3 $deck]
} -result [list \
    {{ac lin 1 100k 100k} {ac lin 1 1000 1000}} \
    {{ac lin 1 100k 100k} {ac lin 1 1000 1000}} \
    {{    ac lin 1 100k 100k} {    ac lin 1 1000 1000}}]

test stage-slowed-mismatch {mismatch_core's decade sweep is refused} -body {
    set deck [file join $root benches mismatch_core.sp]
    fs::stage::slowed [text_of $deck] 1k $deck
} -returnCodes error -match glob -result "*benches/mismatch_core.sp:*: 'ac dec 1 100k 1meg' is not an ac line at 100 kHz alone*"

foreach {name pattern} {
    no_fin "*decks/no_fin.sp: no .param with fin=100k to slow to 1000 Hz"
    fin_200k "*decks/fin_200k.sp:2: fin is 200k, not 100k"
    no_ac "*decks/no_ac.sp: no ac line (ac lin 1 100k 100k) to slow to 1000 Hz"
    fixed_sine "*decks/fixed_sine.sp:3: 'vinp * 100k)' is a sine source whose frequency is not {fin}"
    ac_dec "*decks/ac_dec.sp:6: 'ac dec 1 100k 1meg' is not an ac line at 100 kHz alone*"
    stray_100k "*decks/stray_100k.sp:7: 'let period = 1/100k' names 100 kHz where this copy does not change it"
} {
    test stage-slowed-$name "a deck '$name' is refused by name" -body {
        set deck [file join $cases decks $name.sp]
        fs::stage::slowed [text_of $deck] 1k $deck
    } -returnCodes error -match glob -result $pattern
}

test stage-slowed-frequency {a garbled frequency is refused} -body {
    fs::stage::slowed [text_of [file join $root benches core_gm.sp]] 1kHz core_gm.sp
} -returnCodes error -result "core_gm.sp: '1kHz' is not a frequency to slow to"

# RUN FOLDERS
test stage-collect-good {a good set of two corners and three samples} -body {
    set figures [fs::stage::collect [file join $cases good] {tt ss} 3 1]
    set tt [dict get $figures tt]
    set ss [dict get $figures ss]
    list [dict keys $figures] [dict get $tt gm_us] [dict get $tt vdeg_v] [dict get $tt idd_ua] \
        [dict get $tt hd3_db] [dict get $tt hd3_vdeg_v] [dict get $ss hd3_db] [dict get $tt vos_samples_mv] \
        [format %.6f [dict get $tt vos_mean_mv]] [format %.6f [dict get $tt vos_sigma_mv]] \
        [format %.6f [dict get $tt vos_3sigma_mv]] [format %.6f [dict get $tt vos_worst_mv]] [dict get $tt vos_count] \
        [format %.6f [dict get $ss vos_mean_mv]] [format %.6f [dict get $ss vos_sigma_mv]]
} -result {{tt ss} 100 0.7668 37.0792 -63.3671 0.7668 -61.1 {0.5 -1.0 2.0} 0.500000 1.500000 4.500000 5.000000 3 0.250000 1.000000}

test stage-collect-frequency {the good set read as a 1 kHz run fails on both benches} -body {
    fs::stage::collect [file join $cases good] tt 3 1 1e3
} -returnCodes error -match glob -result "*good/tt/core_gm: an .ac ran at 1.00000e+05 Hz, not 1000\n*good/tt/core_hd3: an .ac ran at 1.00000e+05 Hz, not 1000; the FFT window of 128 points over 9.92188e-06 s is one period of 99999.9 Hz, not 1000"

foreach {name pattern} {
    error "*error/tt/core_hd3: doAnalyses: TRAN:  Timestep too small*"
    missing "*missing/tt/core_gm: no 'idd_ua'"
    garbled "*garbled/tt/core_hd3: unparsed figure: hd3_db = nan; no 'hd3_db'"
    sample_missing "*sample_missing/tt/mismatch_core/seed_2: no log *sample_missing/tt/mismatch_core/seed_2/run.log*"
    equal_samples "*equal_samples/tt/mismatch_core: every sample gives vos_mv = 0.5, so no mismatch was drawn"
} {
    test stage-collect-$name "a set '$name' fails in one folder, by name" -body {
        fs::stage::collect [file join $cases $name] tt 3 1
    } -returnCodes error -match glob -result "stage runs failed in 1 folders:\n  $pattern"
}

test stage-collect-more-samples {asking for a fourth sample fails on its folder} -body {
    fs::stage::collect [file join $cases good] tt 4 1
} -returnCodes error -match glob -result "*good/tt/mismatch_core/seed_4: no log*"

# STATISTICS
# 1, 2 and 4: mean 7/3, squared deviations 16/9, 1/9 and 25/9, so the sample
# variance is (42/9)/2 = 7/3
foreach {name values} {rising {1 2 4} falling {4 2 1}} {
    test stage-statistics-$name "mean and sample sigma of $values" -body {
        set spread [fs::stage::statistics $values]
        list [expr {abs([dict get $spread mean] - 7.0 / 3) < 1e-12}] \
            [expr {abs([dict get $spread sigma] - sqrt(7.0 / 3)) < 1e-12}] \
            [expr {abs([dict get $spread three_sigma] - 3 * sqrt(7.0 / 3)) < 1e-12}] \
            [dict get $spread count]
    } -result {1 1 1 3}
}

test stage-statistics-one {one value has no sample sigma} -body {
    fs::stage::statistics {0.5}
} -returnCodes error -result "a sample sigma needs two values or more, not 1"

# REPORT
test stage-report {the good set's table} -body {
    fs::stage::report [fs::stage::collect [file join $cases good] {tt ss} 3 1]
} -result [join {
    {                        tt        ss}
    {gm_us               100.00    100.00}
    {vdeg_v               0.767     0.952}
    {idd_ua               37.08     37.20}
    {hd3_db               -63.4     -61.1}
    {vos mean mV          0.500     0.250}
    {vos sigma mV         1.500     1.000}
    {vos 3 sigma mV       4.500     3.000}
    {vos worst mV         5.000     3.250}
    {vos samples              3         3}
} \n]

# OPTIONS
foreach {name arguments pattern} {
    one_sample {-samples 1} "*-samples 1 gives no sample sigma*"
    twice {-corners {tt tt}} "*corner tt given twice"
    corner {-corners nokit} "unknown corner 'nokit'*"
    frequency {-frequency 100} "*-frequency 100 is not a plausible signal frequency*"
    option {-sample 2} "*unknown option '-sample'*"
} {
    test stage-options-$name "simulate refuses $arguments before any run" -body {
        fs::stage::simulate $cell [file join $scratch refused] {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

test stage-options-netlist {simulate refuses a missing netlist} -body {
    fs::stage::simulate [file join $cases absent.spice] [file join $scratch refused] -corners tt
} -returnCodes error -match glob -result "*no netlist *absent.spice"

# LIVE RUNS AT TT
set jobs [expr {min(4, [fs::ngspice::cores])}]
set live [file join $scratch live]
set live_status [catch {fs::stage::simulate $cell $live -corners tt -samples 2 -jobs $jobs} live_figures]

test stage-live {the drawn stage at tt sits near its signoff figures} -body {
    if {$live_status} {
        error $live_figures
    }
    set figures [dict get $live_figures tt]
    list [expr {[dict get $figures gm_us] >= 99 && [dict get $figures gm_us] <= 101}] \
        [expr {[dict get $figures idd_ua] >= 36 && [dict get $figures idd_ua] <= 38}] \
        [expr {[dict get $figures hd3_db] < -55}] [dict get $figures vos_count] \
        [expr {[dict get $figures vos_sigma_mv] > 0}]
} -result {1 1 1 2 1}

test stage-live-seeds {each sample ran tt_mm at its own seed} -body {
    lmap seed {1 2} {
        set deck [text_of [file join $live tt mismatch_core seed_$seed deck.sp]]
        list [regexp {\n\.lib "[^"]*sky130\.lib\.spice" tt_mm\n} $deck] [regexp "\n\\.option seed=$seed\n" $deck]
    }
} -result {{1 1} {1 1}}

# At 1 kHz the cell is quasi-static, and the DC transfer gives -73.7 dB at tt
set slow [file join $scratch slow]
set slow_status [catch {fs::stage::simulate $cell $slow -corners tt -samples 0 -jobs $jobs -frequency 1k} slow_figures]

test stage-live-slowed {core_gm and core_hd3 at 1 kHz from copies in the run folder} -body {
    if {$slow_status} {
        error $slow_figures
    }
    set figures [dict get $slow_figures tt]
    set hd3 [text_of [file join $slow tt core_hd3 deck.sp]]
    list [lsort [glob -tails -directory [file join $slow slowed] *]] \
        [regexp -all -line {^\s*ac lin 1 1000 1000$} $hd3] [regexp -all {100k} $hd3] \
        [regexp -line {^\.param ip=4\.6u vpk=0\.1 fin=1000$} $hd3] \
        [expr {abs([dict get $figures hd3_db] + 73.7) < 1.0}] [dict exists $figures vos_count]
} -result {{core_gm.sp core_hd3.sp} 3 0 1 1 0}

test stage-live-benches {the benches are left at 100 kHz} -body {
    list [regexp -line {^\.param ip=4\.6u vpk=0\.1 fin=100k$} [text_of [file join $root benches core_hd3.sp]]] \
        [regexp -all -line {^\s*ac lin 1 100k 100k$} [text_of [file join $root benches core_gm.sp]]]
} -result {1 3}

cleanupTests
