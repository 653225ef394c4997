package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases fvfsize]
set scratch [file join $root build tests fvfsize]
file delete -force $scratch
file mkdir $scratch
set fs::store::sizes [file join $scratch kept]
set fs::store::netlists [file join $scratch designs]
set committed [file join $root designs ota_degen ota_degen_core.spice]

proc text_of {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# SCRIPT with what it prints to stdout dropped; files are still written
proc quiet {script} {
    rename ::puts ::puts_saved
    proc ::puts {args} {
        if {[llength $args] >= 2 && [lindex $args end-1] ni {stdout -nonewline}} {
            ::puts_saved {*}$args
        }
    }
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::puts {}
        rename ::puts_saved ::puts
    }
}

# SCRIPT in a tclsh of its own from the project's root, with this file's stores;
# returns its exit status and output
source [file join $root benches readme.tcl]
proc session {script name} {
    set head "lappend auto_path [list [file join $::root tcl]]; package require faradsizer
        set fs::store::sizes [list $fs::store::sizes]; set fs::store::netlists [list $fs::store::netlists]\n"
    set log [file join $::scratch $name.txt]
    set status [run_session "$head$script" $log]
    return [list $status [text_of $log]]
}

# THE USER'S COMMANDS
# The README's first session, run once as written; the tests below read what it
# printed, kept and wrote. Its second session runs in make readme alone.
lassign [session [dict get [readme_sessions [file join $root README.md]] first] user_commands] user_status user_output
set written [file join $fs::store::netlists ota_degen ota_degen_core.spice]

# The degen command prints the chapter's pair, which misses -50 dB at ss and ff,
# and the drawn stage, which is kept.
test pass2-user-commands {the user's commands print pass 1 and pass 2 side by side, and degen prints both forms} -body {
    set degen [string range $user_output 0 [string first "fs::size ota -topology crossed" $user_output]]
    list $user_status [regexp {\n  HD3 out of reach with the current given: } $degen] \
        [regexp {fs::size ota -topology degen .*pass 1: square law.*Gm uS at tt +100.00 +[0-9.]+} $user_output] \
        [regexp {the drawn stage \(-stage fvf\).*\n  met\n.*is kept as ota_degen} $degen] \
        [regexp {fs::size ota -topology crossed .*pass 1: square law.*pass 2 \(gm/ID tables of sky130, tt, ss and ff\): met after [0-9]+ steps.*Gm uS at tt +100.00 +(9[89]|10[01])\.[0-9]+} $user_output]
} -result {0 1 1 1 1}

# The stage as drawn before the sizer wrote it: its I_B is the benches' ip, its
# diode their xpref
test fvfsize-drawn-current {the user's command returns I_B within 10 % of the drawn 4.6 uA, and the benches' diode} -body {
    set design [fs::design ota degen]
    regexp {\.param ip=([0-9.]+)u} [text_of [file join $root benches core_gm.sp]] -> drawn
    set bias [dict get $design bias]
    list [dict get $design form] [expr {abs([dict get $design ib] / ($drawn * 1e-6) - 1) <= 0.1}] \
        [format %.3f [expr {[dict get $design ib] * 1e6}]] [dict get $bias model] \
        [dict get $bias w] [dict get $bias l] [dict get $bias nf]
} -result {fvf 1 4.600 sky130_fd_pr__pfet_01v8 6.0 9.0 3}

test fvfsize-drawn-widths {every device of the drawn stage is returned within 20 % of its W or at its finger count} -body {
    set drawn [fs::netlist::read_cell [file join $cases drawn.spice] ota_degen_core]
    set sized [fs::netlist::read_cell $written ota_degen_core]
    set far {}
    dict for {name device} [dict get $drawn devices] {
        lassign $device - - - - model w l fingers
        if {![dict exists $sized devices $name]} {
            lappend far "$name missing"
            continue
        }
        lassign [dict get $sized devices $name] - - - - model2 w2 l2 fingers2
        if {$model2 ne $model || $l2 != $l || (abs($w2 / $w - 1) > 0.2 && $fingers2 != $fingers)} {
            lappend far "$name $model2 W $w2 L $l2 nf $fingers2 against $model W $w L $l nf $fingers"
        }
    }
    list [dict size [dict get $sized devices]] $far
} -result {14 {}}

