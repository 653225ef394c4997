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

# ADAPTED DECK
set design {current 5u model sky130_fd_pr__pfet_01v8 w 7 l 8 nf 4}

test stage-adapted-gm {core_gm takes the design's bias, diode and Gm on exactly three lines} -body {
    set deck [file join $root benches core_gm.sp]
    set text [text_of $deck]
    changes $text [fs::stage::adapted $text $design 120e-6 0.15 $deck]
} -result [list \
    {{.param ip=4.6u} {.param ip=5e-06}} \
    {{xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3} {xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=7 l=8 nf=4}} \
    {{let target = 100e-6} {let target = 0.00012}}]

test stage-adapted-hd3 {core_hd3 also takes the amplitude, on its .param line} -body {
    set deck [file join $root benches core_hd3.sp]
    set text [text_of $deck]
    changes $text [fs::stage::adapted $text $design 120e-6 0.15 $deck]
} -result [list \
    {{.param ip=4.6u vpk=0.1 fin=100k} {.param ip=5e-06 vpk=0.15 fin=100k}} \
    {{xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3} {xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=7 l=8 nf=4}} \
    {{let target = 100e-6} {let target = 0.00012}}]

test stage-adapted-mismatch {mismatch_core's diode on the rippled supply takes the design's} -body {
    set deck [file join $root benches mismatch_core.sp]
    set text [text_of $deck]
    changes $text [fs::stage::adapted $text $design 120e-6 0.15 $deck]
} -result [list \
    {{.param ip=4.6u} {.param ip=5e-06}} \
    {{xpref vbp vbp ripple ripple sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3} {xpref vbp vbp ripple ripple sky130_fd_pr__pfet_01v8 w=7 l=8 nf=4}} \
    {{let target = 100e-6} {let target = 0.00012}}]

test stage-adapted-own {each deck at its own values, and the case deck, come back unchanged} -body {
    set decks [lmap bench {core_gm core_hd3 mismatch_core} {file join $root benches $bench.sp}]
    lappend decks [file join $cases adapted good.sp]
    lmap deck $decks {
        set text [text_of $deck]
        expr {[fs::stage::adapted $text {model sky130_fd_pr__pfet_01v8 nf 3 current 4.6e-6 w 6 l 9} 1e-4 100m $deck] eq $text}
    }
} -result {1 1 1 1}

test stage-adapted-one {one value moved changes one line} -body {
    set deck [file join $root benches core_hd3.sp]
    set text [text_of $deck]
    changes $text [fs::stage::adapted $text $fs::stage::bias 100e-6 0.2 $deck]
} -result {{{.param ip=4.6u vpk=0.1 fin=100k} {.param ip=4.6u vpk=0.2 fin=100k}}}

test stage-adapted-slowed {core_hd3 slowed to 1 kHz and adapted changes both sets of lines} -body {
    set deck [file join $root benches core_hd3.sp]
    set text [text_of $deck]
    changes $text [fs::stage::adapted [fs::stage::slowed $text 1k $deck] $design 120e-6 0.15 $deck]
} -result [list \
    {{.param ip=4.6u vpk=0.1 fin=100k} {.param ip=5e-06 vpk=0.15 fin=1000}} \
    {{xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3} {xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=7 l=8 nf=4}} \
    {{let target = 100e-6} {let target = 0.00012}} \
    {{ac lin 1 100k 100k} {ac lin 1 1000 1000}} \
    {{ac lin 1 100k 100k} {ac lin 1 1000 1000}} \
    {{    ac lin 1 100k 100k} {    ac lin 1 1000 1000}}]

