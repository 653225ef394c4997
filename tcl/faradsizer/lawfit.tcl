namespace eval fs::lawfit {
    variable lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4 6 8}
    variable width 2
    variable vds 0.9
    variable step 0.01
    variable supply 1.8
    variable start {0.6 1.2}        ;# first window, V
    variable overdrive {0.15 0.45}  ;# window above V_T, V
    variable settle 1e-4            ;# V
    variable iterations_most 20
    variable points_least 5
    variable columns {device l_um mu_cox_ua_v2 vt_v}
}

proc fs::lawfit::lines {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set fh [open $path]
    set lines [split [string trimright [::read $fh] \n] \n]
    close $fh
    return $lines
}

# SWEEP DECK
# One deck a device, without models or temperature (fs::ngspice::prepare adds them),
# and an instance with its own drain source at every length of the grid. The gate source holds |V_GS| for either polarity, because the pfet's source
# and body sit on the supply and its gate and drain hang below it.
proc fs::lawfit::deck {device} {
    variable lengths
    variable width
    variable vds
    variable step
    variable supply
    if {![regexp {__([np])fet_} $device -> polarity]} {
        error "$device is neither an nfet nor a pfet"
    }
    set lines [list "square-law sweep of $device, W $width um, |V_DS| $vds V, V_SB 0"]
    if {$polarity eq "n"} {
        lappend lines "vgs g 0 0"
    } else {
        lappend lines "vs s 0 $supply" "vgs s g 0"
    }
    set vectors {}
    set index 0
    foreach l $lengths {
        incr index
        if {$polarity eq "n"} {
            lappend lines "vd$index d$index 0 $vds"
            lappend lines "xm$index d$index g 0 0 $device w=$width l=$l nf=1"
        } else {
            lappend lines "vd$index s d$index $vds"
            lappend lines "xm$index d$index g s s $device w=$width l=$l nf=1"
        }
        lappend vectors "i(vd$index)"
    }
    lappend lines ".dc vgs 0 $supply $step"
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=10" run
    lappend lines "wrdata sweep.txt [join $vectors]"
    lappend lines .endc .end
    return [join $lines \n]\n
}

# SWEEP OUTPUT
# The wrdata table of a deck above. Returns a dict: vgs, the gate voltages, and
# ids, a dict length -> drain currents as ngspice signs them.
proc fs::lawfit::read_sweep {path} {
    variable lengths
    variable step
    variable supply
    set lines [lines $path "sweep output"]

    set names [list v-sweep]
    set index 0
    foreach l $lengths {
        lappend names "i(vd[incr index])"
    }
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $names} {
        error "$path:1: columns are '[string trim [lindex $lines 0]]', not '[join $names]'"
    }

    set rows [expr {round($supply / $step) + 1}]
    if {[llength $lines] - 1 != $rows} {
        error "$path: [expr {[llength $lines] - 1}] rows of the sweep, not $rows"
    }
    set vgs {}
    set ids [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path:$number: [llength $values] values for [llength $names] columns"
        }
        foreach value $values {
            if {![fs::number $value]} {
                error "$path:$number: '$value' is not a number"
            }
        }
        lappend vgs [lindex $values 0]
        foreach l $lengths value [lrange $values 1 end] {
            dict lappend ids $l $value
        }
    }
    return [dict create vgs $vgs ids $ids]
}

