namespace eval fs::pass2 {
    variable corners {tt ss ff}
    variable source_level 0.25      ;# V, pair sources at tt and no signal
    # The adaptive tail's drain is the pair's source, and it must stay in saturation
    variable adaptive_level 0.35
    variable drain_above 0.9        ;# V, outputs held this far above source_level
    variable gm_tolerance 0.02
    variable gm_aim 0.005           ;# retunes stop this close, inside the tolerance
    variable steps_most 20
    variable retunes_most 12
    variable peak_share 0.95        ;# widest pair: gm/ID at this share of its peak
    variable model nfet_01v8
    # Gm window of the code ends as shares of the nominal Gm (85 and 115 uS at 100 uS),
    # each held with 5 % margin; nominal code 16 of 0 to 31
    variable code_low 0.85
    variable code_high 1.15
    variable code_margin 0.05
    variable codes {0 16 31}
    variable code_nominal 16
    variable code_most 31
}

# TABLES
proc fs::pass2::model {kit corner length} {
    return [list fs::tables::current [handle $kit $corner] $length]
}

proc fs::pass2::handle {kit corner} {
    variable model
    return [fs::tables::load [fs::tables::path $kit $model $corner]]
}

# Lengths that every grid of the table holds, since the degeneration devices read
# the triode grid and the pair the saturation grid
proc fs::pass2::lengths {handle} {
    set common ""
    foreach grid [fs::tables::grids $handle] {
        set lengths [dict get [fs::tables::axes $handle $grid] l]
        if {$common eq ""} {
            set common $lengths
        } else {
            set common [lmap value $common {
                if {$value ni $lengths} continue
                set value
            }]
        }
    }
    return $common
}

# V_GS at which I_D/W is DENSITY, by bisection; I_D rises with V_GS
proc fs::pass2::gate_range {handle} {
    set gates [dict get [fs::tables::axes $handle s] vgs]
    return [list [lindex $gates 0] [lindex $gates end]]
}

