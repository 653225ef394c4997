package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases measure]

proc odd_points {a1 a3 a5 {count 41} {span 0.1}} {
    set xs {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {-$span + 2.0 * $span * $i / ($count - 1)}]
        lappend xs $x
        lappend ys [expr {$a1 * $x + $a3 * $x ** 3 + $a5 * $x ** 5}]
    }
    return [list $xs $ys]
}

# COLUMNS
test measure-columns-good {two columns of wrdata} -body {
    llength [fs::measure::read_columns [file join $cases good.txt] 2]
} -result 3

test measure-columns-nan {a nan in the data is an error naming the line} -body {
    fs::measure::read_columns [file join $cases nan.txt] 2
} -returnCodes error -match glob -result "*nan.txt:2: 'nan' is not a number"

test measure-columns-count {a line with a third value is an error} -body {
    fs::measure::read_columns [file join $cases columns.txt] 2
} -returnCodes error -match glob -result "*columns.txt:2: 3 values where 2 were expected"

test measure-columns-garbled {a garbled number is an error} -body {
    fs::measure::read_columns [file join $cases garbled.txt] 2
} -returnCodes error -match glob -result "*garbled.txt:1: '-9.9x6e-06' is not a number"

test measure-columns-empty {an empty file is an error} -body {
    fs::measure::read_columns [file join $cases empty.txt] 2
} -returnCodes error -match glob -result "*empty.txt holds no data"

test measure-columns-missing {a missing file is an error} -body {
    fs::measure::read_columns [file join $cases nothing.txt] 2
} -returnCodes error -match glob -result "no data file *"

# FIT
test measure-fit-exact {an odd quintic is recovered} -body {
    lassign [odd_points 1e-4 -2e-3 5e-2] xs ys
    set fit [fs::measure::odd_fit $xs $ys]
    list [format %.6g [dict get $fit a1]] [format %.6g [dict get $fit a3]] [format %.6g [dict get $fit a5]]
} -result {0.0001 -0.002 0.05}

test measure-fit-sign {an expansive cubic keeps its sign} -body {
    lassign [odd_points 1e-4 2e-3 0] xs ys
    format %.6g [dict get [fs::measure::odd_fit $xs $ys] a3]
} -result 0.002

test measure-fit-short {five points are too few} -body {
    fs::measure::odd_fit {-2 -1 0 1 2} {-2 -1 0 1 2}
} -returnCodes error -result "odd fit: 5 points, at least 6 are needed"

test measure-fit-lengths {unequal lists are an error} -body {
    fs::measure::odd_fit {-3 -2 -1 0 1 2 3} {-3 -2 -1 0 1 2}
} -returnCodes error -result "odd fit: 7 abscissae but 6 ordinates"

test measure-fit-degenerate {points at one abscissa fix nothing} -body {
    fs::measure::odd_fit {0 0 0 0 0 0} {1 2 3 4 5 6}
} -returnCodes error -result "odd fit: the points do not fix three odd coefficients"

# HD3
# Hand calculation: y = x - x^3/12 at 100 mV peak. The first harmonic is
# 0.1 - 0.75 * 0.001 / 12 = 0.0999375, the third 0.25 * 0.001 / 12 = 2.08333e-5,
# and 20 log10(2.08333e-5 / 0.0999375) = -73.619 dB.
test measure-hd3-hand {hd3 of a known cubic} -body {
    format %.3f [fs::measure::hd3_db [dict create a1 1.0 a3 [expr {-1.0 / 12}] a5 0.0] 0.1]
} -result -73.619

# Second method: a 64-point DFT of tanh(x / 0.1) driven at 0.1 peak against the fit
# of the same curve over +/- 0.1.
test measure-hd3-dft {hd3 of the fit against a DFT of tanh} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 200} {incr i} {
        set x [expr {-0.1 + 0.001 * $i}]
        lappend xs $x
        lappend ys [expr {tanh($x / 0.1)}]
    }
    set fitted [fs::measure::hd3_db [fs::measure::odd_fit $xs $ys] 0.1]
    set pi [expr {acos(-1)}]
    foreach harmonic {1 3} {
        set re 0.0
        set im 0.0
        for {set n 0} {$n < 64} {incr n} {
            set phase [expr {2 * $pi * $n / 64}]
            set y [expr {tanh(sin($phase))}]
            set re [expr {$re + $y * cos($harmonic * $phase)}]
            set im [expr {$im + $y * sin($harmonic * $phase)}]
        }
        set amplitude($harmonic) [expr {hypot($re, $im)}]
    }
    set direct [expr {20 * log10($amplitude(3) / $amplitude(1))}]
    expr {abs($fitted - $direct) < 0.5 ? "agree" : "fit $fitted dB, DFT $direct dB"}
} -result agree

test measure-hd3-amplitude {a zero amplitude is an error} -body {
    fs::measure::hd3_db [dict create a1 1.0 a3 -0.1 a5 0.0] 0
} -returnCodes error -match glob -result "hd3: amplitude '0' must be a positive number"

test measure-hd3-linear {a straight line has no third harmonic to compare} -body {
    fs::measure::hd3_db [dict create a1 1.0 a3 0.0 a5 0.0] 0.1
} -returnCodes error -result "hd3: the fit has no third harmonic"

# RELATIVE
test measure-relative-orders {unequal values in both orders} -body {
    list [format %.4f [fs::measure::relative 110 100]] [format %.4f [fs::measure::relative 100 110]]
} -result {0.1000 0.0909}

test measure-relative-zero {against zero is an error} -body {
    fs::measure::relative 1 0
} -returnCodes error -result "relative difference against zero"

cleanupTests
