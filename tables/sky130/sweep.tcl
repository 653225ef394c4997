#!/usr/bin/env tclsh
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require faradsizer

# GRID
# Each device has a saturation grid (s), a triode grid around V_DS = 0 (t), or both, with
# lengths and V_SB nodes of its own. The triode V_GS nodes lie on the grid's gate step.
set corners {tt ss ff}
set supply 1.8
set gate_step 0.05              ;# V, saturation V_GS
set resistance_drains {0.9 1.4} ;# V, where the series resistances are read
set triode_step 0.005
# The nfet's s grid reaches V_SB 0.6 V because the drawn follower's source sits at up to
# 0.414 V at ss. No form puts a pfet in triode, so the pfet has no t grid.
# The nvt string sits at V_GS 0.33 to 0.58 V over the corners, 0.2 V either side over
# the tuning window, and at V_SB 0.26 to 0.42 V. There a V_SB step of 0.1 V reads as
# well as one of 50 mV, while a V_GS step of 0.1 V misses by up to 1.7 % at ff.
# The nfet's 0.3 V drain node splits the knee where the drawn feedback device sits
# (V_DS 0.29 to 0.41 V, V_dsat 0.21 V). Without it the interpolated current misses
# by 0.22 % there, and the stage's DC HD3 by 10 dB. The pfet's 1.8 V node covers the
# follower sources at ff (V_SD up to 1.61 V) and the bench's vbp diode.
set devices {
    sky130_fd_pr__nfet_01v8 {
        width 2
        s {
            lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3.55 4}
            bulk {0 0.2 0.4 0.6}
            drains {0.05 0.1 0.2 0.3 0.4 0.9 1.4}
        }
        t {
            lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4}
            bulk {0 0.2 0.4}
            span 0.2
            gate_step 0.05
            gates {0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.8 0.95 1.15 1.45 1.8}
        }
    }
    sky130_fd_pr__pfet_01v8 {
        width 2
        s {
            lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4 6 9}
            bulk {0 0.2 0.4}
            drains {0.05 0.1 0.2 0.4 0.9 1.4 1.8}
        }
    }
    sky130_fd_pr__nfet_03v3_nvt {
        width 1.8
        note "the drawn width, since the model is binned in W"
        t {
            lengths {0.9}
            bulk {0 0.1 0.2 0.3 0.4 0.5 0.6}
            span 0.05
            gate_step 0.05
            gates {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1}
        }
    }
}
set budget 9500000              ;# bytes, all tables together
set quantities {gm gds gmbs gbd vth cgg vgs vds}

set out [file join $root tables sky130]
set runs [file join $root build tables sweep]
if {[catch {exec nproc} jobs]} {
    set jobs 2
}

proc usage {} {
    puts stderr "usage: tclsh tables/sky130/sweep.tcl ?-out DIR? ?-runs DIR? ?-jobs N?"
    exit 2
}

if {[llength $argv] % 2} usage
foreach {option value} $argv {
    switch -- $option {
        -out {set out [file normalize $value]}
        -runs {set runs [file normalize $value]}
        -jobs {
            if {![string is integer -strict $value] || $value < 1} usage
            set jobs $value
        }
        default usage
    }
}

