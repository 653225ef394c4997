package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set scratch [file join $root build tests chapter]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The benches run once at tt, on first use
proc tt_figures {} {
    global scratch tt_run
    if {![info exists tt_run]} {
        set tt_run [list [catch {fs::chapter::run -dir [file join $scratch tt]} result] $result]
    }
    lassign $tt_run code result
    if {$code} {
        error $result
    }
    return $result
}

# Copies of both decks in FOLDER, with MAP applied to the one named DECK
proc altered_decks {folder deck map} {
    file delete -force $folder
    file mkdir $folder
    foreach name {simple_ota differential_ota} {
        set fh [open [file join $fs::chapter::benches $name.sp]]
        set text [read $fh]
        close $fh
        if {$name eq $deck} {
            set changed [string map $map $text]
            if {$changed eq $text} {
                error "the map changes nothing in $name.sp"
            }
            set text $changed
        }
        set fh [open [file join $folder $name.sp] w]
        puts -nonewline $fh $text
        close $fh
    }
}

proc with_benches {folder script} {
    set saved $fs::chapter::benches
    set fs::chapter::benches $folder
    try {
        uplevel 1 $script
    } finally {
        set fs::chapter::benches $saved
    }
}

# PLAUSIBLE FIGURES
# deck figure least greatest, far wider than any corner gives
set limits {
    simple gain_db 30 70
    simple f3db_khz 50 2000
    simple range_mv 200 1000
    simple range_back_mv 200 1000
    simple tail_ua 196 204
    differential gain_db 30 70
    differential f3db_khz 50 2000
    differential tail_ua 392 408
    differential cmfb_mv -20 20
}

proc implausible {figures} {
    global limits
    set out {}
    foreach {deck name least greatest} $limits {
        set value [dict get $figures $deck $name]
        if {$value < $least || $value > $greatest} {
            lappend out "$deck $name"
        }
    }
    foreach deck {simple differential} {
        dict for {name value} [dict get $figures $deck] {
            if {[string match sat_* $name] && $value <= 0} {
                lappend out "$deck $name"
            }
        }
    }
    return $out
}

# Figures in the middle of every limit, and saturation margins of 1 mV
proc middle_figures {} {
    global limits
    set figures [dict create]
    foreach {deck name least greatest} $limits {
        dict set figures $deck $name [expr {($least + $greatest) / 2.0}]
    }
    foreach deck {simple differential} {
        dict set figures $deck sat_m1_mv 1.0
    }
    return $figures
}

test chapter-figures-plausible {every figure of the tt run is there, inside its limits, and every device is in saturation} -body {
    set figures [tt_figures]
    set missing {}
    dict for {deck names} $fs::chapter::figures {
        foreach name $names {
            if {![dict exists $figures $deck $name]} {
                lappend missing "$deck $name"
            }
        }
    }
    list $missing [implausible $figures] [dict get $figures simple supply_v] [dict get $figures simple cload_pf] \
        [dict get $figures differential cload_pf]
} -result {{} {} 5 1 1}

test chapter-plausible-limits {a figure just past either end of its limit is flagged, just inside is not} -body {
    set result {}
    foreach {deck name least greatest} $limits {
        set step [expr {($greatest - $least) * 1e-4}]
        foreach value [list [expr {$least - $step}] [expr {$least + $step}] \
            [expr {$greatest - $step}] [expr {$greatest + $step}]] {
            set figures [middle_figures]
            dict set figures $deck $name $value
            lappend result [llength [implausible $figures]]
        }
    }
    lsort -unique [lmap {a b c d} $result {list $a $b $c $d}]
} -result {{1 0 0 1}}

test chapter-saturation-limit {a saturation margin of zero is flagged, 1 uV is not} -body {
    set figures [middle_figures]
    set result [list [implausible $figures]]
    dict set figures differential sat_m7_mv 0.0
    lappend result [implausible $figures]
    dict set figures differential sat_m7_mv 0.001
    lappend result [implausible $figures]
} -result {{} {{differential sat_m7_mv}} {}}

# SECOND METHODS
test chapter-tolerance-edges {the agreement limits of 5 %, 3 %, 1e-9 and 25 % hold just inside and fail just past, on either side} -body {
    list [lmap value {104.999 105.001 95.001 94.999} {close_to $value 100.0 0.05}] \
        [lmap value {102.999 103.001 97.001 96.999} {close_to $value 100.0 0.03}] \
        [lmap value {1.0000000009 1.0000000011 0.9999999991 0.9999999989} {close_to $value 1.0 1e-9}] \
        [lmap value {124.999 125.001 75.001 74.999} {close_to $value 100.0 0.25}]
} -result {{1 0 1 0} {1 0 1 0} {1 0 1 0} {1 0 1 0}}

