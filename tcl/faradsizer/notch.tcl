namespace eval fs::notch {
    variable tolerance 0.2          ;# relative error of the simulated beta1/beta2
    variable refinements_most 8
    variable closeness 0.01         ;# relative bracket width at which the search stops
    variable gm_id_most 10.0        ;# /V, pair 1 in square law's range
}

# SIZES
# The crossed pairs with pair 2 at beta1/beta2 near RATIO, both pairs in whole
# fingers on the grid as the netlist draws them. Both share L, so the drawn ratio
# is W1/W2.
proc fs::notch::sizes_at {pair ratio} {
    if {![fs::number $ratio] || !($ratio > 0.0)} {
        error "beta1/beta2 '$ratio' is not above zero"
    }
    set first [lindex [fs::netlist::fingers [dict get $pair widths m1a]] 0]
    set second [lindex [fs::netlist::fingers [expr {$first / double($ratio)}]] 0]
    foreach name {m1a m1b} {
        dict set pair widths $name $first
    }
    foreach name {m2a m2b} {
        dict set pair widths $name $second
    }
    return $pair
}

proc fs::notch::drawn_ratio {sizes} {
    return [expr {[dict get $sizes widths m1a] / double([dict get $sizes widths m2a])}]
}

# c3/c1 of the least-squares cubic through {dV current} rows, as pass 2 fits it
proc fs::notch::cubic {rows} {
    set xs {}
    set ys {}
    foreach row $rows {
        lassign $row x y
        lappend xs $x
        lappend ys $y
    }
    lassign [fs::fit::poly $xs $ys 3] c0 c1 c2 c3
    if {!($c1 > 0.0)} {
        error "the transfer has no positive Gm (c1 [format %.4g $c1] S)"
    }
    return [expr {$c3 / $c1}]
}

# EVALUATORS
# Each takes a list of ratios and returns {drawn ratio, c3/c1} at each.

# ngspice: one .dc transfer a ratio, one run folder each, JOBS at once
proc fs::notch::simulated {pair folder corner jobs deck ratios} {
    set dirs {}
    set drawn {}
    foreach ratio $ratios {
        set sizes [sizes_at $pair $ratio]
        set dir [file join $folder [format ratio_%.6f $ratio]]
        fs::simulated::prepare $dir $deck $sizes $corner
        lappend dirs $dir
        lappend drawn [drawn_ratio $sizes]
    }
    set found [fs::simulated::run $dirs $jobs transfer_points]
    set values {}
    foreach dir $dirs ratio $drawn {
        lappend values [list $ratio [cubic [fs::simulated::transfer_rows $dir [dict get $found $dir]]]]
    }
    return $values
}

# Pass 2's table solve of the same circuit, on the same points as the deck
proc fs::notch::solved {pair corner points ratios} {
    set amplitude [dict get $pair amplitude]
    set inputs {}
    for {set i 0} {$i < $points} {incr i} {
        lappend inputs [expr {$amplitude * (2.0 * $i / ($points - 1) - 1.0)}]
    }
    set values {}
    foreach ratio $ratios {
        set sizes [sizes_at $pair $ratio]
        set circuit [fs::pass2::circuit $sizes $corner]
        set rows {}
        foreach dv $inputs current [fs::solve::transfer $circuit $inputs] {
            lappend rows [list $dv $current]
        }
        lappend values [list [drawn_ratio $sizes] [cubic $rows]]
    }
    return $values
}

# SEARCH
# COUNT ratios evenly spaced on a logarithmic scale from LEAST to GREATEST
proc fs::notch::ratios {least greatest count} {
    if {!($least > 0.0) || !($greatest > $least)} {
        error "a sweep of beta1/beta2 from '$least' to '$greatest' is not a range above zero"
    }
    if {![string is entier -strict $count] || $count < 2} {
        error "a sweep of '$count' ratios, at least 2 are needed"
    }
    set ratios {}
    for {set i 0} {$i < $count} {incr i} {
        lappend ratios [expr {$least * ($greatest / $least) ** (double($i) / ($count - 1))}]
    }
    return $ratios
}

proc fs::notch::checked {row} {
    if {[llength $row] != 2 || ![fs::number [lindex $row 0]] || ![fs::number [lindex $row 1]]} {
        error "'$row' is not a ratio and a c3/c1"
    }
    return $row
}

# Each sign change of c3/c1 over a table of {ratio value}, taken in order of the
# ratio: {low value high value}, the same ratio twice where a value is exactly zero
proc fs::notch::brackets {table} {
    foreach row $table {
        checked $row
    }
    set table [lsort -real -index 0 $table]
    set brackets {}
    set previous {}
    foreach row $table {
        lassign $row ratio value
        if {$value == 0.0} {
            lappend brackets [list $ratio $value $ratio $value]
        } elseif {[llength $previous] && [lindex $previous 1] != 0.0
                && ([lindex $previous 1] < 0.0) != ($value < 0.0)} {
            lappend brackets [concat $previous $row]
        }
        set previous $row
    }
    return $brackets
}