foreach {name pattern} {
    no_ip "*adapted/no_ip.sp: no .param that sets ip"
    two_ip "*adapted/two_ip.sp:3: ip is set again (first on line 2)"
    ip_twice_line "*adapted/ip_twice_line.sp:2: ip is set again (first on line 2)"
    garbled_ip "*adapted/garbled_ip.sp:2: ip is '{2*2.3u}', not a value this copy can read"
    no_xpref "*adapted/no_xpref.sp: no vbp diode xpref"
    two_xpref "*adapted/two_xpref.sp:5: w is set again (first on line 4)"
    nfet_xpref "*adapted/nfet_xpref.sp:4: the vbp diode xpref is a sky130_fd_pr__nfet_01v8, not a sky130_fd_pr__pfet_01v8"
    no_nf "*adapted/no_nf.sp:4: 'xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=9' sets no nf"
    garbled_l "*adapted/garbled_l.sp:4: l is '{lp}', not a value this copy can read"
    no_target "*adapted/no_target.sp: no 'let target =' line"
    two_target "*adapted/two_target.sp:9: target is set again (first on line 8)"
    garbled_target "*adapted/garbled_target.sp:8: target is 'gm_want', not a value this copy can read"
    vpk_unset "*adapted/vpk_unset.sp: vpk is used but no .param sets it"
    two_vpk "*adapted/two_vpk.sp:3: vpk is set again (first on line 2)"
} {
    test stage-adapted-$name "a deck '$name' is refused by name and line" -body {
        set deck [file join $cases adapted $name.sp]
        fs::stage::adapted [text_of $deck] $fs::stage::bias 100e-6 0.1 $deck
    } -returnCodes error -match glob -result $pattern
}

test stage-adapted-nfet {a design whose vbp diode is an nfet is refused} -body {
    set deck [file join $root benches core_gm.sp]
    fs::stage::adapted [text_of $deck] {current 4.6u model sky130_fd_pr__nfet_01v8 w 6 l 9 nf 3} 100e-6 0.1 $deck
} -returnCodes error -match glob -result "*core_gm.sp: the vbp diode must stay a sky130_fd_pr__pfet_01v8, not sky130_fd_pr__nfet_01v8"

test stage-adapted-garbled-value {a garbled new value is refused} -body {
    set deck [file join $root benches core_gm.sp]
    fs::stage::adapted [text_of $deck] $fs::stage::bias 100x 0.1 $deck
} -returnCodes error -match glob -result "*core_gm.sp: the new target '100x' is not a value"

test stage-deck-own {at the decks' own settings and 100 kHz every run takes the committed deck} -body {
    set folder [file join $scratch own_decks]
    file delete -force $folder
    set settings [fs::stage::settings x $fs::stage::bias 100u 0.1]
    list [lmap bench {core_gm core_hd3 mismatch_core} {
        expr {[fs::stage::write_deck $bench $folder 100e3 $settings] eq [file join $root benches $bench.sp]}
    }] [file exists $folder]
} -result {{1 1 1} 0}

test stage-deck-copy {a design's settings give a copy, slowed where asked} -body {
    set folder [file join $scratch copied_decks]
    file delete -force $folder
    set settings [fs::stage::settings x {current 5u model sky130_fd_pr__pfet_01v8 w 6 l 9 nf 3} 100u 0.1]
    set path [fs::stage::write_deck core_hd3 $folder 1e3 $settings]
    set text [text_of $path]
    list [file tail [file dirname $path]] [regexp -line {^\.param ip=5e-06 vpk=0\.1 fin=1000$} $text] \
        [regexp -all -line {^\s*ac lin 1 1000 1000$} $text]
} -result {copied_decks 1 3}

