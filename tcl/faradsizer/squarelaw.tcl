namespace eval fs::squarelaw {
    variable topologies {basic crossed degen adaptive}
    variable kits {
        sky130 {constants tables/sky130/squarelaw.csv pair sky130_fd_pr__nfet_01v8 least_l 0.15}
    }

    # option -> kind, least, greatest, unit
    variable options {
        gm      {value 1e-7 1e-2 S}
        ibias   {value 1e-8 1e-2 A}
        vin_pk  {value 1e-4 1.8 V}
        hd3     {number -200 0 dB}
        lmin    {number 0 1e3 um}
        ratio   {number 1 100 {}}
        kit     {word}
    }
    variable accepted {
        basic    {gm ibias vin_pk hd3 lmin kit}
        crossed  {gm ibias ratio vin_pk hd3 lmin kit}
        degen    {gm ibias vin_pk hd3 lmin kit}
        adaptive {gm ibias vin_pk hd3 lmin kit}
    }
    variable required {
        basic    {gm}
        crossed  {gm ratio}
        degen    {gm vin_pk hd3}
        adaptive {gm}
    }
    variable defaults {ibias 20e-6 lmin 1.0 kit sky130}

    variable u_warning 0.8
    # Square law is taken to hold up to this gm/ID (V_ov 0.2 V, an inversion
    # coefficient near 10 at 27 C); above it a pair is in moderate or weak inversion.
    variable gmid_square_law 10.0
}

# OPTIONS
# A number with an optional SPICE scale suffix; Inf, NaN and trailing letters are refused
proc fs::squarelaw::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc fs::squarelaw::plain_value {text} {
    if {![fs::number $text]} {
        error "'$text' is not a number"
    }
    return [expr {double($text)}]
}

proc fs::squarelaw::engineering {value unit} {
    foreach {scale prefix} {1e-3 m 1e-6 u 1e-9 n 1e-12 p} {
        if {abs($value) >= $scale * 0.9999} {
            break
        }
    }
    if {abs($value) >= 0.9999} {
        return "[format %.4g $value] $unit"
    }
    return "[format %.4g [expr {$value / $scale}]] $prefix$unit"
}

# The request as a dict of SI values, every option checked before anything is sized
proc fs::squarelaw::request {topology arguments} {
    variable topologies
    variable kits
    variable options
    variable accepted
    variable required
    variable defaults

    if {$topology eq ""} {
        error "-topology: missing (one of [join $topologies {, }])"
    }
    if {$topology ni $topologies} {
        error "-topology $topology: unknown topology (known: [join $topologies {, }])"
    }
    set given [dict create]
    for {set index 0} {$index < [llength $arguments]} {incr index 2} {
        set key [lindex $arguments $index]
        if {$index + 1 == [llength $arguments]} {
            error "$key: no value"
        }
        set text [lindex $arguments $index+1]
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni [dict get $accepted $topology]} {
            error "$key: unknown option for topology $topology (known: -[join [dict get $accepted $topology] {, -}])"
        }
        if {[dict exists $given $name]} {
            error "$key: given twice"
        }
        if {[string index $text 0] eq "-" && ![regexp {^-[0-9.]} $text]} {
            error "$key: no value"
        }
        dict set given $name $text
    }
    foreach name [dict get $required $topology] {
        if {![dict exists $given $name]} {
            error "-$name: missing, and topology $topology needs it"
        }
    }

    set kit [expr {[dict exists $given kit] ? [dict get $given kit] : [dict get $defaults kit]}]
    if {![dict exists $kits $kit]} {
        error "-kit $kit: unknown kit (known: [join [dict keys $kits] {, }])"
    }

    set request [dict create topology $topology kit $kit]
    foreach name [dict get $accepted $topology] {
        if {$name eq "kit"} {
            continue
        }
        if {[dict exists $given $name]} {
            set text [dict get $given $name]
        } elseif {[dict exists $defaults $name]} {
            set text [dict get $defaults $name]
        } else {
            continue
        }
        lassign [dict get $options $name] kind least greatest unit
        if {[catch {
            if {$kind eq "value"} {
                spice_value $text
            } else {
                plain_value $text
            }
        } value]} {
            if {$kind eq "number" && $unit ne ""} {
                append value " (in $unit)"
            }
            error "-$name $text: $value"
        }
        dict set request $name $value
        check_range $name $text $value $least $greatest
    }
    check_length $request
    return $request
}

