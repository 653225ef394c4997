namespace eval fs::simulated {
    variable frequency 100e3        ;# Hz, the specification's HD3 frequency
    variable topologies {basic crossed degen adaptive}
    variable figures {gm_us io_dc_ua offset_mv fundamental_ua hd3_db}
    variable tolerance 0.2          ;# relative error of Gm and of the linear HD3 ratio
}

# DESIGNS
# Kept by fs::size under build/designs, so a later tclsh session finds them
proc fs::simulated::record {design} {
    fs::store::keep ota_[dict get $design topology] $design
}

proc fs::simulated::forget {topology} {
    fs::store::drop ota_$topology
}

proc fs::simulated::design {block topology} {
    set design [fs::design $block $topology]
    if {![dict exists $design form] || [dict get $design form] ne "fvf"} {
        if {![dict exists $design pass2] || [catch {dict get $design pass2 sizes}]} {
            error "ota $topology is sized by pass 1 alone: run fs::size ota -topology $topology first, with pass 2"
        }
    }
    return $design
}

# Requests of a file of lines 'TOPOLOGY -option value ...'; # starts a comment
proc fs::simulated::requests {path} {
    if {![file readable $path]} {
        error "no requests file $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set requests [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] % 2 == 0} {
            error "$path:$number: a topology and option pairs, not '$line'"
        }
        dict set requests [lindex $words 0] [lrange $words 1 end]
    }
    if {![dict size $requests]} {
        error "$path holds no request"
    }
    return $requests
}

# Sizes at CORNER: the tt sizing, with degen's degeneration as pass 2 retuned it
# there for Gm (the code's work), where pass 2 ran that corner
proc fs::simulated::sizes_at {design corner} {
    set result [dict get $design pass2]
    set sizes [dict get $result sizes]
    set path [list figures corners $corner widths]
    if {[dict get $sizes topology] eq "degen" && [dict exists $result {*}$path]} {
        dict set sizes widths [dict get $result {*}$path]
    }
    return $sizes
}

# RUNS
# One run folder each: DIR/deck.sp and the filled template beside it
proc fs::simulated::prepare {dir deck sizes corner {seed ""} {frequency ""}} {
    if {$frequency eq ""} {
        set frequency $fs::simulated::frequency
    }
    set point [fs::ngspice::corner $corner]
    if {$seed ne ""} {
        dict set point process [dict get $point process]_mm
        dict set point seed $seed
    }
    dict set point vcm [format %.6f [dict get $sizes vcm]]
    dict set point vdrain [format %.6f [dict get $sizes vdrain]]
    dict set point vpk [format %.6g [dict get $sizes amplitude]]
    dict set point fin [format %g $frequency]
    set netlist [file join $dir dut.spice]
    fs::ngspice::prepare $dir $deck $point [list $netlist]
    fs::netlist::write $sizes $netlist
    return $dir
}

# Run the prepared folders, JOBS at once. Returns folder -> figures; a failed run or
# a figure missing from any folder is an error naming the folders.
proc fs::simulated::run {dirs jobs wanted} {
    set results [fs::ngspice::run_all $dirs $jobs]
    set failures {}
    set found [dict create]
    foreach dir $dirs {
        lassign [dict get $results $dir] figures errors
        foreach name $wanted {
            if {![dict exists $figures $name]} {
                lappend errors "no '$name'"
            }
        }
        if {[llength $errors]} {
            lappend failures "$dir: [join $errors {; }]"
        } else {
            dict set found $dir $figures
        }
    }
    if {[llength $failures]} {
        error "ngspice failed in [llength $failures] of [llength $dirs] runs:\n  [join $failures "\n  "]"
    }
    return $found
}

proc fs::simulated::deck {name} {
    return [file join $fs::root benches sizer $name.sp]
}

# Figures of SIZES in one run folder
proc fs::simulated::figures_at {sizes dir {corner tt} {frequency ""}} {
    variable figures
    prepare $dir [deck figures] $sizes $corner "" $frequency
    return [dict get [run [list $dir] 1 $figures] $dir]
}

# DC transfer of SIZES at tt: a list of {dV current} over +/- the sizes' amplitude
proc fs::simulated::transfer_at {sizes dir {corner tt}} {
    prepare $dir [deck transfer] $sizes $corner
    return [transfer_rows $dir [dict get [run [list $dir] 1 transfer_points] $dir]]
}

# The rows that a transfer run wrote, as many as its figures say it swept
proc fs::simulated::transfer_rows {dir figures} {
    set rows [fs::measure::read_columns [file join $dir transfer.txt] 2]
    if {[llength $rows] != [dict get $figures transfer_points]} {
        error "$dir: transfer.txt holds [llength $rows] points, ngspice swept [dict get $figures transfer_points]"
    }
    return $rows
}

