namespace eval fs::mismatch {}

# The lines of one of the kit's model files, by default under continuous/
proc fs::mismatch::kit_lines {path name} {
    if {$path eq ""} {
        set path [file join [fs::ngspice::pdk_root] sky130A libs.tech combined continuous $name]
    }
    if {![file readable $path]} {
        error "no kit file $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    return [list $path $lines]
}

# KIT CONSTANTS
# The threshold matching constants sw_mm_vth0_* of the kit's models_global.spice, in V um
proc fs::mismatch::constants {{path ""}} {
    lassign [kit_lines $path models_global.spice] path lines
    set constants [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\+\s*(sw_mm_vth0_\w+)\s*=\s*(\S+)} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "$path:$number: $name is '$value', not a number"
        }
        dict set constants $name $value
    }
    if {![dict size $constants]} {
        error "$path holds no sw_mm_vth0 constant"
    }
    return $constants
}

# DEVICE EXPRESSIONS
# The swx_vth and delvto expressions of one model's subcircuit in models_fet.spice
proc fs::mismatch::expressions {model {path ""}} {
    lassign [kit_lines $path models_fet.spice] path lines
    set inside 0
    set found [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $model}]
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} break
        foreach key {swx_vth delvto} {
            if {[regexp "^\\+\\s*$key\\s*=\\s*\\{(.*)\\}\\s*\$" $line -> body]} {
                dict set found $key $body
            }
        }
    }
    if {![dict exists $found delvto]} {
        error "$path: no delvto for $model"
    }
    return $found
}

# THRESHOLD SIGMA
# The sigma of one device's threshold in V, as the kit's delvto draws it: the
# coefficient of its AGAUSS term, with w and l in um as the netlists give them.
# Every other kit parameter is taken as zero, since it only shifts the mean.
proc fs::mismatch::sigma_vt {model w l {constants ""} {fets ""}} {
    foreach {name value} [list w $w l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$model: $name = '$value' is not a positive size"
        }
    }
    if {$constants eq ""} {
        set constants [constants]
    }
    set found [expressions $model $fets]
    set text [dict get $found delvto]
    if {[dict exists $found swx_vth]} {
        set text [string map [list swx_vth "([dict get $found swx_vth])"] $text]
    }
    if {![string match *AGAUSS* $text]} {
        error "$model: its delvto draws no mismatch"
    }
    set values [list w $w l $l mult 1 mismatch_factor 1 MC_MM_SWITCH 1]
    set drawn {}
    foreach gauss {0 1} {
        set body [regsub -all {AGAUSS\(0,1\.0,1\)} $text $gauss]
        set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $body]]
        set map {}
        foreach name $names {
            if {$name eq "sqrt"} continue
            if {[dict exists $values $name]} {
                lappend map $name [dict get $values $name]
            } elseif {[dict exists $constants $name]} {
                lappend map $name [dict get $constants $name]
            } elseif {[string match sw_mm_* $name]} {
                error "$model: no constant $name in the kit"
            } else {
                lappend map $name 0
            }
        }
        foreach {name value} $map {
            regsub -all "\\m$name\\M" $body "($value)" body
        }
        if {[catch {expr $body} value]} {
            error "$model: cannot evaluate delvto '$body': $value"
        }
        lappend drawn $value
    }
    set sigma [expr {abs([lindex $drawn 1] - [lindex $drawn 0])}]
    if {$sigma == 0} {
        error "$model: its delvto draws no mismatch"
    }
    return $sigma
}

# GATE STEP
# A copy of the netlist with STEP volts in series with the gate of DEVICE in CELL
proc fs::mismatch::with_step {text cell device step} {
    set out {}
    set inside 0
    set done 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first eq $device} {
            if {[llength $words] < 6} {
                error "$device: short instance line '$line'"
            }
            set gate [lindex $words 2]
            set node ${device}_stepped_gate
            lappend out [join [lreplace $words 2 2 $node] " "]
            lappend out "v${device}_step $node $gate dc $step"
            incr done
            continue
        }
        lappend out $line
    }
    if {$done != 1} {
        error "$cell has $done devices named $device, not one"
    }
    return [join $out \n]
}