proc write_file {path text} {
    set fh [open $path w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
}

# Voltages are handled as whole millivolts, so grid points match exactly.
proc mv {volts} {
    return [expr {round($volts * 1000)}]
}

proc volts {millivolts} {
    return [format %g [expr {$millivolts / 1000.0}]]
}

proc span {from to step} {
    set values {}
    for {set value $from} {$value <= $to} {incr value $step} {
        lappend values $value
    }
    return $values
}

proc on_step {values step what} {
    foreach value $values {
        if {$value % $step} {
            error "$what [volts $value] V is not on the [volts $step] V sweep"
        }
    }
}

proc polarity {device} {
    if {![regexp {__([np])fet_} $device -> letter]} {
        error "$device is neither an nfet nor a pfet"
    }
    return [expr {$letter eq "n" ? 1 : -1}]
}

# Instances over the union of the grids' L and V_SB, each as
# {l vsb_mv body_node grids}, where grids lists the grids that keep the instance
proc instances {device} {
    global devices
    set spec [dict get $devices $device]
    set grids [lmap grid {s t} {
        if {![dict exists $spec $grid]} continue
        set grid
    }]
    set lengths {}
    set bulk {}
    foreach grid $grids {
        lappend lengths {*}[dict get $spec $grid lengths]
        lappend bulk {*}[lmap value [dict get $spec $grid bulk] {mv $value}]
    }
    set bulk [lsort -integer -unique $bulk]
    set list {}
    foreach l [lsort -real -unique $lengths] {
        set index 0
        foreach vsb $bulk {
            incr index
            set kept {}
            foreach grid $grids {
                if {[lsearch -exact -real [dict get $spec $grid lengths] $l] >= 0
                    && $vsb in [lmap value [dict get $spec $grid bulk] {mv $value}]} {
                    lappend kept $grid
                }
            }
            if {[llength $kept]} {
                lappend list [list $l $vsb b$index $kept]
            }
        }
    }
    return $list
}

proc bulk_nodes {device} {
    set nodes {}
    foreach instance [instances $device] {
        lassign $instance - vsb body
        dict set nodes $body $vsb
    }
    return $nodes
}

proc vectors {device index} {
    global quantities
    set names [list v(g) v(d) i(vi$index)]
    foreach quantity $quantities {
        lappend names "@m.xm$index.m$device\[$quantity\]"
    }
    return $names
}

# SWEEP DECK
# Sources are turned round for the pfet so that every swept value is a magnitude in the
# source's frame: the gate and drain sources hold V_SG and V_SD, the bulk sits V_BS above
# the source, and each drain ammeter reads the current from source to drain.
proc deck {device} {
    global devices supply gate_step triode_step
    set spec [dict get $devices $device]
    set width [dict get $spec width]
    set sign [polarity $device]
    set lines [list "gm/ID sweep of $device, W $width um, nf 1"]
    if {$sign > 0} {
        lappend lines "vg g 0 0" "vd d 0 0"
    } else {
        lappend lines "vg 0 g 0" "vd 0 d 0"
    }
    dict for {body vsb} [bulk_nodes $device] {
        set name v$body
        lappend lines [expr {$sign > 0 ? "$name 0 $body [volts $vsb]" : "$name $body 0 [volts $vsb]"}]
    }

    set instances [instances $device]
    set index 0
    foreach instance $instances {
        lassign $instance l vsb body
        incr index
        if {$sign > 0} {
            lappend lines "vi$index d d$index 0"
        } else {
            lappend lines "vi$index d$index d 0"
        }
        lappend lines "xm$index d$index g 0 $body $device w=$width l=$l nf=1"
    }

    # Long save and wrdata lines are refused ("too many args"), so each instance gets its own
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    for {set index 1} {$index <= [llength $instances]} {incr index} {
        lappend lines "save [join [vectors $device $index]]"
    }
    if {[dict exists $spec s]} {
        lappend lines "dc vg 0 $supply $gate_step vd $gate_step [tcl::mathfunc::max {*}[dict get $spec s drains]] $gate_step"
        lappend lines {*}[writes $device s]
    }
    if {[dict exists $spec t]} {
        set triode [dict get $spec t]
        set gates [dict get $triode gates]
        set span [dict get $triode span]
        lappend lines "dc vd -$span $span $triode_step vg [tcl::mathfunc::min {*}$gates]\
            [tcl::mathfunc::max {*}$gates] [dict get $triode gate_step]"
        lappend lines {*}[writes $device t]
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc writes {device grid} {
    set lines {}
    set index 0
    foreach instance [instances $device] {
        incr index
        if {$grid in [lindex $instance 3]} {
            lappend lines "wrdata $grid$index.txt [join [vectors $device $index]]"
        }
    }
    return $lines
}

# SWEEP OUTPUT
# Returns a dict "vds,vgs" (mV, source frame) -> values at the kept points, each list
# ending in its line number. A nested sweep writes its inner source fastest, so each
# point's row follows from its place in the two sweeps, and the biases on that row must
# be the point's.
proc read_sweep {path names sign inner inner_values inner_kept outer_values outer_kept} {
    if {![file readable $path]} {
        error "no sweep output $path"
    }
    set fh [open $path]
    set text [string trimright [read $fh] \n]
    close $fh
    set lines [split $text \n]

    set header [linsert $names 0 v-sweep]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "$path:1: columns are '[string trim [lindex $lines 0]]', not '[join $header]'"
    }
    set count [llength $inner_values]
    set rows [expr {$count * [llength $outer_values]}]
    if {[llength $lines] - 1 != $rows} {
        error "$path: [expr {[llength $lines] - 1}] rows, not $rows"
    }
    set points [dict create]
    foreach outer $outer_kept {
        set outer_index [lsearch -exact -integer $outer_values $outer]
        foreach kept $inner_kept {
            set number [expr {$outer_index * $count + [lsearch -exact -integer $inner_values $kept] + 2}]
            if {$inner eq "vgs"} {
                set vgs $kept
                set vds $outer
            } else {
                set vds $kept
                set vgs $outer
            }
            # Digits, signs, points and exponents only, so the line is a safe Tcl list and
            # nan or inf cannot pass
            set line [lindex $lines $number-1]
            set values [string trim $line]
            if {![regexp {^[-+0-9.eE \t]*$} $line] || [llength $values] != [llength $header]} {
                error "$path:$number: '$values' is not [llength $header] numbers"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "$path:$number: '$value' is not a number"
                }
            }
            foreach column {1 2} expected [list $vgs $vds] {
                if {abs($sign * [lindex $values $column] * 1000 - $expected) > 1e-3} {
                    error "$path:$number: row is at V_GS [lindex $values 1] V, V_DS [lindex $values 2] V,\
                        not [volts $vgs] V, [volts $vds] V in the source's frame"
                }
            }
            dict set points $vds,$vgs [linsert [lrange $values 3 end] end $number]
        }
    }
    return $points
}

# Any line of the log that names an error voids the run, wherever it sits on the line.
# This is stricter than fs::ngspice::parse, which reads errors at the start of a line
# only, so that a figure printed by a bench is never taken for one.
proc log_errors {dir} {
    set path [file join $dir run.log]
    if {![file readable $path]} {
        return [list "no log $path"]
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set errors {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {\merror\M|\mfatal\M} $line]} {
            lappend errors "$path:$number: [string trim $line]"
        }
    }
    return $errors
}

