package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases tables]
set square [fs::tables::load [file join $cases squarelaw_nfet.csv]]
set scratch [file join $root build tests pass2]
set fs::store::sizes [file join $scratch kept]
set fs::store::netlists [file join $scratch designs]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The chapter's pair alone, for degen, as these tests are of its pass 2
proc quiet {args} {
    if {[dict get $args -topology] eq "degen" && ![dict exists $args -stage]} {
        lappend args -stage pair
    }
    rename ::puts ::puts_saved
    proc ::puts {args} {
        if {[llength $args] >= 2 && [lindex $args end-1] ni {stdout -nonewline}} {
            ::puts_saved {*}$args
        }
    }
    try {
        return [fs::design ota [string range [fs::size ota {*}$args] 4 end]]
    } finally {
        rename ::puts {}
        rename ::puts_saved ::puts
    }
}

# Pass 2 with BODY in place of the procedure that finds the kit's table of a corner
proc with_tables {body script} {
    rename ::fs::pass2::handle ::fs::pass2::handle_saved
    proc ::fs::pass2::handle {kit corner} $body
    try {
        uplevel 1 $script
    } finally {
        rename ::fs::pass2::handle {}
        rename ::fs::pass2::handle_saved ::fs::pass2::handle
    }
}

proc on_table {handle script} {
    uplevel 1 [list with_tables [list return $handle] $script]
}

proc pass2 {args} {
    set design [quiet {*}$args -passes 1]
    return [list $design [fs::pass2::run $design]]
}

# SQUARE LAW
# A table of the square law with pass 1's own constants gives pass 1's figures back
test pass2-squarelaw-basic {basic: Gm within 0.5 % and HD3 within 0.3 dB of pass 1} -body {
    on_table $square {
        lassign [pass2 -topology basic -gm 100u -ibias 20u -vin_pk 50m] design result
    }
    set figures [dict get $result figures]
    list [dict get $result status] [close_to [dict get $figures gm] [dict get $design gm] 0.005] \
        [expr {abs([dict get $figures hd3_db] - [dict get $design hd3_db]) < 0.3}] \
        [expr {abs([dict get $figures hd3_dft_db] - [dict get $design hd3_db]) < 0.3}]
} -result {met 1 1 1}

test pass2-squarelaw-crossed {crossed: Gm within 0.5 %, HD3 by the DFT within 0.5 dB of pass 1, below the basic pair} -body {
    on_table $square {
        lassign [pass2 -topology crossed -gm 100u -ratio 2 -ibias 100u -vin_pk 150m] design result
    }
    set figures [dict get $result figures]
    list [close_to [dict get $figures gm] [dict get $design gm] 0.005] \
        [expr {[dict get $figures hd3_db] < [fs::fit::db [dict get $design basic_hd3]] - 6.0}] \
        [expr {abs([dict get $figures hd3_dft_db] - [dict get $design hd3_db]) < 0.5}]
} -result {1 1 1}

test pass2-squarelaw-adaptive {adaptive: pass 1's tail cancels the cubic term below -100 dB, and the tail of eq. 2.16 as printed does not} -body {
    on_table $square {
        lassign [pass2 -topology adaptive -gm 100u -ibias 10u -vin_pk 50m] design result
        set sizes [fs::pass2::start $design]
        set printed [fs::pass2::measure [fs::pass2::scale $sizes {m5 m6} 0.5] tt]
    }
    list [close_to [dict get $result figures gm] [dict get $design gm] 0.01] \
        [expr {[dict get $result figures hd3_db] < -100.0}] [expr {[dict get $printed hd3_db] > -55.0}]
} -result {1 1 1}

test pass2-squarelaw-level {the pair's sources sit at the source level at tt without signal} -body {
    on_table $square {
        lassign [pass2 -topology basic -gm 100u -ibias 20u -vin_pk 50m] design result
        set circuit [fs::pass2::circuit [dict get $result sizes] tt]
        set solved [fs::solve::point $circuit 0.0]
        set side [fs::solve::drain_current [dict get $circuit devices m1] \
            [fs::solve::voltages $circuit 0.0 $solved]]
    }
    list [expr {abs([lindex $solved 0] - $fs::pass2::source_level) < 1e-6}] [close_to $side 20e-6 1e-6]
} -result {1 1}

# SOLVER
test pass2-newton-impossible {a tail the pair cannot carry is an error, never a point} -body {
    on_table $square {
        lassign [pass2 -topology basic -gm 100u -ibias 20u -vin_pk 50m] design result
        set circuit [fs::pass2::circuit [dict get $result sizes] tt]
    }
    dict set circuit sources [list [list s 0 1e-3]]
    fs::solve::point $circuit 0.0
} -returnCodes error -match glob -result {no DC solution at dV 0 V in at most 50 iterations*left at node s*}