test fvfsize-committed {the netlist written for the user's command is the committed one, byte for byte} -body {
    set text [text_of $written]
    list [string match "* ota_degen_core, written by fs::size ota -topology degen *" [lindex [split $text \n] 0]] \
        [expr {$text eq [text_of $committed]}]
} -result {1 1}

test fvfsize-later-session {a later tclsh finds the kept design and its netlist} -body {
    session {
        set design [fs::design ota degen]
        puts [list [dict get $design form] [file exists [dict get $design netlist]] [dict get $design status]]
    } later
} -result {0 {fvf 1 met
}}

# README SESSIONS
test fvfsize-readme-bad {a README without a session, with a session twice, or whose sessions differ, and none at all} -body {
    lmap name {no_second two_first differ absent} {
        catch {readme_sessions [file join $root tests cases readme $name.md]} message
        string map [list [file join $root tests cases readme] CASES] $message
    }
} -result {{CASES/no_second.md: no block of the second session} {CASES/two_first.md: two blocks of the first session} {CASES/differ.md: the two sessions' commands are not the one session's} {no README CASES/absent.md}}

test fvfsize-readme-real {the README's sessions: four commands, split two and two} -body {
    set sessions [readme_sessions [file join $root README.md]]
    lmap name {one first second} {llength [lsearch -all -regexp [split [dict get $sessions $name] \n] {^fs::}]}
} -result {4 2 2}

# LEAST CURRENT
# I_B (1 + k) of the user's request is 4.6 uA times 4
proc sizes_of {ib k} {
    dict create ib $ib k $k least [expr {$ib * (1 + $k)}]
}