proc fs::squarelaw::check_range {name text value least greatest} {
    switch -- $name {
        gm {
            if {$value < $least || $value > $greatest} {
                error "-gm $text: [engineering $value S] is not a plausible Gm (100u is 100 uS)"
            }
        }
        ibias {
            if {$value < $least || $value > $greatest} {
                error "-ibias $text: [engineering $value A] is not a plausible side current (20u is 20 uA)"
            }
        }
        vin_pk {
            if {$value <= 0.0} {
                error "-vin_pk $text: the peak input must be above zero"
            }
            if {$value < $least || $value > $greatest} {
                error "-vin_pk $text: [engineering $value V] is not a plausible peak input on a 1.8 V supply (100m is 100 mV)"
            }
        }
        hd3 {
            if {$value >= $greatest} {
                error "-hd3 $text: HD3 is given in dB below the fundamental, so it must be negative"
            }
            if {$value <= $least} {
                error "-hd3 $text: below $least dB, which no square-law figure can mean"
            }
        }
        lmin {
            if {$value <= $least} {
                error "-lmin $text: the length must be above zero (in um)"
            }
        }
        ratio {
            if {$value <= $least} {
                error "-ratio $text: I_P1/I_P2 must be above 1, else the crossed pair has no Gm"
            }
            if {$value > $greatest} {
                error "-ratio $text: above $greatest, where pair 2 carries almost nothing"
            }
        }
    }
}

proc fs::squarelaw::check_length {request} {
    variable kits
    set kit [dict get $kits [dict get $request kit]]
    set constants [constants_file [dict get $request kit]]
    set lengths {}
    foreach row [dict get [fs::lawfit::read $constants] [dict get $kit pair]] {
        lappend lengths [lindex $row 0]
    }
    set least [tcl::mathfunc::max [dict get $kit least_l] [tcl::mathfunc::min {*}$lengths]]
    set greatest [tcl::mathfunc::max {*}$lengths]
    set length [dict get $request lmin]
    if {$length < $least} {
        error "-lmin [format %g $length]: below [dict get $request kit]'s least L of [format %g $least] um (-lmin is in um)"
    }
    if {$length > $greatest} {
        error "-lmin [format %g $length]: beyond the fitted constants, which reach [format %g $greatest] um"
    }
}

proc fs::squarelaw::constants_file {kit} {
    variable kits
    return [file join $fs::root [dict get $kits $kit constants]]
}

# DEVICES
# A device of the chapter's beta at the request's L, from the kit's fitted mu C_ox
proc fs::squarelaw::device {request role beta current} {
    variable kits
    set kit [dict get $kits [dict get $request kit]]
    set model [dict get $kit pair]
    set length [dict get $request lmin]
    set law [fs::lawfit::at [constants_file [dict get $request kit]] $model $length]
    set aspect [expr {2.0 * $beta / [dict get $law mu_cox]}]
    return [dict create model $model role $role beta $beta w_over_l $aspect \
        w_um [expr {$aspect * $length}] l_um $length id $current \
        mu_cox [dict get $law mu_cox] vt [dict get $law vt]]
}

# Drain currents of a source-coupled pair of tail TAIL in saturation (eq. 2.1a and
# 2.1b, with the minus sign that eq. 2.1b needs)
proc fs::squarelaw::pair_currents {tail beta dv} {
    if {$dv ** 2 > $tail / $beta} {
        error "dV [format %.4g $dv] V cuts one side of the pair off"
    }
    set swing [expr {$beta * $dv * sqrt($tail / (2.0 * $beta) - ($dv / 2.0) ** 2)}]
    return [list [expr {$tail / 2.0 + $swing}] [expr {$tail / 2.0 - $swing}]]
}