test pass2-newton-residual {a solved point leaves less than 1 nA at every node} -body {
    on_table $square {
        lassign [pass2 -topology basic -gm 100u -ibias 20u -vin_pk 50m] design result
        set circuit [fs::pass2::circuit [dict get $result sizes] tt]
        set solved [fs::solve::point $circuit 0.04]
        set left [fs::solve::residuals $circuit [fs::solve::voltages $circuit 0.04 $solved]]
    }
    expr {[fs::solve::largest $left] < 1e-9}
} -result 1

test pass2-out-of-reach {a request that pass 2 cannot meet stops with the best Gm and HD3} -body {
    on_table $square {
        set code [catch {quiet -topology crossed -gm 100u -ratio 2 -ibias 100u -vin_pk 150m -hd3 -150} message]
    }
    list $code [regexp {^pass 2: HD3 out of reach with the current given \(100 uA a side\): best Gm [0-9.]+ uS at tt and HD3 -[0-9.]+ dB, HD3 -150.0 dB asked;} $message]
} -result {1 1}

# TABLES
test pass2-table-garbled {a garbled table stops pass 2 with the file and line named} -body {
    with_tables {fs::tables::load [file join $::cases garbled.csv]} {
        quiet -topology basic -gm 100u -ibias 20u -vin_pk 50m
    }
} -returnCodes error -match glob -result "*garbled.csv:*"

test pass2-table-missing {a missing table stops pass 2 with the file named} -body {
    with_tables {fs::tables::load [file join $::cases nothere_tt.csv]} {
        quiet -topology basic -gm 100u -ibias 20u -vin_pk 50m
    }
} -returnCodes error -match glob -result "*nothere_tt.csv*"

test pass2-untabled-length {an L between the tabled ones is refused by pass 2} -body {
    quiet -topology basic -gm 100u -ibias 20u -lmin 1.2
} -returnCodes error -result {-lmin 1.2: pass 2 has tables at L 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4 um only}

# L 3.55 um is in the nfet's saturation grid alone, and the degeneration reads the triode grid
test pass2-length-every-grid {an L of one grid alone is refused, and the lengths named are those of every grid} -body {
    quiet -topology basic -gm 100u -ibias 20u -lmin 3.55
} -returnCodes error -result {-lmin 3.55: pass 2 has tables at L 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4 um only}

test pass2-passes-garbled {-passes takes 1 or 2} -body {
    quiet -topology basic -gm 100u -passes 3
} -returnCodes error -result {-passes 3: 1 (square law only) or 2 (square law, then the tables)}

# PICKS
proc held {value} {
    dict create hd3_held_db $value
}

test pass2-worst-corner {the worst corner is the one of the highest HD3, in either order} -body {
    list [fs::pass2::worst_of [dict create tt [held -60.0] ss [held -45.5] ff [held -50.0]]] \
        [fs::pass2::worst_of [dict create ff [held -50.0] ss [held -45.5] tt [held -60.0]]] \
        [fs::pass2::worst_of [dict create tt [held -45.5] ff [held -50.0]]]
} -result {{ss -45.5} {ss -45.5} {tt -45.5}}

test pass2-worst-corner-none {no corner is an error} -body {
    fs::pass2::worst_of {}
} -returnCodes error -result {no corner to judge}

test pass2-better {Gm within 2 % wins, then the lower HD3, in either order} -body {
    set met [list a [dict create gm 100.5e-6 hd3_held_db -40.0]]
    set lower [list b [dict create gm 99.0e-6 hd3_held_db -45.0]]
    set missed [list c [dict create gm 97.9e-6 hd3_held_db -60.0]]
    set nearer [list d [dict create gm 102.1e-6 hd3_held_db -30.0]]
    list [lindex [fs::pass2::better $met $lower 100e-6] 0] [lindex [fs::pass2::better $lower $met 100e-6] 0] \
        [lindex [fs::pass2::better $met $missed 100e-6] 0] [lindex [fs::pass2::better $missed $met 100e-6] 0] \
        [lindex [fs::pass2::better $missed $nearer 100e-6] 0] [lindex [fs::pass2::better $nearer $missed 100e-6] 0]
} -result {b b a a d d}

test pass2-gm-tolerance {Gm within 2 % is met, just past it is not, on either side} -body {
    lmap gm {101.999e-6 102.001e-6 98.001e-6 97.999e-6} {fs::pass2::gm_met [dict create gm $gm] 100e-6}
} -result {1 0 1 0}

