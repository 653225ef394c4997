namespace eval fs::fvf {
    variable cell ota_degen_core
    variable ports {inp inn outp outn vdeg vbp vdd vss}
    variable kit sky130
    variable corners {tt ss ff}
    variable target 100e-6          ;# S, the Gm that vdeg is tuned for
    variable amplitude 0.1          ;# V, peak differential
    variable frequency 100e3        ;# Hz
    variable common 0.9             ;# V, inputs and outputs, as the core benches hold them
    # The benches feed vbp from 4.6 uA into one finger group of the follower sources
    variable bias {current 4.6e-6 model sky130_fd_pr__pfet_01v8 w 6 l 9 nf 3}
    variable points 64              ;# time steps a period
    variable periods_most 8
    variable settle 1e-7            ;# V a period may still move the state
    variable tunes_most 30
    variable gm_aim 1e-4            ;# relative, as the benches' 1e-8 A/V at 100 uS
    variable vdeg_least 0.3         ;# V, the benches' lower bracket
    variable gate_step 1e-3         ;# V, for the offset sensitivities
    # First guesses: a pfet's drain, vdd less vbp, and every other inner net
    variable guesses {drain 0.7 vbp 1.3 inner 0.35}
}

# CELL
# The stage's netlist by the package's reader, every device checked against the
# tables: a model without a table or an untabled L is an error naming the line.
proc fs::fvf::read {path} {
    return [parse [fs::netlist::text_of $path] $path]
}

proc fs::fvf::parse {text path} {
    variable cell
    variable ports
    variable kit
    set read [fs::netlist::parse_cell $text $cell $path]
    if {[lsort [dict get $read ports]] ne [lsort $ports]} {
        error "$path: .subckt $cell has ports [join [dict get $read ports]], not [join $ports]"
    }
    dict for {name device} [dict get $read devices] {
        lassign $device drain gate source bulk model w l fingers line
        if {[catch {fs::tables::load [fs::tables::path $kit $model tt]} handle]} {
            error "$path:$line: $name: $handle"
        }
        if {[catch {fs::tables::length_index $handle $l} message]} {
            error "$path:$line: $name: $message"
        }
    }
    dict set read path $path
    return $read
}

# MODELS
proc fs::fvf::polarity {model} {
    if {![regexp {(?:^|__)([np])fet_} $model -> letter]} {
        error "$model is neither an nfet nor a pfet"
    }
    return $letter
}

# I_D/W of an nfet or a pfet in the solve's frame. A pfet's table is in its
# source's frame, so every bias and the current turn round.
proc fs::fvf::nmos {handle l where vgs vds vsb} {
    if {[catch {fs::tables::current $handle $l $vgs $vds $vsb} value]} {
        error "$where: $value"
    }
    return $value
}

proc fs::fvf::pmos {handle l where vgs vds vsb} {
    if {[catch {fs::tables::current $handle $l [expr {-$vgs}] [expr {-$vds}] [expr {-$vsb}]} value]} {
        error "$where: $value"
    }
    return [expr {-$value}]
}

proc fs::fvf::shifted {step inner vgs vds vsb} {
    {*}$inner [expr {$vgs + $step}] $vds $vsb
}

proc fs::fvf::model {corner model l where} {
    variable kit
    set handle [fs::tables::load [fs::tables::path $kit $model $corner]]
    return [list fs::fvf::[expr {[polarity $model] eq "n" ? "nmos" : "pmos"}] $handle $l $where]
}