# SPREAD
# Mean, sample sigma, least and greatest of a list of numbers
proc fs::simulated::spread {values} {
    if {![llength $values]} {
        error "no values to summarise"
    }
    foreach value $values {
        if {![fs::number $value]} {
            error "'$value' is not a number"
        }
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    return [dict create mean $mean sigma $sigma least [tcl::mathfunc::min {*}$values] \
        greatest [tcl::mathfunc::max {*}$values] count $count]
}

# OPTIONS
proc fs::simulated::options {command arguments defaults} {
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$command: unknown option '$key' (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    if {[llength $arguments] % 2} {
        error "$command: [lindex $arguments end]: no value"
    }
    return $options
}

# A signal frequency in Hz, SPICE suffixes allowed; a kilohertz to a gigahertz
proc fs::simulated::frequency_of {command text} {
    if {[catch {fs::squarelaw::spice_value $text} value]} {
        error "$command: -frequency $value"
    }
    if {$value < 1e3 || $value > 1e9} {
        error "$command: -frequency $text is not a plausible signal frequency (100k is 100 kHz)"
    }
    return $value
}

proc fs::simulated::count {command name value least} {
    if {![string is entier -strict $value] || $value < $least} {
        error "$command: $name '$value' must be a whole number of at least $least"
    }
}

# BENCH
proc fs::bench {block topology args} {
    set design [fs::simulated::design $block $topology]
    if {[dict exists $design form] && [dict get $design form] eq "fvf"} {
        return [fs::stage::bench $design $args]
    }
    set options [fs::simulated::options fs::bench $args \
        [list -corners {tt ss ff sf fs} -mc none -seed 1 -jobs [fs::ngspice::cores] -dir "" \
            -frequency $fs::simulated::frequency]]
    dict with options {}
    if {![llength ${-corners}]} {
        error "fs::bench: -corners is empty"
    }
    foreach corner ${-corners} {
        fs::ngspice::corner $corner
        if {[llength [lsearch -all -exact ${-corners} $corner]] > 1} {
            error "fs::bench: corner $corner given twice"
        }
    }
    set samples 0
    if {${-mc} ne "none"} {
        fs::simulated::count fs::bench -mc ${-mc} 1
        set samples ${-mc}
    }
    fs::simulated::count fs::bench -seed ${-seed} 0
    fs::simulated::count fs::bench -jobs ${-jobs} 1
    set frequency [fs::simulated::frequency_of fs::bench ${-frequency}]
    set folder ${-dir}
    if {$folder eq ""} {
        set folder [file join $fs::root build bench ota_$topology]
    }

    # PREPARE
    set deck [fs::simulated::deck figures]
    set runs {}
    foreach corner ${-corners} {
        set sizes [fs::simulated::sizes_at $design $corner]
        lappend runs [list $corner nominal [fs::simulated::prepare \
            [file join $folder $corner nominal] $deck $sizes $corner "" $frequency]]
        for {set sample 0} {$sample < $samples} {incr sample} {
            set seed [expr {${-seed} + $sample}]
            lappend runs [list $corner $seed [fs::simulated::prepare \
                [file join $folder $corner seed_$seed] $deck $sizes $corner $seed $frequency]]
        }
    }
    set found [fs::simulated::run [lmap run $runs {lindex $run 2}] ${-jobs} $fs::simulated::figures]

    # COLLECT
    set result [dict create topology $topology corners ${-corners} samples $samples seed ${-seed} \
        frequency $frequency nominal {} sampled {} spread {} folder $folder]
    set sampled [dict create]
    foreach run $runs {
        lassign $run corner seed dir
        if {$seed eq "nominal"} {
            dict set result nominal $corner [dict get $found $dir]
        } else {
            dict lappend sampled $corner [dict get $found $dir]
        }
    }
    dict for {corner samples_at} $sampled {
        dict set result sampled $corner $samples_at
        foreach name {gm_us hd3_db offset_mv} {
            dict set result spread $corner $name \
                [fs::simulated::spread [lmap figures $samples_at {dict get $figures $name}]]
        }
    }
    puts [fs::simulated::table $design $result]
    return $result
}

proc fs::simulated::table {design result} {
    set sizes [dict get $design pass2 sizes]
    set lines {}
    lappend lines "fs::bench ota [dict get $result topology] ([dict get $sizes kit]): outputs held at\
        [format %.3f [dict get $sizes vdrain]] V, inputs at [format %.1f [expr {[dict get $sizes vcm] * 1e3}]] mV,\
        [format %.1f [expr {[dict get $sizes amplitude] * 1e3}]] mV peak at\
        [format %g [expr {[dict get $result frequency] / 1e3}]] kHz, bench-side bias of the tt sizing"
    lappend lines [format "  %-6s %10s %10s %12s" corner "Gm uS" "HD3 dB" "offset mV"]
    dict for {corner figures} [dict get $result nominal] {
        lappend lines [format "  %-6s %10.2f %10.1f %12.3f" $corner [dict get $figures gm_us] \
            [dict get $figures hd3_db] [dict get $figures offset_mv]]
    }
    if {[dict get $result samples]} {
        set first [dict get $result seed]
        set last [expr {$first + [dict get $result samples] - 1}]
        lappend lines "  mismatch, [dict get $result samples] samples a corner, seeds $first to $last:"
        lappend lines [format "  %-6s %18s %18s %22s" corner "Gm uS mean, sigma" "HD3 dB mean, worst" "offset mV sigma, 3-sigma"]
        dict for {corner spread} [dict get $result spread] {
            set gm [dict get $spread gm_us]
            set hd3 [dict get $spread hd3_db]
            set offset [dict get $spread offset_mv]
            lappend lines [format "  %-6s %9.2f, %6.2f %9.1f, %6.1f %13.3f, %6.3f" $corner \
                [dict get $gm mean] [dict get $gm sigma] [dict get $hd3 mean] [dict get $hd3 greatest] \
                [dict get $offset sigma] [expr {3.0 * [dict get $offset sigma]}]]
        }
    }
    if {[dict get $sizes topology] eq "degen"} {
        lappend lines "  degeneration retuned for Gm at each corner that pass 2 ran (tt, ss, ff); elsewhere at its tt width"
    }
    return [join $lines \n]
}