# SQUARE-LAW FIT
# A straight line through sqrt(|I_D|) against V_GS over the window from V_T + 0.15 V
# to V_T + 0.45 V, refitted until V_T settles. I_D = beta (V_GS - V_T)^2, so
# mu C_ox = 2 beta L / W (L and W in one unit).
proc fs::lawfit::fit {vgs ids l w} {
    variable start
    variable overdrive
    variable settle
    variable iterations_most
    variable points_least
    if {[llength $vgs] != [llength $ids]} {
        error "[llength $vgs] gate voltages for [llength $ids] currents"
    }
    foreach name {vgs ids} {
        foreach value [set $name] {
            if {![fs::number $value]} {
                error "$name value '$value' is not a number"
            }
        }
    }
    foreach name {l w} {
        if {![fs::number [set $name]] || [set $name] <= 0} {
            error "$name = '[set $name]' is not a positive size"
        }
    }

    lassign $start lo hi
    set previous ""
    for {set iteration 1} {$iteration <= $iterations_most} {incr iteration} {
        set xs {}
        set ys {}
        foreach v $vgs i $ids {
            # Grid points on the first window's ends are kept whatever the rounding
            if {$v >= $lo - 1e-9 && $v <= $hi + 1e-9} {
                if {$i == 0} {
                    error "no current at V_GS = $v V, inside the window"
                }
                lappend xs $v
                lappend ys [expr {sqrt(abs($i))}]
            }
        }
        set count [llength $xs]
        if {$count < $points_least} {
            error "$count points between [format %.4f $lo] and [format %.4f $hi] V, fewer than $points_least"
        }

        # Least squares
        set sx 0.0
        set sy 0.0
        foreach x $xs y $ys {
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        set mx [expr {$sx / $count}]
        set my [expr {$sy / $count}]
        set sxx 0.0
        set sxy 0.0
        foreach x $xs y $ys {
            set sxx [expr {$sxx + ($x - $mx) ** 2}]
            set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        }
        set slope [expr {$sxy / $sxx}]
        if {$slope <= 0} {
            error "sqrt(I_D) does not rise between [format %.4f $lo] and [format %.4f $hi] V"
        }
        set vt [expr {$mx - $my / $slope}]
        set beta [expr {$slope ** 2}]

        if {$previous ne "" && abs($vt - $previous) < $settle} {
            set sum 0.0
            foreach x $xs y $ys {
                set sum [expr {$sum + ($beta * ($x - $vt) ** 2 / $y ** 2 - 1) ** 2}]
            }
            return [dict create mu_cox [expr {2 * $beta * $l / $w}] vt $vt beta $beta \
                window [list $lo $hi] rms_error [expr {sqrt($sum / $count)}] iterations $iteration]
        }
        set previous $vt
        set lo [expr {$vt + [lindex $overdrive 0]}]
        set hi [expr {$vt + [lindex $overdrive 1]}]
    }
    error "V_T did not settle within $settle V in $iterations_most iterations (last [format %.4f $vt] V)"
}

# CONSTANTS FILE
# Returns a dict device -> list of {l_um mu_cox vt}, sorted by L, mu_cox in A/V^2.
proc fs::lawfit::read {path} {
    variable columns
    set lines [lines $path "constants file"]

    set first [lindex $lines 0]
    if {![string match #* $first] || ![string match -nocase *generated* $first]} {
        error "$path:1: first line does not say the file is generated"
    }
    set header [split [lindex $lines 1] ,]
    foreach column $columns {
        if {$column ni $header} {
            error "$path:2: no column $column"
        }
    }
    if {[llength $lines] < 3} {
        error "$path holds no row"
    }

    set table [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set values [split $line ,]
        if {[llength $values] != [llength $header]} {
            error "$path:$number: [llength $values] values for [llength $header] columns"
        }
        set row [dict create]
        foreach column $header value $values {
            set value [string trim $value]
            if {$column ne "device" && ![fs::number $value]} {
                error "$path:$number: $column is '$value'"
            }
            dict set row $column $value
        }
        set device [dict get $row device]
        set l [expr {double([dict get $row l_um])}]
        if {$device eq ""} {
            error "$path:$number: no device"
        }
        foreach column {l_um mu_cox_ua_v2} {
            if {[dict get $row $column] <= 0} {
                error "$path:$number: $column is '[dict get $row $column]', not positive"
            }
        }
        if {[dict exists $table $device $l]} {
            error "$path:$number: $device at L $l um a second time"
        }
        dict set table $device $l [list $l [expr {[dict get $row mu_cox_ua_v2] * 1e-6}] \
            [expr {double([dict get $row vt_v])}]]
    }

    set sorted [dict create]
    dict for {device rows} $table {
        dict set sorted $device [lsort -real -index 0 [dict values $rows]]
    }
    return $sorted
}

# Constants at L, linear between grid points. Returns a dict {mu_cox A/V^2 vt V}.
proc fs::lawfit::at {path device l} {
    set table [read $path]
    if {![dict exists $table $device]} {
        error "no device $device in $path"
    }
    if {![fs::number $l]} {
        error "L '$l' is not a number"
    }
    set rows [dict get $table $device]
    set least [lindex $rows 0 0]
    set most [lindex $rows end 0]
    if {$l < $least || $l > $most} {
        error "L $l um of $device is outside the fitted range $least to $most um in $path"
    }
    foreach row $rows {
        if {$l == [lindex $row 0]} {
            return [dict create mu_cox [lindex $row 1] vt [lindex $row 2]]
        }
    }
    foreach below [lrange $rows 0 end-1] above [lrange $rows 1 end] {
        lassign $below l0 mu0 vt0
        lassign $above l1 mu1 vt1
        if {$l > $l0 && $l < $l1} {
            set t [expr {($l - $l0) / double($l1 - $l0)}]
            return [dict create mu_cox [expr {$mu0 + $t * ($mu1 - $mu0)}] vt [expr {$vt0 + $t * ($vt1 - $vt0)}]]
        }
    }
}