# DERIVATIVES AT THE TERMINALS
# The model reports gm, gds and gmbs of the intrinsic device, between the inner nodes
# behind the source and drain diffusion resistances (rsh times nrs and nrd), and of the
# swapped device when V_DS < 0. Terminal values are those divided by
# D = 1 + (gm + gmbs) R_src + gds (R_s + R_d), where R_src is the resistance at the
# intrinsic source: the named source in forward mode and the named drain in reverse.
# In reverse, dI_D/dV_GS = -gm and dI_D/dV_DS = gm + gds + gmbs before that division.
# The drain junction's gbd (gmin included) is added to the output conductance.
proc terminal {values vds rs rd} {
    lassign $values current gm gds gmbs gbd
    if {$vds >= 0} {
        set divisor [expr {1 + ($gm + $gmbs) * $rs + $gds * ($rs + $rd)}]
        set gate [expr {$gm / $divisor}]
        set output [expr {$gds / $divisor + $gbd}]
    } else {
        set divisor [expr {1 + ($gm + $gmbs) * $rd + $gds * ($rs + $rd)}]
        set gate [expr {-$gm / $divisor}]
        set output [expr {($gm + $gds + $gmbs) / $divisor + $gbd}]
    }
    return [list $current $gate $output]
}

# Series resistances from the drop between the terminal and the inner voltages at the
# two points of a grid at its highest V_GS and a high V_DS, which must agree.
proc resistances {points gate drains path} {
    set found {}
    foreach vds $drains {
        lassign [dict get $points $vds,$gate] current - - - - - - inner_vgs inner_vds
        set rs [expr {($gate / 1000.0 - $inner_vgs) / $current}]
        set rd [expr {($vds / 1000.0 - $inner_vds) / $current - $rs}]
        lappend found $rs $rd
    }
    lassign $found rs rd rs_other rd_other
    foreach {value other} [list $rs $rs_other $rd $rd_other] {
        if {!($value >= 0) || abs($value - $other) > 1e-4 * abs($value) + 1e-6} {
            error "$path: series resistances [format %.6g $rs]/[format %.6g $rd] and\
                [format %.6g $rs_other]/[format %.6g $rd_other] ohm at V_GS [volts $gate] V do not agree"
        }
    }
    return [list $rs $rd]
}

