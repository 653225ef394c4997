package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cell [file join $root designs ota_degen ota_degen_core.spice]
set linear [file join $root tests cases core linear_cell.spice]
set cases [file join $root tests cases hd3_forms]
set scratch [file join $root build tests hd3_form]
set point [dict merge [fs::ngspice::corner tt] {vdd 1.80}]
file mkdir $scratch

# A copy of the short form with its window lines replaced, run on CELL; returns
# the figures and the lines that void the run
proc window_run {name lines cell} {
    global root scratch point
    set fh [open [file join $root benches core_hd3.sp]]
    set text [read $fh]
    close $fh
    foreach {old new} $lines {
        if {[string first $old $text] < 0} {error "core_hd3.sp has no '$old'"}
        set text [string map [list $old $new] $text]
    }
    set deck [file join $scratch $name.sp]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
    set dir [file join $scratch $name]
    fs::ngspice::prepare $dir $deck $point [list $cell]
    return [dict get [fs::ngspice::run_all [list $dir] 1] $dir]
}

# SHORT AGAINST LONG
# The long form is written by make from the short one and differs in its window
# alone. make hd3long holds the two to each other at the other points.
set short [fs::ngspice::run [file join $scratch short] [file join $root benches core_hd3.sp] $point [list $cell]]
set long [fs::ngspice::run [file join $scratch long] \
    [file join $root build study hd3long core_hd3_long.sp] $point [list $cell]]
puts [format "hd3 at tt on the schematic: short %.4f dB, long %.4f dB" [dict get $short hd3_db] [dict get $long hd3_db]]

test hd3-form-long {the short form reads within 0.3 dB of the long one at tt} -body {
    set gap [expr {[dict get $short hd3_db] - [dict get $long hd3_db]}]
    expr {abs($gap) <= 0.3 ? "agree" : "short [dict get $short hd3_db] dB, long [dict get $long hd3_db] dB"}
} -result agree

test hd3-form-points {each form takes the points of its window} -body {
    list [dict get $short fft_points] [dict get $long fft_points]
} -result {128 16384}

# FLOOR
# Resistors in place of the cell give exactly 100 uS and no harmonic, so the
# bench reads its own numerical floor and a fundamental of 10 uA.
set floor [window_run floor {} $linear]

test hd3-floor {the linear stand-in reads below -100 dB} -body {
    lassign $floor figures errors
    set hd3 [dict get $figures hd3_db]
    expr {[llength $errors] == 0 && $hd3 < -100 ? "below" : "hd3 $hd3 dB, errors $errors"}
} -result below

test hd3-floor-fundamental {the linear stand-in gives 10 uA within 0.1 %} -body {
    set fundamental [dict get [lindex $floor 0] fundamental_ua]
    expr {[fs::measure::relative $fundamental 10.0] < 1e-3 ? "agree" : "fundamental $fundamental uA"}
} -result agree

# WINDOW
# A window that is not a whole number of periods is refused before the
# transient; a step that does not divide the period leaves the FFT short of one.
test hd3-window-half {a window of 1.5 periods is refused} -body {
    lassign [window_run half {"let periods = 1\n" "let periods = 1.5\n"} $linear] figures errors
    list [dict exists $figures hd3_db] [string match "*not a whole number*" $errors]
} -result {0 1}

test hd3-window-near {a window 1e-5 of a period past whole is refused} -body {
    lassign [window_run near {"let periods = 1\n" "let periods = 1.00001\n"} $linear] figures errors
    list [dict exists $figures hd3_db] [string match "*not a whole number*" $errors]
} -result {0 1}

test hd3-window-step {a step that does not divide the period is refused} -body {
    lassign [window_run step {"let points = 128\n" "let points = 100.5\n"} $linear] figures errors
    list [dict exists $figures hd3_db] [string match "*do not span*" $errors]
} -result {0 1}

test hd3-window-two {two whole periods are read, with the harmonics in bins 2 and 6} -body {
    lassign [window_run two {"let periods = 1\n" "let periods = 2\n"} $linear] figures errors
    set fundamental [dict get $figures fundamental_ua]
    expr {[llength $errors] == 0 && [fs::measure::relative $fundamental 10.0] < 1e-3 ? "read" : "$figures $errors"}
} -result read

# FORM COMPARISON
# study/hd3long/compare.tcl on written run folders
proc compare {name args} {
    global root cases
    set status [catch {exec tclsh [file join $root study hd3long compare.tcl] [file join $cases $name] {*}$args 2>@1} output]
    return [list $status $output]
}

test hd3-forms-agree {gaps of 0.2999 dB either way agree} -body {
    lassign [compare agree] status output
    list $status [regexp -all {beyond} $output] [llength [fs::measure::hd3_forms [file join $cases agree]]]
} -result {0 0 3}

test hd3-forms-apart {a gap of 0.3001 dB fails} -body {
    lassign [compare apart] status output
    list $status [string match "*beyond 0.3 dB*" $output]
} -result {1 1}

test hd3-forms-apart-reversed {a gap of -0.3001 dB fails} -body {
    lassign [compare apart_reversed] status output
    list $status [string match "*beyond 0.3 dB*" $output]
} -result {1 1}

foreach {name pattern} {
    lonely "*core_hd3/tt/run.log*no log*"
    short_only "*core_hd3/ff has no run of core_hd3_long*"
    nofigure "*printed no 'hd3_db'*"
    garbled "*unparsed figure*"
    refused "*not a whole number*"
    empty "*no runs of core_hd3_long*"
    absent "*no runs of core_hd3_long*"
} {
    test hd3-forms-$name "a folder '$name' fails with its reason" -body {
        lassign [compare $name] status output
        list $status [string match $pattern $output]
    } -result {1 1}
}

test hd3-forms-limit {a garbled limit is refused} -body {
    lassign [compare agree 0.3dB] status output
    list $status [string match "*must be a positive number*" $output]
} -result {1 1}

test hd3-forms-limit-zero {a limit of zero is refused} -body {
    lassign [compare agree 0] status output
    list $status [string match "*must be a positive number*" $output]
} -result {1 1}

cleanupTests
