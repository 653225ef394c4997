namespace eval fs::predicted {
    variable notch_sweep {0.5 8 7}  ;# least and greatest beta1/beta2, and the count
}

# Relative error of a simulated figure against its prediction
proc fs::predicted::error_of {simulated predicted} {
    if {![fs::number $simulated] || ![fs::number $predicted]} {
        error "cannot compare '$simulated' with '$predicted'"
    }
    if {$predicted == 0.0} {
        error "a prediction of zero has no relative error"
    }
    return [expr {$simulated / double($predicted) - 1.0}]
}

proc fs::predicted::ratio {db} {
    return [expr {10.0 ** ($db / 20.0)}]
}

# A row of the comparison; a relative error above the tolerance is a miss
proc fs::predicted::row {name simulated predicted} {
    variable ::fs::simulated::tolerance
    set error [error_of $simulated $predicted]
    return [dict create name $name simulated $simulated predicted $predicted error $error \
        miss [expr {abs($error) > $tolerance}]]
}

# The basic pair that the crossed pairs are measured against: the same Gm, the
# same total current and the same peak input, sized by both passes
proc fs::predicted::basic_of {design} {
    set request [dict get $design request]
    set basic [fs::squarelaw::request basic [list -gm [dict get $request gm] \
        -ibias [dict get $design basic_side] -vin_pk [dict get $design amplitude] \
        -lmin [dict get $request lmin] -kit [dict get $request kit]]]
    set basic [fs::squarelaw::basic $basic]
    set result [fs::pass2::run $basic]
    if {[dict get $result status] ne "met"} {
        error "the basic pair of the same Gm and current is out of reach in pass 2: [dict get $result why]"
    }
    return [dict get $result sizes]
}

# The notch of the cubic term over pair 2's width on the request's own pair 1, at
# fixed currents, against pass 1's beta1/beta2 of eq. 2.10
proc fs::predicted::notch_of {design folder jobs} {
    variable notch_sweep
    set pair [dict get $design pass2 sizes]
    set predicted [dict get $design beta_ratio]
    set evaluate [list fs::notch::simulated $pair $folder tt $jobs [fs::simulated::deck transfer]]
    set result [fs::notch::find $evaluate [fs::notch::ratios {*}$notch_sweep]]
    set judgement [fs::notch::judge $result $predicted]
    set row [dict create name notch predicted $predicted simulated "" error "" \
        miss [expr {[dict get $judgement verdict] ne "held"}]]
    if {[dict get $result status] eq "found"} {
        dict set row simulated [dict get $result notch]
        dict set row error [dict get $judgement error]
    }
    return [dict create row $row result $result judgement $judgement]
}

# COMPARE
proc fs::compare {what args} {
    if {$what eq "chapter"} {
        if {[llength $args]} {
            error "fs::compare chapter takes no arguments"
        }
        set figures [fs::chapter::run]
        puts [fs::chapter::report $figures]
        return $figures
    }
    if {[llength $args] < 1} {
        error "fs::compare: ota TOPOLOGY ?-dir DIR? ?-frequency F? ?-jobs N? or chapter"
    }
    set args [lassign $args topology]
    set design [fs::simulated::design $what $topology]
    set options [fs::simulated::options fs::compare $args [list -dir "" \
        -frequency $fs::simulated::frequency -jobs [fs::ngspice::cores]]]
    set frequency [fs::simulated::frequency_of fs::compare [dict get $options -frequency]]
    fs::simulated::count fs::compare -jobs [dict get $options -jobs] 1
    set folder [dict get $options -dir]
    if {$folder eq ""} {
        set folder [file join $fs::root build compare ota_$topology]
    }
    set result [dict get $design pass2]
    set sizes [dict get $result sizes]
    set figures [dict get $result figures]

    # PREDICTED
    # Pass 2's small-signal Gm, as the .ac bench measures it, and its DFT of the
    # same sine as the bench's FFT
    set gm2 [fs::solve::slope [fs::pass2::circuit $sizes tt]]
    set hd3_2 [dict get $figures hd3_dft]

    # SIMULATED
    set simulated [fs::simulated::figures_at $sizes [file join $folder dut] tt $frequency]
    set rows [list \
        [fs::predicted::row "Gm uS" [dict get $simulated gm_us] [expr {$gm2 * 1e6}]] \
        [fs::predicted::row "HD3" [fs::predicted::ratio [dict get $simulated hd3_db]] $hd3_2]]
    set comparison [dict create topology $topology frequency $frequency pass1 [dict create \
        gm [dict get $design gm] hd3 [dict get $design hd3]] pass2 [dict create gm $gm2 hd3 $hd3_2] \
        simulated $simulated]

    # NOTCH AND CANCELLATION GAIN
    if {$topology eq "crossed"} {
        set notch [fs::predicted::notch_of $design [file join $folder notch] [dict get $options -jobs]]
        lappend rows [dict get $notch row]
        dict set comparison notch $notch

        set basic [fs::predicted::basic_of $design]
        set reference [fs::simulated::figures_at $basic [file join $folder basic] tt $frequency]
        set gain [expr {[fs::predicted::ratio [dict get $reference hd3_db]] \
            / [fs::predicted::ratio [dict get $simulated hd3_db]]}]
        lappend rows [fs::predicted::row "cancellation gain" $gain [dict get $design gain]]
        dict set comparison basic [dict create sizes $basic simulated $reference]
    }
    dict set comparison rows $rows
    dict set comparison misses [lmap row $rows {
        if {![dict get $row miss]} continue
        dict get $row name
    }]
    puts [fs::predicted::report $design $comparison]
    return $comparison
}

