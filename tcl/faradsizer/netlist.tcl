namespace eval fs::netlist {
    variable finger 2.0            ;# um, the finger width the tables were swept at
    variable grid 0.005            ;# um, manufacturing grid
}

proc fs::netlist::template {kit topology} {
    set folder [file join $fs::root templates $kit]
    if {![file isdirectory $folder]} {
        error "no templates for kit '$kit' (templates/$kit)"
    }
    set path [file join $folder $topology.spice]
    if {![file readable $path]} {
        error "no template for topology '$topology' of kit '$kit' (templates/$kit/$topology.spice)"
    }
    return $path
}

# Total width and finger count: fingers near the tables' own width, each on the grid
proc fs::netlist::fingers {width} {
    variable finger
    variable grid
    if {![string is double -strict $width] || !($width > 0.0) || $width == Inf} {
        error "width '$width' um is not a positive size"
    }
    set count [expr {max(1, int(round($width / $finger)))}]
    set each [expr {max($grid, round($width / $count / $grid) * $grid)}]
    return [list [format %.3f [expr {$count * $each}]] $count]
}

# The template's values from a sizes dict of pass 2. Degen without degeneration
# devices is the basic pair.
proc fs::netlist::values {sizes} {
    set topology [dict get $sizes topology]
    set widths [dict get $sizes widths]
    if {$topology eq "degen" && ![dict exists $widths m3]} {
        set topology basic
    }
    set values [dict create l [format %g [dict get $sizes length]]]
    dict for {name width} $widths {
        lassign [fingers $width] total count
        dict set values ${name}_w $total
        dict set values ${name}_nf $count
    }
    set side [dict get $sizes ip]
    switch -- $topology {
        basic {
            dict set values tail [format %.6g [expr {2.0 * $side}]]
        }
        crossed {
            dict set values tail1 [format %.6g [expr {2.0 * $side}]]
            dict set values tail2 [format %.6g [expr {2.0 * [dict get $sizes ip2]}]]
        }
        degen {
            dict set values side [format %.6g $side]
        }
        adaptive {
            dict set values shift [format %.6f [expr {[dict get $sizes vg0] - [dict get $sizes vcm]}]]
        }
    }
    return [list $topology $values]
}

# TEXT with every @name@ replaced; a name without a value is an error naming the line
proc fs::netlist::fill {text values source} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach name [regexp -all -inline -- {@[A-Za-z0-9_]+@} $line] {
            set key [string trim $name @]
            if {![dict exists $values $key]} {
                error "$source:$number: no value for $name"
            }
        }
        set map {}
        dict for {key value} $values {
            lappend map @$key@ $value
        }
        lappend lines [string map $map $line]
    }
    return [join $lines \n]
}

# Write the filled template of SIZES to PATH
proc fs::netlist::write {sizes path} {
    lassign [values $sizes] topology values
    set source [template [dict get $sizes kit] $topology]
    set fh [open $source]
    set text [read $fh]
    close $fh
    set text [fill $text $values [string map [list $fs::root/ {}] $source]]
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# READER
# The ports and MOS instances of one .subckt: returns a dict with ports (in order)
# and devices, instance -> {drain gate source bulk model w l nf line}, sizes in um.
# Continuation lines join their instance, and errors name the file and the line.
proc fs::netlist::read_cell {path cell} {
    return [parse_cell [text_of $path] $cell $path]
}

proc fs::netlist::text_of {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# The cell CELL of netlist TEXT; PATH names it in errors
proc fs::netlist::parse_cell {text cell path} {
    set lines [split $text \n]

    # Logical lines, each with the number of its first physical line
    set logical {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {![llength $logical]} {
                error "$path:$number: a continuation line with nothing to continue"
            }
            lset logical end 1 "[lindex $logical end 1] $rest"
            continue
        }
        lappend logical [list $number $line]
    }

    set ports ""
    set devices [dict create]
    set ended 0
    foreach entry $logical {
        lassign $entry number line
        regsub {\$.*$} $line {} line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set first [lindex $words 0]
        if {$ports eq ""} {
            if {$first eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                set ports [lrange $words 2 end]
                if {![llength $ports]} {
                    error "$path:$number: .subckt $cell has no ports"
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set ended 1
            break
        }
        if {[string index $first 0] ne "x"} {
            error "$path:$number: '[string trim $line]' is not a MOS instance of the sizer's kit"
        }
        if {[llength $words] < 6} {
            error "$path:$number: '[string trim $line]' has fewer than four nets and a model"
        }
        if {[dict exists $devices $first]} {
            error "$path:$number: $first a second time"
        }
        lassign [lrange $words 1 5] drain gate source bulk model
        set sizes [dict create nf 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=(.+)$} $word -> key value]} {
                error "$path:$number: '$word' is not a parameter"
            }
            if {$key ni {w l nf}} {
                error "$path:$number: $first has $key, which the sizer does not read"
            }
            if {![fs::number $value] || !($value > 0)} {
                error "$path:$number: $first has $key = '$value', not a positive number"
            }
            dict set sizes $key $value
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "$path:$number: $first has no $key"
            }
        }
        set fingers [dict get $sizes nf]
        if {![string is integer -strict $fingers]} {
            error "$path:$number: $first has nf = '$fingers', not a whole number"
        }
        dict set devices $first [list $drain $gate $source $bulk $model \
            [expr {double([dict get $sizes w])}] [expr {double([dict get $sizes l])}] $fingers $number]
    }
    if {$ports eq ""} {
        error "$path: no .subckt $cell"
    }
    if {!$ended} {
        error "$path: .subckt $cell has no .ends"
    }
    if {![dict size $devices]} {
        error "$path: .subckt $cell holds no instance"
    }
    return [dict create ports $ports devices $devices]
}
