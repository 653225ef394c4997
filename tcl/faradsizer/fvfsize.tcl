namespace eval fs::fvf {
    # The designer's choices, each at the drawn stage's value; doc/sizer.md gives
    # the reason for each. lmin stands for the request's -lmin.
    variable choices {
        -k 3
        -l_follower lmin
        -l_feedback 3.55
        -l_source 9
        -l_load 6
        -string_count 4
        -l_string 0.9
        -follower_share 0.85
        -gmid_feedback 11
        -gmid_source 4.2
        -peak_margin 1.38
    }
    variable models {
        follower sky130_fd_pr__nfet_01v8
        feedback sky130_fd_pr__nfet_01v8
        mirror sky130_fd_pr__nfet_01v8
        source sky130_fd_pr__pfet_01v8
        load sky130_fd_pr__pfet_01v8
        string sky130_fd_pr__nfet_03v3_nvt
    }
    variable centroid 4             ;# follower fingers a side, for ABBA over BAAB
    # Tuning room: the window's ends, 85 and 115 % of Gm, each with 5 % past it
    variable room_low 0.8
    variable room_high 1.21
    variable room_below 0.25        ;# V, vdeg under vdd at the high end
    variable room_above 0.3         ;# V, vdeg over vss at the low end
    variable string_fingers_most 4
    variable offset_share 7e-3      ;# V, the stage's 3-sigma share of the block's offset
    variable raise 1.1              ;# I_B step while HD3 misses
    variable raises_most 6
    variable settle_most 20         ;# follower and feedback bias iterations
}

# CHOICES
# The choices of ARGUMENTS over the defaults, checked; -l_follower lmin becomes
# the request's least L
proc fs::fvf::choices {arguments request} {
    variable choices
    set given [dict create {*}$choices]
    foreach {key value} $arguments {
        if {![dict exists $given $key]} {
            error "$key: not a choice of the fvf form (known: [join [dict keys $given] {, }])"
        }
        dict set given $key $value
    }
    set lmin [dict get $request lmin]
    if {[dict get $given -l_follower] eq "lmin"} {
        dict set given -l_follower $lmin
    }
    set chosen [dict create]
    dict for {key value} $given {
        if {![fs::number $value] || !($value > 0)} {
            error "$key '$value': not a positive number"
        }
        dict set chosen [string range $key 1 end] [expr {double($value)}]
    }
    foreach key {k string_count} {
        set value [dict get $chosen $key]
        if {$value != round($value)} {
            error "-$key [format %g $value]: not a whole number"
        }
        dict set chosen $key [expr {int($value)}]
    }
    if {[dict get $chosen string_count] % 2} {
        error "-string_count [dict get $chosen string_count]: the string must be even, so that its midpoint lies between two devices"
    }
    if {[dict get $chosen follower_share] >= 1.0} {
        error "-follower_share [format %g [dict get $chosen follower_share]]: a share of the peak gm/ID must be below 1"
    }
    if {[dict get $chosen peak_margin] <= 1.0} {
        error "-peak_margin [format %g [dict get $chosen peak_margin]]: I_B must exceed the peak string current, so the margin must be above 1"
    }
    return $chosen
}

# The string is a resistor of the thick-oxide native device, whose table holds
# its one drawn L, so -lmin binds the 1.8 V devices alone.
proc fs::fvf::within_lmin {chosen request} {
    set lmin [dict get $request lmin]
    foreach key {l_follower l_feedback l_source l_load} {
        if {[dict get $chosen $key] < $lmin - 1e-9} {
            error "-$key [format %g [dict get $chosen $key]]: below the request's -lmin [format %g $lmin] um"
        }
    }
}

# TABLES
proc fs::fvf::table {role corner} {
    variable models
    variable kit
    return [fs::tables::load [fs::tables::path $kit [dict get $models $role] $corner]]
}

# Whole fingers of the tabled width nearest EXACT, in steps of STEP fingers
proc fs::fvf::fingers {exact finger {step 1}} {
    set count [expr {$step * round($exact / $finger / $step)}]
    return [expr {max($step, $count)}]
}

