package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "PYTHON_EXE-not-set"}]

# Returns "STATUS: LAST LINE" of a script run under $PYTHON_EXE
proc verdict {script args} {
    global root python
    set status 0
    if {[catch {exec $python [file join $root {*}$script] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return "$status: [lindex [split [string trimright $output \n] \n] end]"
}

test gdscheck-crash {a check that crashes exits 3 and fails} -body {
    verdict {tests cases crashing_check.py} any.gds
} -result {3: crashing: FAIL check stopped: ZeroDivisionError: division by zero}

test gdscheck-usage {a missing argument exits 2 and fails} -body {
    verdict {checks original.py}
} -match glob -result {2: original: FAIL the following arguments are required: gds}

cleanupTests