# SETTINGS
# Each limit with a value just inside and one just past it
set pfet sky130_fd_pr__pfet_01v8
foreach {name bias gm amplitude pattern} [subst -nocommands {
    current_low {current 99.9n model $pfet w 6 l 9 nf 3} 100u 0.1 "x: bias current 99.9n lies outside 1e-07 to 0.001 A"
    current_high {current 1.001m model $pfet w 6 l 9 nf 3} 100u 0.1 "x: bias current 1.001m lies outside 1e-07 to 0.001 A"
    gm_low {current 4.6u model $pfet w 6 l 9 nf 3} 0.999u 0.1 "x: Gm 0.999u lies outside 1e-06 to 0.01 S"
    gm_high {current 4.6u model $pfet w 6 l 9 nf 3} 10.01m 0.1 "x: Gm 10.01m lies outside 1e-06 to 0.01 S"
    amplitude_low {current 4.6u model $pfet w 6 l 9 nf 3} 100u 0.999m "x: amplitude 0.999m lies outside 0.001 to 1.8 V"
    amplitude_high {current 4.6u model $pfet w 6 l 9 nf 3} 100u 1.801 "x: amplitude 1.801 lies outside 0.001 to 1.8 V"
    width_zero {current 4.6u model $pfet w 0 l 9 nf 3} 100u 0.1 "x: bias w '0' must be a size above 0 (um)"
    length_negative {current 4.6u model $pfet w 6 l -1 nf 3} 100u 0.1 "x: bias l '-1' must be a size above 0 (um)"
    fingers_zero {current 4.6u model $pfet w 6 l 9 nf 0} 100u 0.1 "x: bias nf '0' must be a whole number of at least 1"
    fingers_half {current 4.6u model $pfet w 6 l 9 nf 2.5} 100u 0.1 "x: bias nf '2.5' must be a whole number of at least 1"
    current_garbled {current 4.6x model $pfet w 6 l 9 nf 3} 100u 0.1 "x: bias current '4.6x' is not a number"
    gm_garbled {current 4.6u model $pfet w 6 l 9 nf 3} 100uS 0.1 "x: Gm '100uS' is not a number"
    no_current {model $pfet w 6 l 9 nf 3} 100u 0.1 "x: the bias takes current, l, model, nf, w once each, not 'model $pfet w 6 l 9 nf 3'"
    extra {current 4.6u model $pfet w 6 l 9 nf 3 m 2} 100u 0.1 "x: the bias takes current, l, model, nf, w once each, not 'current 4.6u model $pfet w 6 l 9 nf 3 m 2'"
    twice {current 4.6u model $pfet w 6 l 9 nf 3 w 7} 100u 0.1 "x: the bias takes current, l, model, nf, w once each, not 'current 4.6u model $pfet w 6 l 9 nf 3 w 7'"
    odd {current 4.6u model} 100u 0.1 "x: the bias takes current, l, model, nf, w once each, not 'current 4.6u model'"
    nfet {current 4.6u model sky130_fd_pr__nfet_01v8 w 6 l 9 nf 3} 100u 0.1 "x: the vbp diode must stay a $pfet, not sky130_fd_pr__nfet_01v8"
}] {
    test stage-settings-$name "settings refuse $name" -body {
        fs::stage::settings x $bias $gm $amplitude
    } -returnCodes error -result $pattern
}

test stage-settings-edges {values just inside every limit are taken, as numbers} -body {
    lmap {bias gm amplitude} {
        {current 100n model sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1} 1u 1m
        {current 1m model sky130_fd_pr__pfet_01v8 w 6 l 9 nf 3} 10m 1.8
    } {
        set settings [fs::stage::settings x $bias $gm $amplitude]
        lmap value [list [dict get $settings bias current] [dict get $settings bias w] [dict get $settings bias l] \
            [dict get $settings bias nf] [dict get $settings target] [dict get $settings amplitude]] {
            format %g $value
        }
    }
} -result {{1e-07 0.42 0.15 1 1e-06 0.001} {0.001 6 9 3 0.01 1.8}}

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

# PSRR
foreach {name values least median} {
    rising {40 50 60 70} 40 55.0
    falling {70 60 50 40} 40 55.0
    odd_rising {41 62 80} 41 62
    odd_falling {80 62 41} 41 62
} {
    test stage-psrr-$name "the least and the median PSRR of $values" -body {
        set rejection [fs::stage::rejection $values]
        list [dict get $rejection least] [dict get $rejection median]
    } -result [list $least $median]
}

test stage-psrr-garbled {a garbled PSRR is refused} -body {
    fs::stage::rejection {60 nan 70}
} -returnCodes error -result "'nan' is not a number"

# Copies of the good set at tt with each sample's psrr_db rewritten
proc psrr_set {name values} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases good tt] [file join $folder tt]
    set seed 1
    foreach value $values {
        set log [file join $folder tt mismatch_core seed_$seed run.log]
        set text [text_of $log]
        if {$value eq "none"} {
            regsub -line {^psrr_db = \S+\n} $text "" text
        } else {
            regsub -line {^psrr_db = \S+$} $text "psrr_db = $value" text
        }
        set fh [open $log w]
        puts -nonewline $fh $text
        close $fh
        incr seed
    }
    return $folder
}

foreach {name values} {psrr_rising {80.5 90.25 100} psrr_falling {100 90.25 80.5}} {
    test stage-collect-$name "the least and median of unequal samples, $values" -body {
        set figures [dict get [fs::stage::collect [psrr_set $name $values] tt 3 1] tt]
        list [dict get $figures psrr_least_db] [dict get $figures psrr_median_db] [dict get $figures psrr_samples_db]
    } -result [list 80.5 90.25 $values]
}

