package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases compare]
set work [file join $root build tests compare]
file delete -force $work
file mkdir $work
set fs::store::sizes [file join $work kept]
set fs::store::netlists [file join $work designs]
set requests [fs::simulated::requests [file join $root benches sizer requests.txt]]

# SCRIPT with what it prints to stdout sent to CHANNEL, or dropped; files are still written
proc quiet {script {channel ""}} {
    rename ::puts ::puts_saved
    proc ::puts {args} [string map [list CHANNEL $channel] {
        set words [lsearch -all -inline -not -exact $args -nonewline]
        if {[llength $words] == 2 && [lindex $words 0] ne "stdout"} {
            ::puts_saved {*}$args
        } elseif {"CHANNEL" ne ""} {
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

proc size {topology} {
    global requests
    quiet [list fs::size ota -topology $topology {*}[dict get $requests $topology]]
    return [fs::design ota $topology]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set basic [size basic]
set basic_sizes [dict get $basic pass2 sizes]

# NETLIST
test netlist-fingers-edges {a width just under 3 um is one finger and just over it two, each on the grid} -body {
    list [fs::netlist::fingers 2.999] [fs::netlist::fingers 3.001] [fs::netlist::fingers 1.0] \
        [fs::netlist::fingers 0.001] [fs::netlist::fingers 37.09]
} -result {{3.000 1} {3.000 2} {1.000 1} {0.005 1} {37.050 19}}

test netlist-fingers-bad {a width of zero, below zero, Inf or garbled} -body {
    lmap width {0 -1 Inf 2u} {
        catch {fs::netlist::fingers $width} message
        set message
    }
} -result {{width '0' um is not a positive size} {width '-1' um is not a positive size} {width 'Inf' um is not a positive size} {width '2u' um is not a positive size}}

test netlist-fill-missing {a placeholder without a value names its line} -body {
    catch {fs::netlist::fill "* title\nxm1 d g s b model w=@m9_w@" {m1_w 2} deck.spice} message
    set message
} -result {deck.spice:2: no value for @m9_w@}

test netlist-nokit {a kit without templates} -body {
    catch {fs::netlist::template nokit basic} message
    set message
} -result {no templates for kit 'nokit' (templates/nokit)}

test netlist-topology {a topology without a template} -body {
    catch {fs::netlist::write [dict replace $basic_sizes topology folded] [file join $work folded.spice]} message
    set message
} -result {no template for topology 'folded' of kit 'sky130' (templates/sky130/folded.spice)}

# Hand-made sizes of each topology, then every template filled from them
set sizes_of [dict create \
    basic {topology basic widths {m1 4.5 m2 4.5}} \
    crossed {topology crossed ip2 10e-6 widths {m1a 85.7 m1b 85.7 m2a 68.05 m2b 68.05}} \
    degen {topology degen widths {m1 37.09 m2 37.09 m3 12.53 m4 12.53}} \
    adaptive {topology adaptive vg0 0.45 widths {m1 9.2 m2 9.2 m5 9.2 m6 9.2}}]

test netlist-templates {each template is filled whole, its subcircuit holds kit devices only, at the sizes' widths} -body {
    set found {}
    dict for {topology part} $sizes_of {
        set sizes [dict merge {kit sky130 length 1 ip 20e-6 vcm 1.0} $part]
        set path [fs::netlist::write $sizes [file join $work $topology.spice]]
        set fh [open $path]
        set text [read $fh]
        close $fh
        set inside 0
        set devices {}
        set ideal 0
        foreach line [split $text \n] {
            if {[string match .subckt* $line]} {
                set inside 1
                continue
            }
            if {[string match .ends* $line]} {
                set inside 0
                continue
            }
            if {$inside && [regexp {^x(\S+) .* sky130_fd_pr__nfet_01v8 w=(\S+) l=1 nf=(\d+)$} $line -> name w nf]} {
                lappend devices $name [expr {[list $w $nf] eq [fs::netlist::fingers [dict get $sizes widths $name]]}]
            } elseif {$inside && [regexp {^[^*]} $line]} {
                set ideal 1
            }
        }
        lappend found $topology [string first @ $text] $ideal $devices
    }
    set found
} -result {basic -1 0 {m1 1 m2 1} crossed -1 0 {m1a 1 m1b 1 m2a 1 m2b 1} degen -1 0 {m1 1 m2 1 m3 1 m4 1} adaptive -1 0 {m1 1 m2 1 m5 1 m6 1}}

test netlist-bias {the bench-side bias of each topology from the sizes} -body {
    lmap topology {basic crossed degen adaptive} {
        set sizes [dict merge {kit sky130 length 1 ip 20e-6 vcm 1.0} [dict get $sizes_of $topology]]
        lassign [fs::netlist::values $sizes] name values
        dict remove $values l {*}[lmap key [dict keys $values] {
            if {[string match m* $key]} {set key} else continue
        }]
    }
} -result {{tail 4e-05} {tail1 4e-05 tail2 2e-05} {side 2e-05} {shift -0.550000}}

test netlist-degen-without-degeneration {degen sized without M3 and M4 is the basic pair} -body {
    lindex [fs::netlist::values {kit sky130 topology degen length 1 ip 20e-6 widths {m1 4.5 m2 4.5}}] 0
} -result basic

# SPREAD
test spread-order {least and greatest whichever order the samples come in} -body {
    set a [fs::simulated::spread {1 3 2}]
    set b [fs::simulated::spread {3 1 2}]
    list [dict get $a least] [dict get $a greatest] [dict get $b least] [dict get $b greatest] \
        [dict get $a mean] [dict get $a sigma] [expr {$a eq $b}]
} -result {1 3 1 3 2.0 1.0 1}

test spread-one {one sample has no spread} -body {
    dict get [fs::simulated::spread {5}] sigma
} -result 0.0

test spread-bad {no samples, or a garbled one} -body {
    list [catch {fs::simulated::spread {}} a] $a [catch {fs::simulated::spread {1 x}} b] $b
} -result {1 {no values to summarise} 1 {'x' is not a number}}

# REQUESTS
test requests-garbled {an option without its value names the line} -body {
    set path [file join $work requests.txt]
    set fh [open $path w]
    puts $fh "# one good line, then one cut short\nbasic -gm 100u\ncrossed -gm 100u -ratio"
    close $fh
    catch {fs::simulated::requests $path} message
    string map [list $path requests.txt] $message
} -result {requests.txt:3: a topology and option pairs, not 'crossed -gm 100u -ratio'}

test requests-missing {no file, or a file of comments only} -body {
    set path [file join $work empty.txt]
    set fh [open $path w]
    puts $fh "# nothing"
    close $fh
    list [catch {fs::simulated::requests [file join $work none.txt]}] \
        [catch {fs::simulated::requests $path} message] [string map [list $path empty.txt] $message]
} -result {1 1 {empty.txt holds no request}}

# BAD INPUT
test bad-topology {an unknown topology} -body {
    list [catch {fs::bench ota folded} a] $a [catch {fs::compare ota folded} b] $b
} -result {1 {unknown topology 'folded' (known: basic, crossed, degen, adaptive)} 1 {unknown topology 'folded' (known: basic, crossed, degen, adaptive)}}

test bad-unsized {a topology not sized in this session} -body {
    fs::simulated::forget adaptive
    list [catch {fs::bench ota adaptive} a] $a [catch {fs::compare ota adaptive} b] $b
} -result {1 {ota adaptive is not sized: run fs::size ota -topology adaptive first} 1 {ota adaptive is not sized: run fs::size ota -topology adaptive first}}

test bad-size-forgets {a request that fails leaves no design from before it, and one of pass 1 alone is refused by the benches} -body {
    set saved [fs::design ota basic]
    set failed [catch {quiet {fs::size ota -topology basic -gm 100u -ibias 20u -vin_pk 50m -kit nokit}}]
    set after_failure [file exists [fs::store::path ota_basic]]
    fs::simulated::record $saved
    set sized [catch {quiet {fs::size ota -topology basic -gm 100u -ibias 20u -vin_pk 50m -passes 1}}]
    set kept [dict get [fs::design ota basic] pass2]
    set refused [catch {fs::bench ota basic} message]
    fs::simulated::record $saved
    list $failed $after_failure $sized $kept $refused $message
} -result {1 0 0 {not run} 1 {ota basic is sized by pass 1 alone: run fs::size ota -topology basic first, with pass 2}}

test bad-block {a block other than ota} -body {
    list [catch {fs::bench filter basic} a] $a
} -result {1 {unknown block 'filter' (known: ota)}}

test bad-nokit {a design of the kit nokit stops before ngspice} -body {
    set design $basic
    dict set design pass2 sizes kit nokit
    set saved [fs::design ota basic]
    fs::simulated::record $design
    set code [catch {fs::compare ota basic -dir [file join $work nokit]} message]
    fs::simulated::record $saved
    list $code $message
} -result {1 {unknown kit 'nokit' (known: sky130)}}

test bad-corner {a corner name that the kit has not} -body {
    catch {fs::bench ota basic -corners {tt zz}} message
    set message
} -result {unknown corner 'zz' (known: tt, ss, ff, sf, fs)}

test bad-counts {-mc 0, a negative or broken count, a negative seed, no workers, no corner or one twice} -body {
    lmap arguments {{-mc 0} {-mc -1} {-mc 2.5} {-seed -1} {-jobs 0} {-corners {}} {-corners {tt ss tt}}} {
        catch {fs::bench ota basic {*}$arguments} message
        set message
    }
} -result {{fs::bench: -mc '0' must be a whole number of at least 1} {fs::bench: -mc '-1' must be a whole number of at least 1} {fs::bench: -mc '2.5' must be a whole number of at least 1} {fs::bench: -seed '-1' must be a whole number of at least 0} {fs::bench: -jobs '0' must be a whole number of at least 1} {fs::bench: -corners is empty} {fs::bench: corner tt given twice}}

test bad-options {an unknown option, an option without a value, compare without a topology} -body {
    list [catch {fs::bench ota basic -samples 3} a] $a [catch {fs::bench ota basic -mc} b] $b \
        [catch {fs::compare ota} c] $c [catch {fs::compare chapter tt} d] $d
} -result {1 {fs::bench: unknown option '-samples' (known: -corners, -mc, -seed, -jobs, -dir, -frequency)} 1 {fs::bench: -mc: no value} 1 {fs::compare: ota TOPOLOGY ?-dir DIR? ?-frequency F? ?-jobs N? or chapter} 1 {fs::compare chapter takes no arguments}}

test frequency-edges {a kilohertz to a gigahertz is a signal frequency, just outside is not, and a garbled one fails} -body {
    lmap text {999 1k 1g 1.001g 100k 10x {}} {
        if {[catch {fs::simulated::frequency_of fs::bench $text} value]} {
            set value
        } else {
            format %g $value
        }
    }
} -result {{fs::bench: -frequency 999 is not a plausible signal frequency (100k is 100 kHz)} 1000 1e+09 {fs::bench: -frequency 1.001g is not a plausible signal frequency (100k is 100 kHz)} 100000 {fs::bench: -frequency '10x' is not a number} {fs::bench: -frequency '' is not a number}}

test frequency-deck {the sizer's benches run at 100 kHz unless told otherwise} -body {
    set sizes [fs::simulated::sizes_at $basic tt]
    set default [fs::simulated::prepare [file join $work deck_default] [fs::simulated::deck figures] $sizes tt]
    set other [fs::simulated::prepare [file join $work deck_other] [fs::simulated::deck figures] $sizes tt "" 50e3]
    lmap deck [list $default $other] {
        regexp -inline {fin=\S+} [exec grep {^\.param} [file join $deck deck.sp]]
    }
} -result {fin=100000 fin=50000}

# RUNS THAT FAIL
test run-error-line {a run that prints an error line fails, naming its folder} -body {
    set dir [file join $work error_line]
    fs::simulated::prepare $dir [file join $cases error_line.sp] $basic_sizes tt
    catch {fs::simulated::run [list $dir] 1 {gm_us}} message
    string map [list $dir DIR] $message
} -result {ngspice failed in 1 of 1 runs:
  DIR: error: the bench could not tune}

test run-missing-figure {a figure that a run did not print fails, naming its folder} -body {
    set dir [file join $work missing]
    fs::simulated::prepare $dir [file join $cases missing_figure.sp] $basic_sizes tt
    catch {fs::simulated::run [list $dir] 1 {gm_us hd3_db}} message
    string map [list $dir DIR] $message
} -result {ngspice failed in 1 of 1 runs:
  DIR: no 'hd3_db'}

test run-ngspice-fails {a deck that ngspice cannot read fails with its exit status} -body {
    set dir [file join $work broken]
    fs::simulated::prepare $dir [file join $cases broken.sp] $basic_sizes tt
    catch {fs::simulated::run [list $dir] 1 {gm_us}} message
    list [string match "*DIR: *ngspice exit '1'*no 'gm_us'" [string map [list $dir DIR] $message]]
} -result 1

# ROWS
test row-edges {a relative error just past 20 % misses, in either sense, and just inside it does not} -body {
    lmap simulated {1.2001 1.1999 0.7999 0.8001} {
        dict get [fs::predicted::row x $simulated 1.0] miss
    }
} -result {1 0 1 0}

test row-bad {a prediction of zero or a garbled figure} -body {
    list [catch {fs::predicted::row x 1.0 0.0} a] $a [catch {fs::predicted::row x nan 1.0} b] $b
} -result {1 {a prediction of zero has no relative error} 1 {cannot compare 'nan' with '1.0'}}

# SECOND METHODS
# The bench's FFT against a cubic fit of a .dc sweep of the same netlist, and its
# .ac Gm against the sweep's slope at zero
set transfer [fs::simulated::transfer_at $basic_sizes [file join $work transfer]]
set figures [fs::simulated::figures_at $basic_sizes [file join $work figures]]

test second-hd3 {basic: the FFT's HD3 within 2 % of the cubic fit of the .dc sweep} -body {
    set inputs [lmap row $transfer {lindex $row 0}]
    set currents [lmap row $transfer {lindex $row 1}]
    lassign [fs::fit::poly $inputs $currents 3] c0 c1 c2 c3
    set cubic [fs::fit::hd3 $c1 $c3 [dict get $basic_sizes amplitude]]
    set fft [expr {10.0 ** ([dict get $figures hd3_db] / 20.0)}]
    list [llength $transfer] [close_to $fft $cubic 0.02] [expr {$c3 < 0.0}]
} -result {41 1 1}

test second-gm {basic: .ac Gm within 0.2 % of the .dc slope at zero, both positive} -body {
    lassign [lindex $transfer 19] low_in low_out
    lassign [lindex $transfer 21] high_in high_out
    set slope [expr {($high_out - $low_out) / ($high_in - $low_in)}]
    set gm [expr {[dict get $figures gm_us] * 1e-6}]
    list [expr {$slope > 0.0}] [expr {$gm > 0.0}] [close_to $gm $slope 0.002]
} -result {1 1 1}

test second-offset {basic: the offset sigma of 16 samples within 35 % of sqrt(2) times one device's threshold sigma} -body {
    set result [quiet {fs::bench ota basic -corners tt -mc 16 -seed 1 -dir [file join $work samples]}]
    set sigma [dict get $result spread tt offset_mv sigma]
    lassign [fs::netlist::fingers [dict get $basic_sizes widths m1]] width
    set device [fs::mismatch::sigma_vt sky130_fd_pr__nfet_01v8 $width [dict get $basic_sizes length]]
    set hand [expr {sqrt(2.0) * $device * 1e3}]
    list [close_to $sigma $hand 0.35] [format %.2f $hand] [format %.2f $sigma]
} -result {1 2.43 2.82}

test second-seed {the same seed draws the same sample, another seed another} -body {
    set dirs {}
    foreach {name seed} {a 7 b 7 c 8} {
        lappend dirs [fs::simulated::prepare [file join $work seed_$name] [fs::simulated::deck figures] \
            $basic_sizes tt $seed]
    }
    set found [fs::simulated::run $dirs 2 offset_mv]
    lassign [lmap dir $dirs {dict get $found $dir offset_mv}] a b c
    list [expr {$a == $b}] [expr {$a != $c}] [expr {$a != 0.0}]
} -result {1 1 1}

# BENCH
test bench-table {two corners and two samples a corner print one table} -body {
    set text [fs::simulated::table $basic [quiet {fs::bench ota basic -corners {tt ss} -mc 2 -seed 3 \
        -dir [file join $work bench]}]]
    list [regexp -all -line {^  (tt|ss) +[0-9.]+ +-[0-9.]+ +-?[0-9.]+$} $text] \
        [regexp {mismatch, 2 samples a corner, seeds 3 to 4:} $text] [regexp {mV peak at 100 kHz,} $text]
} -result {2 1 1}

# COMPARE
# Every topology of the requests at tt; each miss must stand in signoff/pending as
# sizer:predicted:T, and a topology without one must have no row
proc pending_rows {} {
    global root
    set fh [open [file join $root signoff pending]]
    set rows [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^sizer:predicted:(\S+)\s+(.*)$} $line -> topology reason]} {
            dict set rows $topology $reason
        }
    }
    close $fh
    return $rows
}

test compare-four {predicted against simulated for all four topologies; misses are those of signoff/pending} -body {
    set report [open [file join $work report.txt] w]
    set found {}
    foreach topology {basic crossed degen adaptive} {
        set design [size $topology]
        set comparison [quiet {fs::compare ota $topology -dir [file join $work $topology]} $report]
        dict set found $topology [dict get $comparison misses]
    }
    close $report
    set rows [pending_rows]
    set disagree {}
    dict for {topology misses} $found {
        if {([llength $misses] > 0) != [dict exists $rows $topology]} {
            lappend disagree "$topology: misses {$misses}, pending row [dict exists $rows $topology]"
        }
    }
    list $disagree [dict get $found crossed]
} -result {{} {notch {cancellation gain}}}

# PLANTED FAULT
# A copy of the package, its tables and the benches, with and without the patch
proc copy_of {name patched} {
    global root work
    set copy [file join $work $name]
    file delete -force $copy
    file mkdir $copy [file join $copy benches] [file join $copy tests]
    foreach part {tcl tables templates benches/sizer tests/cases tests/sizer_pass1.test} {
        file copy [file join $root $part] [file join $copy $part]
    }
    if {$patched} {
        exec patch -s -p1 -d $copy -i [file join $root tests faults eq210_exponents_swapped.patch]
    }
    return $copy
}

proc crossed_compare {copy} {
    set code [catch {exec [info nameofexecutable] [file join $copy benches sizer compare.tcl] crossed 2>@1} output]
    return [list $code [lsearch -inline -regexp [split $output \n] {^compare: }]]
}

test fault-eq210-patched {with the exponents swapped the crossed compare fails} -body {
    crossed_compare [copy_of patched 1]
} -result {1 {compare: 2 misses (crossed: notch; crossed: cancellation gain)}}

test fault-eq210-clean {without the patch the same compare passes} -body {
    crossed_compare [copy_of clean 0]
} -result {0 {compare: no misses}}

test fault-eq210-unit {the unit test of DR-8 fails with the patch} -body {
    set copy [file join $work patched]
    if {![file isdirectory $copy]} {
        copy_of patched 1
    }
    set code [catch {exec [info nameofexecutable] [file join $copy tests sizer_pass1.test] \
        -match sizer-crossed-cancels 2>@1} output]
    regexp {Failed\s+1} $output
} -result 1

cleanupTests