# I_D/W in uA/um, gm/ID and gm/gds at one point
proc figures {values vds rs rd width where} {
    if {[catch {
        lassign [terminal $values $vds $rs $rd] current gate output
        list [expr {$current * 1e6 / $width}] [expr {$gate / $current}] [expr {$gate / $output}]
    } result]} {
        error "$where: $result"
    }
    return $result
}

proc finite {value} {
    expr {[string is double -strict $value] && abs($value) <= 1e300}
}

# I_D keeps six digits for the transfer solve, while four are ample for the ratios,
# V_T and C_gg and keep the tables inside the budget.
proc row {fields where} {
    foreach field [lrange $fields 1 end] {
        if {![finite $field]} {
            error "$where: [join $fields ,] holds a value that is not a finite number"
        }
    }
    return [format %s,%g,%s,%s,%s,%.6g,%.4g,%.4g,%.4g,%.4g {*}$fields]
}

# TABLE
proc table {device corner dir} {
    global devices supply gate_step triode_step resistance_drains
    set spec [dict get $devices $device]
    set width [dict get $spec width]
    set sign [polarity $device]
    set step [mv $gate_step]
    set saturation_gates [span 0 [mv $supply] $step]
    if {[dict exists $spec s]} {
        set saturation_drains [lsort -integer [lmap value [dict get $spec s drains] {mv $value}]]
        set swept_drains [span $step [lindex $saturation_drains end] $step]
    }
    if {[dict exists $spec t]} {
        set triode [dict get $spec t]
        set gates [lsort -integer [lmap value [dict get $triode gates] {mv $value}]]
        set swept_gates [span [lindex $gates 0] [lindex $gates end] [mv [dict get $triode gate_step]]]
        set triode_span [mv [dict get $triode span]]
        set triode_drains [span -$triode_span $triode_span [mv $triode_step]]
        set neighbours [list -[mv $triode_step] [mv $triode_step]]
    }

    set temperature [dict get [fs::ngspice::corner $corner] temp]
    set note [expr {[dict exists $spec note] ? ", [dict get $spec note]" : ""}]
    set lines [list "# generated by tables/sky130/sweep.tcl from ngspice .dc sweeps of sky130.lib.spice:\
        $device at $corner, $temperature C, W $width um, nf 1$note; do not edit"]
    lappend lines grid,l_um,vsb_v,vds_v,vgs_v,id_ua_um,gm_id_v,gm_gds,vt_v,cgg_ff_um

    set saturation {}
    set triode_rows {}
    set index 0
    foreach instance [instances $device] {
        lassign $instance l vsb - grids
        incr index
        set names [vectors $device $index]

        if {"s" in $grids} {
            set path [file join $dir s$index.txt]
            set points [read_sweep $path $names $sign vgs $saturation_gates $saturation_gates \
                $swept_drains $saturation_drains]
            lassign [resistances $points [mv $supply] [lmap value $resistance_drains {mv $value}] $path] rs rd
            foreach vds $saturation_drains {
                foreach vgs $saturation_gates {
                    set values [dict get $points $vds,$vgs]
                    set where $path:[lindex $values end]
                    lassign [lrange $values 5 6] vth cgg
                    lappend saturation [row [list s $l [volts $vsb] [volts $vds] [volts $vgs] \
                        {*}[figures $values $vds $rs $rd $width $where] [expr {abs($vth)}] \
                        [expr {$cgg * 1e15 / $width}]] $where]
                }
            }
        }

        if {"t" in $grids} {
            set path [file join $dir t$index.txt]
            set points [read_sweep $path $names $sign vds $triode_drains $triode_drains $swept_gates $gates]
            if {"s" ni $grids} {
                lassign [resistances $points [lindex $gates end] [lrange $triode_drains end-1 end] $path] rs rd
            }
            foreach vds $triode_drains {
                foreach vgs $gates {
                    set values [dict get $points $vds,$vgs]
                    set where $path:[lindex $values end]
                    if {$vds == 0} {
                        # At V_DS = 0 the current and gm vanish: write I_D and gm/gds as 0, and
                        # gm/ID as the mean of its values one step either side, its limit there.
                        set sum 0.0
                        foreach side $neighbours {
                            set other [dict get $points $side,$vgs]
                            set sum [expr {$sum + [lindex [figures $other $side $rs $rd $width \
                                $path:[lindex $other end]] 1]}]
                        }
                        set measured [list 0 [expr {$sum / 2}] 0]
                    } else {
                        set measured [figures $values $vds $rs $rd $width $where]
                    }
                    lassign [lrange $values 5 6] vth cgg
                    lappend triode_rows [row [list t $l [volts $vsb] [volts $vds] [volts $vgs] \
                        {*}$measured [expr {abs($vth)}] [expr {$cgg * 1e15 / $width}]] $where]
                }
            }
        }
    }
    return [join [concat $lines $saturation $triode_rows] \n]\n
}

