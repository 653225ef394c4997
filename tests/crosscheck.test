package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases crosscheck]
set scratch [file join $root build tests crosscheck]
file delete -force $scratch
file mkdir $scratch

proc crosscheck {name args} {
    global root cases
    set status [catch {exec tclsh [file join $root benches crosscheck.tcl] {*}$args [file join $cases $name] 2>@1} output]
    return [list $status $output]
}

proc problems {output} {
    lsearch -all -inline -regexp [split $output \n] {^crosscheck: .* (beyond|differs)}
}

# Every compared figure of the four benches, as the past cases must name them
set compared {
    {core_gm tt} {vdeg_v gm_us gm_phase_deg idd_ua iout_cm_ua}
    {core_hd3 tt} {vdeg_v gm_us fft_points fundamental_ua hd3_db}
    {core_tune tt} {vdeg_80_v room_80_v gm_80_us vdeg_121_v room_121_v gm_121_us}
    {mismatch_core tt_sample_10001} {vdeg_v gm_us gm_1meg_us io_zero_na psrr_db vos_mv iout_cm_null_ua}
}
set expected {}
dict for {run names} $compared {
    foreach name $names {
        lappend expected "[join $run] $name"
    }
}

# AGREEMENT
test crosscheck-agree {equal forms of core_hd3 agree} -body {
    lassign [crosscheck agree -benches core_hd3] status output
    list $status [string match "*crosscheck: 5 figures agree" $output]
} -result {0 1}

test crosscheck-agree-all {the same folder fails when the other three benches are asked for} -body {
    lassign [crosscheck agree] status output
    list $status [regexp -all {no runs of (core_gm|core_tune|mismatch_core) or } $output]
} -result {1 3}

# LIMITS
# Every compared figure of every bench moved by 0.999 or 1.001 of its limit, with
# the iteration counts and the ripple transconductance moved as well.
foreach {name sign} {up {} down -} {
    test crosscheck-inside-$name "every figure ${sign}0.999 of its limit agrees" -body {
        lassign [crosscheck inside_$name] status output
        list $status [string match "*crosscheck: [llength $expected] figures agree" $output]
    } -result {0 1}

    test crosscheck-past-$name "every figure ${sign}1.001 of its limit fails by name" -body {
        lassign [crosscheck past_$name] status output
        set named {}
        foreach line [problems $output] {
            regexp {^crosscheck: (\S+ \S+ \S+) } $line -> run
            lappend named $run
        }
        list $status [expr {[lsort $named] eq [lsort $expected] ? "all named" : $named}]
    } -result {1 {all named}}
}

# FAILURES
foreach {name pattern} {
    missing "*core_hd3 tt hd3_db missing from core_hd3_sparse*"
    garbled "*unparsed figure: hd3_db = -59.7x36*"
    error "*core_hd3/tt/run.log: doAnalyses: TRAN:  Timestep too small*"
    unknown "*core_hd3 tt slew_v_per_us is a figure with no rule*"
    sparse_absent "*no runs of core_hd3_sparse under*"
    klu_absent "*core_hd3/tt/run.log: no log*"
    wrong_solver "*core_hd3_sparse/tt/run.log names no solver, not SPARSE alone*"
    points "*core_hd3/ss has no run of core_hd3_sparse beside it*"
    empty "*no runs of core_hd3 or core_hd3_sparse under*"
    absent "*no runs of core_hd3 or core_hd3_sparse under*"
} {
    test crosscheck-$name "a folder '$name' fails with its reason" -body {
        lassign [crosscheck $name -benches core_hd3] status output
        list $status [string match $pattern $output] [string match "*crosscheck: FAIL*" $output]
    } -result {1 1 1}
}

test crosscheck-no-bench {an empty list of benches fails} -body {
    lassign [crosscheck agree -benches {}] status output
    list $status [string match "*no bench to compare*" $output]
} -result {1 1}

test crosscheck-no-rules {a bench without rules fails} -body {
    lassign [crosscheck agree -benches core_margins] status output
    list $status [string match "*core_margins has no rules here*" $output]
} -result {1 1}

test crosscheck-reader {the reader returns both forms' logs, figures and errors} -body {
    set rows [fs::measure::forms [file join $cases error] core_hd3 core_hd3_sparse]
    lassign [lindex $rows 0] point klu sparse
    list [llength $rows] $point [dict get [lindex $klu 1] hd3_db] [llength [lindex $klu 2]] [llength [lindex $sparse 2]]
} -result {1 tt -59.7436 1 0}

# SPARSE FORMS
# make's recipe on stand-in decks, each in a scratch copy of benches/
proc sparse_form {deck} {
    global root scratch
    set dir [file join $scratch [file rootname [file tail $deck]]]
    file mkdir [file join $dir benches]
    file copy -force $deck [file join $dir benches]
    set target build/sparse/[file rootname [file tail $deck]]_sparse.sp
    set status [catch {exec make -s -C $dir -f [file join $root Makefile] $target 2>@1} output]
    return [list $status [file exists [file join $dir $target]] $dir]
}

test crosscheck-form {the committed core_hd3 loses its klu line and nothing else} -body {
    lassign [sparse_form [file join $root benches core_hd3.sp]] status written dir
    set fh [open [file join $dir build sparse core_hd3_sparse.sp]]
    set lines [split [read $fh] \n]
    close $fh
    set fh [open [file join $root benches core_hd3.sp]]
    set source [split [read $fh] \n]
    close $fh
    set kept [lsearch -all -inline -not -exact [lrange $source 1 end] ".option klu pivrel=0.1"]
    list $status $written [string match "*made by make from core_hd3.sp without its .option klu line*" [lindex $lines 0]] \
        [expr {[lrange $lines 1 end] eq $kept}]
} -result {0 1 1 1}

foreach {name why} {
    two_lines "two klu lines"
    none "no klu line"
    options "a second request for KLU as .options KLU"
    control "a second request for KLU in the control section"
} {
    test crosscheck-form-$name "a deck with $why is refused and leaves no form" -body {
        lrange [sparse_form [file join $cases decks $name.sp]] 0 1
    } -result {1 0}
}

cleanupTests
