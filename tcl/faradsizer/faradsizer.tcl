package require Tcl 8.6

namespace eval fs {
    variable home [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $home .. ..]]
}

# A plain decimal number; Tcl's own test would also take Inf, NaN and hex
proc fs::number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

source [file join $fs::home ngspice.tcl]
source [file join $fs::home tables.tcl]
source [file join $fs::home measure.tcl]
source [file join $fs::home headroom.tcl]
source [file join $fs::home mismatch.tcl]
source [file join $fs::home tuning.tcl]
source [file join $fs::home fit.tcl]
source [file join $fs::home lawfit.tcl]
source [file join $fs::home squarelaw.tcl]
source [file join $fs::home solve.tcl]
source [file join $fs::home pass2.tcl]
source [file join $fs::home fvf.tcl]
source [file join $fs::home fvfsize.tcl]
source [file join $fs::home size.tcl]
source [file join $fs::home netlist.tcl]
source [file join $fs::home notch.tcl]
source [file join $fs::home bench.tcl]
source [file join $fs::home stage.tcl]
source [file join $fs::home compare.tcl]
source [file join $fs::home chapter.tcl]

package provide faradsizer 0.1