proc main {corners runs out jobs budget} {
    global devices gate_step resistance_drains
    dict for {device spec} $devices {
        if {[dict exists $spec s]} {
            set drains [lmap value [dict get $spec s drains] {mv $value}]
            on_step $drains [mv $gate_step] "saturation V_DS of $device"
            foreach value $resistance_drains {
                if {[mv $value] ni $drains} {
                    error "the series resistances are read at V_DS [volts [mv $value]] V, which is not\
                        a saturation node of $device"
                }
            }
        }
        if {[dict exists $spec t]} {
            on_step [lmap value [dict get $spec t gates] {mv $value}] [mv [dict get $spec t gate_step]] \
                "triode V_GS of $device"
        }
    }

    # DECKS
    file mkdir $runs
    set dirs [dict create]
    foreach device [dict keys $devices] {
        set deck [file join $runs $device.sp]
        write_file $deck [deck $device]
        foreach corner $corners {
            set dir [file join $runs ${device}_$corner]
            fs::ngspice::prepare $dir $deck [fs::ngspice::corner $corner]
            dict set dirs $device,$corner $dir
        }
    }

    # SWEEPS
    set results [fs::ngspice::run_all [dict values $dirs] $jobs]
    set failures {}
    foreach dir [dict values $dirs] {
        set errors [concat [lindex [dict get $results $dir] 1] [log_errors $dir]]
        if {[llength $errors]} {
            lappend failures "ngspice run in $dir failed: [join [lsort -unique $errors] {; }]"
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }

    # TABLES
    set tables [dict create]
    set total 0
    foreach device [dict keys $devices] {
        foreach corner $corners {
            set text [table $device $corner [dict get $dirs $device,$corner]]
            set name [string map {sky130_fd_pr__ {}} $device]_$corner.csv
            dict set tables $name $text
            incr total [string length $text]
        }
    }
    if {$total > $budget} {
        error "the tables take $total bytes, over the budget of $budget"
    }
    file mkdir $out
    dict for {name text} $tables {
        write_file [file join $out $name] $text
        puts [format "%-24s %7d rows %9d bytes" $name [expr {[regexp -all \n $text] - 2}] [string length $text]]
    }
    puts [format "%-24s %7s      %9d bytes of %d" total "" $total $budget]
}

if {[catch {main $corners $runs $out $jobs $budget} message]} {
    puts stderr "sweep: $message"
    exit 1
}