# Current leaving one output of a pair of side current SIDE, clipped at cut-off
proc fs::squarelaw::pair_output {side beta dv} {
    if {$dv * $dv >= 2.0 * $side / $beta} {
        return [expr {$dv > 0 ? double($side) : -double($side)}]
    }
    lassign [pair_currents [expr {2.0 * $side}] $beta $dv] id1 id2
    return [expr {($id1 - $id2) / 2.0}]
}

# Output current of the degenerated pair at dV, eq. 2.25 solved for I_o by bisection
proc fs::squarelaw::degen_output {side veff resistance dv} {
    set low -1.0
    set high 1.0
    for {set step 0} {$step < 200} {incr step} {
        set u [expr {($low + $high) / 2.0}]
        set input [expr {$veff * (sqrt(1.0 + $u) - sqrt(1.0 - $u)) + $resistance * $side * $u}]
        if {$input < $dv} {
            set low $u
        } else {
            set high $u
        }
    }
    return [expr {$side * ($low + $high) / 2.0}]
}

# TOPOLOGIES
# Each takes the checked request and returns the design dict. The chapter's I_P is a
# whole tail and its Gm is one output's pair of mirrored currents; here I_P is one
# side's current and Gm is one output's, so the chapter's equations appear with I_P
# doubled and Gm halved.

proc fs::squarelaw::basic {request} {
    set side [dict get $request ibias]
    set gm [dict get $request gm]

    # eq. 2.3: Gm = sqrt(beta I_P) for one output of one side's I_P
    set beta [expr {$gm ** 2 / $side}]
    set veff [expr {sqrt($side / $beta)}]
    set bound [expr {sqrt(2.0 * $side / $beta)}]
    set design [dict create topology basic request $request gm $gm veff $veff bound $bound]

    lassign [amplitude $request $bound] amplitude given
    # eq. 2.5c: beta dV^2 / (16 I_P) with the chapter's tail of 2 I_P
    set hd3 [expr {$beta * $amplitude ** 2 / (32.0 * $side)}]
    dict set design amplitude $amplitude
    dict set design amplitude_given $given
    dict set design hd3 $hd3
    dict set design devices [dict create \
        m1 [device $request pair $beta $side] \
        m2 [device $request pair $beta $side]]
    return $design
}

# eq. 2.10: (beta1/beta2)^(3/2) = (I_P1/I_P2)^(1/2), the beta ratio at which the
# cubic terms of the two pairs cancel
proc fs::squarelaw::notch_ratio {ratio} {
    set beta_exponent 1.5
    set current_exponent 0.5
    return [expr {pow($ratio, $current_exponent / $beta_exponent)}]
}

proc fs::squarelaw::crossed {request} {
    set side1 [dict get $request ibias]
    set ratio [dict get $request ratio]
    set side2 [expr {$side1 / $ratio}]
    set gm [dict get $request gm]

    set beta_ratio [notch_ratio $ratio]

    # eq. 2.11: Gm = sqrt(beta1 I_P1) - sqrt(beta2 I_P2)
    set share [expr {1.0 - sqrt(1.0 / ($beta_ratio * $ratio))}]
    set beta1 [expr {$gm ** 2 / ($side1 * $share ** 2)}]
    set beta2 [expr {$beta1 / $beta_ratio}]
    set bound [range [list [list 1.0 $beta1 $side1] [list -1.0 $beta2 $side2]]]
    set design [dict create topology crossed request $request gm $gm \
        veff [expr {sqrt($side1 / $beta1)}] veff2 [expr {sqrt($side2 / $beta2)}] bound $bound]

    # The cubic term is taken as cancelled by eq. 2.10 and kept apart, so that the
    # predicted HD3 rests on the cancellation and not on the sizes alone.
    set pairs [list [list 1.0 $beta1 $side1] [list -1.0 $beta2 $side2]]
    set a3 [lindex [series $pairs] 1]
    lassign [amplitude $request $bound] amplitude given
    set hd3 [harmonic_ratio $pairs $amplitude 1]

    # A basic pair of the same Gm on the same total current
    set basic_side [expr {$side1 + $side2}]
    set basic_hd3 [harmonic_ratio [list [list 1.0 [expr {$gm ** 2 / $basic_side}] $basic_side]] $amplitude 0]

    dict set design amplitude $amplitude
    dict set design amplitude_given $given
    dict set design hd3 $hd3
    dict set design a3_residual $a3
    dict set design basic_side $basic_side
    dict set design basic_hd3 $basic_hd3
    dict set design gain [expr {$basic_hd3 / $hd3}]
    dict set design beta_ratio $beta_ratio
    dict set design devices [dict create \
        m1a [device $request "pair 1" $beta1 $side1] \
        m1b [device $request "pair 1" $beta1 $side1] \
        m2a [device $request "pair 2" $beta2 $side2] \
        m2b [device $request "pair 2" $beta2 $side2]]
    return $design
}