test chapter-simple-gain-op {simple OTA: the .ac gain within 5 % of gm / (gds2 + gds4) of the same .op} -body {
    set figures [dict get [tt_figures] simple]
    set gain [expr {10.0 ** ([dict get $figures gain_db] / 20.0)}]
    set expected [expr {[dict get $figures gm_us] / ([dict get $figures gds_pair_us] + [dict get $figures gds_load_us])}]
    close_to $gain $expected 0.05
} -result 1

test chapter-differential-gain-op {differential OTA: the .ac gain within 5 % of gm1 / (gds1 + gds3) of the same .op} -body {
    set figures [dict get [tt_figures] differential]
    set gain [expr {10.0 ** ([dict get $figures gain_db] / 20.0)}]
    set expected [expr {[dict get $figures gm_us] / ([dict get $figures gds_pair_us] + [dict get $figures gds_load_us])}]
    close_to $gain $expected 0.05
} -result 1

proc corner_khz {figures loads} {
    set go [expr {([dict get $figures gds_pair_us] + [dict get $figures gds_load_us]) * 1e-6}]
    set capacitance [expr {$loads * [dict get $figures cload_pf] * 1e-12 + [dict get $figures cp_ff] * 1e-15}]
    expr {$go / (2.0 * acos(-1.0) * $capacitance) / 1e3}
}

test chapter-simple-f3db-op {simple OTA: the -3 dB frequency within 5 % of go / (2 pi (C + C_p)) of the same .op} -body {
    set figures [dict get [tt_figures] simple]
    close_to [dict get $figures f3db_khz] [corner_khz $figures 1] 0.05
} -result 1

# The capacitor between the outputs counts twice on each side
test chapter-differential-f3db-op {differential OTA: the -3 dB frequency within 5 % of go / (2 pi (C_p + 2C)), and not of go / (2 pi (C_p + C))} -body {
    set figures [dict get [tt_figures] differential]
    list [close_to [dict get $figures f3db_khz] [corner_khz $figures 2] 0.05] \
        [close_to [dict get $figures f3db_khz] [corner_khz $figures 1] 0.05]
} -result {1 0}

test chapter-range-both-ways {the input range read with dV rising is within 3 % of the one read with dV falling} -body {
    set figures [dict get [tt_figures] simple]
    close_to [dict get $figures range_mv] [dict get $figures range_back_mv] 0.03
} -result 1

# Read both ways, a scale error of dV would pass the test above, so the range is also
# held to the square law's 99 % point, a hand figure on the kit's fitted constants
test chapter-range-hand {the simulated input range within 25 % of the square law's dV at 99 % of I_P} -body {
    set law [expr {[fs::chapter::squarelaw_range] * sqrt(1.0 - sqrt(0.0199)) * 1e3}]
    set range [dict get [tt_figures] simple range_mv]
    list [close_to $range $law 0.25] [format %.1f $law]
} -result {1 443.9}

test chapter-squarelaw-range {the square-law range is sqrt(I_P / beta) with the whole tail and beta = mu C_ox W / (2 L)} -body {
    set law [fs::lawfit::at [fs::squarelaw::constants_file sky130] sky130_fd_pr__nfet_01v8 6.0]
    set beta [expr {[dict get $law mu_cox] * 50.0 / 12.0}]
    list [close_to [fs::chapter::squarelaw_range] [expr {sqrt(200e-6 / $beta)}] 1e-9] \
        [format %.1f [expr {[fs::chapter::squarelaw_range] * 1e3}]]
} -result {1 479.0}

# RUNS AND REPORT
test chapter-run-folders {each deck ran in its own folder with one ngspice thread} -body {
    set figures [tt_figures]
    set dirs [list [dict get $figures simple dir] [dict get $figures differential dir]]
    set threads {}
    foreach dir $dirs {
        set fh [open [file join $dir .spiceinit]]
        lappend threads [regexp -line {^set num_threads=1$} [read $fh]]
        close $fh
    }
    list [llength [lsort -unique $dirs]] [lmap dir $dirs {file tail $dir}] $threads
} -result {2 {simple_ota differential_ota} {1 1}}

