namespace eval fs::chapter {
    variable benches [file join $fs::root benches chapter]
    variable decks {simple simple_ota differential differential_ota}
    variable options {-corner tt -dir "" -jobs 2}

    # Figures each deck must print
    variable figures {
        simple {gain_db f3db_khz range_mv range_back_mv supply_v cload_pf level_v tail_ua
            gm_us gds_pair_us gds_load_us cp_ff
            sat_m1_mv sat_m2_mv sat_m3_mv sat_m4_mv sat_m5_mv sat_m6_mv}
        differential {gain_db f3db_khz supply_v cload_pf level_v output_cm_v cmfb_mv tail_ua
            gm_us gds_pair_us gds_load_us cp_ff
            sat_m1_mv sat_m2_mv sat_m3_mv sat_m4_mv sat_m5_mv sat_m6_mv sat_m7_mv}
    }

    # The chapter's pair and bias of section 2.3, for the square law
    variable pair_model sky130_fd_pr__nfet_01v8
    variable pair_w 50.0            ;# um
    variable pair_l 6.0             ;# um
    variable ip 200e-6              ;# A, the whole tail

    # Table rows: deck, figure, label, chapter's value, format, unit
    variable rows {
        {simple range_mv {simple OTA, input range (2.3)} 614.3 %.1f mV}
        {simple gain_db {simple OTA, gain Gm/g (2.3.2)} 46.7 %.2f dB}
        {simple f3db_khz {simple OTA, -3 dB frequency (2.3.2)} 466 %.1f kHz}
        {differential gain_db {differential OTA, gain gm1/go (2.4.1)} 42 %.2f dB}
        {differential f3db_khz {differential OTA, -3 dB frequency (2.4.1)} 500 %.1f kHz}
    }
}

# OPTIONS
proc fs::chapter::options {arguments} {
    variable options
    if {[llength $arguments] % 2} {
        error "fs::chapter::run: [lindex $arguments end]: no value"
    }
    set given [dict create]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "fs::chapter::run: unknown option '$key' (known: [join [dict keys $options] {, }])"
        }
        if {[dict exists $given $key]} {
            error "fs::chapter::run: $key given twice"
        }
        dict set given $key $value
    }
    set chosen [dict merge $options $given]

    set corner [dict get $chosen -corner]
    if {[catch {fs::ngspice::corner $corner} message]} {
        error "fs::chapter::run: -corner $corner: $message"
    }
    set jobs [dict get $chosen -jobs]
    if {![string is entier -strict $jobs] || $jobs < 1} {
        error "fs::chapter::run: -jobs '$jobs' must be a whole number of at least 1"
    }
    if {[dict get $chosen -dir] eq ""} {
        dict set chosen -dir [file join $fs::root build chapter $corner]
    }
    return $chosen
}

# RUN
# Both decks at one corner, one folder and one ngspice thread a run. The corner gives
# the models and the temperature, and the decks set their own supply.
proc fs::chapter::run {args} {
    variable benches
    variable decks
    variable figures
    set chosen [options $args]
    set corner [dict get $chosen -corner]
    set point [dict remove [fs::ngspice::corner $corner] vdd]

    set dirs {}
    foreach {name deck} $decks {
        set dir [file normalize [file join [dict get $chosen -dir] $deck]]
        fs::ngspice::prepare $dir [file join $benches $deck.sp] $point
        lappend dirs $dir
    }
    set results [fs::ngspice::run_all $dirs [dict get $chosen -jobs]]

    set collected [dict create corner $corner temp [dict get $point temp]]
    foreach {name deck} $decks dir $dirs {
        lassign [dict get $results $dir] printed errors
        if {[llength $errors]} {
            error "ngspice run in $dir failed: [join $errors {; }]"
        }
        foreach figure [dict get $figures $name] {
            dict set collected $name $figure [fs::ngspice::figure $printed $figure $dir]
        }
        dict set collected $name dir $dir
    }
    return $collected
}

# SQUARE LAW
# sqrt(I_P / beta) of the chapter's pair with the kit's fitted mu C_ox at its L
proc fs::chapter::squarelaw_range {} {
    variable pair_model
    variable pair_w
    variable pair_l
    variable ip
    set law [fs::lawfit::at [fs::squarelaw::constants_file sky130] $pair_model $pair_l]
    set beta [expr {[dict get $law mu_cox] * $pair_w / (2.0 * $pair_l)}]
    return [fs::squarelaw::range [list [list 1.0 $beta [expr {$ip / 2.0}]]]]
}

# REPORT
proc fs::chapter::report {figures} {
    variable rows
    set law [squarelaw_range]
    # The square law's output over I_P is x sqrt(2 - x^2) at x = dV over the range,
    # which is 0.99 at x^2 = 1 - sqrt(0.0199)
    set law_edge [expr {$law * sqrt(1.0 - sqrt(0.0199))}]
    set supply [dict get $figures simple supply_v]

    set lines [list "The chapter's worked values beside sky130 at [dict get $figures corner],\
        [dict get $figures temp] C, bench supply [format %.2f $supply] V" ""]
    set layout "%-42s %12s %14s %12s"
    lappend lines [format $layout figure chapter "sky130 sim" "square law"]
    foreach row $rows {
        lassign $row deck name label chapter form unit
        set simulated [format "$form %s" [dict get $figures $deck $name] $unit]
        set square [expr {$name eq "range_mv" ? [format "%.1f mV" [expr {$law * 1e3}]] : "-"}]
        lappend lines [format $layout $label "$chapter $unit" $simulated $square]
    }
    lappend lines "" \
        "The input range is the dV at which the simple OTA's output current first reaches 99 % of I_P,\
        with the output held at the mirror's diode level. The square law's range is where one side\
        cuts off, and its output current reaches 99 % of I_P at [format %.1f [expr {$law_edge * 1e3}]] mV." \
        "The chapter does not state its process, so these figures are a comparison and not a pass mark."
    return [join $lines \n]
}
