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
#   devices   name -> {drain gate source w model ?bulk?}, model a command prefix that
#             takes V_GS V_DS V_SB and returns I_D/W in A/um; the bulk is at 0 V
#             unless named
#   sources   {from to amps}: ideal current sources, current out of node from
#   output    {coefficient device ...}: the output current as a sum of drain currents

# DEVICES
proc fs::solve::drain_current {device voltages} {
    lassign $device drain gate source w model bulk
    set vs [dict get $voltages $source]
    set vb [expr {$bulk eq "" ? 0.0 : [dict get $voltages $bulk]}]
    return [expr {$w * [{*}$model [expr {[dict get $voltages $gate] - $vs}] \
        [expr {[dict get $voltages $drain] - $vs}] [expr {$vs - $vb}]]}]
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
    variable delta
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
        set evaluate [list apply {{circuit dv trial} {
            list [fs::solve::residuals $circuit [fs::solve::voltages $circuit $dv $trial]]
        }} $circuit $dv]
        lassign [damped $x $step $norm $evaluate] accepted trial tried left
        if {$left ne ""} {
            set outside $left
        }
        if {!$accepted} {
            break
        }
        set x $trial
        set r [lindex $tried 0]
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

# The Newton step from X cut to at most step_most and halved until the residual
# falls below NORM; EVALUATE takes the unknowns and returns a list whose first
# element is the residual, and a trial that leaves the tables counts as worse.
# Returns {accepted trial evaluated outside}, outside being the last such error.
proc fs::solve::damped {x step norm evaluate} {
    variable step_most
    variable halvings_most
    set longest [largest $step]
    set factor [expr {$longest > $step_most ? $step_most / $longest : 1.0}]
    set outside ""
    for {set halving 0} {$halving < $halvings_most} {incr halving} {
        set trial [lmap value $x change $step {expr {$value + $factor * $change}}]
        if {[catch {{*}$evaluate $trial} tried]} {
            set outside $tried
        } elseif {[largest [lindex $tried 0]] < $norm} {
            return [list 1 $trial $tried $outside]
        }
        set factor [expr {$factor / 2.0}]
    }
    return [list 0 {} {} $outside]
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

# STAMPS
# A circuit may also hold capacitors {a b farads}, fixed in value, between any two
# of its nodes. The solves below build the Jacobian from each device's own partial
# derivatives, four model calls a device, rather than one full pass a node.
namespace eval fs::solve {
    variable partial_step 1e-6      ;# V, for a device's partial derivatives
    variable transient_most 40      ;# Newton iterations a time step
}

proc fs::solve::index_of {circuit} {
    set index [dict create]
    set column 0
    foreach node [dict keys [dict get $circuit unknowns]] {
        dict set index $node $column
        incr column
    }
    return $index
}

# I_D and its derivatives against the drain, gate, source and bulk voltages
proc fs::solve::partials {device voltages} {
    variable partial_step
    lassign $device drain gate source w model bulk
    set vs [dict get $voltages $source]
    set vb [expr {$bulk eq "" ? 0.0 : [dict get $voltages $bulk]}]
    set vgs [expr {[dict get $voltages $gate] - $vs}]
    set vds [expr {[dict get $voltages $drain] - $vs}]
    set vsb [expr {$vs - $vb}]
    set current [expr {$w * [{*}$model $vgs $vds $vsb]}]
    set slopes {}
    foreach which {0 1 2} {
        set moved [list $vgs $vds $vsb]
        lset moved $which [expr {[lindex $moved $which] + $partial_step}]
        if {[catch {{*}$model {*}$moved} value]} {
            lset moved $which [expr {[lindex $moved $which] - 2 * $partial_step}]
            set value [{*}$model {*}$moved]
            lappend slopes [expr {$w * ($current / $w - $value) / $partial_step}]
        } else {
            lappend slopes [expr {$w * ($value - $current / $w) / $partial_step}]
        }
    }
    return [list $current {*}$slopes]
}

# Current leaving each unknown node and its Jacobian, in the order of INDEX
proc fs::solve::system {circuit voltages index} {
    set count [dict size $index]
    set r [lrepeat $count 0.0]
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    dict for {name device} [dict get $circuit devices] {
        lassign $device drain gate source w model bulk
        lassign [partials $device $voltages] current gm gds gb
        set derivatives [list $drain $gds $gate $gm $source [expr {-$gm - $gds + $gb}]]
        if {$bulk ne ""} {
            lappend derivatives $bulk [expr {-$gb}]
        }
        foreach {node sign} [list $drain 1.0 $source -1.0] {
            if {![dict exists $index $node]} continue
            set row [dict get $index $node]
            lset r $row [expr {[lindex $r $row] + $sign * $current}]
            foreach {other slope} $derivatives {
                if {![dict exists $index $other]} continue
                set column [dict get $index $other]
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $sign * $slope}]
            }
        }
    }
    foreach source [dict get $circuit sources] {
        lassign $source from to amps
        foreach {node sign} [list $from 1.0 $to -1.0] {
            if {[dict exists $index $node]} {
                set row [dict get $index $node]
                lset r $row [expr {[lindex $r $row] + $sign * $amps}]
            }
        }
    }
    return [list $r $matrix]
}

