namespace eval fs::solve {
    variable iterations_most 50
    variable residual_most 1e-9     ;# A, the most a solved point may leave at a node
    variable residual_aim 1e-14     ;# A, Newton stops early below this
    variable step_most 0.2          ;# V a node moves in one iteration
    variable delta 1e-6             ;# V, for the Jacobian
    variable halvings_most 30
    variable cubic_points 41
    variable dft_points 64
}

# A circuit is a dict:
#   unknowns  nodes whose voltages are solved for, with a first guess each
#   fixed     nodes held at a voltage (0 is ground and bulk)
#   inputs    {node base coefficient}: held at base + coefficient * dV
#   devices   name -> {drain gate source w model}, model a command prefix that
#             takes V_GS V_DS V_SB and returns I_D/W in A/um; the bulk is at 0 V
#   sources   {from to amps}: ideal current sources, current out of node from
#   output    {coefficient device ...}: the output current as a sum of drain currents

# DEVICES
proc fs::solve::drain_current {device voltages} {
    lassign $device drain gate source w model
    set vs [dict get $voltages $source]
    return [expr {$w * [{*}$model [expr {[dict get $voltages $gate] - $vs}] \
        [expr {[dict get $voltages $drain] - $vs}] $vs]}]
}

# KCL
# Current leaving each unknown node
proc fs::solve::residuals {circuit voltages} {
    set leaving [dict create]
    foreach node [dict keys [dict get $circuit unknowns]] {
        dict set leaving $node 0.0
    }
    dict for {name device} [dict get $circuit devices] {
        set current [drain_current $device $voltages]
        lassign $device drain gate source
        if {[dict exists $leaving $drain]} {
            dict set leaving $drain [expr {[dict get $leaving $drain] + $current}]
        }
        if {[dict exists $leaving $source]} {
            dict set leaving $source [expr {[dict get $leaving $source] - $current}]
        }
    }
    foreach source [dict get $circuit sources] {
        lassign $source from to amps
        if {[dict exists $leaving $from]} {
            dict set leaving $from [expr {[dict get $leaving $from] + $amps}]
        }
        if {[dict exists $leaving $to]} {
            dict set leaving $to [expr {[dict get $leaving $to] - $amps}]
        }
    }
    return [dict values $leaving]
}

proc fs::solve::largest {values} {
    set most 0.0
    foreach value $values {
        set most [expr {max($most, abs($value))}]
    }
    return $most
}

proc fs::solve::voltages {circuit dv unknowns} {
    set voltages [dict merge [dict create 0 0.0] [dict get $circuit fixed]]
    foreach input [dict get $circuit inputs] {
        lassign $input node base coefficient
        dict set voltages $node [expr {$base + $coefficient * $dv}]
    }
    foreach node [dict keys [dict get $circuit unknowns]] value $unknowns {
        dict set voltages $node $value
    }
    return $voltages
}

# NEWTON
# Damped Newton on the unknown nodes at input dV. A trial point that leaves the
# tables counts as a worse point and the step is halved. Returns the solved
# unknowns in the order of the circuit's dict.
proc fs::solve::point {circuit dv {guess {}}} {
    variable iterations_most
    variable residual_most
    variable residual_aim
    variable step_most
    variable delta
    variable halvings_most
    set nodes [dict keys [dict get $circuit unknowns]]
    set count [llength $nodes]
    set x [expr {[llength $guess] ? $guess : [dict values [dict get $circuit unknowns]]}]

    if {[catch {residuals $circuit [voltages $circuit $dv $x]} r]} {
        error "no DC solution at dV [format %.4g $dv] V: the first guess lies outside the tables ($r)"
    }
    set norm [largest $r]
    for {set iteration 0} {$iteration < $iterations_most && $norm > $residual_aim} {incr iteration} {
        # JACOBIAN
        set matrix {}
        for {set row 0} {$row < $count} {incr row} {
            lappend matrix [lrepeat [expr {$count + 1}] 0.0]
        }
        for {set column 0} {$column < $count} {incr column} {
            set shifted $x
            lset shifted $column [expr {[lindex $x $column] + $delta}]
            if {[catch {residuals $circuit [voltages $circuit $dv $shifted]} moved]} {
                lset shifted $column [expr {[lindex $x $column] - $delta}]
                set moved [residuals $circuit [voltages $circuit $dv $shifted]]
                set sign -1.0
            } else {
                set sign 1.0
            }
            for {set row 0} {$row < $count} {incr row} {
                lset matrix $row $column [expr {$sign * ([lindex $moved $row] - [lindex $r $row]) / $delta}]
            }
        }
        for {set row 0} {$row < $count} {incr row} {
            lset matrix $row $count [expr {-[lindex $r $row]}]
        }
        if {[catch {fs::fit::solve $matrix} step]} {
            error "no DC solution at dV [format %.4g $dv] V: singular Jacobian at iteration [expr {$iteration + 1}]"
        }

        # DAMPING
        set longest [largest $step]
        set factor [expr {$longest > $step_most ? $step_most / $longest : 1.0}]
        set accepted 0
        for {set halving 0} {$halving < $halvings_most} {incr halving} {
            set trial {}
            foreach value $x change $step {
                lappend trial [expr {$value + $factor * $change}]
            }
            if {[catch {residuals $circuit [voltages $circuit $dv $trial]} tried]} {
                set outside $tried
            } elseif {[largest $tried] < $norm} {
                set accepted 1
                break
            }
            set factor [expr {$factor / 2.0}]
        }
        if {!$accepted} {
            break
        }
        set x $trial
        set r $tried
        set norm [largest $r]
    }
    if {$norm > $residual_most} {
        set worst [lindex $nodes [lsearch -exact [lmap value $r {expr {abs($value)}}] [largest $r]]]
        set why ""
        if {[info exists outside]} {
            set why " (a step toward the solution left the tables: $outside)"
        }
        error "no DC solution at dV [format %.4g $dv] V in at most $iterations_most iterations\
            ($iteration run): [format %.3g [expr {$norm * 1e9}]] nA left at node $worst$why"
    }
    return $x
}