# A device of ROLE carrying CURRENT at FINGERS, with the bias its own current gives
proc fs::fvf::placed {role handle l fingers finger current vds vsb exact} {
    set w [expr {double($fingers * $finger)}]
    set vgs [fs::pass2::gate_for_density [list fs::tables::current $handle $l] [expr {$current / $w}] $vds $vsb]
    set point [fs::tables::lookup $handle $l $vgs $vds $vsb]
    return [dict create role $role model [dict get $fs::fvf::models $role] w $w l $l nf $fingers \
        exact $exact current $current vgs $vgs vds $vds vsb $vsb gm_id [dict get $point gm_id]]
}

# SIZES
# I_B from the peak string current, then every width from its current and gm/ID
# on the tt tables, at the core benches' bias: inputs and outputs at 0.9 V
proc fs::fvf::sizes {request chosen} {
    variable common
    variable centroid
    variable settle_most
    dict with chosen {}
    set gm [dict get $request gm]
    set peak [expr {$gm * [dict get $request vin_pk] / $k}]
    set ib [expr {$peak_margin * $peak}]
    set vdd [dict get [fs::ngspice::corner tt] vdd]

    # FOLLOWER AND FEEDBACK
    # The follower's source is the feedback device's drain, and the feedback
    # device's gate the follower's drain, so the two are sized together.
    set nfet [table follower tt]
    set finger_n [fs::tables::width $nfet]
    foreach {key l} [list -l_follower $l_follower -l_feedback $l_feedback -l_load $l_load -l_source $l_source] {
        check_length $key $l [expr {$key in {-l_load -l_source} ? [table source tt] : $nfet}] s
    }
    check_length -l_string $l_string [table string tt] t
    set s1 0.35
    for {set step 0} {$step < $settle_most} {incr step} {
        set vgs2 [fs::pass2::gate_for_gm_id $nfet $l_feedback $gmid_feedback $s1 0.0]
        set w2 [expr {$ib / [fs::tables::current $nfet $l_feedback $vgs2 $s1 0.0]}]
        set d1 $vgs2
        set vds1 [expr {$d1 - $s1}]
        lassign [fs::pass2::gm_id_peak $nfet $l_follower $vds1 $s1] top
        set vgs1 [fs::pass2::gate_for_gm_id $nfet $l_follower [expr {$follower_share * $top}] $vds1 $s1]
        set w1 [expr {$ib / [fs::tables::current $nfet $l_follower $vgs1 $vds1 $s1]}]
        set moved [expr {$common - $vgs1 - $s1}]
        set s1 [expr {$common - $vgs1}]
        if {abs($moved) < 1e-5} break
    }
    if {$step == $settle_most} {
        error "the follower's source did not settle in $settle_most steps (last step [format %.2g $moved] V)"
    }
    set feedback [placed feedback $nfet $l_feedback [fingers $w2 $finger_n] $finger_n $ib $s1 0.0 $w2]
    set d1 [dict get $feedback vgs]
    set vds1 [expr {$d1 - $s1}]
    set follower [placed follower $nfet $l_follower [fingers $w1 $finger_n $centroid] $finger_n $ib $vds1 $s1 $w1]

    # MIRROR
    # M3 is k finger groups of M2 at its L, so the layout sets the ratio
    set fingers3 [expr {$k * [dict get $feedback nf]}]
    set mirror [placed mirror $nfet $l_feedback $fingers3 $finger_n [expr {$k * $ib}] $common 0.0 \
        [expr {$k * [dict get $feedback exact]}]]

    # SOURCES AND LOADS
    # The loads share vbp with the follower sources, so their gm/ID follows.
    set pfet [table source tt]
    set finger_p [fs::tables::width $pfet]
    set vsd [expr {$vdd - $d1}]
    set vsg [fs::pass2::gate_for_gm_id $pfet $l_source $gmid_source $vsd 0.0]
    set w_source [expr {$ib / [fs::tables::current $pfet $l_source $vsg $vsd 0.0]}]
    set source [placed source $pfet $l_source [fingers $w_source $finger_p] $finger_p $ib $vsd 0.0 $w_source]
    set vsg [dict get $source vgs]
    set vsd_load [expr {$vdd - $common}]
    set w_load [expr {$k * $ib / [fs::tables::current $pfet $l_load $vsg $vsd_load 0.0]}]
    set load [placed load $pfet $l_load [fingers $w_load $finger_p] $finger_p [expr {$k * $ib}] $vsd_load 0.0 $w_load]

    return [dict create ib $ib peak $peak least [expr {$ib * (1 + $k)}] k $k \
        devices [dict create follower $follower feedback $feedback mirror $mirror source $source load $load] \
        string [dict create count $string_count l $l_string finger [fs::tables::width [table string tt]] nf 1] \
        nodes [dict create s1 $s1 d1 $d1 vbp [expr {$vdd - $vsg}]]]
}