# CHARGES
# Charge on each unknown node's capacitors, C (V_node - V_other) summed
proc fs::solve::charges {circuit voltages index} {
    set q [lrepeat [dict size $index] 0.0]
    if {![dict exists $circuit capacitors]} {
        return $q
    }
    foreach capacitor [dict get $circuit capacitors] {
        lassign $capacitor a b farads
        set across [expr {$farads * ([dict get $voltages $a] - [dict get $voltages $b])}]
        foreach {node sign} [list $a 1.0 $b -1.0] {
            if {[dict exists $index $node]} {
                set row [dict get $index $node]
                lset q $row [expr {[lindex $q $row] + $sign * $across}]
            }
        }
    }
    return $q
}

proc fs::solve::capacitance {circuit index} {
    set count [dict size $index]
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    if {![dict exists $circuit capacitors]} {
        return $matrix
    }
    foreach capacitor [dict get $circuit capacitors] {
        lassign $capacitor a b farads
        foreach {node other} [list $a $b $b $a] {
            if {![dict exists $index $node]} continue
            set row [dict get $index $node]
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $farads}]
            if {[dict exists $index $other]} {
                set column [dict get $index $other]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $farads}]
            }
        }
    }
    return $matrix
}

# NEWTON WITH CHARGES
# Damped Newton on r(x) + SCALE q(x) + HISTORY = 0 at input dV, where SCALE and
# HISTORY carry a time step's capacitor currents; SCALE 0 is the DC point. Returns
# the solved unknowns in the order of the circuit's dict.
proc fs::solve::stamped {circuit dv guess {scale 0.0} {history {}}} {
    variable transient_most
    variable residual_most
    variable residual_aim
    set index [index_of $circuit]
    set count [dict size $index]
    if {![llength $history]} {
        set history [lrepeat $count 0.0]
    }
    set farads [expr {$scale != 0.0 ? [capacitance $circuit $index] : {}}]
    set evaluate [list apply {{circuit dv index scale history farads x} {
        set voltages [fs::solve::voltages $circuit $dv $x]
        lassign [fs::solve::system $circuit $voltages $index] r matrix
        if {$scale != 0.0} {
            set q [fs::solve::charges $circuit $voltages $index]
            set r [lmap value $r charge $q past $history {expr {$value + $scale * $charge + $past}}]
            set matrix [lmap row $matrix crow $farads {
                lmap value $row c $crow {expr {$value + $scale * $c}}
            }]
        }
        list $r $matrix
    }} $circuit $dv $index $scale $history $farads]
    set x [expr {[llength $guess] ? $guess : [dict values [dict get $circuit unknowns]]}]
    if {[catch {{*}$evaluate $x} found]} {
        error "no solution at dV [format %.4g $dv] V: the first guess lies outside the tables ($found)"
    }
    lassign $found r matrix
    set norm [largest $r]
    for {set iteration 0} {$iteration < $transient_most && $norm > $residual_aim} {incr iteration} {
        set augmented [lmap row $matrix value $r {concat $row [expr {-$value}]}]
        if {[catch {fs::fit::solve $augmented} step]} {
            error "no solution at dV [format %.4g $dv] V: singular Jacobian at iteration [expr {$iteration + 1}]"
        }
        lassign [damped $x $step $norm $evaluate] accepted trial tried left
        if {$left ne ""} {
            set outside $left
        }
        if {!$accepted} {
            break
        }
        set x $trial
        lassign $tried r matrix
        set norm [largest $r]
    }
    if {$norm > $residual_most} {
        set nodes [dict keys $index]
        set worst [lindex $nodes [lsearch -exact [lmap value $r {expr {abs($value)}}] [largest $r]]]
        set why ""
        if {[info exists outside]} {
            set why " (a step toward the solution left the tables: $outside)"
        }
        error "no solution at dV [format %.4g $dv] V in at most $transient_most iterations\
            ($iteration run): [format %.3g [expr {$norm * 1e9}]] nA left at node $worst$why"
    }
    return $x
}

# Current out of the devices and sources into fixed node NODE
proc fs::solve::into {circuit voltages node} {
    set total 0.0
    dict for {name device} [dict get $circuit devices] {
        lassign $device drain gate source
        if {$drain eq $node} {
            set total [expr {$total - [drain_current $device $voltages]}]
        }
        if {$source eq $node} {
            set total [expr {$total + [drain_current $device $voltages]}]
        }
    }
    foreach source [dict get $circuit sources] {
        lassign $source from to amps
        if {$to eq $node} {
            set total [expr {$total + $amps}]
        }
        if {$from eq $node} {
            set total [expr {$total - $amps}]
        }
    }
    return $total
}

