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
