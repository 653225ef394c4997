package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases sizer]
set constants [file join $root tables sky130 squarelaw.csv]
set nfet sky130_fd_pr__nfet_01v8
set scratch [file join $root build tests sizer]
file mkdir $scratch
set fs::store::sizes [file join $scratch kept]
set fs::store::netlists [file join $scratch designs]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# fs::size prints its table; the tests keep only the design it kept
proc quiet {args} {
    rename ::puts ::puts_saved
    proc ::puts {args} {
        if {[llength $args] >= 2 && [lindex $args end-1] ni {stdout -nonewline}} {
            ::puts_saved {*}$args
        }
    }
    try {
        return [fs::design ota [string range [fs::size ota {*}$args -passes 1] 4 end]]
    } finally {
        rename ::puts {}
        rename ::puts_saved ::puts
    }
}

proc mu_cox {length} {
    dict get [fs::lawfit::at $::constants $::nfet $length] mu_cox
}

# Odd samples of a transfer over +/- AMPLITUDE and its fitted c1 and c3
proc fitted {command amplitude {points 81}} {
    set xs {}
    set ys {}
    for {set i 0} {$i < $points} {incr i} {
        set x [expr {$amplitude * (2.0 * $i / ($points - 1) - 1.0)}]
        lappend xs $x
        lappend ys [{*}$command $x]
    }
    set c [fs::fit::poly $xs $ys 5]
    return [list [lindex $c 1] [lindex $c 3]]
}

# One period of a transfer driven by a sine of AMPLITUDE, 64 points
proc period {command amplitude} {
    set samples {}
    for {set i 0} {$i < 64} {incr i} {
        lappend samples [{*}$command [expr {$amplitude * sin(2.0 * acos(-1.0) * $i / 64)}]]
    }
    return $samples
}

# One output of a pair of side current I and beta B, written out here from eq. 2.17
# so that the checks below do not go through the sizer's own code
proc pair {beta side dv} {
    expr {sqrt($beta * $side) * $dv * sqrt(1.0 - $beta * $dv ** 2 / (4.0 * $side))}
}
proc crossed_pairs {beta1 side1 beta2 side2 dv} {
    expr {[pair $beta1 $side1 $dv] - [pair $beta2 $side2 $dv]}
}
proc adaptive_pair {beta side beta_prime dv} {
    pair $beta [expr {$side + $beta_prime * $dv ** 2 / 2.0}] $dv
}

# HAND CALCULATIONS, ONE A TOPOLOGY
test sizer-hand-basic {basic at 100 uS, 20 uA, 50 mV, L 1 um} -body {
    set design [quiet -topology basic -gm 100u -ibias 20u -vin_pk 50m -lmin 1]
    set m1 [dict get $design devices m1]
    # beta = Gm^2 / I_P = 1e-8 / 20e-6
    set beta 5.0e-4
    # W/L = 2 beta / mu C_ox, at mu C_ox of L 1 um
    set aspect [expr {2.0 * 5.0e-4 / [mu_cox 1.0]}]
    # HD3 = beta v^2 / (32 I_P) = 5e-4 * 2.5e-3 / 6.4e-4 = 1.953125e-3
    set hd3 1.953125e-3
    # range sqrt(2 I_P / beta) = sqrt(0.08)
    set bound 0.28284271
    list [close_to [dict get $m1 beta] $beta 1e-3] [close_to [dict get $m1 w_over_l] $aspect 1e-3] \
        [close_to [dict get $m1 w_um] $aspect 1e-3] [close_to [dict get $design gm] 100e-6 1e-3] \
        [close_to [dict get $design hd3] $hd3 1e-3] [close_to [dict get $design hd3_db] -54.1854 1e-3] \
        [close_to [dict get $design bound] $bound 1e-3] [close_to [dict get $design u] 0.25 1e-3]
} -result {1 1 1 1 1 1 1 1}

