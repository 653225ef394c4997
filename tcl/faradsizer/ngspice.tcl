namespace eval fs::ngspice {
    variable corners {
        tt {process tt vdd 1.80 temp 27}
        ss {process ss vdd 1.62 temp 100}
        ff {process ff vdd 1.98 temp -40}
        sf {process sf vdd 1.80 temp 27}
        fs {process fs vdd 1.80 temp 27}
    }
}

proc fs::ngspice::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc fs::ngspice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Write DIR/deck.sp from a deck body and a header for one point.
# POINT holds process, temp, an optional mismatch seed, and any .param values
# (vdd among them).
proc fs::ngspice::prepare {dir deck point {includes {}}} {
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    set fh [open $deck]
    set lines [split [read $fh] \n]
    close $fh
    file delete -force $dir
    file mkdir $dir

    set params {}
    dict for {key value} $point {
        if {$key ni {process temp seed}} {
            lappend params "$key=$value"
        }
    }
    set out [open [file join $dir deck.sp] w]
    puts $out [lindex $lines 0]
    puts $out ".lib \"[pdk_root]/sky130A/libs.tech/combined/sky130.lib.spice\" [dict get $point process]"
    foreach path $includes {
        puts $out ".include \"[file normalize $path]\""
    }
    puts $out ".temp [dict get $point temp]"
    # The kit's mismatch draws follow this seed; rndseed in .spiceinit does not reach them
    if {[dict exists $point seed]} {
        puts $out ".option seed=[dict get $point seed]"
    }
    if {[llength $params]} {
        puts $out ".param [join $params { }]"
    }
    puts $out [join [lrange $lines 1 end] \n]
    close $out

    # One thread a run
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ngbehavior=hsa"
    close $out
    return [file join $dir deck.sp]
}

# Figures printed as 'name = number', and the lines that void a run.
proc fs::ngspice::parse {log} {
    if {![file readable $log]} {
        return [list {} [list "no log $log"]]
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    set figures [dict create]
    set errors {}

    # Progress lines end in a carriage return, and the next message follows on the same line
    foreach line [split [string map {\r \n} $text] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {[string is double -strict $value] && ![string match -nocase *nan* $value]
                && ![string match -nocase *inf* $value]} {
                dict set figures $key $value
            } else {
                lappend errors "unparsed figure: [string trim $line]"
            }
        }
        if {[regexp -nocase {^\s*(error\M|.*\mfatal\M|.*measure.*fail|.*simulation interrupted|.*timestep too small)} $line]} {
            lappend errors [string trim $line]
        }
    }
    return [list $figures $errors]
}

# Cores this process may use, for a pool of one-thread runs
proc fs::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is entier -strict $count] || $count < 1} {
        return 2
    }
    return $count
}

# Run prepared decks, at most JOBS at once, each in its own folder.
# Returns a dict dir -> {figures errors}; a non-zero exit is an error.
proc fs::ngspice::run_all {dirs {jobs 2}} {
    variable pending
    variable results
    variable output
    array unset output
    set results [dict create]
    set queue $dirs
    set pending 0
    while {[llength $queue] || $pending} {
        while {$pending < $jobs && [llength $queue]} {
            set dir [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set command "cd '$dir' && ngspice -b deck.sp > run.log 2>&1; echo \$?"
            set fh [open [list | sh -c $command] r]
            fconfigure $fh -blocking 0
            set output($fh) ""
            fileevent $fh readable [list fs::ngspice::collect $dir $fh]
            incr pending
        }
        vwait fs::ngspice::pending
    }
    return $results
}

proc fs::ngspice::collect {dir fh} {
    variable pending
    variable results
    variable output
    append output($fh) [read $fh]
    if {![eof $fh]} {
        return
    }
    set status [string trim $output($fh)]
    unset output($fh)
    catch {close $fh}
    lassign [parse [file join $dir run.log]] figures errors
    if {$status ne "0"} {
        lappend errors "ngspice exit '$status'"
    }
    dict set results $dir [list $figures $errors]
    incr pending -1
}

# One deck at one point; errors name the run folder.
proc fs::ngspice::run {dir deck point {includes {}}} {
    prepare $dir $deck $point $includes
    lassign [dict get [run_all [list $dir] 1] $dir] figures errors
    if {[llength $errors]} {
        error "ngspice run in $dir failed: [join $errors {; }]"
    }
    return $figures
}

proc fs::ngspice::figure {figures name dir} {
    if {![dict exists $figures $name]} {
        error "ngspice run in $dir printed no '$name'"
    }
    return [dict get $figures $name]
}