proc fs::pass2::gate_for_density {model density vds vsb} {
    lassign [gate_range [lindex $model 1]] low high
    if {[{*}$model $high $vds $vsb] < $density} {
        error "a current density of [format %.4g [expr {$density * 1e6}]] uA/um needs more than 1.8 V of gate"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$model $middle $vds $vsb] < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Largest gm/ID of the table at one bias and the V_GS where it lies
proc fs::pass2::gm_id_peak {handle length vds vsb} {
    set best 0.0
    lassign [gate_range $handle] low high
    set at $low
    for {set vgs [expr {max($low, 0.1)}]} {$vgs <= min($high, 1.2)} {set vgs [expr {$vgs + 0.01}]} {
        set value [dict get [fs::tables::lookup $handle $length $vgs $vds $vsb] gm_id]
        if {$value > $best} {
            set best $value
            set at $vgs
        }
    }
    return [list $best $at]
}

# V_GS above the peak at which gm/ID falls to TARGET; gm/ID falls with V_GS there
proc fs::pass2::gate_for_gm_id {handle length target vds vsb} {
    lassign [gm_id_peak $handle $length $vds $vsb] peak low
    set high [lindex [gate_range $handle] 1]
    if {$target >= $peak} {
        error "gm/ID [format %.1f $target] is above the table's peak of [format %.1f $peak] /V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [fs::tables::lookup $handle $length $middle $vds $vsb] gm_id] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Channel conductance per um at V_DS = 0
proc fs::pass2::conductance {model vgs vsb} {
    set step 2.5e-3
    return [expr {([{*}$model $vgs $step $vsb] - [{*}$model $vgs -$step $vsb]) / (2.0 * $step)}]
}

# CIRCUITS
# The topology with bench-side bias: ideal tails, inputs at vcm +/- dV/2, outputs
# held. Every transistor is the kit's nfet with its bulk at ground.
proc fs::pass2::circuit {sizes corner} {
    set kit [dict get $sizes kit]
    set model [model $kit $corner [dict get $sizes length]]
    set widths [dict get $sizes widths]
    set vcm [dict get $sizes vcm]
    set level [dict get $sizes source_level]
    set circuit [dict create fixed [dict create d [dict get $sizes vdrain]] \
        inputs [list [list inp $vcm 0.5] [list inn $vcm -0.5]] sources {}]
    set device {{drain gate source name} {
        upvar 1 widths widths model model
        list $drain $gate $source [dict get $widths $name] $model
    }}
    switch -- [dict get $sizes topology] {
        basic {
            dict set circuit unknowns [dict create s $level]
            dict set circuit devices [dict create \
                m1 [apply $device d inp s m1] m2 [apply $device d inn s m2]]
            dict set circuit sources [list [list s 0 [expr {2.0 * [dict get $sizes ip]}]]]
            dict set circuit output {0.5 m1 -0.5 m2}
        }
        crossed {
            dict set circuit unknowns [dict create s1 $level s2 $level]
            dict set circuit devices [dict create \
                m1a [apply $device d inp s1 m1a] m1b [apply $device d inn s1 m1b] \
                m2a [apply $device d inp s2 m2a] m2b [apply $device d inn s2 m2b]]
            dict set circuit sources [list [list s1 0 [expr {2.0 * [dict get $sizes ip]}]] \
                [list s2 0 [expr {2.0 * [dict get $sizes ip2]}]]]
            dict set circuit output {0.5 m1a -0.5 m1b -0.5 m2a 0.5 m2b}
        }
        degen {
            if {![dict exists $widths m3]} {
                dict set circuit unknowns [dict create s $level]
                dict set circuit devices [dict create \
                    m1 [apply $device d inp s m1] m2 [apply $device d inn s m2]]
                dict set circuit sources [list [list s 0 [expr {2.0 * [dict get $sizes ip]}]]]
            } else {
                # M3 and M4 side by side between the sources, each gate on one input
                dict set circuit unknowns [dict create s1 $level s2 $level]
                dict set circuit devices [dict create \
                    m1 [apply $device d inp s1 m1] m2 [apply $device d inn s2 m2] \
                    m3 [apply $device s1 inp s2 m3] m4 [apply $device s2 inn s1 m4]]
                dict set circuit sources [list [list s1 0 [dict get $sizes ip]] [list s2 0 [dict get $sizes ip]]]
            }
            dict set circuit output {0.5 m1 -0.5 m2}
        }
        adaptive {
            # M5 and M6 make the tail, their gates at vg0 -/+ dV/2 (eq. 2.14)
            set vg0 [dict get $sizes vg0]
            dict lappend circuit inputs [list g5 $vg0 -0.5] [list g6 $vg0 0.5]
            dict set circuit unknowns [dict create s $level]
            dict set circuit devices [dict create \
                m1 [apply $device d inp s m1] m2 [apply $device d inn s m2] \
                m5 [apply $device s g5 0 m5] m6 [apply $device s g6 0 m6]]
            dict set circuit output {0.5 m1 -0.5 m2}
        }
    }
    return $circuit
}

# BIAS
# Input common mode that puts the pair's sources at the source level at tt, and for
# adaptive the tail gate that gives each of M5 and M6 its quiescent current there
proc fs::pass2::bias {sizes} {
    variable source_level
    variable drain_above
    set kit [dict get $sizes kit]
    set length [dict get $sizes length]
    set model [model $kit tt $length]
    set widths [dict get $sizes widths]
    set first [expr {[dict get $sizes topology] eq "crossed" ? "m1a" : "m1"}]
    set level [level [dict get $sizes topology]]
    set density [expr {[dict get $sizes ip] / [dict get $widths $first]}]
    set vgs [gate_for_density $model $density $drain_above $level]
    dict set sizes source_level $level
    dict set sizes vcm [expr {$level + $vgs}]
    dict set sizes vdrain [expr {$level + $drain_above}]
    if {[dict get $sizes topology] eq "adaptive"} {
        set density [expr {[dict get $sizes ip] / [dict get $widths m5]}]
        dict set sizes vg0 [gate_for_density $model $density $level 0.0]
    }
    return $sizes
}

proc fs::pass2::level {topology} {
    variable source_level
    variable adaptive_level
    return [expr {$topology eq "adaptive" ? $adaptive_level : $source_level}]
}

proc fs::pass2::scale {sizes names factor} {
    foreach name $names {
        dict set sizes widths $name [expr {[dict get $sizes widths $name] * $factor}]
    }
    return [bias $sizes]
}

proc fs::pass2::measure {sizes corner} {
    return [fs::solve::figures [circuit $sizes $corner] [dict get $sizes amplitude]]
}

# STEP 1
# Each device of pass 1 keeps its gm/ID (2 / V_ov of square law), and its width is
# set from the table's current density at that gm/ID. A gm/ID beyond the table's
# reach is taken at a share of the peak.
proc fs::pass2::start {design} {
    variable source_level
    variable drain_above
    variable peak_share
    set request [dict get $design request]
    set kit [dict get $request kit]
    set length [dict get $request lmin]
    set handle [handle $kit tt]
    set lengths [lengths $handle]
    set tabled 0
    foreach value $lengths {
        if {abs($value - $length) <= $fs::tables::length_tolerance} {
            set tabled 1
        }
    }
    if {!$tabled} {
        error "-lmin [format %g $length]: pass 2 has tables at L [join [lmap value $lengths {format %g $value}] {, }] um only"
    }
    set model [model $kit tt $length]
    set topology [dict get $design topology]
    set sizes [dict create kit $kit topology $topology length $length \
        amplitude [dict get $design amplitude] ip [dict get $request ibias] widths {} notes {}]
    if {$topology eq "crossed"} {
        dict set sizes ip2 [expr {[dict get $request ibias] / [dict get $request ratio]}]
    }

    dict for {name device} [dict get $design devices] {
        if {[dict get $device role] eq "degeneration"} {
            continue
        }
        set level [level $topology]
        if {[dict get $device role] eq "adaptive tail"} {
            set vds $level
            set vsb 0.0
        } else {
            set vds $drain_above
            set vsb $level
        }
        set wanted [expr {2.0 / sqrt([dict get $device id] / [dict get $device beta])}]
        lassign [gm_id_peak $handle $length $vds $vsb] peak
        set gm_id $wanted
        if {$wanted > $peak_share * $peak} {
            set gm_id [expr {$peak_share * $peak}]
            dict lappend sizes notes "$name asks gm/ID [format %.1f $wanted] /V, beyond the table's\
                peak of [format %.1f $peak] /V at tt, so it starts at [format %.1f $gm_id] /V"
        }
        set vgs [gate_for_gm_id $handle $length $gm_id $vds $vsb]
        dict set sizes widths $name [expr {[dict get $device id] / [{*}$model $vgs $vds $vsb]}]
    }
    set sizes [bias $sizes]

    if {$topology eq "degen" && [dict exists $design devices m3]} {
        set conductance [conductance $model [expr {[dict get $sizes vcm] - $source_level}] $source_level]
        set width [expr {1.0 / (2.0 * [dict get $design resistance] * $conductance)}]
        dict set sizes widths m3 $width
        dict set sizes widths m4 $width
    }
    return $sizes
}

# Width of the pair (pair 1 of crossed) at which its gm/ID reaches the share of its peak at tt
proc fs::pass2::widest {sizes} {
    variable drain_above
    variable peak_share
    set handle [handle [dict get $sizes kit] tt]
    set length [dict get $sizes length]
    set level [level [dict get $sizes topology]]
    lassign [gm_id_peak $handle $length $drain_above $level] peak
    set vgs [gate_for_gm_id $handle $length [expr {$peak_share * $peak}] $drain_above $level]
    return [expr {[dict get $sizes ip] / [{*}[model [dict get $sizes kit] tt $length] $vgs $drain_above $level]}]
}

# STEP 4
# Secant on the logarithms: the factor on the knob that brings VALUE to TARGET,
# from the last two points, or from SLOPE at the first
proc fs::pass2::secant {history target slope {least 0.25} {most 4.0}} {
    lassign [lindex $history end] knob value
    if {[llength $history] >= 2} {
        lassign [lindex $history end-1] knob0 value0
        set rise [expr {log($value / $value0)}]
        set run [expr {log($knob / $knob0)}]
        if {abs($run) > 1e-12 && abs($rise) > 1e-9 && $rise / $run > 0.0} {
            set slope [expr {$rise / $run}]
        }
    }
    set factor [expr {exp(log($target / $value) / $slope)}]
    return [expr {min($most, max($least, $factor))}]
}

proc fs::pass2::gm_met {figures target} {
    variable gm_tolerance
    return [expr {abs([dict get $figures gm] / $target - 1.0) <= $gm_tolerance}]
}

# Knobs of each topology: the widths scaled for Gm, and the widths moved for HD3
proc fs::pass2::knobs {topology} {
    return [dict get {
        basic    {gm {m1 m2} hd3 {}}
        crossed  {gm {m1a m1b m2a m2b} hd3 {m2a m2b}}
        adaptive {gm {m1 m2} hd3 {m5 m6}}
    } $topology]
}

# Basic, crossed and adaptive at tt: the pair widths for Gm, then the cubic
# coefficient brought to zero by the second knob when an HD3 is asked and missed
proc fs::pass2::adjust {design sizes} {
    variable steps_most
    set request [dict get $design request]
    set target [dict get $request gm]
    set wanted [expr {[dict exists $request hd3] ? [dict get $request hd3] : ""}]
    set knobs [knobs [dict get $sizes topology]]
    set gm_names [dict get $knobs gm]
    set hd3_names [dict get $knobs hd3]
    set first [lindex $gm_names 0]
    set widest [widest $sizes]
    set gm_history {}
    set hd3_history {}
    set best {}
    for {set step 1} {$step <= $steps_most} {incr step} {
        if {[catch {measure $sizes tt} figures]} {
            if {![llength $best]} {
                error $figures
            }
            return [out_of_reach $best $target $wanted [which $best $target] $step \
                "the next step has no solution inside the tables ($figures)"]
        }
        set gm_ok [gm_met $figures $target]
        set hd3_ok [expr {$wanted eq "" || ![llength $hd3_names] || [dict get $figures hd3_held_db] <= $wanted}]
        set best [better $best [list $sizes $figures] $target]
        if {$gm_ok && $hd3_ok} {
            return [dict create status met sizes $sizes figures $figures steps $step]
        }
        if {!$gm_ok} {
            set width [dict get $sizes widths $first]
            if {$width >= $widest * 0.999 && [dict get $figures gm] < $target} {
                return [out_of_reach $best $target $wanted Gm $step \
                    "the pair is at its widest, gm/ID at the table's limit"]
            }
            lappend gm_history [list $width [dict get $figures gm]]
            set factor [secant $gm_history $target 0.5]
            set factor [expr {min($factor, $widest / $width)}]
            set sizes [scale $sizes $gm_names $factor]
            continue
        }

        # CUBIC TO ZERO
        set width [dict get $sizes widths [lindex $hd3_names 0]]
        set cubic [expr {[dict get $figures c3] / [dict get $figures gm]}]
        lappend hd3_history [list [expr {log($width)}] $cubic]
        if {[llength $hd3_history] < 2} {
            set factor [expr {$cubic < 0.0 ? 1.25 : 0.8}]
        } else {
            lassign [lindex $hd3_history end-1] x0 y0
            lassign [lindex $hd3_history end] x1 y1
            if {$y1 == $y0} {
                return [out_of_reach $best $target $wanted HD3 $step "the cubic term no longer moves"]
            }
            set factor [expr {exp(-$y1 * ($x1 - $x0) / ($y1 - $y0))}]
            set factor [expr {min(2.0, max(0.5, $factor))}]
        }
        set sizes [scale $sizes $hd3_names $factor]
    }
    return [out_of_reach $best $target $wanted [which $best $target] $steps_most "$steps_most steps did not meet both"]
}

proc fs::pass2::which {best target} {
    return [expr {[gm_met [lindex $best 1] $target] ? "HD3" : "Gm"}]
}

# The better of two {sizes figures}: Gm within tolerance first, then the lower HD3
proc fs::pass2::better {best candidate target} {
    if {![llength $best]} {
        return $candidate
    }
    set old [lindex $best 1]
    set new [lindex $candidate 1]
    set old_ok [gm_met $old $target]
    set new_ok [gm_met $new $target]
    if {$new_ok != $old_ok} {
        return [expr {$new_ok ? $candidate : $best}]
    }
    if {!$new_ok} {
        set old_miss [expr {abs([dict get $old gm] / $target - 1.0)}]
        set new_miss [expr {abs([dict get $new gm] / $target - 1.0)}]
        return [expr {$new_miss < $old_miss ? $candidate : $best}]
    }
    return [expr {[worst_hd3 $new] < [worst_hd3 $old] ? $candidate : $best}]
}

proc fs::pass2::worst_hd3 {figures} {
    if {[dict exists $figures worst_hd3_db]} {
        return [dict get $figures worst_hd3_db]
    }
    return [dict get $figures hd3_held_db]
}

proc fs::pass2::out_of_reach {best target wanted which steps why} {
    lassign $best sizes figures
    return [dict create status "out of reach" which $which why $why sizes $sizes \
        figures $figures steps $steps]
}

# DEGEN
# Degeneration widths at CORNER for small-signal Gm TARGET. Returns the sizes, or
# an empty list when the pair alone cannot reach the target.
proc fs::pass2::retune {sizes corner target} {
    variable retunes_most
    variable gm_aim
    set history {}
    for {set step 0} {$step < $retunes_most} {incr step} {
        set gm [fs::solve::slope [circuit $sizes $corner]]
        if {abs($gm / $target - 1.0) <= $gm_aim} {
            return $sizes
        }
        set width [dict get $sizes widths m3]
        lappend history [list $width $gm]
        if {[llength $history] >= 3} {
            lassign [lindex $history end-2] w0 g0
            if {$gm < $target && $width > 50.0 * $w0 && $gm < 1.01 * $g0} {
                return {}
            }
        }
        set factor [secant $history $target 1.0 0.1 10.0]
        dict set sizes widths m3 [expr {$width * $factor}]
        dict set sizes widths m4 [expr {$width * $factor}]
    }
    if {[lindex $history end 1] < $target} {
        return {}
    }
    error "pass 2: the degeneration at $corner did not settle on Gm in $retunes_most steps"
}

# Pair widths for HD3, degeneration retuned for Gm at every corner (the code's
# work), HD3 held at the worst corner. A wider pair has more gm/ID and so more
# degeneration at the same Gm, but the degeneration devices, whose gates follow
# the inputs, then sit nearer weak inversion, so HD3 has a least over the width.
# The width is searched on a logarithmic scale: doubling away from the start until
# HD3 rises again, then golden sections.
proc fs::pass2::adjust_degen {design sizes} {
    variable steps_most
    set request [dict get $design request]
    set target [dict get $request gm]
    set wanted [dict get $request hd3]
    set high [expr {log([widest $sizes])}]
    set low [expr {log([narrowest $sizes $target])}]
    if {$low >= $high} {
        error "pass 2: Gm [fs::squarelaw::engineering $target S] is out of reach with the current given:\
            the pair's gm/ID at the table's peak leaves no room for degeneration"
    }
    set start [expr {min($high, max($low, log([dict get $sizes widths m1])))}]
    set points [dict create]
    set best {}
    set step 0
    set failure ""
    set evaluate {{x} {
        upvar 1 sizes sizes design design target target wanted wanted points points best best step step \
            failure failure
        if {[dict exists $points $x]} {
            return [dict get $points $x]
        }
        incr step
        set trial [fs::pass2::scale $sizes {m1 m2} [expr {exp($x) / [dict get $sizes widths m1]}]]
        set point [fs::pass2::degen_point $trial $target]
        if {[llength $point] == 1} {
            set failure [lindex $point 0]
            dict set points $x Inf
            return Inf
        }
        lassign $point sized figures
        if {[dict get $figures gm] > 0.0} {
            set best [fs::pass2::better $best [list $sized $figures] $target]
        }
        if {[fs::pass2::gm_met $figures $target] && [dict get $figures worst_hd3_db] <= $wanted} {
            return -code return [dict create status met sizes $sized figures $figures steps $step]
        }
        set value [expr {[fs::pass2::gm_met $figures $target] ? [dict get $figures worst_hd3_db] : Inf}]
        dict set points $x $value
        return $value
    }}

    # FIRST POINT
    # A pair too wide leaves the tables (its degeneration falls below their least V_GS),
    # one too narrow misses Gm, so the search walks inward from the start until a
    # point is solved
    set middle $start
    set value [apply $evaluate $middle]
    while {$value == Inf && $step < $steps_most} {
        if {$failure ne ""} {
            set middle [expr {max($low, $middle - log(2.0))}]
        } else {
            set middle [expr {min($high, $middle + log(2.0))}]
        }
        if {[dict exists $points $middle]} {
            break
        }
        set failure ""
        set value [apply $evaluate $middle]
    }
    if {$value == Inf} {
        error "pass 2: no pair width from [format %.1f [expr {exp($low)}]] to [format %.1f [expr {exp($high)}]] um\
            reached Gm [fs::squarelaw::engineering $target S] at every corner inside the tables[expr {$failure ne "" ? " ($failure)" : ""}]"
    }

    # BRACKET
    set direction [expr {log(2.0)}]
    set next [expr {min($high, $middle + $direction)}]
    if {$next == $middle || [apply $evaluate $next] >= $value} {
        set direction [expr {-$direction}]
        set other $next
        set next [expr {max($low, $middle + $direction)}]
    } else {
        set other [expr {$middle - $direction}]
    }
    while {$next != $middle && $step < $steps_most && [apply $evaluate $next] < $value} {
        set other $middle
        set middle $next
        set value [apply $evaluate $middle]
        set next [expr {min($high, max($low, $middle + $direction))}]
    }
    set left [expr {max($low, min($other, $next))}]
    set right [expr {min($high, max($other, $next))}]

    # GOLDEN SECTIONS
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    while {$step < $steps_most && $right - $left > log(1.05)} {
        if {$middle - $left > $right - $middle} {
            set probe [expr {$middle - (1.0 - $ratio) * ($middle - $left)}]
            if {[apply $evaluate $probe] < $value} {
                set right $middle
                set middle $probe
                set value [apply $evaluate $probe]
            } else {
                set left $probe
            }
        } else {
            set probe [expr {$middle + (1.0 - $ratio) * ($right - $middle)}]
            if {[apply $evaluate $probe] < $value} {
                set left $middle
                set middle $probe
                set value [apply $evaluate $probe]
            } else {
                set right $probe
            }
        }
    }
    if {![llength $best]} {
        error "pass 2: no pair width reached Gm [fs::squarelaw::engineering $target S] at every corner"
    }
    set why [expr {$step >= $steps_most ? "$steps_most steps did not meet both" :
        "the best pair width, [format %.1f [dict get [lindex $best 0] widths m1]] um, leaves HD3 above the target"}]
    return [out_of_reach $best $target $wanted [which $best $target] $step $why]
}

# One pair width: the degeneration retuned for Gm at every corner, and the figures
# there. Returns {sizes figures} of the tt sizing, or a one-element list with the
# reason the point failed.
proc fs::pass2::degen_point {sizes target} {
    variable corners
    variable gm_aim
    set figures [dict create worst_hd3_db -Inf corners {}]
    foreach corner $corners {
        set aim $target
        for {set attempt 0} {$attempt < 3} {incr attempt} {
            if {[catch {retune $sizes $corner $aim} tuned]} {
                return [list "the pair at [format %.1f [dict get $sizes widths m1]] um has no solution\
                    inside the tables at $corner ($tuned)"]
            }
            if {![llength $tuned]} {
                dict set figures gm 0.0
                dict set figures hd3_db Inf
                return [list $sizes [dict merge $figures {worst_hd3_db Inf}]]
            }
            if {[catch {measure $tuned $corner} measured]} {
                return [list "the pair at [format %.1f [dict get $sizes widths m1]] um has no solution\
                    inside the tables at $corner ($measured)"]
            }
            if {abs([dict get $measured gm] / $target - 1.0) <= $gm_aim} {
                break
            }
            # The cubic's Gm sits off the slope when the transfer bends, so aim the slope off too
            set aim [expr {$aim * $target / [dict get $measured gm]}]
        }
        dict set measured widths [dict get $tuned widths]
        dict set figures corners $corner $measured
        if {$corner eq "tt"} {
            set sized $tuned
            set figures [dict merge $figures $measured]
        }
    }
    lassign [worst_of [dict get $figures corners]] corner held
    dict set figures worst_corner $corner
    dict set figures worst_hd3_db $held
    return [list $sized $figures]
}

# The corner of the highest HD3 and that HD3, from a dict corner -> figures
proc fs::pass2::worst_of {corners} {
    set worst ""
    set held -Inf
    dict for {corner figures} $corners {
        if {$worst eq "" || [dict get $figures hd3_held_db] > $held} {
            set worst $corner
            set held [dict get $figures hd3_held_db]
        }
    }
    if {$worst eq ""} {
        error "no corner to judge"
    }
    return [list $worst $held]
}

# Narrowest pair whose gm/2 is 10 % above the Gm asked, at tt
proc fs::pass2::narrowest {sizes target} {
    variable drain_above
    set handle [handle [dict get $sizes kit] tt]
    set length [dict get $sizes length]
    set level [level degen]
    set needed [expr {2.2 * $target / [dict get $sizes ip]}]
    lassign [gm_id_peak $handle $length $drain_above $level] peak
    if {$needed >= $peak} {
        return [widest $sizes]
    }
    set vgs [gate_for_gm_id $handle $length $needed $drain_above $level]
    return [expr {[dict get $sizes ip] / [{*}[model [dict get $sizes kit] tt $length] $vgs $drain_above $level]}]
}

# CODE
# The replica loop holds the degeneration at R(code) = R16 (a + 16) / (a + code)
# whatever the transistors do, with R16 the tt design's. At each corner the
# degeneration width is set for that resistance at its own bias.
proc fs::pass2::resistance {sizes corner} {
    set circuit [circuit $sizes $corner]
    set solved [fs::solve::voltages $circuit 0.0 [fs::solve::point $circuit 0.0]]
    set model [model [dict get $sizes kit] $corner [dict get $sizes length]]
    set source [dict get $solved s1]
    set conductance [conductance $model [expr {[dict get $sizes vcm] - $source}] $source]
    return [list $conductance [expr {1.0 / (2.0 * $conductance * [dict get $sizes widths m3])}]]
}

proc fs::pass2::gm_at_code {sizes corner nominal offset code} {
    variable code_nominal
    lassign [resistance $sizes $corner] conductance
    set r [expr {$nominal * ($offset + $code_nominal) / double($offset + $code)}]
    set width [expr {1.0 / (2.0 * $conductance * $r)}]
    dict set sizes widths m3 $width
    dict set sizes widths m4 $width
    return [list [fs::solve::slope [circuit $sizes $corner]] $r]
}

# Largest DAC offset a that holds both code ends past the window with margin at
# every corner; a smaller a widens the span
proc fs::pass2::code_table {sizes target} {
    variable corners
    variable codes
    variable code_low
    variable code_high
    variable code_margin
    variable code_most
    set nominal [lindex [resistance $sizes tt] 1]
    set low [expr {$code_low * (1.0 - $code_margin) * $target}]
    set high [expr {$code_high * (1.0 + $code_margin) * $target}]
    set holds {{offset} {
        upvar 1 sizes sizes nominal nominal low low high high corners corners code_most code_most
        foreach corner $corners {
            if {[lindex [fs::pass2::gm_at_code $sizes $corner $nominal $offset 0] 0] > $low} {
                return 0
            }
            if {[lindex [fs::pass2::gm_at_code $sizes $corner $nominal $offset $code_most] 0] < $high} {
                return 0
            }
        }
        return 1
    }}
    set offset ""
    if {[apply $holds 1]} {
        set good 1
        set bad 256
        while {$bad - $good > 1} {
            set middle [expr {($good + $bad) / 2}]
            if {[apply $holds $middle]} {
                set good $middle
            } else {
                set bad $middle
            }
        }
        set offset $good
    }
    set shown [expr {$offset eq "" ? 1 : $offset}]
    set table {}
    foreach corner $corners {
        foreach code $codes {
            dict set table $corner $code [lindex [gm_at_code $sizes $corner $nominal $shown $code] 0]
        }
    }
    return [dict create offset $offset shown $shown nominal $nominal table $table low $low high $high]
}

# ENTRY
# A degen request that square law met with no degeneration is still held to its
# HD3 at the worst corner, as the degenerated pair is. Pass 2 adds no degeneration
# of its own, so a miss there is out of reach.
proc fs::pass2::hold_undegenerated {design result} {
    set figures [dict get $result figures]
    lassign [worst_of [dict get $figures corners]] corner held
    dict set result figures worst_corner $corner
    dict set result figures worst_hd3_db $held
    set wanted [dict get $design request hd3]
    if {[dict get $result status] eq "met" && $held > $wanted} {
        dict set result status "out of reach"
        dict set result which HD3
        dict set result why "square law met HD3 with no degeneration, but the pair alone gives\
            [format %.2f $held] dB at $corner; ask a lower -hd3 so that pass 1 sizes a degeneration"
    }
    return $result
}

proc fs::pass2::run {design} {
    variable corners
    set sizes [start $design]
    set topology [dict get $design topology]
    if {$topology eq "degen" && [dict exists $sizes widths m3]} {
        set result [adjust_degen $design $sizes]
    } else {
        if {$topology eq "degen"} {
            dict set sizes topology basic
        }
        set result [adjust $design $sizes]
        set final [dict get $result sizes]
        set figures [dict get $result figures]
        foreach corner $corners {
            if {$corner eq "tt"} {
                dict set figures corners tt $figures
            } else {
                dict set figures corners $corner [measure $final $corner]
            }
        }
        dict set result figures $figures
        if {$topology eq "degen"} {
            dict set result sizes topology degen
            set result [hold_undegenerated $design $result]
        }
    }
    dict set result notes [dict get $sizes notes]
    if {$topology eq "degen" && [dict exists $sizes widths m3]} {
        dict set result codes [code_table [dict get $result sizes] [dict get $design request gm]]
    }
    return $result
}

# REPORT
proc fs::pass2::report {design result} {
    set request [dict get $design request]
    set figures [dict get $result figures]
    set sizes [dict get $result sizes]
    set lines {}
    lappend lines "  pass 2 (gm/ID tables of [dict get $request kit], tt, ss and ff):\
        [dict get $result status] after [dict get $result steps] steps"
    lappend lines [format "  %-22s %12s %12s" figure "pass 1" "pass 2"]
    lappend lines [format "  %-22s %12.2f %12.2f" "Gm uS at tt" \
        [expr {[dict get $design gm] * 1e6}] [expr {[dict get $figures gm] * 1e6}]]
    lappend lines [format "  %-22s %12s %12.1f" "HD3 dB at tt, cubic" \
        [hd3_cell [dict get $design hd3]] [dict get $figures hd3_db]]
    lappend lines [format "  %-22s %12s %12.1f" "HD3 dB at tt, DFT" "" [dict get $figures hd3_dft_db]]
    lappend lines [format "  %-22s %12s %12.1f" "input common mode mV" -- [expr {[dict get $sizes vcm] * 1e3}]]
    lappend lines [format "  %-22s %12s %12s" "device W um" "" ""]
    dict for {name device} [dict get $design devices] {
        lappend lines [format "  %-22s %12.2f %12.2f" "  $name ([dict get $device role])" \
            [dict get $device w_um] [dict get $sizes widths $name]]
    }
    lappend lines "  corners, outputs held, bias of the tt sizing:"
    dict for {corner measured} [dict get $figures corners] {
        set line [format "    %-3s Gm %7.2f uS, HD3 %6.1f dB (DFT %6.1f dB)" $corner \
            [expr {[dict get $measured gm] * 1e6}] [dict get $measured hd3_db] [dict get $measured hd3_dft_db]]
        if {[dict exists $measured widths m3]} {
            append line ", degeneration W [format %.2f [dict get $measured widths m3]] um"
        }
        lappend lines $line
    }
    if {[dict exists $figures worst_corner] && [dict exists $sizes widths m3]} {
        lappend lines "  HD3 is held at the worst corner, [dict get $figures worst_corner], with the degeneration\
            retuned for Gm at each corner"
    } elseif {[dict exists $figures worst_corner]} {
        lappend lines "  HD3 is held at the worst corner, [dict get $figures worst_corner]; with no degeneration\
            to retune, Gm follows the corners"
    }
    if {[dict exists $result codes]} {
        set codes [dict get $result codes]
        if {[dict get $codes offset] eq ""} {
            lappend lines "  no DAC offset a holds Gm at code 0 below [format %.1f [expr {[dict get $codes low] * 1e6}]] uS\
                and at code 31 above [format %.1f [expr {[dict get $codes high] * 1e6}]] uS at every corner; shown at a = 1"
        } else {
            lappend lines "  DAC offset a = [dict get $codes offset]: I_DAC = I_U (a + code), R(code) =\
                [format %.3f [expr {[dict get $codes nominal] / 1e3}]] kOhm x (a + 16) / (a + code), code 0 at most\
                [format %.1f [expr {[dict get $codes low] * 1e6}]] uS and code 31 at least\
                [format %.1f [expr {[dict get $codes high] * 1e6}]] uS"
        }
        lappend lines [format "    %-3s %10s %10s %10s" corner "code 0" "code 16" "code 31"]
        dict for {corner row} [dict get $codes table] {
            lappend lines [format "    %-3s %7.2f uS %7.2f uS %7.2f uS" $corner \
                {*}[lmap code {0 16 31} {expr {[dict get $row $code] * 1e6}}]]
        }
    }
    foreach note [dict get $result notes] {
        lappend lines "  note: $note"
    }
    if {[dict get $result status] ne "met"} {
        lappend lines "  [dict get $result which] out of reach with the current given: [dict get $result why]"
    }
    return [join $lines \n]
}

proc fs::pass2::hd3_cell {ratio} {
    if {$ratio <= 0.0} {
        return none
    }
    return [format %.1f [fs::fit::db $ratio]]
}