test sizer-hand-crossed {crossed at 100 uS, ratio 2, 20 uA, 2 mV, L 1 um} -body {
    set design [quiet -topology crossed -gm 100u -ratio 2 -ibias 20u -vin_pk 2m -lmin 1]
    # beta1/beta2 = 2^(1/3) = 1.259921
    set beta_ratio 1.2599210
    # Gm = sqrt(beta1 I1) (1 - sqrt(1 / (1.259921 * 2))) = 0.3700395 sqrt(beta1 I1)
    set beta1 [expr {1e-8 / (20e-6 * 0.3700395 ** 2)}]
    set beta2 [expr {$beta1 / $beta_ratio}]
    # fifth-order term a5 = beta2^2.5 / (128 I2^1.5) - beta1^2.5 / (128 I1^1.5);
    # HD3 = 5/16 |a5| v^4 / Gm
    set a5 [expr {$beta2 ** 2.5 / (128 * 10e-6 ** 1.5) - $beta1 ** 2.5 / (128 * 20e-6 ** 1.5)}]
    set hd3 [expr {5.0 / 16 * abs($a5) * 2e-3 ** 4 / 100e-6}]
    # basic pair on 30 uA a side: Gm^2 v^2 / (32 I^2)
    set basic [expr {1e-8 * 4e-6 / (32 * 30e-6 ** 2)}]
    list [close_to [dict get $design devices m1a beta] $beta1 1e-3] \
        [close_to [dict get $design devices m2a beta] $beta2 1e-3] \
        [close_to [dict get $design devices m2a id] 10e-6 1e-3] \
        [close_to [dict get $design devices m1a w_over_l] [expr {2 * $beta1 / [mu_cox 1.0]}] 1e-3] \
        [close_to [dict get $design hd3] $hd3 1e-3] [close_to [dict get $design basic_hd3] $basic 1e-3] \
        [close_to [dict get $design gain] [expr {$basic / $hd3}] 1e-3] \
        [close_to [dict get $design bound] [expr {sqrt(2 * 10e-6 / $beta2)}] 1e-3]
} -result {1 1 1 1 1 1 1 1}

test sizer-hand-degen {the user's degen request} -body {
    set design [quiet -topology degen -gm 100u -vin_pk 100m -hd3 -50 -ibias 20u -lmin 1]
    # u = 100e-6 * 0.1 / 20e-6 = 0.5; N = u^2 / (32 * 10^-2.5) = 2.470529
    set factor 2.470529
    # V_eff = I_P / (Gm N) = 0.0809543 V; beta = I_P / V_eff^2
    set veff 0.0809543
    set beta [expr {20e-6 / 0.0809543 ** 2}]
    # R = (N - 1) V_eff / I_P = 5952.2 Ohm; M3 and M4 side by side: beta_r = 1 / (4 R V_eff)
    set resistance 5952.2
    set beta_r [expr {1.0 / (4.0 * 5952.2 * 0.0809543)}]
    list [close_to [dict get $design factor] $factor 1e-3] [close_to [dict get $design veff] $veff 1e-3] \
        [close_to [dict get $design devices m1 beta] $beta 1e-3] \
        [close_to [dict get $design resistance] $resistance 1e-3] \
        [close_to [dict get $design devices m3 beta] $beta_r 1e-3] \
        [close_to [dict get $design gm] 100e-6 1e-3] [close_to [dict get $design hd3_db] -50.0 1e-3] \
        [close_to [dict get $design bound] [expr {sqrt(2) * 0.0809543 + 5952.2 * 20e-6}] 1e-3] \
        [close_to [dict get $design gm_over_id] [expr {2 / 0.0809543}] 1e-3]
} -result {1 1 1 1 1 1 1 1 1}