proc fs::squarelaw::degen {request} {
    set side [dict get $request ibias]
    set gm [dict get $request gm]
    set amplitude [dict get $request vin_pk]
    set target [expr {10.0 ** ([dict get $request hd3] / 20.0)}]
    set u [expr {$gm * $amplitude / $side}]
    check_u $request $u

    # Corrected eq. 2.27: HD3 = u^2 / (32 N) at output amplitude u I_P, N = 1 + I_P R / V_eff
    set factor [expr {$u ** 2 / (32.0 * $target)}]
    set notes {}
    if {$factor < 1.0} {
        set factor 1.0
        lappend notes "HD3 is met without degeneration, so R is zero"
    }
    set veff [expr {$side / ($gm * $factor)}]
    set beta [expr {$side / $veff ** 2}]
    set resistance [expr {($factor - 1.0) * $veff / $side}]

    # eq. 2.28
    set root [expr {sqrt($beta * $side)}]
    set predicted [expr {$root / (1.0 + $resistance * $root)}]
    set hd3 [expr {$u ** 2 / (32.0 * $factor)}]
    set bound [expr {sqrt(2.0) * $veff + $resistance * $side}]

    set devices [dict create \
        m1 [device $request pair $beta $side] \
        m2 [device $request pair $beta $side]]

    # M3 and M4 lie side by side between the sources, each gate on one input, as in
    # the MOS-degenerated cell of Krummenacher and Joehl. Each sits in triode at the
    # pair's V_eff, so 1/R = 2 (2 beta_r V_eff).
    if {$resistance > 0.0} {
        set beta_r [expr {1.0 / (4.0 * $resistance * $veff)}]
        dict set devices m3 [device $request degeneration $beta_r 0.0]
        dict set devices m4 [device $request degeneration $beta_r 0.0]
    }
    return [dict create topology degen request $request gm $predicted veff $veff \
        bound $bound amplitude $amplitude amplitude_given 1 hd3 $hd3 \
        resistance $resistance factor $factor devices $devices notes $notes]
}

proc fs::squarelaw::adaptive {request} {
    set side [dict get $request ibias]
    set gm [dict get $request gm]

    # eq. 2.12 to 2.16 for a tail of 2 I_P' + beta' dV^2, linear at beta' = beta/2. With
    # the gates of eq. 2.14 the tail is 2 beta56 (V_CM - V_T)^2 + beta56 dV^2 / 2, so
    # beta' = beta56 / 2 and beta56 = beta, not the beta/2 that eq. 2.16 as printed gives.
    set beta [expr {$gm ** 2 / $side}]
    set beta_prime [expr {$beta / 2.0}]
    set beta56 [expr {2.0 * $beta_prime}]
    set drive [expr {sqrt($side / $beta56)}]
    set veff [expr {sqrt($side / $beta)}]
    set bound [expr {2.0 * $veff}]
    lassign [amplitude $request $bound] amplitude given

    return [dict create topology adaptive request $request gm $gm veff $veff \
        bound $bound amplitude $amplitude amplitude_given $given hd3 0.0 \
        beta_prime $beta_prime beta56 $beta56 drive $drive devices [dict create \
            m1 [device $request pair $beta $side] \
            m2 [device $request pair $beta $side] \
            m5 [device $request "adaptive tail" $beta56 $side] \
            m6 [device $request "adaptive tail" $beta56 $side]]]
}

