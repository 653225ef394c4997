namespace eval fs::stage {
    variable frequency 100e3        ;# Hz, where the benches tune Gm and measure HD3
    variable wanted {
        core_gm {gm_us vdeg_v idd_ua}
        core_hd3 {hd3_db vdeg_v gm_us fft_points fundamental_ua}
        mismatch_core {vos_mv}
    }
}

# SLOWED DECK
# TEXT with its signal and every .ac moved from 100 kHz to FREQUENCY. Only the
# .param that sets fin and the 'ac lin 1 100k 100k' lines change. Any other line
# that still names 100 kHz, or a sine source whose frequency is not {fin}, is an
# error, since the copy would then run partly at 100 kHz.
proc fs::stage::slowed {text frequency {deck "the deck"}} {
    if {[catch {fs::squarelaw::spice_value $frequency} hertz] || $hertz <= 0} {
        error "$deck: '$frequency' is not a frequency to slow to"
    }
    set value [format %g $hertz]
    set out {}
    set control 0
    set fins 0
    set sines 0
    set sweeps 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        set lower [string tolower $trimmed]
        if {$number == 1 || $trimmed eq "" || [string index $trimmed 0] in {* #}} {
            lappend out $line
            continue
        }
        if {$lower eq ".control"} {
            set control 1
        } elseif {$lower eq ".endc"} {
            set control 0
        }
        regexp {^\s*} $line indent
        set words [regexp -all -inline {\S+} $lower]

        # ac sweeps
        if {[lindex $words 0] eq ($control ? "ac" : ".ac")} {
            if {[llength $words] != 5 || [lrange $words 1 2] ne {lin 1}
                    || ![at_100k [lindex $words 3]] || ![at_100k [lindex $words 4]]} {
                error "$deck:$number: '$trimmed' is not an ac line at 100 kHz alone (ac lin 1 100k 100k)"
            }
            lappend out "$indent[lindex [regexp -all -inline {\S+} $trimmed] 0] lin 1 $value $value"
            incr sweeps
            continue
        }

        # signal frequency
        set rest [string tolower $line]
        set changed $line
        if {!$control && [lindex $words 0] eq ".param"
                && [regexp -indices {(?:^|\s)fin\s*=\s*(\S+)} $rest whole where]} {
            set old [string range $rest {*}$where]
            if {![at_100k $old]} {
                error "$deck:$number: fin is $old, not 100k"
            }
            set changed [string replace $line {*}$where $value]
            set rest [string replace $rest {*}$whole ""]
            incr fins
        }
        if {!$control && [regexp {\msin\s*\(([^)]*)\)} $lower -> arguments]} {
            if {[lindex [regexp -all -inline {\S+} $arguments] 2] ne "\{fin\}"} {
                error "$deck:$number: '$trimmed' is a sine source whose frequency is not {fin}"
            }
            incr sines
        }

        foreach token [regexp -all -inline {[^\s(){},=*/]+} $rest] {
            if {[at_100k $token]} {
                error "$deck:$number: '$trimmed' names 100 kHz where this copy does not change it"
            }
        }
        lappend out $changed
    }

    if {!$sweeps} {
        error "$deck: no ac line (ac lin 1 100k 100k) to slow to $value Hz"
    }
    if {$sines && !$fins} {
        error "$deck: no .param with fin=100k to slow to $value Hz"
    }
    if {$fins > 1} {
        error "$deck: $fins .param lines set fin, not one"
    }
    return [join $out \n]
}

proc fs::stage::at_100k {text} {
    expr {![catch {fs::squarelaw::spice_value $text} value] && $value == 100e3}
}

# The bench BENCH slowed to HERTZ, written under FOLDER; returns its path
proc fs::stage::write_slowed {bench folder hertz} {
    set path [file join $fs::root benches $bench.sp]
    set fh [open $path]
    set text [read $fh]
    close $fh
    file mkdir $folder
    set copy [file join $folder $bench.sp]
    set fh [open $copy w]
    puts -nonewline $fh [slowed $text $hertz $path]
    close $fh
    return $copy
}

# READING RUN FOLDERS
# Figures NAMES of the run in DIR, or a list of what is wrong with it
proc fs::stage::read_run {dir names} {
    lassign [fs::ngspice::parse [file join $dir run.log]] figures errors
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend errors "no '$name'"
        }
    }
    return [list $figures $errors]
}