# CIRCUIT
# The stage as the core benches drive it: inputs at 0.9 V +/- dV/2, outputs held
# at 0.9 V, vdeg given, and vbp from the bench's diode on a supply of its own.
# Every net inside the cell is an unknown.
proc fs::fvf::circuit {read corner vdeg {bias ""}} {
    variable common
    variable guesses
    if {$bias eq ""} {
        set bias $fs::fvf::bias
    }
    set vdd [dict get [fs::ngspice::corner $corner] vdd]
    set map [dict create inp inp inn inn outp outp outn outn vdeg vdeg vbp vbp vdd vdd vss 0]
    set path [dict get $read path]
    set devices [dict create]
    set unknowns [dict create vbp [expr {$vdd - [dict get $guesses vbp]}]]
    dict for {name device} [dict get $read devices] {
        lassign $device drain gate source bulk model w l fingers line
        set nets {}
        foreach net [list $drain $gate $source $bulk] {
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } else {
                lappend nets $net
                if {$net eq $drain && [polarity $model] eq "p"} {
                    dict set unknowns $net [dict get $guesses drain]
                } elseif {![dict exists $unknowns $net]} {
                    dict set unknowns $net [dict get $guesses inner]
                }
            }
        }
        lassign $nets drain gate source bulk
        dict set devices $name [list $drain $gate $source $w [model $corner $model $l "$path:$line: $name"] $bulk]
    }
    dict set devices bias [list vbp vbp vddbench [dict get $bias w] \
        [model $corner [dict get $bias model] [dict get $bias l] "the bench's vbp diode"] vddbench]
    return [dict create unknowns $unknowns \
        fixed [dict create outp $common outn $common vdeg $vdeg vdd $vdd vddbench $vdd] \
        inputs [list [list inp $common 0.5] [list inn $common -0.5]] \
        devices $devices sources [list [list vbp 0 [dict get $bias current]]] \
        delivered {0.5 outp -0.5 outn} capacitors {}]
}

proc fs::fvf::with_vdeg {circuit vdeg} {
    dict set circuit fixed vdeg $vdeg
    return $circuit
}

# A device's table, L and biases in its own frame at the solved VOLTAGES:
# {handle l vgs vds vsb}
proc fs::fvf::frame {read circuit name corner voltages} {
    variable kit
    lassign [dict get $circuit devices $name] drain gate source - - bulk
    set model [lindex [dict get $read devices $name] 4]
    set sign [expr {[polarity $model] eq "n" ? 1.0 : -1.0}]
    set vs [dict get $voltages $source]
    list [fs::tables::load [fs::tables::path $kit $model $corner]] [lindex [dict get $read devices $name] 6] \
        [expr {$sign * ([dict get $voltages $gate] - $vs)}] [expr {$sign * ([dict get $voltages $drain] - $vs)}] \
        [expr {$sign * ($vs - [dict get $voltages $bulk])}]
}

# GATE CAPACITANCES
# Each device's tabled C_gg at the solved point lies between its gate and its
# source, or half to each side of the channel where the device sits in the
# triode grid.
proc fs::fvf::capacitors {circuit read corner x} {
    set voltages [fs::solve::voltages $circuit 0.0 $x]
    set capacitors {}
    dict for {name device} [dict get $read devices] {
        lassign [dict get $circuit devices $name] drain gate source w
        set bias [frame $read $circuit $name $corner $voltages]
        set farads [expr {$w * [dict get [fs::tables::lookup {*}$bias] cgg]}]
        if {[fs::tables::region {*}$bias] eq "t"} {
            lappend capacitors [list $gate $source [expr {$farads / 2.0}]] [list $gate $drain [expr {$farads / 2.0}]]
        } else {
            lappend capacitors [list $gate $source $farads]
        }
    }
    return $capacitors
}