# The ratio where the straight line through a bracket's ends, on a logarithmic
# ratio, crosses zero
proc fs::notch::crossing {low low_value high high_value} {
    if {$low == $high} {
        return $low
    }
    set x0 [expr {log($low)}]
    set x1 [expr {log($high)}]
    return [expr {exp($x0 - $low_value * ($x1 - $x0) / ($high_value - $low_value))}]
}

# Sweep the ratios with EVALUATE, then narrow a single sign change by regula falsi
# with the Illinois step, one evaluation a step. The search also stops when the
# drawing grid puts a step on an end of its bracket. Returns status (found, none or
# several), the notch and its final bracket when found, and every point evaluated.
proc fs::notch::find {evaluate ratios} {
    variable refinements_most
    variable closeness
    set table [{*}$evaluate $ratios]
    if {[llength $table] != [llength $ratios]} {
        error "[llength $table] values of c3/c1 for [llength $ratios] ratios"
    }
    set brackets [brackets $table]
    set result [dict create table $table steps 0]
    if {[llength $brackets] == 0} {
        return [dict set result status none]
    }
    if {[llength $brackets] > 1} {
        dict set result status several
        return [dict set result notches [lmap bracket $brackets {crossing {*}$bracket}]]
    }

    lassign [lindex $brackets 0] low low_value high high_value
    set side 0
    set step 0
    while {$step < $refinements_most && $low != $high && log($high / $low) > $closeness} {
        incr step
        set point [lindex [{*}$evaluate [list [crossing $low $low_value $high $high_value]]] 0]
        lassign [checked $point] ratio value
        dict lappend result table $point
        if {$ratio <= $low || $ratio >= $high} {
            break
        }
        if {$value == 0.0} {
            set low $ratio
            set high $ratio
            break
        }
        if {($value < 0.0) == ($low_value < 0.0)} {
            set low $ratio
            set low_value $value
            if {$side == -1} {
                set high_value [expr {$high_value / 2.0}]
            }
            set side -1
        } else {
            set high $ratio
            set high_value $value
            if {$side == 1} {
                set low_value [expr {$low_value / 2.0}]
            }
            set side 1
        }
    }
    dict set result steps $step
    dict set result status found
    dict set result bracket [list $low $high]
    return [dict set result notch [crossing $low $low_value $high $high_value]]
}

# JUDGEMENT
# A found notch against the predicted ratio: held when its whole bracket lies
# within the tolerance, missed when its whole bracket lies beyond it, else undecided
proc fs::notch::judge {result predicted} {
    variable tolerance
    if {![fs::number $predicted] || !($predicted > 0.0)} {
        error "a predicted beta1/beta2 of '$predicted' is not above zero"
    }
    switch -- [dict get $result status] {
        none - several {
            return [dict create verdict miss error ""]
        }
        found {}
        default {
            error "no notch search result to judge"
        }
    }
    set errors [lmap ratio [dict get $result bracket] {expr {$ratio / $predicted - 1.0}}]
    set error [expr {[dict get $result notch] / $predicted - 1.0}]
    set inside [lmap value $errors {expr {abs($value) <= $tolerance}}]
    if {$inside eq {1 1}} {
        set verdict held
    } elseif {$inside eq {0 0} && [lindex $errors 0] * [lindex $errors 1] > 0.0} {
        set verdict miss
    } else {
        set verdict undecided
    }
    return [dict create verdict $verdict error $error]
}

# One line on a search and its judgement
proc fs::notch::describe {result predicted judgement} {
    variable tolerance
    set values [lmap row [dict get $result table] {lindex $row 1}]
    set ratios [lmap row [dict get $result table] {lindex $row 0}]
    set span "beta1/beta2 [format %.3g [tcl::mathfunc::min {*}$ratios]] to [format %.3g [tcl::mathfunc::max {*}$ratios]]"
    set spread "c3/c1 [format %.3g [tcl::mathfunc::min {*}$values]] to [format %.3g [tcl::mathfunc::max {*}$values]] /V2"
    set limit [format %.0f [expr {$tolerance * 100}]]
    switch -- [dict get $result status] {
        none {
            return "miss, no notch for $span ($spread), eq. 2.10 puts it at [format %.3f $predicted]"
        }
        several {
            return "miss, [llength [dict get $result notches]] notches for $span\
                ([join [lmap notch [dict get $result notches] {format %.3f $notch}] {, }]), which one is undecided"
        }
    }
    set error [format %+.1f [expr {[dict get $judgement error] * 100}]]
    set figures "simulated beta1/beta2 [format %.3f [dict get $result notch]] against [format %.3f $predicted]\
        from eq. 2.10 ($error %)"
    switch -- [dict get $judgement verdict] {
        held {
            return "$figures, within $limit %"
        }
        miss {
            return "miss, $figures, beyond $limit %"
        }
        undecided {
            lassign [dict get $result bracket] low high
            return "undecided, $figures, its bracket [format %.4f $low] to [format %.4f $high]\
                straddles $limit % after [dict get $result steps] steps"
        }
    }
}

