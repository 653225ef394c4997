namespace eval fs::headroom {}

# SHOW TABLES
# The operating point that ngspice prints with 'show all : vds vdsat id', between
# lines '==== NAME' that the deck echoes. Returns a dict NAME -> instance -> {vds vdsat id}
# for the devices below the bench's DUT, each named by its instance ('xm1a' or 'x12').
proc fs::headroom::read_show {path {dut xdut}} {
    if {![file readable $path]} {
        error "no ngspice log $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh

    set tables [dict create]
    set section ""
    set names {}
    set foreign 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^==== (\S+)\s*$} $line -> section]} {
            dict set tables $section [dict create]
            set names {}
            continue
        }
        if {$section eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key eq "device"} {
            # Sources, resistors and capacitors have no such parameters, and their
            # tables are passed over. MOS devices of the bench keep an empty name,
            # so that their columns are read and dropped.
            set names {}
            set foreign [expr {![regexp {^m\.} [lindex $words 1]]}]
            foreach word [lrange $words 1 end] {
                if {$foreign != ![regexp {^m\.} $word]} {
                    error "$path:$number: MOS devices and others share one table"
                }
                set instance ""
                regexp "^m\\.$dut\\.(\[^.\]+)\\." $word -> instance
                lappend names $instance
            }
        } elseif {$key in {vds vdsat id} && !$foreign} {
            if {![llength $names]} {
                error "$path:$number: $key before any device line"
            }
            set values [lrange $words 1 end]
            if {[llength $values] != [llength $names]} {
                error "$path:$number: [llength $values] values of $key for [llength $names] devices"
            }
            foreach instance $names value $values {
                if {![string is double -strict $value]} {
                    error "$path:$number: $key of [expr {$instance eq "" ? "a bench device" : $instance}] is '$value'"
                }
                if {$instance ne ""} {
                    dict set tables $section $instance $key $value
                }
            }
        }
    }
    if {![dict size $tables]} {
        error "$path holds no operating point table"
    }
    dict for {section table} $tables {
        if {![dict size $table]} {
            error "$path: section $section holds no device"
        }
        dict for {instance values} $table {
            foreach key {vds vdsat id} {
                if {![dict exists $values $key]} {
                    error "$path: section $section gives no $key for $instance"
                }
            }
        }
    }
    return $tables
}

# NETLIST
# The instance lines of one subcircuit, lower case, each a list of words, with
# continuation lines joined.
proc fs::headroom::instance_lines {path cell} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text

    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words]} continue
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        if {[string index $first 0] ne "x"} continue
        if {[llength $words] < 6} {
            error "$path: short instance line '$line'"
        }
        lappend lines $words
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    if {![llength $lines]} {
        error "$path: no instance of .subckt $cell"
    }
    return $lines
}

# Instances of one subcircuit: instance -> {drain gate source model}, with every net
# cut at the first '__', where the extracted netlist splits a net into its pieces.
proc fs::headroom::read_instances {path cell} {
    set instances [dict create]
    foreach words [instance_lines $path $cell] {
        set nets [lmap net [lrange $words 1 3] {regsub {__.*$} $net {}}]
        dict set instances [lindex $words 0] [list {*}$nets [lindex $words 5]]
    }
    return $instances
}

# ROLES
# Each device of the built netlist takes the role of the schematic device with
# the same model, gate and pair of channel nets. A device whose channel nets are
# one net and whose gate is on that net too is a dummy. Any other device that
# matches nothing is an error.
proc fs::headroom::roles {schematic built roles} {
    set keys [dict create]
    dict for {instance nets} $schematic {
        lassign $nets drain gate source model
        if {![dict exists $roles $instance]} {
            error "schematic device $instance has no role"
        }
        dict set keys [list $model $gate [lsort [list $drain $source]]] [dict get $roles $instance]
    }
    set result [dict create]
    dict for {instance nets} $built {
        lassign $nets drain gate source model
        set key [list $model $gate [lsort [list $drain $source]]]
        if {[dict exists $keys $key]} {
            dict set result $instance [dict get $keys $key]
        } elseif {$drain eq $source && $gate eq $drain} {
            dict set result $instance dummy
        } else {
            error "device $instance ($model, drain $drain, gate $gate, source $source) matches no schematic device"
        }
    }
    return $result
}

# MARGINS
# The least |V_DS| - |V_dsat| of the devices of each role in one table
proc fs::headroom::margins {table roles} {
    set least [dict create]
    dict for {instance role} $roles {
        if {$role in {dummy triode}} continue
        if {![dict exists $table $instance]} {
            error "no operating point for $instance ($role)"
        }
        set values [dict get $table $instance]
        set margin [expr {abs([dict get $values vds]) - abs([dict get $values vdsat])}]
        if {![dict exists $least $role] || $margin < [dict get $least $role]} {
            dict set least $role $margin
        }
    }
    return $least
}

# CORE SUMMARY
# From a log with trough and peak tables: for each point, the least margin of the
# current sources, mirrors and loads together, and of the followers and the
# feedback devices apart.
proc fs::headroom::core_summary {log assigned} {
    set tables [read_show $log]
    set summary [dict create]
    foreach point {trough peak} {
        if {![dict exists $tables $point]} {
            error "$log has no $point table"
        }
        set least [margins [dict get $tables $point] $assigned]
        foreach role {source mirror load follower feedback} {
            if {![dict exists $least $role]} {
                error "$log: no $role device in the $point table"
            }
        }
        dict set summary $point [dict create \
            headroom [expr {min([dict get $least source], [dict get $least mirror], [dict get $least load])}] \
            follower [dict get $least follower] feedback [dict get $least feedback]]
    }
    return $summary
}
