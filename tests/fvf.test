package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases fvf]
set stage [file join $root designs ota_degen ota_degen_core.spice]
set work [file join $root build tests fvf]
file delete -force $work
file mkdir $work
# No kept design, so the stage's compare takes the committed netlist and bias
set fs::store::sizes [file join $work kept]
set fs::store::netlists [file join $work designs]

# SCRIPT with what it prints to stdout sent to CHANNEL
proc quiet {script channel} {
    rename ::puts ::puts_saved
    proc ::puts {args} [string map [list CHANNEL $channel] {
        set words [lsearch -all -inline -not -exact $args -nonewline]
        if {[llength $words] == 2 && [lindex $words 0] ne "stdout"} {
            ::puts_saved {*}$args
        } else {
            ::puts_saved CHANNEL [lindex $words end]
        }
    }]
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::puts {}
        rename ::puts_saved ::puts
    }
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# HAND CIRCUITS
# Models that ignore the tables: a conductance, and a conductance with a cubic term
proc conductance {g vgs vds vsb} {
    expr {$g * $vds}
}

proc cubic {g k vgs vds vsb} {
    expr {$g * ($vds + $k * $vds ** 3)}
}

# Amplitude of the first harmonic of one period of samples
proc fundamental {samples} {
    set count [llength $samples]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        set angle [expr {2 * acos(-1) * $index / $count}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    expr {2 * hypot($real, $imaginary) / $count}
}

# dV drives node in; R1 from in to x, R2 and C from x to ground; the output is
# the current of R2 into ground
proc divider {model1 model2 farads} {
    dict create unknowns {x 0.0} fixed {} inputs {{in 0.0 1.0}} \
        devices [dict create r1 [list in 0 x 1.0 $model1] r2 [list x 0 0 1.0 $model2]] \
        sources {} delivered {1.0 0} capacitors [list [list x 0 $farads]]
}

test fvf-small-signal-hand {G1 G2 / (G1 + G2 + jwC) at 100 kHz, real and imaginary parts} -body {
    set g1 1e-4
    set g2 2e-4
    set farads 1e-9
    set circuit [divider [list conductance $g1] [list conductance $g2] $farads]
    set x [fs::solve::stamped $circuit 0.0 {}]
    lassign [fs::solve::small_signal $circuit $x 100e3] real imaginary
    set omega [expr {2 * acos(-1) * 100e3}]
    set denominator [expr {($g1 + $g2) ** 2 + ($omega * $farads) ** 2}]
    list [close_to $real [expr {$g1 * $g2 * ($g1 + $g2) / $denominator}] 1e-6] \
        [close_to $imaginary [expr {-$g1 * $g2 * $omega * $farads / $denominator}] 1e-6]
} -result {1 1}

test fvf-periodic-hand-linear {the periodic solve of the linear divider: its fundamental within 0.5 % of the hand value and no third harmonic} -body {
    set g1 1e-4
    set g2 2e-4
    set farads 1e-9
    set circuit [divider [list conductance $g1] [list conductance $g2] $farads]
    set x [fs::solve::stamped $circuit 0.0 {}]
    set solved [fs::solve::periodic $circuit $x 0.1 100e3 64 8 1e-9]
    set samples [dict get $solved samples]
    set omega [expr {2 * acos(-1) * 100e3}]
    set hand [expr {0.1 * $g1 * $g2 / hypot($g1 + $g2, $omega * $farads)}]
    list [close_to [fundamental $samples] $hand 5e-3] [expr {[fs::fit::dft_ratio $samples 3] < 1e-6}]
} -result {1 1}

test fvf-hd3-hand-cubic {a cubic conductance driven alone: HD3 (k A^2 / 4) / (1 + 3 k A^2 / 4) from the DC path and from the periodic path without capacitors} -body {
    set k 2.0
    set amplitude 0.1
    set circuit [dict create unknowns {} fixed {} inputs {{in 0.0 1.0}} \
        devices [dict create r1 [list in 0 0 1.0 [list cubic 1e-4 $k]]] sources {} delivered {-1.0 in} capacitors {}]
    set hand [expr {($k * $amplitude ** 2 / 4) / (1 + 3 * $k * $amplitude ** 2 / 4)}]
    set fs::fvf::amplitude $amplitude
    lassign [fs::fvf::hd3 $circuit {} 0] dc
    set solved [fs::solve::periodic $circuit {} $amplitude 100e3 64 8 1e-9]
    list [close_to $dc $hand 1e-6] [close_to [fs::fit::dft_ratio [dict get $solved samples] 3] $hand 1e-6]
} -cleanup {
    set fs::fvf::amplitude 0.1
} -result {1 1}

test fvf-periodic-unsettled {a period limit of one that cannot settle is an error, never the samples} -body {
    set circuit [divider [list conductance 1e-4] [list conductance 2e-4] 1e-9]
    set x [fs::solve::stamped $circuit 0.0 {}]
    failure {fs::solve::periodic $circuit $x 0.1 100e3 64 1 1e-9}
} -match glob -result "the periodic solve did not settle in 1 periods: *"

# READER
test fvf-read-stage {the drawn stage: its ports and fourteen devices, with nets, sizes and lines} -body {
    set read [fs::fvf::read $stage]
    list [dict get $read ports] [dict size [dict get $read devices]] [dict get $read devices xdegb2] \
        [dict get $read devices xm1a]
} -result {{inp inn outp outn vdeg vbp vdd vss} 14 {mid vdeg db vss sky130_fd_pr__nfet_03v3_nvt 1.8 0.9 1 18} {d1a inp s1a vss sky130_fd_pr__nfet_01v8 160.0 1.0 80 4}}

test fvf-read-missing {a netlist that is not there} -body {
    failure {fs::fvf::read [file join $cases nothing.spice]}
} -match glob -result "no netlist */nothing.spice"

test fvf-read-garbled {a width that is not a number names its line} -body {
    failure {fs::fvf::read [file join $cases garbled_width.spice]}
} -match glob -result "*/garbled_width.spice:5: xm1a has w = '1x6', not a positive number"

test fvf-read-resistor {an element other than a MOS instance names its line} -body {
    failure {fs::fvf::read [file join $cases resistor.spice]}
} -match glob -result "*/resistor.spice:29: 'rbleed outp outn 1meg' is not a MOS instance of the sizer's kit"

test fvf-read-no-ends {a cell without .ends} -body {
    failure {fs::fvf::read [file join $cases no_ends.spice]}
} -match glob -result "*/no_ends.spice: .subckt ota_degen_core has no .ends"

test fvf-read-ports {a cell whose ports are not the stage's} -body {
    failure {fs::fvf::read [file join $cases ports.spice]}
} -match glob -result "*/ports.spice: .subckt ota_degen_core has ports inp inn outp outn vtune vbp vdd vss, not inp inn outp outn vdeg vbp vdd vss"

test fvf-read-string-length {a string device at an untabled L names its line and the table} -body {
    failure {fs::fvf::read [file join $cases string_length.spice]}
} -match glob -result "*/string_length.spice:19: xdega1: L 0.5 um is not a tabled length of */nfet_03v3_nvt_tt.csv (tabled: 0.9 um)"

test fvf-read-string-model {a string device of a model without a table names its line} -body {
    failure {fs::fvf::read [file join $cases string_model.spice]}
} -match glob -result "*/string_model.spice:21: xdegb2: unknown model 'sky130_fd_pr__nfet_05v0_nvt' of kit sky130 *"

test fvf-read-table-missing {a table file that is not there names the table} -body {
    rename ::fs::tables::path ::fs::tables::path_saved
    proc ::fs::tables::path {kit model corner} {
        return [file join $::cases missing_$corner.csv]
    }
    try {
        failure {fs::fvf::read $stage}
    } finally {
        rename ::fs::tables::path {}
        rename ::fs::tables::path_saved ::fs::tables::path
    }
} -match glob -result "*/ota_degen_core.spice:4: xm1a: no table */missing_tt.csv"

# WORST AND LEAST
test fvf-worst-both-orders {the corner of the higher HD3, whichever comes first} -body {
    list [fs::fvf::worst {tt {hd3 0.001} ss {hd3 0.002}}] [fs::fvf::worst {ss {hd3 0.002} tt {hd3 0.001}}]
} -result {ss ss}

test fvf-least-both-orders {each device's least headroom over the corners, whichever comes first} -body {
    set a {tt {headroom {xm2a {0.05 -0.1} xm1a {0.20 0.1}}} ff {headroom {xm2a {0.03 0.1} xm1a {0.25 0.0}}}}
    set b {ff {headroom {xm2a {0.03 0.1} xm1a {0.25 0.0}}} tt {headroom {xm2a {0.05 -0.1} xm1a {0.20 0.1}}}}
    list [dict get [fs::fvf::least $a] xm2a] [dict get [fs::fvf::least $a] xm1a] \
        [dict get [fs::fvf::least $b] xm2a] [dict get [fs::fvf::least $b] xm1a]
} -result {{0.03 ff 0.1} {0.20 tt 0.1} {0.03 ff 0.1} {0.20 tt 0.1}}

test fvf-least-none {no device outside the triode grid is an error} -body {
    failure {fs::fvf::least {tt {headroom {}}}}
} -result "no device outside the triode grid to hold to its headroom"

test fvf-read-table-garbled {a garbled table names the table and its line} -body {
    rename ::fs::tables::path ::fs::tables::path_saved
    proc ::fs::tables::path {kit model corner} {
        return [file join $::root tests cases tables garbled.csv]
    }
    try {
        failure {fs::fvf::read $stage}
    } finally {
        rename ::fs::tables::path {}
        rename ::fs::tables::path_saved ::fs::tables::path
    }
} -match glob -result "*/ota_degen_core.spice:4: xm1a: */tables/garbled.csv:*"

test fvf-string-outside {the string's gates on vdd leave the native table: the error names the netlist's line and the table} -body {
    set read [fs::fvf::read [file join $cases string_on_vdd.spice]]
    failure {fs::solve::stamped [fs::fvf::circuit $read tt 0.767] 0.0 {}}
} -match glob -result "no solution at dV 0 V: the first guess lies outside the tables (*/string_on_vdd.spice:19: xdega1: V_GS * V is outside */nfet_03v3_nvt_tt.csv *)"

test fvf-tune-out-of-reach {a Gm the string cannot reach up to the supply is an error} -body {
    set fs::fvf::target 1e-3
    failure {fs::fvf::tune [fs::fvf::circuit [fs::fvf::read $stage] tt 0.9] 100e3}
} -cleanup {
    set fs::fvf::target 100e-6
} -match glob -result "Gm stays below 1 mS up to vdeg * V*"

test fvf-tune-out-of-reach-low {a Gm the string passes even at the benches' lowest gate is an error} -body {
    set fs::fvf::target 1e-6
    failure {fs::fvf::tune [fs::fvf::circuit [fs::fvf::read $stage] tt 0.9] 100e3}
} -cleanup {
    set fs::fvf::target 100e-6
} -match glob -result "Gm stays above 1 uS down to vdeg * V*"

# LIMITS OF THE COMPARE
test fvf-limits-vdeg {20 mV apart in either sense: 19.9 mV holds, 20.1 mV misses} -body {
    set limit [dict get $fs::predicted::stage_limits "vdeg V"]
    lmap simulated {0.7869 0.7871 0.7471 0.7469} {
        dict get [fs::predicted::stage_row "vdeg V" tt $simulated 0.767 $limit] miss
    }
} -result {0 1 0 1}

test fvf-limits-relative {HD3 and Gm at 20 %, supply current at 5 %, offset sigma at 25 %, each just inside and just past, above and below} -body {
    set result {}
    foreach {name limit} {HD3 0.2 "Gm uS" 0.2 "supply uA" 0.05 "offset sigma mV" 0.25} {
        foreach factor [list [expr {1 + $limit - 0.001}] [expr {1 + $limit + 0.001}] \
            [expr {1 - $limit + 0.001}] [expr {1 - $limit - 0.001}]] {
            lappend result [dict get [fs::predicted::stage_row $name tt [expr {$factor * 2.0}] 2.0 \
                [dict get $fs::predicted::stage_limits $name]] miss]
        }
    }
    set result
} -result {0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1}

test fvf-limits-garbled {a figure that is not a number, and a limit of an unknown kind} -body {
    list [failure {fs::predicted::stage_row "vdeg V" tt nan 0.767 {absolute 0.02}}] \
        [failure {fs::predicted::stage_row HD3 tt 1e-3 1e-3 {percent 20}}]
} -result {{cannot compare 'nan' with '0.767'} {HD3: limit kind 'percent' is neither relative nor absolute}}

# AGAINST NGSPICE
# V_DS - 2 I_D / gm of every device outside the string at the peak, from ngspice's
# own operating point, beside the solve's
test fvf-headroom-ngspice {each device's margin at tt and the peak within 5 mV of ngspice's} -body {
    set vdeg 0.767
    set figures [fs::ngspice::run [file join $work headroom] [file join $cases headroom.sp] \
        [dict merge [fs::ngspice::corner tt] [list vdg $vdeg dvin 0.1]] [list $stage]]
    set read [fs::fvf::read $stage]
    set circuit [fs::fvf::circuit $read tt $vdeg]
    set margins [fs::fvf::margins $read $circuit [fs::solve::stamped $circuit 0.0 {}] tt 0.1]
    set far {}
    dict for {name margin} $margins {
        set vds [expr {abs([dict get $figures ${name}_vds])}]
        set simulated [expr {$vds - 2.0 * abs([dict get $figures ${name}_id]) / [dict get $figures ${name}_gm]}]
        if {abs($margin - $simulated) > 5e-3} {
            lappend far "$name [format %.4f $margin] against [format %.4f $simulated] V"
        }
    }
    list [dict size $margins] $far
} -result {10 {}}

# The DC solve against the benches slowed to 1 kHz, where the stage is quasi-static,
# on the linear ratio
test fvf-dc-against-1khz {HD3 of the DC solve within 20 % of the bench at 1 kHz at tt, ss and ff} -body {
    set solved [fs::fvf::run $stage {tt ss ff} 0]
    set simulated [fs::stage::simulate $stage [file join $work slowed] -corners {tt ss ff} -samples 0 \
        -jobs [fs::ngspice::cores] -frequency 1k]
    set lines {}
    set far {}
    foreach corner {tt ss ff} {
        set predicted [dict get $solved corners $corner hd3]
        set bench [dict get $simulated $corner hd3_db]
        set error [expr {10 ** ($bench / 20.0) / $predicted - 1}]
        lappend lines [format "%s DC solve %.2f dB, 1 kHz bench %.2f dB, %+.1f %%" $corner \
            [fs::fit::db $predicted] $bench [expr {100 * $error}]]
        if {abs($error) > 0.2} {
            lappend far $corner
        }
    }
    set fh [open [file join $work dc_against_1khz.txt] w]
    puts $fh [join $lines \n]
    close $fh
    set far
} -result {}

test fvf-compare-options {-stage on another topology, an unknown stage and an unknown option are refused before any run} -body {
    list [failure {fs::compare ota basic -stage fvf}] [failure {fs::compare ota degen -stage both}] \
        [failure {fs::compare ota degen -stage fvf -bogus 1}]
} -result {{fs::compare: -stage is an option of degen only} {fs::compare: -stage 'both' is neither pair nor fvf} {fs::compare ota degen -stage fvf: unknown option '-bogus' (known: -netlist, -dir, -jobs, -samples, -seed)}}

# The whole compare, printed into build/tests/fvf/compare.txt
test fvf-compare-drawn {fs::compare ota degen -stage fvf: no miss at tt} -body {
    set fh [open [file join $work compare.txt] w]
    try {
        set comparison [quiet {fs::compare ota degen -stage fvf -dir [file join $work compare]} $fh]
    } finally {
        close $fh
    }
    list [llength [dict get $comparison rows]] [dict get $comparison misses]
} -result {15 {}}

cleanupTests