# Least input at which one of the pairs cuts off
proc fs::squarelaw::range {pairs} {
    if {![llength $pairs]} {
        error "no pair to bound"
    }
    set least Inf
    foreach pair $pairs {
        lassign $pair sign beta side
        set least [expr {min($least, sqrt(2.0 * $side / $beta))}]
    }
    return $least
}

# Odd series coefficients a1, a3, a5 ... of the output current of pairs in
# parallel, each {sign beta side}. One pair gives sqrt(beta I_P) dV sqrt(1 - x) with
# x = beta dV^2 / (4 I_P), expanded binomially.
proc fs::squarelaw::series {pairs {terms 12}} {
    set coefficients [lrepeat $terms 0.0]
    foreach pair $pairs {
        lassign $pair sign beta side
        set binomial 1.0
        for {set n 0} {$n < $terms} {incr n} {
            set term [expr {$sign * sqrt($beta * $side) * $binomial * ($beta / (4.0 * $side)) ** $n}]
            lset coefficients $n [expr {[lindex $coefficients $n] + $term}]
            set binomial [expr {$binomial * ($n - 0.5) / ($n + 1.0)}]
        }
    }
    return $coefficients
}

# Third harmonic over fundamental of the series at AMPLITUDE, from the sin^(2n+1)
# expansion; with SKIP_CUBIC the a3 term is left out
proc fs::squarelaw::harmonic_ratio {pairs amplitude skip_cubic} {
    set fundamental 0.0
    set third 0.0
    set n 0
    foreach coefficient [series $pairs] {
        set power [expr {$coefficient * $amplitude ** (2 * $n + 1) / 4.0 ** $n}]
        set fundamental [expr {$fundamental + $power * [choose [expr {2 * $n + 1}] $n]}]
        if {$n >= 1 && !($skip_cubic && $n == 1)} {
            set third [expr {$third - $power * [choose [expr {2 * $n + 1}] [expr {$n - 1}]]}]
        }
        incr n
    }
    return [expr {abs($third / $fundamental)}]
}

proc fs::squarelaw::choose {n k} {
    set result 1.0
    for {set i 1} {$i <= $k} {incr i} {
        set result [expr {$result * ($n - $k + $i) / $i}]
    }
    return $result
}

# The peak input: the request's, else half the square-law range
proc fs::squarelaw::amplitude {request bound} {
    if {![dict exists $request vin_pk]} {
        return [list [expr {$bound / 2.0}] 0]
    }
    set amplitude [dict get $request vin_pk]
    set u [expr {[dict get $request gm] * $amplitude / [dict get $request ibias]}]
    check_u $request $u
    if {$amplitude > $bound} {
        error "-vin_pk [format %.4g $amplitude]: above the square-law range of [format %.1f [expr {$bound * 1e3}]] mV, where one pair cuts off"
    }
    return [list $amplitude 1]
}

proc fs::squarelaw::check_u {request u} {
    if {$u >= 1.0} {
        error "-ibias [engineering [dict get $request ibias] A]: u = Gm v_pk / I_P = [format %.3f $u] is not below 1, so one side of the pair cuts off at the peak"
    }
}

# WARNINGS
proc fs::squarelaw::warnings {design} {
    variable u_warning
    variable gmid_square_law
    set request [dict get $design request]
    set warnings {}
    if {[dict get $design amplitude_given]} {
        set u [expr {[dict get $request gm] * [dict get $design amplitude] / [dict get $request ibias]}]
        if {$u > $u_warning} {
            lappend warnings "-ibias [engineering [dict get $request ibias] A]: u = [format %.3f $u] is above $u_warning, so the pair is close to cutting off"
        }
    }
    set seen {}
    dict for {name device} [dict get $design devices] {
        if {[dict get $device role] eq "degeneration" || [dict get $device role] in $seen} {
            continue
        }
        lappend seen [dict get $device role]
        set overdrive [expr {sqrt([dict get $device id] / [dict get $device beta])}]
        set ratio [expr {2.0 / $overdrive}]
        if {$ratio > $gmid_square_law} {
            lappend warnings "[dict get $device role] ($name): gm/ID [format %.1f $ratio] /V at V_ov [format %.0f [expr {$overdrive * 1e3}]] mV needs moderate or weak inversion; square law is taken to hold below $gmid_square_law /V, so pass 2 must decide"
        }
    }
    if {[dict exists $request hd3] && [dict get $design hd3] > 0.0} {
        set db [fs::fit::db [dict get $design hd3]]
        if {$db > [dict get $request hd3] + 1e-9} {
            lappend warnings "-hd3 [dict get $request hd3]: the predicted HD3 of [format %.1f $db] dB misses it"
        }
    }
    return $warnings
}