test sizer-hand-adaptive {adaptive at 100 uS, 40 uA, L 2 um} -body {
    set design [quiet -topology adaptive -gm 100u -ibias 40u -vin_pk 100m -lmin 2]
    # beta = 1e-8 / 40e-6 = 2.5e-4; beta' = beta / 2; beta56 = 2 beta'; V_CM - V_T = sqrt(40e-6 / 2.5e-4)
    set drive 0.4
    list [close_to [dict get $design devices m1 beta] 2.5e-4 1e-3] \
        [close_to [dict get $design devices m5 beta] 2.5e-4 1e-3] \
        [close_to [dict get $design devices m5 w_um] [expr {2 * 2.5e-4 / [mu_cox 2.0] * 2}] 1e-3] \
        [close_to [dict get $design drive] $drive 1e-3] [close_to [dict get $design bound] 0.8 1e-3] \
        [dict get $design hd3]
} -result {1 1 1 1 1 0.0}

test sizer-basic-is-degen-at-zero {a degen request met without R sizes a basic pair} -body {
    set basic [quiet -topology basic -gm 100u -ibias 20u -vin_pk 50m]
    set degen [quiet -topology degen -gm 100u -ibias 20u -vin_pk 50m -hd3 -40]
    list [dict get $degen resistance] [dict exists $degen devices m3] \
        [close_to [dict get $degen gm] [dict get $basic gm] 1e-9] \
        [close_to [dict get $degen hd3] [dict get $basic hd3] 1e-9] \
        [close_to [dict get $degen devices m1 beta] [dict get $basic devices m1 beta] 1e-9]
} -result {0.0 0 1 1 1}

# ERRATA
test sizer-eq-2.1b {I_D1 + I_D2 = I_P holds with the minus sign and not with the printed plus} -body {
    set tail 40e-6
    set beta 5e-4
    set held {}
    set printed {}
    foreach dv {-0.2 -0.05 0.03 0.2} {
        lassign [fs::squarelaw::pair_currents $tail $beta $dv] id1 id2
        lappend held [close_to [expr {$id1 + $id2}] $tail 1e-12]
        set id2_printed [expr {$tail / 2 + $beta * $dv * sqrt($tail / (2 * $beta) - ($dv / 2) ** 2)}]
        lappend printed [close_to [expr {$id1 + $id2_printed}] $tail 1e-2]
    }
    list $held $printed
} -result {{1 1 1 1} {0 0 0 0}}

test sizer-eq-2.5c-numeric {basic HD3 against a cubic fit of the exact transfer} -body {
    set design [quiet -topology basic -gm 100u -ibias 20u -vin_pk 5m]
    set beta [dict get $design devices m1 beta]
    lassign [fitted [list fs::squarelaw::pair_output 20e-6 $beta] 5e-3] c1 c3
    set numeric [fs::fit::hd3 $c1 $c3 5e-3]
    # The middle member of eq. 2.5c, (1/2)(a3/a1) dV^2, is twice the harmonic ratio
    set middle [expr {0.5 * abs($c3 / $c1) * 5e-3 ** 2}]
    list [close_to [dict get $design hd3] $numeric 0.02] [close_to $middle $numeric 0.02] \
        [close_to $middle [expr {2 * $numeric}] 0.02]
} -result {1 0 1}

test sizer-eq-2.27-numeric {degen HD3 against a cubic fit of eq. 2.25 solved exactly} -body {
    # u = 0.05 and -90 dB give N = 2.4705, as in the user's request
    set design [quiet -topology degen -gm 100u -ibias 20u -vin_pk 10m -hd3 -90]
    set command [list fs::squarelaw::degen_output 20e-6 [dict get $design veff] [dict get $design resistance]]
    lassign [fitted $command 10e-3] c1 c3
    set numeric [fs::fit::hd3 $c1 $c3 10e-3]
    set printed [expr {4 * [dict get $design hd3]}]
    list [close_to [dict get $design factor] 2.4705 1e-3] [close_to [dict get $design hd3] $numeric 0.02] \
        [close_to $printed $numeric 0.02]
} -result {1 1 0}