# TUNING
# vdeg for the real part of Gm at FREQUENCY, by regula falsi with the Illinois
# step from a bracket that widens in 0.1 V steps between the benches' 0.3 V and
# the supply. Returns {vdeg x gm}.
proc fs::fvf::tune {circuit frequency {target ""}} {
    variable tunes_most
    variable gm_aim
    variable vdeg_least
    if {$target eq ""} {
        set target $fs::fvf::target
    }
    set vdd [dict get $circuit fixed vdd]
    set x {}
    set evaluate {{vdeg} {
        upvar 1 circuit circuit x x frequency frequency target target
        set trial [fs::fvf::with_vdeg $circuit $vdeg]
        set x [fs::solve::stamped $trial 0.0 $x]
        expr {[lindex [fs::solve::small_signal $trial $x $frequency] 0] - $target}
    }}
    set low 0.6
    set high 0.9
    set f_low [apply $evaluate $low]
    while {$f_low > 0.0} {
        set above "Gm stays above [fs::squarelaw::engineering $target S] down to vdeg [format %.2f $low] V"
        if {$low - 0.1 < $vdeg_least - 1e-9} {
            error $above
        }
        set high $low
        set low [expr {$low - 0.1}]
        if {[catch {apply $evaluate $low} f_low]} {
            error "$above, and at [format %.2f $low] V the stage has no solution: $f_low"
        }
    }
    set f_high [apply $evaluate $high]
    while {$f_high < 0.0} {
        set below "Gm stays below [fs::squarelaw::engineering $target S] up to vdeg [format %.2f $high] V"
        if {$high + 0.1 > $vdd + 1e-9} {
            error $below
        }
        set low $high
        set f_low $f_high
        set high [expr {$high + 0.1}]
        if {[catch {apply $evaluate $high} f_high]} {
            error "$below, and at [format %.2f $high] V the stage has no solution: $f_high"
        }
    }
    set side 0
    for {set step 0} {$step < $tunes_most} {incr step} {
        set middle [expr {$high - $f_high * ($high - $low) / ($f_high - $f_low)}]
        set f [apply $evaluate $middle]
        if {abs($f) <= $gm_aim * $target} {
            return [list $middle $x [expr {$f + $target}]]
        }
        if {$f > 0.0} {
            set high $middle
            set f_high $f
            if {$side == 1} {
                set f_low [expr {$f_low / 2.0}]
            }
            set side 1
        } else {
            set low $middle
            set f_low $f
            if {$side == -1} {
                set f_high [expr {$f_high / 2.0}]
            }
            set side -1
        }
    }
    error "vdeg did not settle on [fs::squarelaw::engineering $target S] in $tunes_most steps"
}

# FIGURES
# Supply current of the cell alone, the bench's diode being on its own supply
proc fs::fvf::supply {circuit x} {
    return [expr {-[fs::solve::into $circuit [fs::solve::voltages $circuit 0.0 $x] vdd]}]
}

# HD3 from one period of the output, DC or periodic at FREQUENCY, on the
# sine's own sample times
proc fs::fvf::hd3 {circuit x frequency {amplitude ""}} {
    variable points
    variable periods_most
    variable settle
    if {$amplitude eq ""} {
        set amplitude $fs::fvf::amplitude
    }
    if {$frequency == 0} {
        set samples {}
        set guess $x
        set pi [expr {acos(-1.0)}]
        for {set k 1} {$k <= $points} {incr k} {
            set dv [expr {$amplitude * sin(2.0 * $pi * $k / $points)}]
            set guess [fs::solve::stamped $circuit $dv $guess]
            lappend samples [fs::solve::delivered $circuit [fs::solve::voltages $circuit $dv $guess]]
        }
        set periods 0
    } else {
        set solved [fs::solve::periodic $circuit $x $amplitude $frequency $points $periods_most $settle]
        set samples [dict get $solved samples]
        set periods [dict get $solved periods]
    }
    return [list [fs::fit::dft_ratio $samples 3] $periods]
}

# Offset per volt of each device's threshold, from a gate step at dV = 0, and
# the sigma that the kit's matching constants give
proc fs::fvf::offset {read circuit x gm} {
    variable gate_step
    set base [fs::solve::delivered $circuit [fs::solve::voltages $circuit 0.0 $x]]
    set constants [fs::mismatch::constants]
    set rows {}
    dict for {name device} [dict get $read devices] {
        lassign $device - - - - model w l
        set stepped $circuit
        set inner [lindex [dict get $circuit devices $name] 4]
        dict set stepped devices $name [lreplace [dict get $circuit devices $name] 4 4 \
            [list fs::fvf::shifted $gate_step $inner]]
        set moved [fs::solve::stamped $stepped 0.0 $x]
        set change [expr {[fs::solve::delivered $stepped [fs::solve::voltages $stepped 0.0 $moved]] - $base}]
        set sensitivity [expr {-$change / $gm / $gate_step}]
        lappend rows [list $name $sensitivity [fs::mismatch::sigma_vt $model $w $l $constants]]
    }
    set combined [fs::mismatch::combine $rows]
    return [dict create sigma [dict get $combined sigma] shares [dict get $combined shares] rows $rows]
}

