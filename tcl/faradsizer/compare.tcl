namespace eval fs::predicted {
    variable notch_sweep {0.5 8 7}  ;# least and greatest beta1/beta2, and the count
    # The drawn stage's rows: the kind of error and its limit
    variable stage_limits {
        "Gm uS"              {relative 0.2}
        "vdeg V"             {absolute 0.020}
        "HD3"                {relative 0.2}
        "supply uA"          {relative 0.05}
        "offset sigma mV"    {relative 0.25}
    }
    variable stage_target tt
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
    set stage ""
    if {[llength $args] % 2 == 0 && [dict exists $args -stage]} {
        if {$topology ne "degen"} {
            error "fs::compare: -stage is an option of degen only"
        }
        set stage [dict get $args -stage]
        set args [dict remove $args -stage]
        if {$stage ni {pair fvf}} {
            error "fs::compare: -stage '$stage' is neither pair nor fvf"
        }
    }

    # DESIGN
    # degen's kept design is its drawn stage or the pair, and holds the other form
    # as its alternative where fs::size sized both
    if {$stage eq "fvf"} {
        return [fs::predicted::stage $what $args]
    }
    set design ""
    if {$what eq "ota" && $topology eq "degen" && ![catch {fs::design ota degen} kept] && [dict get $kept form] eq "fvf"} {
        if {$stage eq ""} {
            return [fs::predicted::stage $what $args]
        }
        if {![dict exists $kept alternative] || [catch {dict get $kept alternative pass2 sizes}]} {
            error "fs::compare: ota degen is kept as the drawn stage without a pair; run fs::size ota -topology degen -stage pair first"
        }
        set design [dict get $kept alternative]
    }
    if {$design eq ""} {
        set design [fs::simulated::design $what $topology]
    }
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

# THE DRAWN STAGE
# The fvf solve of the stage's netlist against its core benches at tt, ss and ff.
# Gm is predicted at the gate that the bench tuned, so that its row holds the
# solve's Gm and not the tuning; vdeg, HD3, supply current and offset are each
# taken at the solve's own tuned gate.
proc fs::predicted::stage {what arguments} {
    variable stage_limits
    variable stage_target
    if {$what ne "ota"} {
        error "unknown block '$what' (known: ota)"
    }
    # The kept drawn stage's netlist, bias and request, else the committed stage
    # at the benches' own bias; a netlist given is taken at the benches' bias too
    set netlist [file join $fs::root designs ota_degen ota_degen_core.spice]
    set kept ""
    if {![catch {fs::design ota degen} found] && [dict get $found form] eq "fvf"} {
        set kept $found
        set netlist [dict get $kept netlist]
    }
    set options [fs::simulated::options "fs::compare ota degen -stage fvf" $arguments [list -netlist $netlist \
        -dir [file join $fs::root build compare ota_degen_fvf] -jobs [fs::ngspice::cores] -samples 40 -seed 1]]
    dict with options {}
    set setting [fs::fvf::setting]
    if {$kept ne "" && ${-netlist} eq [dict get $kept netlist]} {
        set setting [fs::fvf::setting [dict create target [dict get $kept request gm] \
            amplitude [dict get $kept amplitude] bias [dict get $kept bias]]]
    }
    set corners $fs::fvf::corners

    set predicted [fs::fvf::run ${-netlist} $corners "" $setting]
    set simulated [fs::stage::simulate ${-netlist} ${-dir} -corners $corners -samples ${-samples} \
        -seed ${-seed} -jobs ${-jobs} -bias [dict get $setting bias] -gm [dict get $setting target] \
        -amplitude [dict get $setting amplitude]]
    set read [fs::fvf::read ${-netlist}]

    set rows {}
    foreach corner $corners {
        set solved [dict get $predicted corners $corner]
        set bench [dict get $simulated $corner]
        set retuned [fs::fvf::gm_at $read $corner [dict get $bench vdeg_v] "" $setting]
        set pairs [list \
            "Gm uS" [dict get $bench gm_us] [expr {[dict get $retuned gm] * 1e6}] \
            "vdeg V" [dict get $bench vdeg_v] [dict get $solved vdeg] \
            "HD3" [ratio [dict get $bench hd3_db]] [dict get $solved hd3] \
            "supply uA" [dict get $bench idd_ua] [expr {[dict get $solved idd] * 1e6}]]
        if {[dict exists $bench vos_sigma_mv]} {
            lappend pairs "offset sigma mV" [dict get $bench vos_sigma_mv] [expr {[dict get $solved offset_sigma] * 1e3}]
        }
        foreach {name value prediction} $pairs {
            lappend rows [stage_row $name $corner $value $prediction [dict get $stage_limits $name]]
        }
    }
    set misses {}
    set beyond {}
    foreach row $rows {
        if {![dict get $row miss]} continue
        if {[dict get $row corner] eq $stage_target} {
            lappend misses [dict get $row name]
        } else {
            lappend beyond "[dict get $row name] at [dict get $row corner]"
        }
    }
    set comparison [dict create stage fvf netlist ${-netlist} setting $setting predicted $predicted simulated $simulated \
        rows $rows misses $misses beyond $beyond samples ${-samples}]
    puts [stage_report $comparison]
    return $comparison
}

# A row of the drawn stage: the error relative or absolute, against its limit
proc fs::predicted::stage_row {name corner simulated predicted limit} {
    lassign $limit kind most
    if {$kind eq "relative"} {
        set error [error_of $simulated $predicted]
    } elseif {$kind eq "absolute"} {
        if {![fs::number $simulated] || ![fs::number $predicted]} {
            error "cannot compare '$simulated' with '$predicted'"
        }
        set error [expr {$simulated - $predicted}]
    } else {
        error "$name: limit kind '$kind' is neither relative nor absolute"
    }
    return [dict create name $name corner $corner simulated $simulated predicted $predicted \
        error $error kind $kind limit $most miss [expr {abs($error) > $most}]]
}

proc fs::predicted::stage_report {comparison} {
    variable stage_target
    set predicted [dict get $comparison predicted]
    set corners [dict keys [dict get $predicted corners]]
    set lines [list "fs::compare ota degen -stage fvf: the fvf solve of [file tail [dict get $comparison netlist]]\
        on the tables against its core benches in ngspice, Gm tuned to\
        [fs::squarelaw::engineering [dict get $comparison setting target] S] at 100 kHz,\
        [dict get $comparison samples] mismatch samples a corner; $stage_target is the target"]
    lappend lines [format "  %-18s %-4s %12s %12s %10s %10s" figure corner predicted simulated error limit]
    foreach row [dict get $comparison rows] {
        set name [dict get $row name]
        set shown [lmap value [list [dict get $row predicted] [dict get $row simulated]] {
            switch -- $name {
                HD3 {format "%.1f dB" [fs::fit::db $value]}
                "vdeg V" {format %.4f $value}
                "offset sigma mV" {format %.3f $value}
                default {format %.2f $value}
            }
        }]
        if {[dict get $row kind] eq "relative"} {
            set error [format %+.1f%% [expr {[dict get $row error] * 100}]]
            set limit [format %.0f%% [expr {[dict get $row limit] * 100}]]
        } else {
            set error [format "%+.1f mV" [expr {[dict get $row error] * 1e3}]]
            set limit [format "%.0f mV" [expr {[dict get $row limit] * 1e3}]]
        }
        set mark [expr {[dict get $row miss] ? (([dict get $row corner] eq $stage_target) ? " miss" : " beyond") : ""}]
        lappend lines [format "  %-18s %-4s %12s %12s %10s %10s%s" $name [dict get $row corner] {*}$shown $error $limit $mark]
    }
    lappend lines "  errors: simulated over predicted less one, HD3 on the linear ratio, vdeg as simulated less predicted"
    lappend lines [fs::fvf::report $predicted]
    lappend lines "  misses at $stage_target: [expr {[llength [dict get $comparison misses]] ? [join [dict get $comparison misses] {, }] : "none"}]"
    if {[llength [dict get $comparison beyond]]} {
        lappend lines "  beyond the limit at the other corners, printed only: [join [dict get $comparison beyond] {, }]"
    }
    return [join $lines \n]
}