test fvfsize-least-edges {-ibias just under I_B (1 + k) is refused with the least named, just over it passes} -body {
    set sizes [sizes_of 4.6e-6 3]
    list [catch {fs::fvf::enough $sizes 18.39e-6 {peak_margin 1.38}} message] $message \
        [catch {fs::fvf::enough $sizes 18.41e-6 {peak_margin 1.38}}]
} -result {1 {-ibias 18.39 uA is below the fvf form's least current, I_B (1 + k) = 18.4 uA a side (I_B = 1.38 Gm v_pk / k = 4.6 uA)} 0}

test fvfsize-least-user {the drawn stage alone on 18 uA is a clear error naming the least current} -body {
    catch {quiet {fs::size ota -topology degen -stage fvf -gm 100u -vin_pk 100m -hd3 -50 -ibias 18u -lmin 1}} message
    set message
} -result {-ibias 18 uA is below the fvf form's least current, I_B (1 + k) = 18.4 uA a side (I_B = 1.38 Gm v_pk / k = 4.6 uA)}

test fvfsize-no-form {on 10 uA neither form is sized, and the error gives each form's reason} -body {
    catch {quiet {fs::size ota -topology degen -gm 100u -vin_pk 100m -hd3 -50 -ibias 10u -lmin 1}} message
    list [string match "no form of degen meets the request: pair: -ibias 10 uA: u = Gm v_pk / I_P = 1.000 is not below 1,*; fvf: -ibias 10 uA is below the fvf form's least current, I_B (1 + k) = 18.4 uA a side*" $message] \
        [file exists [fs::store::path ota_degen]]
} -result {1 0}

# A stage whose gm/ID of M2 the table cannot give is printed as a miss, and the
# pair, which meets -43 dB, is kept
test fvfsize-pair-kept {the fvf form missing leaves the pair as the design} -body {
    set name [quiet {fs::size ota -topology degen -gm 100u -vin_pk 100m -hd3 -43 -ibias 20u -lmin 1 -gmid_feedback 40}]
    set design [fs::design ota degen]
    list $name [dict get $design form] [dict exists $design alternative]
} -result {ota_degen pair 0}

# RAISING I_B
# The form with the room and the solve replaced by stand-ins whose HD3 falls by
# 30 dB a doubling of I_B from -60 dB at 4.6 uA
proc with_stand_ins {script} {
    rename ::fs::fvf::string_width ::fs::fvf::string_width_saved
    rename ::fs::fvf::evaluate ::fs::fvf::evaluate_saved
    proc ::fs::fvf::string_width {sizes setting header} {
        dict create nf 1 rows {} least {0.1 tt low}
    }
    proc ::fs::fvf::evaluate {read corners at given} {
        set ib [dict get $given bias current]
        set db [expr {-60.0 - 30.0 * log($ib / 4.6e-6) / log(2.0)}]
        set corners [dict create tt [dict create hd3 [expr {10 ** ($db / 20.0)}] hd3_db $db offset_sigma 1e-3]]
        dict create corners $corners worst tt
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::fs::fvf::string_width {}
        rename ::fs::fvf::evaluate {}
        rename ::fs::fvf::string_width_saved ::fs::fvf::string_width
        rename ::fs::fvf::evaluate_saved ::fs::fvf::evaluate
    }
}

proc raised {hd3 ibias} {
    set request [fs::squarelaw::request degen [list -gm 100u -vin_pk 100m -hd3 $hd3 -ibias $ibias -lmin 1]]
    with_stand_ins {set form [fs::fvf::form $request {} "* stand-in"]}
    list [dict get $form status] [dict get $form raised] [format %.3f [expr {[dict get $form sizes ib] * 1e6}]]
}

test fvfsize-raise {a miss of HD3 raises I_B by 10 % while -ibias allows, at most six times, and keeps the best} -body {
    list [raised -59 20u] [raised -62 25u] [raised -62 20u] [raised -75 25u] [raised -100 1m]
} -result {{met 0 4.600} {met 1 5.060} {miss 0 4.600} {miss 3 6.123} {miss 6 8.149}}

# CHOICES
test fvfsize-choices-defaults {the defaults, with the follower at the request's least L} -body {
    fs::fvf::choices {} {lmin 1.0}
} -result {k 3 l_follower 1.0 l_feedback 3.55 l_source 9.0 l_load 6.0 string_count 4 l_string 0.9 follower_share 0.85 gmid_feedback 11.0 gmid_source 4.2 peak_margin 1.38}

test fvfsize-choices-bad {unknown, garbled, broken counts and out-of-range choices are refused} -body {
    lmap arguments {
        {-ratio 3} {-k three} {-k 2.5} {-k 0} {-string_count 3} {-follower_share 1} {-peak_margin 1}
        {-gmid_source -4} {-l_source Inf}
    } {
        catch {fs::fvf::choices $arguments {lmin 1.0}} message
        set message
    }
} -result {{-ratio: not a choice of the fvf form (known: -k, -l_follower, -l_feedback, -l_source, -l_load, -string_count, -l_string, -follower_share, -gmid_feedback, -gmid_source, -peak_margin)} {-k 'three': not a positive number} {-k 2.5: not a whole number} {-k '0': not a positive number} {-string_count 3: the string must be even, so that its midpoint lies between two devices} {-follower_share 1: a share of the peak gm/ID must be below 1} {-peak_margin 1: I_B must exceed the peak string current, so the margin must be above 1} {-gmid_source '-4': not a positive number} {-l_source 'Inf': not a positive number}}

test fvfsize-lmin-edges {a length just under -lmin is refused and one at it taken; the string is not bound} -body {
    set chosen [fs::fvf::choices {-l_feedback 0.99} {lmin 1.0}]
    set taken [fs::fvf::choices {-l_feedback 1.0 -l_string 0.5} {lmin 1.0}]
    list [catch {fs::fvf::within_lmin $chosen {lmin 1.0}} message] $message \
        [catch {fs::fvf::within_lmin $taken {lmin 1.0}}]
} -result {1 {-l_feedback 0.99: below the request's -lmin 1 um} 0}

test fvfsize-options-bad {-stage and the fvf choices belong to degen, and to its fvf form} -body {
    lmap arguments {
        {-topology basic -gm 100u -stage fvf}
        {-topology basic -gm 100u -k 3}
        {-topology degen -gm 100u -vin_pk 100m -hd3 -50 -stage folded}
        {-topology degen -gm 100u -vin_pk 100m -hd3 -50 -stage pair -k 3}
        {-topology degen -gm 100u -vin_pk 100m -hd3 -50 -stage fvf -passes 1}
        {-topology degen -gm 100u -vin_pk 100m -hd3 -50 -passes 1 -k 3}
        {-topology degen -gm 100u -vin_pk 100m -hd3 -50 -k}
    } {
        catch {quiet [list fs::size ota {*}$arguments]} message
        set message
    }
} -result {{-stage: an option of -topology degen alone} {-k: an option of -topology degen alone} {-stage folded: pair (the chapter's degenerated pair) or fvf (the drawn stage)} {-k: a choice of the fvf form, not of -stage pair} {-passes 1: the fvf form has no square-law pass} {-passes 1: the fvf form has no square-law pass} {-k: no value}}

# FINGERS
test fvfsize-table-width {the kit's tables give their finger widths, and a first line without one or with zero fails} -body {
    set widths [lmap model {nfet_01v8 pfet_01v8 nfet_03v3_nvt} {
        fs::tables::width [fs::tables::load [fs::tables::path sky130 sky130_fd_pr__$model tt]]
    }]
    set answers [list $widths]
    foreach path [list [file join $root tests cases tables good.csv] [file join $cases zero_width.csv]] {
        catch {fs::tables::width [fs::tables::load $path]} message
        lappend answers [string map [list $root ROOT] $message]
    }
    set answers
} -result {{2 2 1.8} {ROOT/tests/cases/tables/good.csv:1: no finger width 'W ... um' in the first line} {ROOT/tests/cases/fvfsize/zero_width.csv:1: no finger width 'W ... um' in the first line}}


test fvfsize-fingers-edges {widths just either side of a half finger, the centroid's steps and the least count} -body {
    list [fs::fvf::fingers 4.99 2] [fs::fvf::fingers 5.01 2] [fs::fvf::fingers 0.3 2] \
        [fs::fvf::fingers 163.9 2 4] [fs::fvf::fingers 164.1 2 4] [fs::fvf::fingers 3 2 4]
} -result {2 3 1 80 84 4}

test fvfsize-number {sizes on the 5 nm grid without trailing zeros} -body {
    lmap value {160.0 4.4 3.55 0.9 12.0 1.8 2.0024 2.0026} {fs::fvf::number $value}
} -result {160 4.4 3.55 0.9 12 1.8 2 2.005}

# NETLIST
proc string_sizes {count} {
    set device {model sky130_fd_pr__nfet_01v8 w 2.0 l 1.0 nf 1}
    dict create devices [dict create follower $device source $device feedback $device mirror $device load $device] \
        string [dict create count $count l 0.9 finger 1.8 nf 1]
}

test fvfsize-string-nets {strings of 2 and 6 run from s1a through mid to s1b, the b half mirrored} -body {
    lmap count {2 6} {
        set read [fs::netlist::parse_cell [fs::fvf::cell_text [string_sizes $count] "* string"] ota_degen_core string]
        set nets {}
        dict for {name device} [dict get $read devices] {
            if {[string match xdeg* $name]} {
                lappend nets "$name [lindex $device 0]-[lindex $device 2]"
            }
        }
        set nets
    }
} -result {{{xdega1 s1a-mid} {xdegb1 mid-s1b}} {{xdega1 s1a-da1} {xdega2 da1-da2} {xdega3 da2-mid} {xdegb3 mid-db2} {xdegb2 db2-db1} {xdegb1 db1-s1b}}}

# TUNING ROOM
proc room_of {rows} {
    set table [dict create]
    foreach {corner end margin} $rows {
        dict set table $corner $end [dict create vdeg [expr {$margin eq "" ? "" : 0.5}] margin $margin \
            error [expr {$margin eq "" ? "Gm stays above" : ""}]]
    }
    return $table
}

test fvfsize-room-least {the least room is found in either order, and a failed tuning is least of all} -body {
    list [fs::fvf::least_room [room_of {tt low 0.3 ss high 0.1 ff low 0.2}]] \
        [fs::fvf::least_room [room_of {ff low 0.2 ss high 0.1 tt low 0.3}]] \
        [fs::fvf::least_room [room_of {tt low 0.3 ss high "" ff low -0.1}]] \
        [catch {fs::fvf::least_room {}} message] $message
} -result {{0.1 ss high} {0.1 ss high} {{} ss high} 1 {no tuning room to judge}}

test fvfsize-roomier {more room wins in either order, and no room never does} -body {
    list [fs::fvf::roomier {0.2 tt low} {0.1 ss high}] [fs::fvf::roomier {0.1 ss high} {0.2 tt low}] \
        [fs::fvf::roomier {{} tt low} {-0.5 ss high}] [fs::fvf::roomier {-0.5 ss high} {{} tt low}]
} -result {1 0 0 1}

# MISSES
proc run_of {hd3 sigmas} {
    set corners [dict create]
    foreach {corner db sigma} [concat {*}[lmap {corner db} $hd3 sigma $sigmas {list $corner $db $sigma}]] {
        dict set corners $corner [dict create hd3 [expr {10 ** ($db / 20.0)}] hd3_db $db offset_sigma $sigma]
    }
    dict create corners $corners worst [fs::fvf::worst $corners]
}

test fvfsize-misses-edges {HD3, room and offset each just past the limit miss, and just inside do not} -body {
    set room [dict create least {0.001 ss high}]
    set short [dict create least {-0.001 ff low}]
    set inside [run_of {tt -60 ss -50.01 ff -55} {2.3e-3 2.33e-3 2.2e-3}]
    set past [run_of {tt -60 ss -49.99 ff -55} {2.3e-3 2.34e-3 2.2e-3}]
    list [fs::fvf::misses {hd3 -50.0} $inside $room] [fs::fvf::misses {hd3 -50.0} $past $short] \
        [fs::fvf::misses {hd3 -50.0} $inside [dict create least {{} tt low}]]
} -result {{} {{HD3 -49.99 dB at ss against -50.00 dB} {the low end of the window at ff is 1 mV short of room} {offset 3 sigma 7.02 mV at ss against 7 mV}} {{no vdeg tunes the low end of the window at tt}}}

# KEPT DESIGNS
test fvfsize-store-roundtrip {a kept design reads back exactly, doubles included} -body {
    set design [dict create topology basic value [expr {1.0 / 3.0}] tiny 1e-300 text "two words"]
    fs::store::keep ota_basic $design
    set back [fs::design ota basic]
    list [expr {$back eq $design}] [expr {[dict get $back value] == 1.0 / 3.0}]
} -result {1 1}

test fvfsize-store-bad {a missing, empty, garbled or foreign kept file is refused} -body {
    set path [fs::store::path ota_adaptive]
    file delete $path
    set answers [list [catch {fs::design ota adaptive} message] $message]
    foreach text [list "" "# other\n{topology adaptive}\n" "$fs::store::title\n\{topology adaptive\n" \
            "$fs::store::title\n{topology crossed}\n" "$fs::store::title\n{a b c}\n"] {
        write_text $path $text
        catch {fs::design ota adaptive} message
        lappend answers [string map [list $path FILE] $message]
    }
    file delete $path
    set answers
} -result {1 {ota adaptive is not sized: run fs::size ota -topology adaptive first} {FILE:1: not a design kept by fs::size} {FILE:1: not a design kept by fs::size} {FILE: the design is not one Tcl dict} {FILE: the design is not ota_adaptive} {FILE: the design is not one Tcl dict}}

test fvfsize-design-bad {fs::design of another block or an unknown topology} -body {
    list [catch {fs::design filter degen} a] $a [catch {fs::design ota folded} b] $b
} -result {1 {unknown block 'filter' (known: ota)} 1 {unknown topology 'folded' (known: basic, crossed, degen, adaptive)}}

# AGAINST NGSPICE
# The feedback device as sized, in whole fingers of the tabled width at the gate the
# tables give for I_B, must carry I_B at the tables' gm/ID in ngspice's own
# operating point.
test fvfsize-feedback-ngspice {M2 as sized carries I_B within 2 % at its tabled gm/ID within 2 % in ngspice} -body {
    set sizes [fs::fvf::sizes {gm 1e-4 vin_pk 0.1} [fs::fvf::choices {} {lmin 1.0}]]
    set feedback [dict get $sizes devices feedback]
    set figures [fs::ngspice::run [file join $scratch feedback] [file join $cases device_op.sp] \
        [dict merge [fs::ngspice::corner tt] [list w [dict get $feedback w] l [dict get $feedback l] \
        nf [dict get $feedback nf] vgs [format %.6f [dict get $feedback vgs]] vds [format %.6f [dict get $feedback vds]]]]]
    set id [dict get $figures id]
    set gm_id [expr {[dict get $figures gm] / $id}]
    list [expr {abs($id / [dict get $sizes ib] - 1) < 0.02}] [expr {abs($gm_id / [dict get $feedback gm_id] - 1) < 0.02}] \
        [format "I_D %.3f uA, gm/ID %.2f against %.2f" [expr {$id * 1e6}] $gm_id [dict get $feedback gm_id]]
} -match glob -result {1 1 *}

cleanupTests