test sizer-crossed-cancels {DR-8: the cubic term of pass 1's crossed sizes, expanded apart from eq. 2.10} -body {
    set result {}
    foreach ratio {2 4} {
        set design [quiet -topology crossed -gm 100u -ratio $ratio -ibias 20u]
        set beta1 [dict get $design devices m1a beta]
        set side1 [dict get $design devices m1a id]
        set beta2 [dict get $design devices m2a beta]
        set side2 [dict get $design devices m2a id]
        lassign [fitted [list crossed_pairs $beta1 $side1 $beta2 $side2] 5e-3] c1 c3
        lassign [fitted [list pair $beta1 $side1] 5e-3] one_c1 one_c3
        lappend result [expr {abs($c3) < 0.01 * abs($one_c3)}] [close_to $c1 100e-6 1e-3]
    }
    set result
} -result {1 1 1 1}

test sizer-crossed-hd3-dft {crossed HD3 and the gain against a DFT of the exact transfers} -body {
    set design [quiet -topology crossed -gm 100u -ratio 2 -ibias 20u -vin_pk 40m]
    set beta1 [dict get $design devices m1a beta]
    set beta2 [dict get $design devices m2a beta]
    set crossed [fs::fit::dft_ratio [period [list crossed_pairs $beta1 20e-6 $beta2 10e-6] 40e-3]]
    set basic [fs::fit::dft_ratio [period [list pair [expr {1e-8 / 30e-6}] 30e-6] 40e-3]]
    list [close_to [dict get $design hd3] $crossed 0.01] [close_to [dict get $design basic_hd3] $basic 0.01] \
        [close_to [dict get $design gain] [expr {$basic / $crossed}] 0.02]
} -result {1 1 1}

test sizer-eq-2.16-numeric {M5 and M6 on the gates of eq. 2.14 add beta56 dV^2 / 2 to the tail, not beta56 dV^2} -body {
    set beta56 2.5e-4
    set drive 0.3
    set result {}
    foreach dv {0.02 0.1 0.2} {
        set tail [expr {$beta56 * ($drive - $dv / 2.0) ** 2 + $beta56 * ($drive + $dv / 2.0) ** 2}]
        set quiescent [expr {2.0 * $beta56 * $drive ** 2}]
        lappend result [close_to [expr {$tail - $quiescent}] [expr {$beta56 * $dv ** 2 / 2.0}] 1e-9] \
            [close_to [expr {$tail - $quiescent}] [expr {$beta56 * $dv ** 2}] 0.1]
    }
    set design [quiet -topology adaptive -gm 100u -ibias 20u]
    lappend result [close_to [dict get $design devices m5 beta] [expr {2.0 * [dict get $design beta_prime]}] 1e-9]
} -result {1 0 1 0 1 0 1}

test sizer-adaptive-cancels {the cubic term vanishes at beta' = beta/2 and only there} -body {
    set design [quiet -topology adaptive -gm 100u -ibias 20u]
    set beta [dict get $design devices m1 beta]
    lassign [fitted [list pair $beta 20e-6] 5e-3] c1 c3
    set result {}
    foreach share {0.25 0.5 1.0} {
        set prime [expr {$share * $beta}]
        lassign [fitted [list adaptive_pair $beta 20e-6 $prime] 5e-3] a1 a3
        lappend result [expr {abs($a3) < 1e-6 * abs($c3)}]
    }
    lappend result [close_to [dict get $design beta_prime] [expr {$beta / 2}] 1e-9]
} -result {0 1 0 1}

test sizer-basic-range {the basic pair cuts off exactly at the range} -body {
    set design [quiet -topology basic -gm 100u -ibias 20u]
    set beta [dict get $design devices m1 beta]
    set bound [dict get $design bound]
    lassign [fs::squarelaw::pair_currents 40e-6 $beta [expr {$bound * (1 - 1e-9)}]] id1 id2
    list [expr {$id2 < 1e-12}] [catch {fs::squarelaw::pair_currents 40e-6 $beta [expr {$bound * 1.001}]}] \
        [fs::squarelaw::pair_output 20e-6 $beta [expr {$bound * 1.5}]]
} -result {1 1 2e-5}

