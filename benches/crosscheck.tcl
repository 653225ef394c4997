#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require faradsizer

# RULES
# abs holds KLU less Sparse within the limit, in the figure's own unit, rel holds
# it within the limit in % of Sparse, and equal asks for the same number. The
# phase limit is 0.1 % of Gm turned into an angle (0.057 deg). The common-mode
# currents are the small difference of two branch currents, so they are held to
# 0.1 % of one side's 18.4 uA and not to a share of themselves. io_zero_na is
# held to the current of 0.05 mV of offset at 100 uS.
set rules {
    core_gm {
        vdeg_v {abs 0.001 V}
        gm_us {rel 0.1}
        gm_phase_deg {abs 0.05 deg}
        idd_ua {rel 0.1}
        iout_cm_ua {abs 0.02 uA}
    }
    core_hd3 {
        vdeg_v {abs 0.001 V}
        gm_us {rel 0.1}
        fft_points {equal}
        fundamental_ua {rel 0.1}
        hd3_db {abs 0.3 dB}
    }
    core_tune {
        vdeg_80_v {abs 0.001 V}
        room_80_v {abs 0.001 V}
        gm_80_us {rel 0.1}
        vdeg_121_v {abs 0.001 V}
        room_121_v {abs 0.001 V}
        gm_121_us {rel 0.1}
    }
    mismatch_core {
        vdeg_v {abs 0.001 V}
        gm_us {rel 0.1}
        gm_1meg_us {rel 0.1}
        io_zero_na {abs 5 nA}
        psrr_db {abs 0.5 dB}
        vos_mv {abs 0.05 mV}
        iout_cm_null_ua {abs 0.02 uA}
    }
}

# NOT COMPARED
# Iteration counts can differ by a step on the way to the same figure. The ripple
# transconductance is held through psrr_db, which is gm_1meg_us over it.
set ignored {
    core_gm {tune_steps}
    core_hd3 {tune_steps}
    core_tune {tune_steps_80 tune_steps_121}
    mismatch_core {tune_steps null_steps gdd_na_per_v}
}

# ARGUMENTS
# Each folder is the --out folder of a signoff sim run of BENCH beside BENCH_sparse
set benches [dict keys $rules]
set folders {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "-benches" && $i + 1 < [llength $argv]} {
        set benches [lindex $argv [incr i]]
    } elseif {[string match -* $word]} {
        puts stderr "usage: tclsh benches/crosscheck.tcl ?-benches LIST? FOLDER ?FOLDER ...?"
        exit 2
    } else {
        lappend folders $word
    }
}
if {![llength $folders]} {
    puts stderr "usage: tclsh benches/crosscheck.tcl ?-benches LIST? FOLDER ?FOLDER ...?"
    exit 2
}

set problems {}
proc problem {text} {
    lappend ::problems "crosscheck: $text"
}

if {![llength $benches]} {
    problem "no bench to compare"
}

# The solver named by every 'Using ... as Direct Linear Solver' line of a log
proc solvers {log} {
    if {![file readable $log]} {
        return {}
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    set names {}
    foreach {line name} [regexp -all -inline -line {^Using (\S+).* as Direct Linear Solver} $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# COMPARISON
set table {}
set compared 0
foreach bench $benches {
    set sparse ${bench}_sparse
    if {![dict exists $rules $bench]} {
        problem "$bench has no rules here"
        continue
    }
    set holders {}
    foreach folder $folders {
        if {[file isdirectory [file join $folder spec $bench]] || [file isdirectory [file join $folder spec $sparse]]} {
            lappend holders $folder
        }
    }
    if {![llength $holders]} {
        problem "no runs of $bench or $sparse under [join $folders {, }]"
        continue
    }
    if {[llength $holders] > 1} {
        problem "$bench has runs under more than one folder: [join $holders {, }]"
        continue
    }
    if {[catch {fs::measure::forms [lindex $holders 0] $bench $sparse} rows]} {
        problem $rows
        continue
    }

    set bench_rules [dict get $rules $bench]
    set bench_ignored [dict get $ignored $bench]
    foreach name $bench_ignored {
        if {[dict exists $bench_rules $name]} {
            problem "$bench $name is both compared and not compared"
        }
    }
    foreach row $rows {
        lassign $row point klu_run sparse_run
        lassign $klu_run klu_log klu_figures errors
        foreach line $errors {
            problem "$bench $point: $klu_log: $line"
        }
        lassign $sparse_run sparse_log sparse_figures errors
        foreach line $errors {
            problem "$bench $point: $sparse_log: $line"
        }
        foreach {log wanted} [list $klu_log KLU $sparse_log SPARSE] {
            set used [solvers $log]
            if {[file readable $log] && $used ne $wanted} {
                set named [expr {[llength $used] ? "names [join $used { and }] as its solver" : "names no solver"}]
                problem "$bench $point: $log $named, not $wanted alone"
            }
        }

        set names [concat [dict keys $bench_rules] $bench_ignored]
        foreach name [lsort [concat [dict keys $klu_figures] [dict keys $sparse_figures]]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
        foreach name $names {
            set klu_value [expr {[dict exists $klu_figures $name] ? [dict get $klu_figures $name] : "-"}]
            set sparse_value [expr {[dict exists $sparse_figures $name] ? [dict get $sparse_figures $name] : "-"}]
            set difference -
            set limit -
            if {$name in $bench_ignored} {
                set state "not compared"
            } elseif {![dict exists $bench_rules $name]} {
                set state unknown
                problem "$bench $point $name is a figure with no rule"
            } elseif {$klu_value eq "-" || $sparse_value eq "-"} {
                set state missing
                set from [expr {$klu_value eq "-" && $sparse_value eq "-" ? "both forms"
                    : $klu_value eq "-" ? $bench : $sparse}]
                problem "$bench $point $name missing from $from"
            } else {
                lassign [dict get $bench_rules $name] kind bound unit
                set gap [expr {double($klu_value) - $sparse_value}]
                switch -- $kind {
                    abs {
                        set difference [format %.4g $gap]
                        set limit "$bound $unit"
                    }
                    rel {
                        if {$sparse_value == 0} {
                            set gap [expr {$gap == 0 ? 0.0 : Inf}]
                        } else {
                            set gap [expr {100 * $gap / abs(double($sparse_value))}]
                        }
                        set difference "[format %.4g $gap] %"
                        set limit "$bound %"
                    }
                    equal {
                        set bound 0
                        set difference [format %.4g $gap]
                        set limit 0
                    }
                }
                incr compared
                if {abs($gap) <= $bound} {
                    set state agree
                } elseif {$kind eq "equal"} {
                    set state APART
                    problem "$bench $point $name differs"
                } else {
                    set state APART
                    problem "$bench $point $name beyond $limit"
                }
            }
            lappend table [list $bench $point $name $klu_value $sparse_value $difference $limit $state]
        }
    }
}

# REPORT
set format "%-14s %-16s %-16s %12s %12s %12s %9s  %s"
puts [format $format bench point figure KLU Sparse difference limit state]
foreach line $table {
    puts [format $format {*}$line]
}
foreach line $problems {
    puts $line
}
if {[llength $problems]} {
    puts "crosscheck: FAIL, [llength $problems] [expr {[llength $problems] == 1 ? "problem" : "problems"}]"
    exit 1
}
puts "crosscheck: $compared figures agree"