proc fs::fvf::check_length {key l handle grid} {
    if {[catch {fs::tables::length_index $handle $l $grid} message]} {
        error "$key [format %g $l]: $message"
    }
}

# NETLIST
# The stage's cell from SIZES, with the nets and instance names of the drawn
# stage; HEADER is its first line
proc fs::fvf::cell_text {sizes header} {
    variable cell
    variable ports
    set devices [dict get $sizes devices]
    set lines [list $header ".subckt $cell [join $ports]"]
    lappend lines {*}[groups $devices {
        followers follower {xm1a {d1a inp s1a vss} xm1b {d1b inn s1b vss}}
        "follower sources" source {xiba {d1a vbp vdd vdd} xibb {d1b vbp vdd vdd}}
        feedback feedback {xm2a {s1a d1a vss vss} xm2b {s1b d1b vss vss}}
    }]

    set string [dict get $sizes string]
    set half [expr {[dict get $string count] / 2}]
    lappend lines "* degeneration, [dict get $string count] in series"
    set device [dict create model [dict get $fs::fvf::models string] w [expr {[dict get $string nf] * [dict get $string finger]}] \
        l [dict get $string l] nf [dict get $string nf]]
    foreach side {a b} {
        set nets [list s1$side]
        for {set index 1} {$index < $half} {incr index} {
            lappend nets [expr {$half == 2 ? "d$side" : "d$side$index"}]
        }
        lappend nets mid
        set names {}
        for {set index 1} {$index <= $half} {incr index} {
            lappend names [list xdeg$side$index [lindex $nets $index-1] [lindex $nets $index]]
        }
        if {$side eq "b"} {
            set names [lreverse [lmap entry $names {lassign $entry name from to; list $name $to $from}]]
        }
        foreach entry $names {
            lassign $entry name from to
            lappend lines [instance $name [list $from vdeg $to vss] $device]
        }
    }
    lappend lines ""

    lappend lines {*}[groups $devices {
        "output mirrors" mirror {xm3a {outp d1a vss vss} xm3b {outn d1b vss vss}}
        loads load {xloadp {outp vbp vdd vdd} xloadn {outn vbp vdd vdd}}
    }]
    lset lines end .ends
    return "[join $lines \n]\n"
}

# Lines of each group {label role {name nets ...}}: its label, its instances and a blank
proc fs::fvf::groups {devices groups} {
    set lines {}
    foreach {label role names} $groups {
        lappend lines "* $label"
        foreach {name nets} $names {
            lappend lines [instance $name $nets [dict get $devices $role]]
        }
        lappend lines ""
    }
    return $lines
}

proc fs::fvf::instance {name nets device} {
    set line "$name [join $nets] [dict get $device model] w=[number [dict get $device w]] l=[number [dict get $device l]]"
    if {[dict get $device nf] > 1} {
        append line " nf=[dict get $device nf]"
    }
    return $line
}

# A size on the 5 nm grid, without trailing zeros
proc fs::fvf::number {value} {
    set text [format %.3f [expr {round($value * 200) / 200.0}]]
    return [string trimright [string trimright $text 0] .]
}

# TUNING ROOM
# vdeg for the window's ends at tt, ss and ff: corner -> {low high} with the
# room of each end, or the error of a tuning that fails
proc fs::fvf::room {read setting} {
    variable room_low
    variable room_high
    variable room_below
    variable room_above
    variable corners
    set target [dict get $setting target]
    set rows [dict create]
    foreach corner $corners {
        set circuit [circuit $read $corner 0.9 [dict get $setting bias]]
        set vdd [dict get $circuit fixed vdd]
        foreach end {low high} share [list $room_low $room_high] {
            if {[catch {tune $circuit 0.0 [expr {$share * $target}]} found]} {
                dict set rows $corner $end [dict create vdeg "" margin "" error $found]
                continue
            }
            set vdeg [lindex $found 0]
            set margin [expr {$end eq "low" ? $vdeg - $room_above : $vdd - $room_below - $vdeg}]
            dict set rows $corner $end [dict create vdeg $vdeg margin $margin error ""]
        }
    }
    return $rows
}