test chapter-report {the report sets the five figures beside the chapter's and the square law, with no pass mark} -body {
    set figures [tt_figures]
    set text [fs::chapter::report $figures]
    set rows {}
    foreach {label chapter deck name form} {
        {simple OTA, input range} {614.3 mV} simple range_mv %.1f
        {simple OTA, gain} {46.7 dB} simple gain_db %.2f
        {simple OTA, -3 dB frequency} {466 kHz} simple f3db_khz %.1f
        {differential OTA, gain} {42 dB} differential gain_db %.2f
        {differential OTA, -3 dB frequency} {500 kHz} differential f3db_khz %.1f
    } {
        set simulated [format $form [dict get $figures $deck $name]]
        lappend rows [regexp -line "^[string map {( \\( ) \\) . \\.} $label].* $chapter +$simulated " $text]
    }
    list $rows [regexp -line {input range \(2\.3\) .* 479\.0 mV$} $text] [regexp -nocase {\m(pass|fail)(ed|es)?\M} \
        [string map {"not a pass mark" ""} $text]] [string match "*not a pass mark*" $text]
} -result {{1 1 1 1 1} 1 0 1}

# BAD INPUT
test chapter-unknown-option {an unknown option is named} -body {
    fs::chapter::run -corners tt
} -returnCodes error -result {fs::chapter::run: unknown option '-corners' (known: -corner, -dir, -jobs)}

test chapter-corner-nokit {a corner the kit has not is named} -body {
    fs::chapter::run -corner nokit
} -returnCodes error -result {fs::chapter::run: -corner nokit: unknown corner 'nokit' (known: tt, ss, ff, sf, fs)}

test chapter-no-value {an option without its value is named} -body {
    fs::chapter::run -jobs 2 -corner
} -returnCodes error -result {fs::chapter::run: -corner: no value}

test chapter-twice {an option given twice is named} -body {
    fs::chapter::run -corner tt -corner ss
} -returnCodes error -result {fs::chapter::run: -corner given twice}

test chapter-jobs-limits {-jobs takes a whole number from 1, and its default folder is build/chapter/CORNER} -body {
    set result [list [dict get [fs::chapter::options {-jobs 1}] -jobs]]
    foreach jobs {0 1.5 two} {
        lappend result [catch {fs::chapter::options [list -jobs $jobs]} message] $message
    }
    lappend result [string equal [dict get [fs::chapter::options {-corner ss}] -dir] [file join $root build chapter ss]]
} -result {1 1 {fs::chapter::run: -jobs '0' must be a whole number of at least 1} 1 {fs::chapter::run: -jobs '1.5' must be a whole number of at least 1} 1 {fs::chapter::run: -jobs 'two' must be a whole number of at least 1} 1}

test chapter-missing-figure {a deck that does not print a figure fails, naming its run folder and the figure} -body {
    set decks [file join $scratch missing decks]
    altered_decks $decks simple_ota [list "echo \"range_mv = \$&range_mv\"\n" ""]
    with_benches $decks {
        fs::chapter::run -dir [file join $scratch missing runs]
    }
} -returnCodes error -result "ngspice run in [file join $scratch missing runs simple_ota] printed no 'range_mv'"

# The deck's own saturation check moved to the least margin of the tt run, 10 uV
# either side of it
test chapter-saturation-check {the simple deck's saturation check fails a run just past its limit and passes one just inside} -body {
    set figures [dict get [tt_figures] simple]
    set least Inf
    dict for {name value} $figures {
        if {[string match sat_* $name]} {
            set least [expr {min($least, $value)}]
        }
    }
    set result {}
    foreach {case shift} {past 0.01 inside -0.01} {
        set decks [file join $scratch threshold $case decks]
        altered_decks $decks simple_ota [list "if sat_least_mv < 0\n" "if sat_least_mv < [expr {$least + $shift}]\n"]
        with_benches $decks {
            lappend result [catch {fs::chapter::run -dir [file join $scratch threshold $case runs]} message]
        }
        lappend result [string match "*simple_ota failed: error: a device of the simple OTA is out of saturation*" $message]
    }
    set result
} -result {1 1 0 0}

# At the kit's own 1.8 V the chapter's loads cannot carry I_p
test chapter-error-line {a deck that prints an error line fails, naming its run folder and the error} -body {
    set decks [file join $scratch error decks]
    altered_decks $decks differential_ota {.param\ supply=5.0 .param\ supply=1.8}
    with_benches $decks {
        fs::chapter::run -dir [file join $scratch error runs]
    }
} -returnCodes error -match glob -result "ngspice run in [file join $scratch error runs differential_ota] failed: *error: a device of the differential OTA is out of saturation at the operating point*"

cleanupTests