# What a run's log shows of its frequency, as a list of problems against HERTZ.
# ngspice's progress line gives the frequency of an .ac at most every 0.25 s, and
# the first .ac of these benches follows a second or more of model loading, so at
# least one must be there. The FFT window holds one period, as core_hd3 takes it,
# so its N points span (N - 1) / (N fin).
proc fs::stage::frequency_errors {dir hertz fft} {
    set fh [open [file join $dir run.log]]
    set text [string map {\r \n} [read $fh]]
    close $fh
    set errors {}
    set references [regexp -all -inline -line {Reference value\s*:\s*(\S+)} $text]
    if {![llength $references]} {
        lappend errors "no .ac reference frequency in run.log"
    }
    foreach {- value} $references {
        if {![string is double -strict $value] || abs($value / $hertz - 1) > 1e-4} {
            lappend errors "an .ac ran at $value Hz, not [format %g $hertz]"
        }
    }
    if {$fft} {
        set windows [regexp -all -inline -line {FFT: Time span: (\S+) s, input length: (\d+)} $text]
        if {[llength $windows] != 3} {
            lappend errors "[expr {[llength $windows] / 3}] FFT windows in run.log, not one"
        } else {
            lassign $windows - span points
            set signal [expr {$span > 0 ? ($points - 1) / ($points * $span) : 0}]
            if {abs($signal / $hertz - 1) > 1e-4} {
                lappend errors "the FFT window of $points points over $span s is one period of [format %g $signal] Hz, not [format %g $hertz]"
            }
        }
    }
    return $errors
}

proc fs::stage::sample_folder {folder corner seed} {
    file join $folder $corner mismatch_core seed_$seed
}

# Figures of every run under FOLDER for CORNERS, with SAMPLES mismatch samples from
# seed SEED at each and core_gm and core_hd3 at FREQUENCY. Any run that failed, is
# missing, lacks a figure or ran at another frequency is an error naming its
# folder, after every folder has been read.
proc fs::stage::collect {folder corners samples seed {frequency 100e3}} {
    variable wanted
    set result [dict create]
    set failures {}
    foreach corner $corners {
        set figures [dict create]
        foreach bench {core_gm core_hd3} {
            set dir [file join $folder $corner $bench]
            lassign [read_run $dir [dict get $wanted $bench]] found errors
            if {![llength $errors]} {
                set errors [frequency_errors $dir $frequency [expr {$bench eq "core_hd3"}]]
            }
            if {[llength $errors]} {
                lappend failures "$dir: [join $errors {; }]"
                continue
            }
            foreach name [dict get $wanted $bench] {
                set key [expr {$bench eq "core_hd3" && $name ne "hd3_db" ? "hd3_$name" : $name}]
                dict set figures $key [dict get $found $name]
            }
        }

        set offsets {}
        for {set sample 0} {$sample < $samples} {incr sample} {
            set dir [sample_folder $folder $corner [expr {$seed + $sample}]]
            lassign [read_run $dir vos_mv] found errors
            if {[llength $errors]} {
                lappend failures "$dir: [join $errors {; }]"
            } else {
                lappend offsets [dict get $found vos_mv]
            }
        }
        if {$samples && [llength $offsets] == $samples} {
            set spread [statistics $offsets]
            if {[dict get $spread sigma] == 0} {
                lappend failures "[file join $folder $corner mismatch_core]: every sample gives vos_mv = [lindex $offsets 0], so no mismatch was drawn"
            }
            dict set figures vos_mean_mv [dict get $spread mean]
            dict set figures vos_sigma_mv [dict get $spread sigma]
            dict set figures vos_3sigma_mv [dict get $spread three_sigma]
            dict set figures vos_worst_mv [expr {abs([dict get $spread mean]) + [dict get $spread three_sigma]}]
            dict set figures vos_count [dict get $spread count]
            dict set figures vos_samples_mv $offsets
        }
        dict set result $corner $figures
    }
    if {[llength $failures]} {
        error "stage runs failed in [llength $failures] folders:\n  [join $failures "\n  "]"
    }
    return $result
}

# Mean, sample sigma (n - 1) and 3 sigma of two or more numbers
proc fs::stage::statistics {values} {
    if {[llength $values] < 2} {
        error "a sample sigma needs two values or more, not [llength $values]"
    }
    set spread [fs::simulated::spread $values]
    return [dict create mean [dict get $spread mean] sigma [dict get $spread sigma] \
        three_sigma [expr {3.0 * [dict get $spread sigma]}] count [dict get $spread count]]
}