test sizer-range-order {the range is the least pair's, in either order} -body {
    set wide {1.0 1e-4 20e-6}
    set narrow {-1.0 4e-4 20e-6}
    list [fs::squarelaw::range [list $wide $narrow]] [fs::squarelaw::range [list $narrow $wide]]
} -result {0.31622776601683794 0.31622776601683794}

test sizer-range-none {no pair} -body {
    fs::squarelaw::range {}
} -returnCodes error -result "no pair to bound"

# BAD INPUT
# Every case must fail with one line naming the option, leave the folder as it was,
# and stop tclsh with a non-zero exit.
set fh [open [file join $cases bad_requests.txt]]
set requests [split [read $fh] \n]
close $fh
foreach line $requests {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign [lmap field [split [string map {" | " \x1f} $line] \x1f] {string trim $field}] name arguments message
    test sizer-bad-$name "fs::size ota $arguments" -setup {
        set folder [file join $scratch bad_$name]
        file delete -force $folder
        file mkdir $folder
        set here [pwd]
        cd $folder
    } -body {
        set code [catch {quiet {*}$arguments} result]
        set script "lappend auto_path [list [file join $root tcl]]; package require faradsizer
            set fs::store::sizes [list $fs::store::sizes]; set fs::store::netlists [list $fs::store::netlists]
            fs::size ota $arguments"
        set status [catch {exec [info nameofexecutable] << $script} output]
        set written [glob -nocomplain -directory $folder *]
        list $code [string match $message $result] [string first \n $result] $written $status \
            [string match $message [lindex [split $output \n] 0]]
    } -cleanup {
        cd $here
        file delete -force $folder
    } -result {1 1 -1 {} 1 1}
}

test sizer-bad-block {a block other than ota} -body {
    fs::size filter -topology basic -gm 100u
} -returnCodes error -result "fs::size filter: unknown block (known: ota)"

# JUST PAST EACH LIMIT
test sizer-u-0.999 {u = 0.999 warns and sizes} -body {
    set design [quiet -topology degen -gm 100u -vin_pk 99.9m -hd3 -50 -ibias 10u]
    list [close_to [dict get $design u] 0.999 1e-9] [llength [lsearch -all -glob [dict get $design warnings] "-ibias 10 uA: u = 0.999 is above 0.8*"]]
} -result {1 1}

test sizer-u-1 {u = 1 fails} -body {
    quiet -topology degen -gm 100u -vin_pk 100m -hd3 -50 -ibias 10u
} -returnCodes error -match glob -result "-ibias 10 uA: u = Gm v_pk / I_P = 1.000 is not below 1*"

test sizer-u-0.8 {u = 0.8 does not warn, 0.801 does} -body {
    set at [quiet -topology degen -gm 100u -vin_pk 80m -hd3 -50 -ibias 10u]
    set past [quiet -topology degen -gm 100u -vin_pk 80.1m -hd3 -50 -ibias 10u]
    list [llength [lsearch -all -glob [dict get $at warnings] "-ibias*"]] \
        [llength [lsearch -all -glob [dict get $past warnings] "-ibias*"]]
} -result {0 1}

test sizer-vin-pk-bound {v_pk just under and just over the crossed pair's range} -body {
    set bound [dict get [quiet -topology crossed -gm 100u -ratio 2] bound]
    set under [quiet -topology crossed -gm 100u -ratio 2 -vin_pk [expr {$bound * (1 - 1e-6)}]]
    set code [catch {quiet -topology crossed -gm 100u -ratio 2 -vin_pk [expr {$bound * (1 + 1e-6)}]} message]
    list [close_to [dict get $under amplitude] $bound 1e-5] $code [string match "-vin_pk *: above the square-law range of 83.1 mV, where one pair cuts off" $message]
} -result {1 1 1}