# REPORT
proc fs::squarelaw::report {design} {
    set request [dict get $design request]
    set lines {}
    lappend lines "fs::size ota -topology [dict get $design topology] ([dict get $request kit], pass 1: square law)"
    set line "  request: Gm [engineering [dict get $request gm] S], I_P [engineering [dict get $request ibias] A]"
    if {[dict exists $request ratio]} {
        append line ", I_P1/I_P2 [format %.3g [dict get $request ratio]]"
    }
    if {[dict exists $request vin_pk]} {
        append line ", v_pk [engineering [dict get $request vin_pk] V]"
    }
    if {[dict exists $request hd3]} {
        append line ", HD3 [format %.1f [dict get $request hd3]] dB"
    }
    append line ", L [format %.3g [dict get $request lmin]] um"
    lappend lines $line

    lappend lines [format "  %-4s %-10s %-13s %11s %8s %8s %6s %8s" \
        device model role "beta uA/V2" W/L "W um" "L um" "I_D uA"]
    dict for {name device} [dict get $design devices] {
        lappend lines [format "  %-4s %-10s %-13s %11.1f %8.3f %8.2f %6.2f %8.2f" \
            $name [regsub {^sky130_fd_pr__} [dict get $device model] {}] [dict get $device role] \
            [expr {[dict get $device beta] * 1e6}] [dict get $device w_over_l] \
            [dict get $device w_um] [dict get $device l_um] [expr {[dict get $device id] * 1e6}]]
    }

    set amplitude [format %.1f [expr {[dict get $design amplitude] * 1e3}]]
    set note [expr {[dict get $design amplitude_given] ? "" : " (half the range, as no -vin_pk was given)"}]
    lappend lines "  Gm [format %.2f [expr {[dict get $design gm] * 1e6}]] uS,\
        HD3 [hd3_text [dict get $design hd3]] at $amplitude mV peak$note"
    set line "  V_eff [format %.1f [expr {[dict get $design veff] * 1e3}]] mV,\
        square-law range [format %.1f [expr {[dict get $design bound] * 1e3}]] mV"
    lappend lines $line
    switch -- [dict get $design topology] {
        crossed {
            lappend lines "  beta1/beta2 [format %.4f [dict get $design beta_ratio]], basic pair of the same Gm on\
                [engineering [dict get $design basic_side] A] a side: HD3 [hd3_text [dict get $design basic_hd3]],\
                cancellation gain [format %.1f [fs::fit::db [dict get $design gain]]] dB"
        }
        degen {
            lappend lines "  R [format %.3f [expr {[dict get $design resistance] / 1e3}]] kOhm,\
                N = 1 + I_P R / V_eff = [format %.3f [dict get $design factor]]"
        }
        adaptive {
            lappend lines "  beta' [format %.1f [expr {[dict get $design beta_prime] * 1e6}]] uA/V2,\
                beta56 = 2 beta' [format %.1f [expr {[dict get $design beta56] * 1e6}]] uA/V2,\
                V_CM - V_T [format %.1f [expr {[dict get $design drive] * 1e3}]] mV"
        }
    }
    foreach note [dict get $design notes] {
        lappend lines "  note: $note"
    }
    foreach warning [dict get $design warnings] {
        lappend lines "  warning: $warning"
    }
    return [join $lines \n]
}

proc fs::squarelaw::hd3_text {ratio} {
    if {$ratio <= 0.0} {
        return "none (the cubic term cancels exactly)"
    }
    return "[format %.1f [fs::fit::db $ratio]] dB"
}
