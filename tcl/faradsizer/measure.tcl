namespace eval fs::measure {}

# COLUMNS
# Numbers written by ngspice's wrdata, one row a line. Every line must hold exactly
# COUNT numbers; anything else names the file and the line.
proc fs::measure::read_columns {path count} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "$path:$number: [llength $words] values where $count were expected"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]
                || [string match -nocase *inf* $word]} {
                error "$path:$number: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# ODD FIT
# Least squares of y = a1 x + a3 x^3 + a5 x^5 on points symmetric about x = 0.
# The even part is dropped by the fit, as a differential output carries none.
proc fs::measure::odd_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "odd fit: [llength $xs] abscissae but [llength $ys] ordinates"
    }
    if {[llength $xs] < 6} {
        error "odd fit: [llength $xs] points, at least 6 are needed"
    }
    set powers {1 3 5}
    foreach i {0 1 2} {
        set b($i) 0.0
        foreach j {0 1 2} {set a($i,$j) 0.0}
    }
    foreach x $xs y $ys {
        foreach i {0 1 2} {
            set xi [expr {$x ** [lindex $powers $i]}]
            set b($i) [expr {$b($i) + $xi * $y}]
            foreach j {0 1 2} {
                set a($i,$j) [expr {$a($i,$j) + $xi * $x ** [lindex $powers $j]}]
            }
        }
    }

    # Gauss elimination with partial pivoting
    for {set k 0} {$k < 3} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {set pivot $i}
        }
        if {abs($a($pivot,$k)) < 1e-300} {
            error "odd fit: the points do not fix three odd coefficients"
        }
        if {$pivot != $k} {
            foreach j {0 1 2} {
                set swap $a($k,$j)
                set a($k,$j) $a($pivot,$j)
                set a($pivot,$j) $swap
            }
            set swap $b($k)
            set b($k) $b($pivot)
            set b($pivot) $swap
        }
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            foreach j {0 1 2} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
            set b($i) [expr {$b($i) - $factor * $b($k)}]
        }
    }
    set c(2) [expr {$b(2) / $a(2,2)}]
    set c(1) [expr {($b(1) - $a(1,2) * $c(2)) / $a(1,1)}]
    set c(0) [expr {($b(0) - $a(0,1) * $c(1) - $a(0,2) * $c(2)) / $a(0,0)}]
    return [dict create a1 $c(0) a3 $c(1) a5 $c(2)]
}

# HARMONICS
# Amplitudes of the first and third harmonics of a1 x + a3 x^3 + a5 x^5 driven by
# a sine of peak AMPLITUDE, and their ratio in dB.
proc fs::measure::hd3_db {fit amplitude} {
    if {![string is double -strict $amplitude] || $amplitude <= 0} {
        error "hd3: amplitude '$amplitude' must be a positive number"
    }
    dict with fit {}
    set first [expr {$a1 * $amplitude + 0.75 * $a3 * $amplitude ** 3 + 0.625 * $a5 * $amplitude ** 5}]
    set third [expr {0.25 * $a3 * $amplitude ** 3 + 0.3125 * $a5 * $amplitude ** 5}]
    if {$first == 0} {
        error "hd3: the fit has no fundamental"
    }
    if {$third == 0} {
        error "hd3: the fit has no third harmonic"
    }
    return [expr {20 * log10(abs($third / $first))}]
}

# AGREEMENT
# Relative difference of two figures, against the second
proc fs::measure::relative {value reference} {
    if {$reference == 0} {
        error "relative difference against zero"
    }
    return [expr {abs(double($value) - $reference) / abs(double($reference))}]
}

# FORMS
# Two benches run side by side in one signoff sim folder, point by point. Each row
# is the point, then {log figures errors} of the first bench and of the second.
# A point that only one bench ran is an error; a run with no log comes back with
# that as its error.
proc fs::measure::forms {folder first second} {
    set points [lsort [glob -nocomplain -tails -types d -directory [file join $folder spec $second] *]]
    if {![llength $points]} {
        error "no runs of $second under [file join $folder spec]"
    }
    foreach point [glob -nocomplain -tails -types d -directory [file join $folder spec $first] *] {
        if {$point ni $points} {
            error "[file join $folder spec $first $point] has no run of $second beside it"
        }
    }
    set rows {}
    foreach point $points {
        set row [list $point]
        foreach bench [list $first $second] {
            set log [file join $folder spec $bench $point run.log]
            lappend row [list $log {*}[fs::ngspice::parse $log]]
        }
        lappend rows $row
    }
    return $rows
}

# HD3 FORMS
# The short HD3 form against the long one. Each row is point, short, long and
# their gap in dB; a run that failed or a log without hd3_db is an error naming
# the log.
proc fs::measure::hd3_forms {folder {short core_hd3} {long core_hd3_long}} {
    set rows {}
    foreach row [forms $folder $short $long] {
        set point [lindex $row 0]
        set values {}
        foreach run [lrange $row 1 end] {
            lassign $run log figures errors
            if {[llength $errors]} {
                error "$log: [join $errors {; }]"
            }
            lappend values [fs::ngspice::figure $figures hd3_db $log]
        }
        lassign $values short_db long_db
        lappend rows [list $point $short_db $long_db [expr {$short_db - $long_db}]]
    }
    return $rows
}