test sizer-basic-bound-shadowed {past the basic range, u is already above 1} -body {
    set bound [dict get [quiet -topology basic -gm 100u -ibias 20u] bound]
    list [catch {quiet -topology basic -gm 100u -ibias 20u -vin_pk [expr {$bound * (1 - 1e-6)}]} message] \
        [string match "-ibias 20 uA: u = Gm v_pk / I_P = 1.414 is not below 1*" $message]
} -result {1 1}

test sizer-gm-edges {Gm of 100 nS and 10 mS is taken, 99 nS and 10.1 mS are not} -body {
    list [catch {quiet -topology basic -gm 100n -ibias 1u}] [catch {quiet -topology basic -gm 10m -ibias 10m}] \
        [catch {quiet -topology basic -gm 99n -ibias 1u}] [catch {quiet -topology basic -gm 10.1m -ibias 10m}]
} -result {0 0 1 1}

test sizer-ratio-edges {a ratio of 1.001 and 100 is taken, 100.1 is not} -body {
    list [catch {quiet -topology crossed -gm 100u -ratio 1.001}] [catch {quiet -topology crossed -gm 100u -ratio 100}] \
        [catch {quiet -topology crossed -gm 100u -ratio 100.1}]
} -result {0 0 1}

test sizer-vin-pk-edges {a peak input of 1.8 V is taken, 1.81 V is not} -body {
    list [catch {quiet -topology basic -gm 100u -ibias 10m -vin_pk 1.8}] \
        [catch {quiet -topology basic -gm 100u -ibias 10m -vin_pk 1.81}]
} -result {0 1}

test sizer-ibias-edges {side currents of 10 nA and 10 mA are taken, 9.9 nA and 10.1 mA are not} -body {
    list [catch {quiet -topology basic -gm 100u -ibias 10n}] [catch {quiet -topology basic -gm 100u -ibias 10m}] \
        [catch {quiet -topology basic -gm 100u -ibias 9.9n}] [catch {quiet -topology basic -gm 100u -ibias 10.1m}]
} -result {0 0 1 1}

test sizer-hd3-edges {an HD3 of -0.01 dB is taken, -200 dB is not} -body {
    list [catch {quiet -topology degen -gm 100u -vin_pk 100m -hd3 -0.01}] \
        [catch {quiet -topology degen -gm 100u -vin_pk 100m -hd3 -200}]
} -result {0 1}

test sizer-lmin-edges {L of 0.15 and 8 um are taken} -body {
    list [dict get [quiet -topology basic -gm 100u -lmin 0.15] devices m1 l_um] \
        [dict get [quiet -topology basic -gm 100u -lmin 8] devices m1 l_um]
} -result {0.15 8.0}

test sizer-hd3-miss {a basic pair that misses the HD3 asked says so} -body {
    set design [quiet -topology basic -gm 100u -ibias 20u -vin_pk 50m -hd3 -60]
    lsearch -inline -glob [dict get $design warnings] "-hd3*"
} -result {-hd3 -60.0: the predicted HD3 of -54.2 dB misses it}

test sizer-suffixes {SPICE suffixes} -body {
    lmap text {100u 100U 1meg 2.5k 10n .5p 1e-6 3f 1M} value {1e-4 1e-4 1e6 2500 1e-8 5e-13 1e-6 3e-15 1e-3} {
        close_to [fs::squarelaw::spice_value $text] $value 1e-12
    }
} -result {1 1 1 1 1 1 1 1 1}