# SIMULATE
proc fs::stage::simulate {netlist folder args} {
    variable frequency
    set command fs::stage::simulate
    set options [fs::simulated::options $command $args [list -corners {tt ss ff} -samples 40 \
        -seed 1 -jobs [fs::ngspice::cores] -frequency $frequency]]
    dict with options {}
    if {![file readable $netlist]} {
        error "$command: no netlist $netlist"
    }
    if {![llength ${-corners}]} {
        error "$command: -corners is empty"
    }
    foreach corner ${-corners} {
        fs::ngspice::corner $corner
        if {[llength [lsearch -all -exact ${-corners} $corner]] > 1} {
            error "$command: corner $corner given twice"
        }
    }
    fs::simulated::count $command -samples ${-samples} 0
    if {${-samples} == 1} {
        error "$command: -samples 1 gives no sample sigma (0 runs no mismatch samples)"
    }
    fs::simulated::count $command -seed ${-seed} 0
    fs::simulated::count $command -jobs ${-jobs} 1
    set hertz [fs::simulated::frequency_of $command ${-frequency}]

    # DECKS
    foreach corner ${-corners} {
        file delete -force [file join $folder $corner]
    }
    file delete -force [file join $folder slowed]
    set decks [dict create]
    foreach bench {core_gm core_hd3} {
        if {$hertz == $frequency} {
            dict set decks $bench [file join $fs::root benches $bench.sp]
        } else {
            dict set decks $bench [write_slowed $bench [file join $folder slowed] $hertz]
        }
    }
    set mismatch [file join $fs::root benches mismatch_core.sp]

    # PREPARE
    set runs {}
    foreach corner ${-corners} {
        set point [fs::ngspice::corner $corner]
        foreach bench {core_gm core_hd3} {
            set dir [file join $folder $corner $bench]
            fs::ngspice::prepare $dir [dict get $decks $bench] $point [list $netlist]
            lappend runs $dir
        }
        for {set sample 0} {$sample < ${-samples}} {incr sample} {
            set seed [expr {${-seed} + $sample}]
            set drawn $point
            dict set drawn process [dict get $point process]_mm
            dict set drawn seed $seed
            set dir [sample_folder $folder $corner $seed]
            fs::ngspice::prepare $dir $mismatch $drawn [list $netlist]
            lappend runs $dir
        }
    }

    # RUN
    set results [fs::ngspice::run_all $runs ${-jobs}]
    set failures {}
    foreach dir $runs {
        lassign [dict get $results $dir] found errors
        if {[llength $errors]} {
            lappend failures "$dir: [join $errors {; }]"
        }
    }
    if {[llength $failures]} {
        error "ngspice failed in [llength $failures] of [llength $runs] runs:\n  [join $failures "\n  "]"
    }
    set figures [collect $folder ${-corners} ${-samples} ${-seed} $hertz]

    set fh [open [file join $folder report.txt] w]
    puts $fh "fs::stage::simulate [file normalize $netlist] at [format %g $hertz] Hz,\
        [expr {${-samples} ? "${-samples} mismatch samples a corner from seed ${-seed}" : "no mismatch samples"}]"
    puts $fh [report $figures]
    close $fh
    return $figures
}

# REPORT
proc fs::stage::report {figures} {
    set rows {
        gm_us gm_us %.2f
        vdeg_v vdeg_v %.3f
        idd_ua idd_ua %.2f
        hd3_db hd3_db %.1f
        "vos mean mV" vos_mean_mv %.3f
        "vos sigma mV" vos_sigma_mv %.3f
        "vos 3 sigma mV" vos_3sigma_mv %.3f
        "vos worst mV" vos_worst_mv %.3f
        "vos samples" vos_count %d
    }
    set corners [dict keys $figures]
    set lines [list [format %-16s ""][join [lmap corner $corners {format %10s $corner}] ""]]
    foreach {label key form} $rows {
        set line [format %-16s $label]
        foreach corner $corners {
            if {[dict exists $figures $corner $key]} {
                append line [format %10s [format $form [dict get $figures $corner $key]]]
            } else {
                append line [format %10s -]
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}