# The least margin of a room table, with its corner and end; a failed tuning
# counts as no room
proc fs::fvf::least_room {rows} {
    set least ""
    dict for {corner ends} $rows {
        dict for {end row} $ends {
            set margin [dict get $row margin]
            if {$margin eq ""} {
                return [list "" $corner $end]
            }
            if {$least eq "" || $margin < [lindex $least 0]} {
                set least [list $margin $corner $end]
            }
        }
    }
    if {$least eq ""} {
        error "no tuning room to judge"
    }
    return $least
}

# The string's fingers with the most room: each count from one while the room
# still grows, the best kept
proc fs::fvf::string_width {sizes setting header} {
    variable string_fingers_most
    set best ""
    for {set nf 1} {$nf <= $string_fingers_most} {incr nf} {
        dict set sizes string nf $nf
        set read [parse [cell_text $sizes $header] "the sized stage"]
        set rows [room $read $setting]
        set least [least_room $rows]
        set candidate [dict create nf $nf rows $rows least $least]
        if {$best eq "" || [roomier $least [dict get $best least]]} {
            set best $candidate
        } else {
            break
        }
    }
    return $best
}

# Whether least room A is more than least room B; no room is least of all
proc fs::fvf::roomier {a b} {
    set a [lindex $a 0]
    set b [lindex $b 0]
    if {$a eq ""} {
        return 0
    }
    expr {$b eq "" || $a > $b}
}

# JUDGE
# The request's misses of one sized stage: HD3 at the worst corner, the tuning
# room, and the offset's 3 sigma at each corner
proc fs::fvf::misses {request run room} {
    variable offset_share
    set misses {}
    set worst [dict get $run worst]
    set hd3 [dict get $run corners $worst hd3_db]
    if {[dict exists $request hd3] && $hd3 > [dict get $request hd3]} {
        lappend misses [format "HD3 %.2f dB at %s against %.2f dB" $hd3 $worst [dict get $request hd3]]
    }
    lassign [dict get $room least] margin corner end
    if {$margin eq ""} {
        lappend misses "no vdeg tunes the $end end of the window at $corner"
    } elseif {$margin < 0} {
        lappend misses [format "the %s end of the window at %s is %.0f mV short of room" $end $corner [expr {-$margin * 1e3}]]
    }
    dict for {corner figures} [dict get $run corners] {
        set three [expr {3.0 * [dict get $figures offset_sigma]}]
        if {$three > $offset_share} {
            lappend misses [format "offset 3 sigma %.2f mV at %s against %.0f mV" [expr {$three * 1e3}] $corner [expr {$offset_share * 1e3}]]
        }
    }
    return $misses
}

# FORM
# The fvf form sized for REQUEST: the sizes, the netlist's text, the solve's
# figures at tt, ss and ff, the room and the misses. An -ibias below I_B (1 + k)
# is an error. While HD3 misses, I_B is raised in steps inside -ibias.
proc fs::fvf::form {request arguments header} {
    variable raise
    variable raises_most
    if {![dict exists $request vin_pk]} {
        error "-vin_pk: missing, and the fvf form sizes I_B from the peak input"
    }
    set chosen [choices $arguments $request]
    within_lmin $chosen $request
    set sizes [sizes $request $chosen]
    set ibias [dict get $request ibias]
    enough $sizes $ibias $chosen

    set best ""
    for {set step 0} {$step <= $raises_most} {incr step} {
        if {$step} {
            dict set chosen peak_margin [expr {[dict get $chosen peak_margin] * $raise}]
            set sizes [sizes $request $chosen]
            if {[dict get $sizes least] > $ibias * (1 + 1e-9)} break
        }
        set setting [setting [dict create target [dict get $request gm] amplitude [dict get $request vin_pk] \
            bias [bias_of $sizes]]]
        set room [string_width $sizes $setting $header]
        dict set sizes string nf [dict get $room nf]
        set text [cell_text $sizes $header]
        set run [evaluate [parse $text "the sized stage"] "" "" $setting]
        set misses [misses $request $run $room]
        set found [dict create form fvf choices $chosen sizes $sizes setting $setting room $room text $text \
            run $run misses $misses raised $step]
        if {$best eq "" || [dict get $run corners [dict get $run worst] hd3] \
                < [dict get $best run corners [dict get $best run worst] hd3]} {
            set best $found
        }
        if {![llength $misses] || ![string match HD3* [lindex $misses 0]]} break
    }
    dict set best status [expr {[llength [dict get $best misses]] ? "miss" : "met"}]
    return $best
}