# REPORT
proc fs::predicted::report {design comparison} {
    variable ::fs::simulated::tolerance
    set topology [dict get $comparison topology]
    set sizes [dict get $design pass2 sizes]
    set simulated [dict get $comparison simulated]
    set lines {}
    lappend lines "fs::compare ota $topology ([dict get $sizes kit], tt, ngspice on the filled template,\
        [format %.1f [expr {[dict get $sizes amplitude] * 1e3}]] mV peak at\
        [format %g [expr {[dict get $comparison frequency] / 1e3}]] kHz)"
    lappend lines [format "  %-26s %10s %10s %10s %9s" figure "pass 1" "pass 2" simulated error]
    foreach row [dict get $comparison rows] {
        set error --
        if {[dict get $row error] ne ""} {
            set error [format %+.1f%% [expr {[dict get $row error] * 100.0}]]
        }
        switch -- [dict get $row name] {
            "Gm uS" {
                lappend lines [format "  %-26s %10.2f %10.2f %10.2f %9s" "Gm uS, small signal" \
                    [expr {[dict get $comparison pass1 gm] * 1e6}] [dict get $row predicted] \
                    [dict get $row simulated] $error]
            }
            HD3 {
                lappend lines [format "  %-26s %10s %10.1f %10.1f %9s" "HD3 dB, sine" \
                    [fs::pass2::hd3_cell [dict get $comparison pass1 hd3]] \
                    [fs::fit::db [dict get $row predicted]] [dict get $simulated hd3_db] $error]
            }
            notch {
                set found [expr {[dict get $row simulated] eq "" ? "none" : [format %.3f [dict get $row simulated]]}]
                lappend lines [format "  %-26s %10.3f %10s %10s %9s" "notch beta1/beta2" \
                    [dict get $row predicted] -- $found $error]
            }
            "cancellation gain" {
                lappend lines [format "  %-26s %10.1f %10s %10.1f %9s" "cancellation gain dB" \
                    [fs::fit::db [dict get $row predicted]] -- [fs::fit::db [dict get $row simulated]] $error]
            }
        }
    }
    set against "against pass 2 for Gm and HD3 (linear ratio)"
    if {$topology eq "crossed"} {
        append against " and against pass 1 for the notch and the cancellation gain"
    }
    lappend lines "  errors: simulated over predicted less one, $against; a miss is above\
        [format %.0f [expr {$tolerance * 100}]] %"
    if {$topology eq "crossed"} {
        set notch [dict get $comparison notch]
        lappend lines "  notch of c3 over pair 2's width at fixed currents: [fs::notch::describe \
            [dict get $notch result] [dict get $design beta_ratio] [dict get $notch judgement]]"
        set basic [dict get $comparison basic]
        lappend lines "  basic pair of the same Gm on [format %.1f [expr {[dict get $design basic_side] * 1e6}]] uA a side:\
            HD3 [format %.1f [dict get $basic simulated hd3_db]] dB simulated,\
            [format %.1f [fs::fit::db [dict get $design basic_hd3]]] dB by pass 1"
    }
    if {[llength [dict get $comparison misses]]} {
        lappend lines "  misses: [join [dict get $comparison misses] {, }]"
    } else {
        lappend lines "  misses: none"
    }
    return [join $lines \n]
}
