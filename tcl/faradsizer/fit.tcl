namespace eval fs::fit {}

# Least-squares polynomial of DEGREE through the points, coefficients from the
# constant term up. The abscissae are scaled to [-1, 1] before the normal equations
# are formed, because millivolt inputs raised to the fifth power leave them singular.
proc fs::fit::poly {xs ys degree} {
    if {![string is integer -strict $degree] || $degree < 1} {
        error "polynomial degree '$degree' is not a positive integer"
    }
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] abscissae for [llength $ys] values"
    }
    if {[llength $xs] < $degree + 1} {
        error "[llength $xs] points for a polynomial of degree $degree"
    }
    set scale 0.0
    foreach x $xs y $ys {
        if {![fs::number $x] || ![fs::number $y]} {
            error "point '$x' '$y' is not a pair of numbers"
        }
        set scale [expr {max($scale, abs($x))}]
    }
    if {$scale == 0.0} {
        error "every abscissa is zero"
    }

    # NORMAL EQUATIONS
    set size [expr {$degree + 1}]
    set sums [lrepeat [expr {2 * $degree + 1}] 0.0]
    set right [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set t [expr {$x / $scale}]
        set power 1.0
        for {set k 0} {$k <= 2 * $degree} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $power}]
            if {$k < $size} {
                lset right $k [expr {[lindex $right $k] + $power * $y}]
            }
            set power [expr {$power * $t}]
        }
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            lappend line [lindex $sums [expr {$row + $column}]]
        }
        lappend matrix [concat $line [lindex $right $row]]
    }

    set scaled [solve $matrix]
    set coefficients {}
    set k 0
    foreach c $scaled {
        lappend coefficients [expr {$c / pow($scale, $k)}]
        incr k
    }
    return $coefficients
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc fs::fit::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set largest [lindex $matrix $pivot $column]
        if {abs($largest) < 1e-300} {
            error "the points do not fix a polynomial of degree [expr {$size - 1}]"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $largest}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }

    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Third harmonic over the fundamental of c1 x + c3 x^3 driven at AMPLITUDE, as a
# magnitude
proc fs::fit::hd3 {c1 c3 amplitude} {
    set fundamental [expr {$c1 + 0.75 * $c3 * $amplitude ** 2}]
    if {$fundamental == 0.0} {
        error "no fundamental at [format %.4g $amplitude]"
    }
    return [expr {abs(0.25 * $c3 * $amplitude ** 2 / $fundamental)}]
}

proc fs::fit::db {ratio} {
    if {$ratio <= 0.0} {
        return -Inf
    }
    return [expr {20.0 * log10($ratio)}]
}

# Amplitude of harmonic K over the fundamental of one period of samples, by DFT
proc fs::fit::dft_ratio {samples {harmonic 3}} {
    set count [llength $samples]
    if {$count < 2 * $harmonic + 2} {
        error "$count samples cannot resolve harmonic $harmonic"
    }
    set total 0.0
    foreach value $samples {
        if {![fs::number $value]} {
            error "sample '$value' is not a number"
        }
        set total [expr {$total + abs($value)}]
    }
    set pi [expr {acos(-1.0)}]
    set magnitudes {}
    foreach bin [list 1 $harmonic] {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $samples {
            set angle [expr {2.0 * $pi * $bin * $index / $count}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr index
        }
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }
    lassign $magnitudes fundamental third
    if {$fundamental <= 1e-12 * $total} {
        error "no fundamental in the samples"
    }
    return [expr {$third / $fundamental}]
}