# SHARES
# rows are {device sensitivity sigma_vt}. Returns the hand sigma of the offset,
# the square root of the summed squares of sensitivity times sigma, and each
# device's share of the variance, largest first.
proc fs::mismatch::combine {rows} {
    if {![llength $rows]} {
        error "no device to combine"
    }
    set terms {}
    set total 0.0
    foreach row $rows {
        if {[llength $row] != 3} {
            error "row '$row' is not {device sensitivity sigma}"
        }
        lassign $row device sensitivity sigma
        foreach value [list $sensitivity $sigma] {
            if {![string is double -strict $value]} {
                error "$device: '$value' is not a number"
            }
        }
        if {$sigma < 0} {
            error "$device: negative sigma $sigma"
        }
        set term [expr {($sensitivity * $sigma) ** 2}]
        lappend terms [list $device $term]
        set total [expr {$total + $term}]
    }
    if {$total <= 0} {
        error "no device moves the offset"
    }
    set shares {}
    foreach pair [lsort -real -decreasing -index 1 $terms] {
        lappend shares [lindex $pair 0] [expr {[lindex $pair 1] / $total}]
    }
    return [dict create sigma [expr {sqrt($total)}] shares $shares]
}

# DEVICES
# Devices of one subcircuit: instance -> {model w l}, sizes in um
proc fs::mismatch::devices {path cell} {
    set devices [dict create]
    foreach words [fs::headroom::instance_lines $path $cell] {
        set device [lindex $words 0]
        set sizes [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(w|l)=(\S+)$} $word -> key value]} {
                if {![string is double -strict $value]} {
                    error "$path: $device has $key = '$value'"
                }
                dict set sizes $key $value
            }
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "$path: $device has no $key"
            }
        }
        dict set devices $device [list [lindex $words 5] [dict get $sizes w] [dict get $sizes l]]
    }
    return $devices
}

# SENSITIVITIES
# Runs DECK, which prints vos_mv, on NETLIST once as drawn and once for each device
# of CELL with STEP volts in series with its gate, every run in its own folder
# under DIR. Returns rows {device model w l sensitivity sigma_vt}, sensitivity in
# volts of offset per volt of gate step.
proc fs::mismatch::sensitivities {netlist cell deck point dir {jobs 2} {step 1e-3}} {
    set devices [devices $netlist $cell]
    set fh [open $netlist]
    set text [read $fh]
    close $fh

    file mkdir $dir
    set runs [list [file join $dir nominal]]
    fs::ngspice::prepare [lindex $runs 0] $deck $point [list $netlist]
    dict for {device sizes} $devices {
        set copy [file join $dir $device.spice]
        set out [open $copy w]
        puts $out [with_step $text $cell $device $step]
        close $out
        set run [file join $dir $device]
        fs::ngspice::prepare $run $deck $point [list $copy]
        lappend runs $run
    }
    set results [fs::ngspice::run_all $runs $jobs]
    set offsets [dict create]
    foreach run $runs {
        lassign [dict get $results $run] figures errors
        if {[llength $errors]} {
            error "ngspice run in $run failed: [join $errors {; }]"
        }
        dict set offsets [file tail $run] [expr {[fs::ngspice::figure $figures vos_mv $run] * 1e-3}]
    }

    set constants [constants]
    set rows {}
    dict for {device sizes} $devices {
        lassign $sizes model w l
        set sensitivity [expr {([dict get $offsets $device] - [dict get $offsets nominal]) / $step}]
        lappend rows [list $device $model $w $l $sensitivity [sigma_vt $model $w $l $constants]]
    }
    return $rows
}