# THE USER'S COMMANDS
test sizer-user-commands {the user's two commands print both designs of pass 1} -body {
    set script "lappend auto_path [list [file join $root tcl]]; package require faradsizer
        set fs::store::sizes [list $fs::store::sizes]; set fs::store::netlists [list $fs::store::netlists]
        fs::size ota -topology degen -gm 100u -vin_pk 100m -hd3 -50 -ibias 20u -lmin 1 -passes 1
        fs::size ota -topology crossed -gm 100u -ratio 2 -passes 1"
    set output [exec [info nameofexecutable] << $script]
    list [regexp {fs::size ota -topology degen .*HD3 -50.0 dB at 100.0 mV peak} $output] \
        [regexp {gm/ID 24.7 /V at V_ov 81 mV needs moderate or weak inversion} $output] \
        [regexp {fs::size ota -topology crossed .*beta1/beta2 1.2599} $output] \
        [llength [regexp -all -inline {pass 2 \(tables\) has not run} $output]]
} -result {1 1 1 2}

# FIT AND DFT
test fit-poly-exact {a quintic is recovered} -body {
    set xs {}
    set ys {}
    for {set i -10} {$i <= 10} {incr i} {
        set x [expr {$i * 1e-3}]
        lappend xs $x
        lappend ys [expr {2e-6 + 1e-4 * $x - 3e-3 * $x ** 3 + 0.5 * $x ** 5}]
    }
    lassign [fs::fit::poly $xs $ys 5] c0 c1 c2 c3 c4 c5
    list [close_to $c0 2e-6 1e-9] [close_to $c1 1e-4 1e-9] [close_to $c3 -3e-3 1e-7] [close_to $c5 0.5 1e-5] \
        [expr {abs($c2) < 1e-9}]
} -result {1 1 1 1 1}

test fit-poly-unequal {unequal lists} -body {
    fs::fit::poly {1 2 3} {1 2} 1
} -returnCodes error -result "3 abscissae for 2 values"

test fit-poly-few {fewer points than coefficients} -body {
    fs::fit::poly {1 2 3} {1 2 3} 3
} -returnCodes error -result "3 points for a polynomial of degree 3"

test fit-poly-garbled {a garbled value} -body {
    fs::fit::poly {1 2 3} {1 x 3} 1
} -returnCodes error -result "point '2' 'x' is not a pair of numbers"

test fit-poly-zero {every abscissa zero} -body {
    fs::fit::poly {0 0 0} {1 2 3} 1
} -returnCodes error -result "every abscissa is zero"

test fit-poly-repeated {two distinct abscissae cannot fix a quadratic} -body {
    fs::fit::poly {1 1 2 2} {1 1 2 2} 2
} -returnCodes error -result "the points do not fix a polynomial of degree 2"

test fit-hd3-dft {the cubic's harmonic ratio against a DFT of the cubic} -body {
    set command {apply {{x} {expr {1e-4 * $x - 2e-3 * $x ** 3}}}}
    set dft [fs::fit::dft_ratio [period $command 10e-3]]
    list [close_to [fs::fit::hd3 1e-4 -2e-3 10e-3] $dft 1e-3] [close_to [fs::fit::hd3 -1e-4 2e-3 10e-3] $dft 1e-3]
} -result {1 1}

test fit-dft-known {a known third harmonic} -body {
    set samples {}
    for {set i 0} {$i < 64} {incr i} {
        set angle [expr {2.0 * acos(-1.0) * $i / 64}]
        lappend samples [expr {sin($angle) + 0.01 * sin(3 * $angle) + 0.5}]
    }
    format %.6f [fs::fit::dft_ratio $samples]
} -result 0.010000

test fit-dft-short {too few samples} -body {
    fs::fit::dft_ratio {1 2 3 4 5 6 7}
} -returnCodes error -result "7 samples cannot resolve harmonic 3"

test fit-dft-garbled {a garbled sample} -body {
    fs::fit::dft_ratio {0 1 0 -1 0 1 0 -1 nan}
} -returnCodes error -result "sample 'nan' is not a number"

test fit-dft-flat {no fundamental} -body {
    fs::fit::dft_ratio [lrepeat 64 1.0]
} -returnCodes error -result "no fundamental in the samples"

cleanupTests