# V_DS - 2 / (gm/ID) of every device outside the triode grid at input dV, with
# voltages and currents in each device's own frame
proc fs::fvf::margins {read circuit x corner dv} {
    set solved [fs::solve::stamped $circuit $dv $x]
    set voltages [fs::solve::voltages $circuit $dv $solved]
    set margins [dict create]
    dict for {name device} [dict get $read devices] {
        set bias [frame $read $circuit $name $corner $voltages]
        if {[fs::tables::region {*}$bias] eq "t"} continue
        dict set margins $name [expr {[lindex $bias 3] - 2.0 / [dict get [fs::tables::lookup {*}$bias] gm_id]}]
    }
    return $margins
}

# Each device's least margin over the trough, the quiescent point and the peak
proc fs::fvf::headroom {read circuit x corner {amplitude ""}} {
    if {$amplitude eq ""} {
        set amplitude $fs::fvf::amplitude
    }
    set least [dict create]
    foreach dv [list [expr {-$amplitude}] 0.0 $amplitude] {
        dict for {name margin} [margins $read $circuit $x $corner $dv] {
            if {![dict exists $least $name] || $margin < [lindex [dict get $least $name] 0]} {
                dict set least $name [list $margin $dv]
            }
        }
    }
    return $least
}

# SETTING
# The Gm that vdeg is tuned for, the peak differential input and the bench's vbp
# diode, each the stage's own unless GIVEN names it
proc fs::fvf::setting {{given {}}} {
    variable target
    variable amplitude
    variable bias
    set setting [dict create target $target amplitude $amplitude bias $bias]
    dict for {key value} $given {
        if {![dict exists $setting $key]} {
            error "fvf setting: unknown key '$key' (known: [join [dict keys $setting] {, }])"
        }
        dict set setting $key $value
    }
    return $setting
}

# ONE CORNER
# vdeg tuned for Gm at the frequency asked, then the figures there. With VDEG
# given, the figures at that gate instead.
proc fs::fvf::corner {read corner {at ""} {vdeg ""} {given {}}} {
    set frequency [expr {$at eq "" ? $fs::fvf::frequency : $at}]
    set setting [setting $given]
    set amplitude [dict get $setting amplitude]
    set circuit [circuit $read $corner 0.9 [dict get $setting bias]]
    if {$vdeg eq ""} {
        lassign [tune $circuit $frequency [dict get $setting target]] vdeg x
    } else {
        set x [fs::solve::stamped [with_vdeg $circuit $vdeg] 0.0 {}]
    }
    set circuit [with_vdeg $circuit $vdeg]
    dict set circuit capacitors [capacitors $circuit $read $corner $x]
    lassign [fs::solve::small_signal $circuit $x $frequency] real imaginary
    set gm_dc [lindex [fs::solve::small_signal $circuit $x 0.0] 0]
    lassign [hd3 $circuit $x $frequency $amplitude] hd3 periods
    set offset [offset $read $circuit $x $gm_dc]
    return [dict create corner $corner frequency $frequency vdeg $vdeg gm $real gm_imaginary $imaginary \
        gm_dc $gm_dc idd [supply $circuit $x] hd3 $hd3 hd3_db [fs::fit::db $hd3] periods $periods \
        offset_sigma [dict get $offset sigma] offset [dict remove $offset sigma] \
        headroom [headroom $read $circuit $x $corner $amplitude] nodes [dict create {*}[concat {*}[lmap node \
        [dict keys [dict get $circuit unknowns]] value $x {list $node $value}]]]]
}