# An -ibias below I_B (1 + k) is an error that names the least current
proc fs::fvf::enough {sizes ibias chosen} {
    if {$ibias < [dict get $sizes least] * (1 - 1e-9)} {
        error "-ibias [fs::squarelaw::engineering $ibias A] is below the fvf form's least current,\
            I_B (1 + k) = [fs::squarelaw::engineering [dict get $sizes least] A] a side\
            (I_B = [format %g [dict get $chosen peak_margin]] Gm v_pk / k = [fs::squarelaw::engineering [dict get $sizes ib] A])"
    }
}

# The bench's vbp diode: one finger group of the follower sources at I_B
proc fs::fvf::bias_of {sizes} {
    set source [dict get $sizes devices source]
    dict create current [dict get $sizes ib] model [dict get $source model] w [dict get $source w] \
        l [dict get $source l] nf [dict get $source nf]
}

# REPORT
proc fs::fvf::form_report {form request} {
    set sizes [dict get $form sizes]
    set chosen [dict get $form choices]
    set lines {}
    lappend lines "fs::size ota -topology degen, the drawn stage (-stage fvf): a flipped voltage follower a side,\
        sized on the gm/ID tables of [dict get $request kit] at tt"
    lappend lines [format "  I_B %s = %g Gm v_pk / k, k %d, I_B (1 + k) %s a side of %s given" \
        [fs::squarelaw::engineering [dict get $sizes ib] A] [dict get $chosen peak_margin] [dict get $sizes k] \
        [fs::squarelaw::engineering [dict get $sizes least] A] [fs::squarelaw::engineering [dict get $request ibias] A]]
    if {[dict get $form raised]} {
        lappend lines "  I_B raised [dict get $form raised] times by [format %g $fs::fvf::raise] for HD3"
    }
    lappend lines [format "  %-9s %-10s %8s %6s %4s %9s %8s %8s" role model "W um" "L um" nf "W exact" "I_D uA" gm/ID]
    dict for {role device} [dict get $sizes devices] {
        lappend lines [format "  %-9s %-10s %8.2f %6.2f %4d %9.2f %8.2f %8.2f" $role \
            [regsub {^sky130_fd_pr__} [dict get $device model] {}] [dict get $device w] [dict get $device l] \
            [dict get $device nf] [dict get $device exact] [expr {[dict get $device current] * 1e6}] \
            [dict get $device gm_id]]
    }
    set string [dict get $sizes string]
    lappend lines [format "  %-9s %-10s %8.2f %6.2f %4d   %d in series, fingers for the most tuning room" string \
        [regsub {^sky130_fd_pr__} [dict get $fs::fvf::models string] {}] \
        [expr {[dict get $string nf] * [dict get $string finger]}] [dict get $string l] [dict get $string nf] \
        [dict get $string count]]

    set rows [dict get $form room rows]
    set target [dict get $form setting target]
    lappend lines [format "  tuning room, vdeg for %s and %s:%s" \
        [fs::squarelaw::engineering [expr {$fs::fvf::room_low * $target}] S] \
        [fs::squarelaw::engineering [expr {$fs::fvf::room_high * $target}] S] \
        [join [lmap corner [dict keys $rows] {format %18s $corner}] ""]]
    foreach end {low high} label {"vdeg low end V" "vdeg high end V"} {
        set cells [lmap corner [dict keys $rows] {
            set row [dict get $rows $corner $end]
            expr {[dict get $row vdeg] eq "" ? "none" : [format "%.3f (%+.3f)" [dict get $row vdeg] [dict get $row margin]]}
        }]
        lappend lines [format "    %-36s%s" $label [join [lmap cell $cells {format %18s $cell}] ""]]
    }
    lappend lines [regsub -all {\n} [report [dict get $form run]] "\n  "]
    set three [lmap corner [dict keys [dict get $form run corners]] {
        format %.2f [expr {3e3 * [dict get $form run corners $corner offset_sigma]}]
    }]
    lappend lines "  offset 3 sigma [join $three { / }] mV at [join [dict keys [dict get $form run corners]] { / }],\
        checked against [format %.0f [expr {$fs::fvf::offset_share * 1e3}]] mV"
    if {[dict get $form status] eq "met"} {
        lappend lines "  met"
    } else {
        foreach miss [dict get $form misses] {
            lappend lines "  miss: $miss"
        }
    }
    return [join $lines \n]
}