# KIT TABLES
proc degen_sizes {{current 20u} {amplitude 100m}} {
    set design [quiet -topology degen -gm 100u -vin_pk $amplitude -hd3 -50 -ibias $current -lmin 1 -passes 1]
    return [fs::pass2::start $design]
}

test pass2-gm-id-peak {the peak of gm/ID is the greatest of a 5 mV scan of the table} -body {
    set handle [fs::tables::load [fs::tables::path sky130 nfet_01v8 tt]]
    lassign [fs::pass2::gm_id_peak $handle 1.0 0.9 0.25] peak at
    set most 0.0
    for {set mv 100} {$mv <= 1200} {incr mv 5} {
        set most [expr {max($most, [dict get [fs::tables::lookup $handle 1.0 [expr {$mv / 1000.0}] 0.9 0.25] gm_id])}]
    }
    list [close_to $peak $most 0.005] [expr {$at > 0.1 && $at < 0.6}]
} -result {1 1}

test pass2-gate-for-gm-id {the gate found for a gm/ID gives that gm/ID and a current density on the strong side} -body {
    set handle [fs::tables::load [fs::tables::path sky130 nfet_01v8 tt]]
    lassign [fs::pass2::gm_id_peak $handle 1.0 0.9 0.25] peak at
    set result {}
    foreach target {20.0 10.0 5.0} {
        set vgs [fs::pass2::gate_for_gm_id $handle 1.0 $target 0.9 0.25]
        lappend result [close_to [dict get [fs::tables::lookup $handle 1.0 $vgs 0.9 0.25] gm_id] $target 1e-3] \
            [expr {$vgs > $at}]
    }
    lappend result [catch {fs::pass2::gate_for_gm_id $handle 1.0 [expr {$peak * 1.001}] 0.9 0.25}]
} -result {1 1 1 1 1 1 1}

# Small-signal Gm of the degenerated pair: 1/Gm = 2/gm + R (1 + gmb/gm), since the
# sources move and the bulk does not
test pass2-code-closed-form {Gm at code 16 against the closed form with gm and gmb of the table} -body {
    set sizes [degen_sizes]
    set nominal [lindex [fs::pass2::resistance $sizes tt] 1]
    lassign [fs::pass2::gm_at_code $sizes tt $nominal 20 16] gm r
    set circuit [fs::pass2::circuit $sizes tt]
    set solved [fs::solve::voltages $circuit 0.0 [fs::solve::point $circuit 0.0]]
    set model [fs::pass2::model sky130 tt 1.0]
    set vs [dict get $solved s1]
    set vgs [expr {[dict get $solved inp] - $vs}]
    set vds [expr {[dict get $solved d] - $vs}]
    set width [dict get $sizes widths m1]
    set h 1e-4
    set pair [expr {$width * ([{*}$model [expr {$vgs + $h}] $vds $vs] - [{*}$model [expr {$vgs - $h}] $vds $vs]) / (2 * $h)}]
    set body [expr {-$width * ([{*}$model $vgs $vds [expr {$vs + $h}]] - [{*}$model $vgs $vds [expr {$vs - $h}]]) / (2 * $h)}]
    list [close_to $gm [expr {1.0 / (2.0 / $pair + $r * (1.0 + $body / $pair))}] 0.01] \
        [close_to $gm [expr {1.0 / (2.0 / $pair + $r)}] 0.05] [close_to $r $nominal 1e-9]
} -result {1 0 1}

test pass2-dac-offset {the DAC offset is the largest that holds both code ends with margin at every corner} -body {
    set sizes [degen_sizes 40u 200m]
    dict set sizes widths m1 200.0
    dict set sizes widths m2 200.0
    set sizes [fs::pass2::retune [fs::pass2::bias $sizes] tt 100e-6]
    set codes [fs::pass2::code_table $sizes 100e-6]
    set offset [dict get $codes offset]
    set nominal [dict get $codes nominal]
    set holds {}
    foreach a [list $offset [expr {$offset + 1}]] {
        set all 1
        foreach corner {tt ss ff} {
            set low [lindex [fs::pass2::gm_at_code $sizes $corner $nominal $a 0] 0]
            set high [lindex [fs::pass2::gm_at_code $sizes $corner $nominal $a 31] 0]
            set all [expr {$all && $low <= 0.85 * 0.95 * 100e-6 && $high >= 1.15 * 1.05 * 100e-6}]
        }
        lappend holds $all
    }
    list $offset $holds [close_to [dict get $codes table tt 16] 100e-6 0.005]
} -result {23 {1 0} 1}