# The figures at a given vdeg without the distortion and offset runs: Gm at
# FREQUENCY and the supply current
proc fs::fvf::gm_at {read corner vdeg {at ""} {given {}}} {
    set frequency [expr {$at eq "" ? $fs::fvf::frequency : $at}]
    set circuit [circuit $read $corner $vdeg [dict get [setting $given] bias]]
    set x [fs::solve::stamped $circuit 0.0 {}]
    dict set circuit capacitors [capacitors $circuit $read $corner $x]
    lassign [fs::solve::small_signal $circuit $x $frequency] real imaginary
    return [dict create vdeg $vdeg gm $real gm_imaginary $imaginary idd [supply $circuit $x]]
}

# WORST AND LEAST
# The corner of the highest HD3, from a dict corner -> figures
proc fs::fvf::worst {corners} {
    set worst ""
    dict for {corner figures} $corners {
        if {$worst eq "" || [dict get $figures hd3] > [dict get $corners $worst hd3]} {
            set worst $corner
        }
    }
    if {$worst eq ""} {
        error "no corner to judge"
    }
    return $worst
}

# Each device's least headroom over the corners: device -> {margin corner dV}
proc fs::fvf::least {corners} {
    set least [dict create]
    dict for {corner figures} $corners {
        dict for {name found} [dict get $figures headroom] {
            lassign $found margin dv
            if {![dict exists $least $name] || $margin < [lindex [dict get $least $name] 0]} {
                dict set least $name [list $margin $corner $dv]
            }
        }
    }
    if {![dict size $least]} {
        error "no device outside the triode grid to hold to its headroom"
    }
    return $least
}

# ENTRY
# The stage of the netlist PATH at each corner, vdeg tuned for Gm at FREQUENCY
# (0 for the DC solve)
proc fs::fvf::run {path {corners ""} {at ""} {given {}}} {
    return [evaluate [read $path] $corners $at $given]
}

proc fs::fvf::evaluate {read {corners ""} {at ""} {given {}}} {
    if {$corners eq ""} {
        set corners $fs::fvf::corners
    }
    set path [dict get $read path]
    set frequency [expr {$at eq "" ? $fs::fvf::frequency : $at}]
    set setting [setting $given]
    set figures [dict create]
    foreach corner $corners {
        if {[catch {corner $read $corner $frequency "" $setting} found]} {
            error "fvf solve of $path at $corner: $found"
        }
        dict set figures $corner $found
    }
    return [dict create path $path frequency $frequency setting $setting corners $figures \
        worst [worst $figures] least [least $figures]]
}

# REPORT
proc fs::fvf::report {run} {
    set amplitude [dict get $run setting amplitude]
    set target [dict get $run setting target]
    set corners [dict get $run corners]
    set names [dict keys $corners]
    set frequency [dict get $run frequency]
    set at [expr {$frequency == 0 ? "DC" : "[format %g [expr {$frequency / 1e3}]] kHz"}]
    set lines [list "fvf solve of [file tail [dict get $run path]] on the tables, vdeg tuned for\
        [fs::squarelaw::engineering $target S] at $at, [format %.0f [expr {$amplitude * 1e3}]] mV peak"]
    lappend lines [format "  %-24s[string repeat %10s [llength $names]]" figure {*}$names]
    foreach {label key scale digits} {
        "vdeg V" vdeg 1 3 "Gm uS" gm 1e6 2 "Gm uS, DC" gm_dc 1e6 2 "supply uA" idd 1e6 2
        "HD3 dB" hd3_db 1 1 "offset sigma mV" offset_sigma 1e3 3
    } {
        set cells [lmap corner $names {format %.${digits}f [expr {[dict get $corners $corner $key] * $scale}]}]
        lappend lines [format "  %-24s[string repeat %10s [llength $names]]" $label {*}$cells]
    }
    lappend lines "  worst HD3 at [dict get $run worst]; least headroom, V_DS - 2/(gm/ID), of each device:"
    dict for {name found} [dict get $run least] {
        lassign $found margin corner dv
        lappend lines [format "    %-8s %7.3f V at %s, dV %+.0f mV" $name $margin $corner [expr {$dv * 1e3}]]
    }
    return [join $lines \n]
}
