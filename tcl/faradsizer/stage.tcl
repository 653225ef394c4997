namespace eval fs::stage {
    variable frequency 100e3        ;# Hz, where the benches tune Gm and measure HD3
    variable wanted {
        core_gm {gm_us vdeg_v idd_ua}
        core_hd3 {hd3_db vdeg_v gm_us fft_points fundamental_ua}
        mismatch_core {vos_mv psrr_db}
    }

    # The decks' own bias, Gm and amplitude, the fvf solve's defaults
    variable bias $fs::fvf::bias
    variable target $fs::fvf::target
    variable amplitude $fs::fvf::amplitude
    variable limits {
        current {1e-7 1e-3}
        target {1e-6 1e-2}
        amplitude {1e-3 1.8}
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
    set out [split $text \n]
    set fins 0
    set sines 0
    set sweeps 0
    foreach row [statements $text] {
        lassign $row index line control
        set number [expr {$index + 1}]
        set trimmed [string trim $line]
        set lower [string tolower $trimmed]
        regexp {^\s*} $line indent
        set words [regexp -all -inline {\S+} $lower]

        # ac sweeps
        if {[lindex $words 0] eq ($control ? "ac" : ".ac")} {
            if {[llength $words] != 5 || [lrange $words 1 2] ne {lin 1}
                    || ![at_100k [lindex $words 3]] || ![at_100k [lindex $words 4]]} {
                error "$deck:$number: '$trimmed' is not an ac line at 100 kHz alone (ac lin 1 100k 100k)"
            }
            lset out $index "$indent[lindex [regexp -all -inline {\S+} $trimmed] 0] lin 1 $value $value"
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
        lset out $index $changed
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

# A deck's lines as {index line control}, control 1 from .control to .endc; the
# title line, blank lines and comments are left out
proc fs::stage::statements {text} {
    set rows {}
    set control 0
    set index -1
    foreach line [split $text \n] {
        incr index
        set trimmed [string tolower [string trim $line]]
        if {$index == 0 || $trimmed eq "" || [string index $trimmed 0] in {* #}} {
            continue
        }
        if {$trimmed eq ".control"} {
            set control 1
        } elseif {$trimmed eq ".endc"} {
            set control 0
        }
        lappend rows [list $index $line $control]
    }
    return $rows
}

proc fs::stage::at_100k {text} {
    expr {![catch {fs::squarelaw::spice_value $text} value] && $value == 100e3}
}

# ADAPTED DECK
# TEXT with the bench's bias current (ip), its vbp diode, its Gm target and, where
# the deck sets one, its peak amplitude (vpk) moved to a design's. A value equal to
# the deck's own keeps its text, so the deck's own settings give TEXT back. Every
# line must be found once and read. The diode must stay a pfet_01v8, because it
# stands for one finger group of the cell's follower sources.
proc fs::stage::adapted {text bias target amplitude {deck "the deck"}} {
    diode $deck [dict get $bias model]
    set model [dict get $fs::stage::bias model]
    set values [dict create]
    dict for {key given} [dict create ip [dict get $bias current] w [dict get $bias w] l [dict get $bias l] \
            nf [dict get $bias nf] target $target vpk $amplitude] {
        if {[catch {fs::squarelaw::spice_value $given} value]} {
            error "$deck: the new $key '$given' is not a value"
        }
        dict set values $key $value
    }
    set found [dict create]
    set uses 0
    set out [split $text \n]
    foreach row [statements $text] {
        lassign $row index line control
        set number [expr {$index + 1}]
        set trimmed [string trim $line]
        set lower [string tolower $line]
        set words [regexp -all -inline {\S+} $lower]

        # lines that hold a setting
        set keys {}
        set needed 0
        if {!$control && [lindex $words 0] eq ".param"} {
            set keys {ip vpk}
        } elseif {!$control && [lindex $words 0] eq "xpref"} {
            if {[lindex $words 5] ne $model} {
                error "$deck:$number: the vbp diode xpref is a [lindex $words 5], not a $model"
            }
            set keys {w l nf}
            set needed 1
        } elseif {$control && [regexp {^\s*let\s+target\s*=} $lower]} {
            set keys target
            set needed 1
        } elseif {[regexp {\mvpk\M} $lower]} {
            set uses 1
        }

        # new values, right to left
        set edits {}
        foreach key $keys {
            set hits [regexp -all -inline -indices "(?:^|\\s)$key\\s*=\\s*(\\S*)" $lower]
            if {![llength $hits]} {
                if {$needed} {
                    error "$deck:$number: '$trimmed' sets no $key"
                }
                continue
            }
            if {[llength $hits] > 2 || [dict exists $found $key]} {
                set first [expr {[dict exists $found $key] ? [dict get $found $key] : $number}]
                error "$deck:$number: $key is set again (first on line $first)"
            }
            dict set found $key $number
            set where [lindex $hits 1]
            set old [string range $line {*}$where]
            if {[catch {fs::squarelaw::spice_value $old} value]} {
                error "$deck:$number: $key is '$old', not a value this copy can read"
            }
            set new [dict get $values $key]
            if {abs($value - $new) > 1e-9 * abs($new)} {
                lappend edits [list {*}$where [format %.10g $new]]
            }
        }
        foreach edit [lsort -integer -decreasing -index 0 $edits] {
            lassign $edit start end value
            set line [string replace $line $start $end $value]
        }
        lset out $index $line
    }

    foreach {key what} {ip ".param that sets ip" w "vbp diode xpref" target "'let target =' line"} {
        if {![dict exists $found $key]} {
            error "$deck: no $what"
        }
    }
    if {$uses && ![dict exists $found vpk]} {
        error "$deck: vpk is used but no .param sets it"
    }
    return [join $out \n]
}

proc fs::stage::diode {where model} {
    set own [dict get $fs::stage::bias model]
    if {[string tolower $model] ne $own} {
        error "$where: the vbp diode must stay a $own, not $model"
    }
}

# The deck of BENCH as one run takes it: the committed deck when it runs as it
# stands, else a copy under FOLDER slowed to HERTZ and adapted to SETTINGS
proc fs::stage::write_deck {bench folder hertz settings} {
    variable frequency
    set path [file join $fs::root benches $bench.sp]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set copy $text
    if {$hertz != $frequency} {
        set copy [slowed $copy $hertz $path]
    }
    set copy [adapted $copy [dict get $settings bias] [dict get $settings target] \
        [dict get $settings amplitude] $path]
    if {$copy eq $text} {
        return $path
    }
    file mkdir $folder
    set written [file join $folder $bench.sp]
    set fh [open $written w]
    puts -nonewline $fh $copy
    close $fh
    return $written
}

# SETTINGS
# The bias, Gm and amplitude given to COMMAND, as numbers within the limits
proc fs::stage::settings {command bias gm amplitude} {
    variable limits
    set keys [lsort [dict keys $fs::stage::bias]]
    if {[catch {lsort [dict keys $bias]} given] || $given ne $keys || [llength $bias] != 2 * [llength $keys]} {
        error "$command: the bias takes [join $keys {, }] once each, not '$bias'"
    }
    diode $command [dict get $bias model]
    set checked [dict create model [dict get $bias model]]
    dict set checked current [within $command "bias current" [dict get $bias current] \
        {*}[dict get $limits current] A]
    foreach key {w l} {
        set text [dict get $bias $key]
        if {[catch {fs::squarelaw::spice_value $text} value] || $value <= 0} {
            error "$command: bias $key '$text' must be a size above 0 (um)"
        }
        dict set checked $key $value
    }
    set fingers [dict get $bias nf]
    if {![string is entier -strict $fingers] || $fingers < 1} {
        error "$command: bias nf '$fingers' must be a whole number of at least 1"
    }
    dict set checked nf [expr {int($fingers)}]
    return [dict create bias $checked \
        target [within $command Gm $gm {*}[dict get $limits target] S] \
        amplitude [within $command amplitude $amplitude {*}[dict get $limits amplitude] V]]
}

# A limit holds to one part in 1e9, since 100n parses a rounding away from 1e-7
proc fs::stage::within {command name text least most unit} {
    if {[catch {fs::squarelaw::spice_value $text} value]} {
        error "$command: $name '$text' is not a number"
    }
    if {$value < $least * (1 - 1e-9) || $value > $most * (1 + 1e-9)} {
        error "$command: $name $text lies outside [format %g $least] to [format %g $most] $unit"
    }
    return $value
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
        set rejections {}
        for {set sample 0} {$sample < $samples} {incr sample} {
            set dir [sample_folder $folder $corner [expr {$seed + $sample}]]
            lassign [read_run $dir [dict get $wanted mismatch_core]] found errors
            if {[llength $errors]} {
                lappend failures "$dir: [join $errors {; }]"
            } else {
                lappend offsets [dict get $found vos_mv]
                lappend rejections [dict get $found psrr_db]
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
            set rejection [rejection $rejections]
            dict set figures psrr_least_db [dict get $rejection least]
            dict set figures psrr_median_db [dict get $rejection median]
            dict set figures psrr_samples_db $rejections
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

# The least PSRR of the samples, which is the worst, and their median
proc fs::stage::rejection {values} {
    set spread [fs::simulated::spread $values]
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
    }
    return [dict create least [dict get $spread least] median $median]
}

# SIMULATE
proc fs::stage::simulate {netlist folder args} {
    variable frequency
    variable bias
    variable target
    variable amplitude
    set command fs::stage::simulate
    set options [fs::simulated::options $command $args [list -corners {tt ss ff} -samples 40 \
        -seed 1 -jobs [fs::ngspice::cores] -frequency $frequency -bias $bias -gm $target \
        -amplitude $amplitude]]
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
    set settings [settings $command ${-bias} ${-gm} ${-amplitude}]

    # DECKS
    # mismatch_core sweeps a decade from 100 kHz and is never slowed
    foreach corner ${-corners} {
        file delete -force [file join $folder $corner]
    }
    file delete -force [file join $folder decks]
    set decks [dict create]
    foreach bench {core_gm core_hd3 mismatch_core} {
        set at [expr {$bench eq "mismatch_core" ? $frequency : $hertz}]
        dict set decks $bench [write_deck $bench [file join $folder decks] $at $settings]
    }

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
            fs::ngspice::prepare $dir [dict get $decks mismatch_core] $drawn [list $netlist]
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
    puts $fh [describe $settings]
    foreach bench [dict keys $decks] {
        puts $fh "$bench: [dict get $decks $bench]"
    }
    puts $fh [report $figures]
    close $fh
    return $figures
}

# BENCH
# fs::bench of a design of the fvf form: the stage's core benches on the design's
# netlist, bias, Gm and amplitude
proc fs::stage::bench {design arguments} {
    variable frequency
    set command "fs::bench ota degen"
    set options [fs::simulated::options fs::bench $arguments [list -corners {tt ss ff sf fs} -mc none \
        -seed 1 -jobs [fs::ngspice::cores] -dir [file join $fs::root build bench ota_degen_fvf] \
        -frequency $frequency]]
    dict with options {}
    set samples 0
    if {${-mc} ne "none"} {
        fs::simulated::count fs::bench -mc ${-mc} 2
        set samples ${-mc}
    }
    set hertz [fs::simulated::frequency_of fs::bench ${-frequency}]

    # DESIGN
    foreach path {topology kit netlist bias amplitude {request gm}} {
        if {![dict exists $design {*}$path]} {
            error "$command: the design has no [join $path { }]"
        }
    }
    if {[dict get $design topology] ne "degen"} {
        error "$command: the fvf form is a degen stage, not [dict get $design topology]"
    }
    set kit [dict get $design kit]
    if {![dict exists $fs::tables::kits $kit]} {
        error "unknown kit '$kit' (known: [join [dict keys $fs::tables::kits] {, }])"
    }
    set netlist [dict get $design netlist]
    set settings [settings $command [dict get $design bias] [dict get $design request gm] \
        [dict get $design amplitude]]

    # RUN
    set figures [simulate $netlist ${-dir} -corners ${-corners} -samples $samples -seed ${-seed} \
        -jobs ${-jobs} -frequency $hertz -bias [dict get $settings bias] -gm [dict get $settings target] \
        -amplitude [dict get $settings amplitude]]
    set result [dict create topology degen form fvf kit $kit netlist $netlist {*}$settings \
        corners ${-corners} samples $samples seed ${-seed} frequency $hertz folder ${-dir} figures $figures]
    puts [table $result]
    return $result
}

proc fs::stage::table {result} {
    set lines [list "fs::bench ota degen (fvf, [dict get $result kit]): [dict get $result netlist]"]
    lappend lines "  [describe $result] at [format %g [expr {[dict get $result frequency] / 1e3}]] kHz"
    set samples [dict get $result samples]
    if {$samples} {
        set first [dict get $result seed]
        lappend lines "  mismatch, $samples samples a corner, seeds $first to [expr {$first + $samples - 1}]"
    } else {
        lappend lines "  no mismatch samples"
    }
    foreach line [split [report [dict get $result figures]] \n] {
        lappend lines "  $line"
    }
    return [join $lines \n]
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
        "psrr least dB" psrr_least_db %.1f
        "psrr median dB" psrr_median_db %.1f
    }
    set corners [dict keys $figures]
    set lines [list [format %-16s ""][join [lmap corner $corners {format %10s $corner}] ""]]
    foreach {label key form} $rows {
        if {1 ni [lmap corner $corners {dict exists $figures $corner $key}]} {
            continue
        }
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

# The bias, Gm and amplitude of SETTINGS in words
proc fs::stage::describe {settings} {
    set bias [dict get $settings bias]
    format "vbp from %s uA into %s w %g l %g nf %d, Gm tuned to %s uS, HD3 at %s mV peak" \
        [format %.4g [expr {[dict get $bias current] * 1e6}]] [dict get $bias model] [dict get $bias w] \
        [dict get $bias l] [dict get $bias nf] [format %.4g [expr {[dict get $settings target] * 1e6}]] \
        [format %.4g [expr {[dict get $settings amplitude] * 1e3}]]
}