# Second simulation: the same sizes in ngspice, a .dc sweep of the 41 points of the cubic fit
test pass2-against-ngspice {Gm and HD3 of the table solve against an ngspice .dc of the same circuit} -body {
    set sizes [degen_sizes]
    foreach {name width} {m1 40.0 m2 40.0 m3 12.0 m4 12.0} {
        dict set sizes widths $name $width
    }
    set sizes [fs::pass2::bias $sizes]
    set solved [fs::pass2::measure $sizes tt]
    set point [list process tt temp 27 vcm [dict get $sizes vcm] vdrain [dict get $sizes vdrain] \
        ip 20e-6 w1 40 nf1 20 w3 12 nf3 6 l 1]
    set dir [file join $root build tests pass2 degen_dc]
    fs::ngspice::run $dir [file join $root tests cases pass2 degen_dc.sp] $point
    set fh [open [file join $dir transfer.txt]]
    gets $fh
    set xs {}
    set ys {}
    while {[gets $fh line] >= 0} {
        lassign $line x y
        lappend xs $x
        lappend ys $y
    }
    close $fh
    lassign [fs::fit::poly $xs $ys 3] c0 c1 c2 c3
    set simulated [fs::fit::db [fs::fit::hd3 $c1 $c3 0.1]]
    list [llength $xs] [close_to [dict get $solved gm] $c1 0.002] \
        [expr {abs([dict get $solved hd3_db] - $simulated) < 0.2}]
} -result {41 1 1}

# A wide pair at L 4 um puts its degeneration below the triode grid, and the search
# must move inward from there, not stop
test pass2-degen-long {the user's degen request at L 4 um ends in the out-of-reach error, with best figures} -body {
    set code [catch {quiet -topology degen -gm 100u -vin_pk 100m -hd3 -50 -ibias 20u -lmin 4} message]
    list $code [regexp {^pass 2: HD3 out of reach with the current given \(20 uA a side\): best Gm (9[89]|10[01])\.[0-9]+ uS at tt} $message]
} -result {1 1}

# A degen request that square law meets without degeneration goes to pass 2 as the
# basic pair, whose HD3 is only compared, so an HD3 that the tables miss still reads met
test pass2-degen-without-degeneration {degen at -40 dB, met by square law with R = 0, is not met when the tables give HD3 above -40 dB} -body {
    set design [quiet -topology degen -gm 100u -vin_pk 100m -hd3 -40 -ibias 20u -lmin 1]
    set figures [dict get $design pass2 figures]
    list [dict get $design pass2 status] [expr {[dict get $figures hd3_held_db] > -40.0}]
} -result {{out of reach} 1}

# A pass 2 result of the undegenerated form, with HD3 at each corner
proc undegenerated {status wanted corners} {
    set figures [dict create corners {}]
    foreach {corner hd3} $corners {
        dict set figures corners $corner [dict create hd3_held_db $hd3]
    }
    set result [dict create status $status figures $figures]
    set design [dict create request [dict create hd3 $wanted]]
    set held [fs::pass2::hold_undegenerated $design $result]
    list [dict get $held status] [dict get $held figures worst_corner]
}

test pass2-undegenerated-edges {the undegenerated form misses just past its HD3 at the worst corner and holds just inside} -body {
    list [undegenerated met -40.0 {tt -41.0 ss -42.0 ff -39.99}] \
        [undegenerated met -40.0 {tt -41.0 ss -42.0 ff -40.01}]
} -result {{{out of reach} ff} {met ff}}

test pass2-undegenerated-order {the worst corner is found in either order} -body {
    list [undegenerated met -40.0 {ff -39.0 tt -41.0 ss -45.0}] \
        [undegenerated met -40.0 {ss -45.0 tt -41.0 ff -39.0}] \
        [undegenerated met -40.0 {tt -39.0 ff -41.0}]
} -result {{{out of reach} ff} {{out of reach} ff} {{out of reach} tt}}

test pass2-undegenerated-kept {a result already out of reach for Gm stays so, and no corner is an error} -body {
    list [undegenerated "out of reach" -40.0 {tt -30.0}] \
        [catch {undegenerated met -40.0 {}} message] $message
} -result {{{out of reach} tt} 1 {no corner to judge}}

test pass2-undegenerated-user {degen at -35.3 dB with R = 0 misses at ff (-35.2x dB), at -35.1 dB it is met} -body {
    set result {}
    foreach hd3 {-35.3 -35.1} {
        set code [catch {quiet -topology degen -gm 100u -vin_pk 100m -hd3 $hd3 -ibias 20u -lmin 1} design]
        lappend result $code
        if {!$code} {
            lappend result [dict get $design pass2 figures worst_corner] \
                [expr {[dict get $design pass2 figures worst_hd3_db] <= $hd3}]
        } else {
            lappend result [regexp {HD3 out of reach .* -35\.2[0-9] dB at ff} $design]
        }
    }
    set result
} -result {1 1 0 ff 1}

cleanupTests