proc fs::solve::output {circuit voltages} {
    set total 0.0
    foreach {coefficient name} [dict get $circuit output] {
        set total [expr {$total + $coefficient * [drain_current [dict get $circuit devices $name] $voltages]}]
    }
    return $total
}

# TRANSFER
# Output current at each dV of the list, solved outward from the point nearest zero
# so that each solve starts from its neighbour
proc fs::solve::transfer {circuit inputs} {
    set order [lsort -real -indices [lmap dv $inputs {expr {abs($dv)}}]]
    set results [lrepeat [llength $inputs] {}]
    set solved {}
    foreach index $order {
        set dv [lindex $inputs $index]
        set guess {}
        set nearest Inf
        foreach {done x} $solved {
            if {abs($done - $dv) < $nearest} {
                set nearest [expr {abs($done - $dv)}]
                set guess $x
            }
        }
        set x [point $circuit $dv $guess]
        lappend solved $dv $x
        lset results $index [output $circuit [voltages $circuit $dv $x]]
    }
    return $results
}

# FIGURES
# Gm and HD3 from a least-squares cubic over +/- AMPLITUDE on evenly spaced
# points, and HD3 once more from a DFT of one period of a sine of that amplitude
proc fs::solve::figures {circuit amplitude} {
    variable cubic_points
    variable dft_points
    if {!($amplitude > 0.0)} {
        error "amplitude [format %.4g $amplitude] V is not above zero"
    }
    set even {}
    for {set i 0} {$i < $cubic_points} {incr i} {
        lappend even [expr {$amplitude * (2.0 * $i / ($cubic_points - 1) - 1.0)}]
    }
    set currents [transfer $circuit $even]
    lassign [fs::fit::poly $even $currents 3] c0 c1 c2 c3
    if {!($c1 > 0.0)} {
        error "the solved transfer has no positive Gm (c1 [format %.4g $c1] S)"
    }

    set pi [expr {acos(-1.0)}]
    set quarter [expr {$dft_points / 4}]
    set levels {}
    for {set j -$quarter} {$j <= $quarter} {incr j} {
        lappend levels [expr {$amplitude * sin(2.0 * $pi * $j / $dft_points)}]
    }
    set solved [transfer $circuit $levels]
    set samples {}
    for {set k 0} {$k < $dft_points} {incr k} {
        if {$k <= $quarter} {
            set j $k
        } elseif {$k <= 3 * $quarter} {
            set j [expr {2 * $quarter - $k}]
        } else {
            set j [expr {$k - $dft_points}]
        }
        lappend samples [lindex $solved [expr {$j + $quarter}]]
    }
    set hd3 [fs::fit::hd3 $c1 $c3 $amplitude]
    set hd3_dft [fs::fit::dft_ratio $samples 3]
    # Targets are held against the worse of the two, because a cancelled cubic
    # leaves the fifth order, which the cubic's fit misreads
    return [dict create gm $c1 hd3 $hd3 hd3_dft $hd3_dft c3 $c3 amplitude $amplitude \
        hd3_db [fs::fit::db $hd3] hd3_dft_db [fs::fit::db $hd3_dft] \
        hd3_held_db [fs::fit::db [expr {max($hd3, $hd3_dft)}]]]
}

# Small-signal Gm from a central difference of +/- 1 mV
proc fs::solve::slope {circuit {step 1e-3}} {
    lassign [transfer $circuit [list [expr {-$step}] $step]] low high
    return [expr {($high - $low) / (2.0 * $step)}]
}