# CASE
# Pair 1 of the notch check from a file of 'name value' lines; # starts a comment
proc fs::notch::read_case {path} {
    set wanted {length width ip1 ip2 vdrain amplitude least greatest count corner}
    if {![file readable $path]} {
        error "no notch case $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set case [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words name value
        if {[llength $words] != 2 || $name ni $wanted} {
            error "$path:$number: a name of [join $wanted {, }] and one value, not '$line'"
        }
        if {[dict exists $case $name]} {
            error "$path:$number: $name given twice"
        }
        if {$name eq "corner"} {
            if {[catch {fs::ngspice::corner $value} message]} {
                error "$path:$number: $message"
            }
        } elseif {$name eq "count"} {
            if {![string is entier -strict $value] || $value < 2} {
                error "$path:$number: count '$value' is not a whole number of at least 2"
            }
        } elseif {[catch {fs::squarelaw::spice_value $value} value]} {
            error "$path:$number: $name $value"
        }
        dict set case $name $value
    }
    foreach name $wanted {
        if {![dict exists $case $name]} {
            error "$path: no $name"
        }
    }
    return $case
}

# The pair of a case on the kit's tables at tt: inputs at the common mode that puts
# pair 1's sources at pass 2's source level, drains held as the case says. Pair 1
# must lie in square law's range, inside the tables, with its drains at or above
# the highest gate.
proc fs::notch::pair_of {case} {
    variable gm_id_most
    set pair [dict create kit sky130 topology crossed length [dict get $case length] \
        widths [dict create m1a [dict get $case width] m1b [dict get $case width]] \
        ip [dict get $case ip1] ip2 [dict get $case ip2] amplitude [dict get $case amplitude]]
    if {[dict get $case vdrain] > 1.8} {
        error "the drains at [dict get $case vdrain] V lie above the 1.8 V supply"
    }
    set handle [fs::pass2::handle sky130 tt]
    if {[catch {fs::tables::length_index $handle [dict get $case length]}]} {
        error "L [dict get $case length] um is not a tabled length"
    }
    set pair [fs::pass2::bias [sizes_at $pair 1.0]]
    dict set pair vdrain [dict get $case vdrain]
    set gate [expr {[dict get $pair vcm] + [dict get $case amplitude] / 2.0}]
    if {[dict get $case vdrain] < $gate} {
        error "the drains at [dict get $case vdrain] V lie below the highest gate at [format %.3f $gate] V"
    }
    set level [dict get $pair source_level]
    set vgs [expr {[dict get $pair vcm] - $level}]
    set vds [expr {[dict get $case vdrain] - $level}]
    set gm_id [dict get [fs::tables::lookup $handle [dict get $case length] $vgs $vds $level] gm_id]
    if {$gm_id >= $gm_id_most} {
        error "pair 1 has gm/ID [format %.2f $gm_id] /V at tt, not below $gm_id_most, so it is not in square law's range"
    }
    dict set pair gm_id $gm_id
    dict unset pair widths m2a
    dict unset pair widths m2b
    return $pair
}

# The check: pass 1's eq. 2.10 ratio at the case's current ratio against the
# notch that ngspice finds. Returns the search, the prediction and the verdict.
proc fs::notch::check {case folder jobs} {
    set pair [pair_of $case]
    set predicted [fs::squarelaw::notch_ratio [expr {[dict get $case ip1] / [dict get $case ip2]}]]
    set ratios [ratios [dict get $case least] [dict get $case greatest] [dict get $case count]]
    set evaluate [list fs::notch::simulated $pair $folder [dict get $case corner] $jobs \
        [fs::simulated::deck transfer]]
    set result [find $evaluate $ratios]
    set judgement [judge $result $predicted]
    return [dict create pair $pair predicted $predicted result $result judgement $judgement]
}

# REPORT
proc fs::notch::report {check corner} {
    set pair [dict get $check pair]
    set result [dict get $check result]
    set lines {}
    lappend lines "notch check ([dict get $pair kit], $corner): pair 1 W [format %.3f [dict get $pair widths m1a]] um\
        L [format %g [dict get $pair length]] um on [fs::squarelaw::engineering [dict get $pair ip] A] a side\
        (gm/ID [format %.2f [dict get $pair gm_id]] /V at tt), pair 2 on [fs::squarelaw::engineering [dict get $pair ip2] A],\
        drains at [format %.3f [dict get $pair vdrain]] V, inputs at [format %.3f [dict get $pair vcm]] V\
        +/- [format %.0f [expr {[dict get $pair amplitude] * 1e3}]] mV"
    lappend lines [format "  %12s %12s" beta1/beta2 "c3/c1 /V2"]
    foreach row [lsort -real -index 0 [dict get $result table]] {
        lappend lines [format "  %12.4f %12.4f" {*}$row]
    }
    lappend lines "notch: [describe $result [dict get $check predicted] [dict get $check judgement]]"
    return [join $lines \n]
}