# The output as {coefficient node ...}: currents into fixed nodes
proc fs::solve::delivered {circuit voltages} {
    set total 0.0
    foreach {coefficient node} [dict get $circuit delivered] {
        set total [expr {$total + $coefficient * [into $circuit $voltages $node]}]
    }
    return $total
}

# SMALL SIGNAL
# The output per volt of dV at FREQUENCY about the solved point X at dV = 0, from
# (G + jwC) v = -(b + jw b_q). Returns {real imaginary}.
proc fs::solve::small_signal {circuit x frequency} {
    variable delta
    set index [index_of $circuit]
    set count [dict size $index]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set voltages [voltages $circuit 0.0 $x]
    lassign [system $circuit $voltages $index] r matrix
    set farads [capacitance $circuit $index]

    # Input drive, and the output's own derivatives
    set high [voltages $circuit $delta $x]
    set low [voltages $circuit -$delta $x]
    set drive [lmap up [lindex [system $circuit $high $index] 0] down [lindex [system $circuit $low $index] 0] {
        expr {($up - $down) / (2.0 * $delta)}
    }]
    set coupled [lmap up [charges $circuit $high $index] down [charges $circuit $low $index] {
        expr {($up - $down) / (2.0 * $delta)}
    }]
    set direct [expr {([delivered $circuit $high] - [delivered $circuit $low]) / (2.0 * $delta)}]
    set through {}
    for {set column 0} {$column < $count} {incr column} {
        set up $x
        lset up $column [expr {[lindex $x $column] + $delta}]
        set down $x
        lset down $column [expr {[lindex $x $column] - $delta}]
        lappend through [expr {([delivered $circuit [voltages $circuit 0.0 $up]] -
            [delivered $circuit [voltages $circuit 0.0 $down]]) / (2.0 * $delta)}]
    }

    # Real form of the complex system, [G -wC; wC G]
    set augmented {}
    for {set row 0} {$row < $count} {incr row} {
        set line [lindex $matrix $row]
        foreach c [lindex $farads $row] {
            lappend line [expr {-$omega * $c}]
        }
        lappend line [expr {-[lindex $drive $row]}]
        lappend augmented $line
    }
    for {set row 0} {$row < $count} {incr row} {
        set line [lmap c [lindex $farads $row] {expr {$omega * $c}}]
        lappend line {*}[lindex $matrix $row] [expr {-$omega * [lindex $coupled $row]}]
        lappend augmented $line
    }
    set solution [fs::fit::solve $augmented]
    set real $direct
    set imaginary 0.0
    foreach slope $through vr [lrange $solution 0 $count-1] vi [lrange $solution $count end] {
        set real [expr {$real + $slope * $vr}]
        set imaginary [expr {$imaginary + $slope * $vi}]
    }
    return [list $real $imaginary]
}

# PERIODIC
# The output over one period of dV = AMPLITUDE sin(2 pi f t), by second-order
# backward differences (one backward Euler step to start) from the DC point,
# POINTS steps a period, until the state at the end of a period moves less than
# SETTLE volts from the last, in at most PERIODS periods. Returns a dict of the
# last period's output samples and the periods run.
proc fs::solve::periodic {circuit x amplitude frequency points periods settle} {
    set index [index_of $circuit]
    set h [expr {1.0 / ($frequency * $points)}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set q [charges $circuit [voltages $circuit 0.0 $x] $index]
    set previous {}
    set start $x
    for {set period 1} {$period <= $periods} {incr period} {
        set samples {}
        for {set k 1} {$k <= $points} {incr k} {
            set dv [expr {$amplitude * sin($omega * $k * $h)}]
            if {![llength $previous]} {
                set scale [expr {1.0 / $h}]
                set history [lmap value $q {expr {-$value / $h}}]
            } else {
                set scale [expr {1.5 / $h}]
                set history [lmap now $q before $previous {expr {(-2.0 * $now + 0.5 * $before) / $h}}]
            }
            set x [stamped $circuit $dv $x $scale $history]
            set voltages [voltages $circuit $dv $x]
            set previous $q
            set q [charges $circuit $voltages $index]
            lappend samples [delivered $circuit $voltages]
        }
        set moved [largest [lmap now $x then $start {expr {$now - $then}}]]
        set start $x
        if {$moved < $settle} {
            return [dict create samples $samples periods $period moved $moved]
        }
    }
    error "the periodic solve did not settle in $periods periods: the state moved\
        [format %.3g [expr {$moved * 1e6}]] uV over the last"
}