test stage-collect-psrr-missing {a sample without psrr_db fails on its folder} -body {
    fs::stage::collect [psrr_set psrr_missing {105.1 none 104.9}] tt 3 1
} -returnCodes error -match glob -result "stage runs failed in 1 folders:\n  *psrr_missing/tt/mismatch_core/seed_2: no 'psrr_db'"

test stage-collect-psrr-garbled {a sample whose psrr_db is not a number fails on its folder} -body {
    fs::stage::collect [psrr_set psrr_garbled {105.1 104.9 inf}] tt 3 1
} -returnCodes error -match glob -result "stage runs failed in 1 folders:\n  *psrr_garbled/tt/mismatch_core/seed_3: unparsed figure: psrr_db = inf; no 'psrr_db'"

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
    {psrr least dB        105.1     105.1}
    {psrr median dB       105.1     105.1}
} \n]

test stage-report-no-samples {rows that no corner has are left out} -body {
    fs::stage::report {tt {gm_us 100 vdeg_v 0.7668 idd_ua 37.0792 hd3_db -63.3671}}
} -result [join {
    {                        tt}
    {gm_us               100.00}
    {vdeg_v               0.767}
    {idd_ua               37.08}
    {hd3_db               -63.4}
} \n]

# OPTIONS
foreach {name arguments pattern} {
    one_sample {-samples 1} "*-samples 1 gives no sample sigma*"
    twice {-corners {tt tt}} "*corner tt given twice"
    corner {-corners nokit} "unknown corner 'nokit'*"
    frequency {-frequency 100} "*-frequency 100 is not a plausible signal frequency*"
    option {-sample 2} "*unknown option '-sample'*"
    bias {-bias {current 4.6u model sky130_fd_pr__pfet_01v8 w 6 l 9}} "*: the bias takes current, l, model, nf, w once each*"
    bias_current {-bias {current 4.6 model sky130_fd_pr__pfet_01v8 w 6 l 9 nf 3}} "*: bias current 4.6 lies outside*"
    bias_model {-bias {current 4.6u model sky130_fd_pr__nfet_01v8 w 6 l 9 nf 3}} "*: the vbp diode must stay a sky130_fd_pr__pfet_01v8, not sky130_fd_pr__nfet_01v8"
    gm {-gm 100} "*: Gm 100 lies outside 1e-06 to 0.01 S"
    gm_garbled {-gm 100uS} "*: Gm '100uS' is not a number"
    amplitude {-amplitude 100} "*: amplitude 100 lies outside 0.001 to 1.8 V"
    amplitude_garbled {-amplitude 0.1V} "*: amplitude '0.1V' is not a number"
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

# At 1 kHz the cell is quasi-static. The DC transfer of the re-sized cell gives
# -67.14 dB at tt by the odd fit of tests/core_methods.test and -67.20 dB by the
# fvf DC solve (-73.7 dB before M2 and M3 went to 4 and 12 um).
set slow [file join $scratch slow]
set slow_status [catch {fs::stage::simulate $cell $slow -corners tt -samples 0 -jobs $jobs -frequency 1k} slow_figures]

test stage-live-slowed {core_gm and core_hd3 at 1 kHz from copies in the run folder} -body {
    if {$slow_status} {
        error $slow_figures
    }
    set figures [dict get $slow_figures tt]
    set hd3 [text_of [file join $slow tt core_hd3 deck.sp]]
    list [lsort [glob -tails -directory [file join $slow decks] *]] \
        [regexp -all -line {^\s*ac lin 1 1000 1000$} $hd3] [regexp -all {100k} $hd3] \
        [regexp -line {^\.param ip=4\.6u vpk=0\.1 fin=1000$} $hd3] \
        [expr {abs([dict get $figures hd3_db] + 67.2) < 1.0}] [dict exists $figures vos_count]
} -result {{core_gm.sp core_hd3.sp} 3 0 1 1 0}

test stage-live-benches {the benches are left at 100 kHz} -body {
    list [regexp -line {^\.param ip=4\.6u vpk=0\.1 fin=100k$} [text_of [file join $root benches core_hd3.sp]]] \
        [regexp -all -line {^\s*ac lin 1 100k 100k$} [text_of [file join $root benches core_gm.sp]]]
} -result {1 3}

cleanupTests
