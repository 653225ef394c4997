set layout_dir [file dirname [file normalize [info script]]]
foreach part {route devices guard centroid} {
    source [file join $layout_dir $part.tcl]
}

set cell ota_degen_core
set supplies {vdd vss}
set pair_gates {inp inn}

# NETLIST
proc read_subckt {path name} {
    if {![file readable $path]} {error "no netlist $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    foreach raw [split $text \n] {
        set line [string tolower [string trim $raw]]
        regsub {\s[$;].*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {error "$path: continuation before any line"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word]} {error "$path: parameters on .subckt $name are not read"}
                    lappend ports $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {set inside 0; continue}
        if {[string index $first 0] ne "x"} {error "$path: cannot draw the line '$line'"}
        if {[llength $words] < 6} {error "$path: short instance line '$line'"}
        lassign $words device drain gate source body model
        layout::device_kind $model
        set values [dict create nf 1 m 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=([0-9.eE+-]+)$} $word -> key value] || ![string is double -strict $value]} {
                error "$path: cannot read '$word' on $device"
            }
            dict set values $key [expr {double($value)}]
        }
        foreach key [dict keys $values] {
            if {$key ni {w l nf m}} {error "$path: $device has parameter $key, which the layout does not draw"}
        }
        if {![dict exists $values w] || ![dict exists $values l]} {error "$path: $device lacks w or l"}
        lappend devices [dict merge $values [dict create name $device drain $drain gate $gate \
            source $source body $body model $model]]
    }
    if {!$found} {error "$path: no .subckt $name"}
    if {$inside} {error "$path: .subckt $name has no .ends"}
    if {[llength $devices] == 0} {error "$path: .subckt $name holds no device"}
    return [dict create ports $ports devices $devices]
}

# FINGERS
# Fingers of about 2 um, as the tables are swept. w is the width of all nf fingers.
# With neither nf nor m the count is the multiple of step whose finger width lies
# nearest 2 um, within 1.8 to 2.6 um.
proc finger_split {device {step 1}} {
    dict with device {
        if {$nf != round($nf) || $m != round($m) || $nf < 1 || $m < 1} {
            error "$name: nf and m must be whole numbers"
        }
        if {$nf > 1 || $m > 1} {
            set fingers [expr {int($nf * $m)}]
            set finger_w [expr {double($w) / $nf}]
            if {$fingers % $step != 0} {error "$name: $fingers fingers is not a multiple of $step"}
        } else {
            set finger_w ""
            for {set count $step} {$count <= $step * 100} {incr count $step} {
                set width [expr {double($w) / $count}]
                if {$width < 1.8} break
                if {$width > 2.6} continue
                if {$finger_w eq "" || abs($width - 2.0) < abs($finger_w - 2.0)} {
                    set fingers $count
                    set finger_w $width
                }
            }
            if {$finger_w eq ""} {
                error "$name: w = $w um splits into no multiple of $step fingers of 1.8 to 2.6 um"
            }
        }
    }
    if {$finger_w < 1.8 || $finger_w > 2.6} {
        error "[dict get $device name]: finger width $finger_w um is outside 1.8 to 2.6 um"
    }
    set finger_w [expr {round($finger_w * 100) / 100.0}]
    if {abs($finger_w * $fingers - [dict get $device w] * [dict get $device m]) > 0.005 * $finger_w * $fingers} {
        error "[dict get $device name]: [dict get $device w] um does not split into fingers on the 0.01 um grid"
    }
    return [list $fingers $finger_w]
}

# PLAN
# The pair is found by its gates. Two more devices of one size that share their
# gate and one channel terminal are interdigitated in one array, ABBA where the
# finger count is even. Longer series strings are found first.
proc plan_devices {devices ports} {
    global pair_gates supplies
    set pair [dict create]
    set rest {}
    foreach device $devices {
        set kind [layout::device_kind [dict get $device model]]
        set step [expr {$kind eq "n" && [dict get $device gate] in $pair_gates ? 4 : 1}]
        lassign [finger_split $device $step] fingers finger_w
        dict set device fingers $fingers
        dict set device finger_w $finger_w
        set body [dict get $device body]
        if {$kind eq "n" && $body ne "vss"} {error "[dict get $device name]: nfet body on $body, not vss"}
        if {$kind eq "p" && $body ne "vdd"} {error "[dict get $device name]: pfet body on $body, not vdd"}
        set gate [dict get $device gate]
        if {$kind eq "n" && $gate in $pair_gates} {
            if {[dict exists $pair $gate]} {error "more than one device has its gate on $gate"}
            dict set pair $gate $device
        } else {
            lappend rest $device
        }
    }
    foreach gate $pair_gates {
        if {![dict exists $pair $gate]} {error "no nfet has its gate on $gate"}
    }
    set a [dict get $pair [lindex $pair_gates 0]]
    set b [dict get $pair [lindex $pair_gates 1]]
    foreach key {model finger_w l fingers} {
        if {[dict get $a $key] != [dict get $b $key]} {
            error "input pair differs in $key: [dict get $a $key] and [dict get $b $key]"
        }
    }
    if {[dict get $a fingers] % 4 != 0} {
        error "input pair has [dict get $a fingers] fingers a side; ABBA over BAAB needs a multiple of 4"
    }

    # a string takes the place of its first device in the netlist
    set arrays {}
    set used {}
    set names [lmap device $rest {dict get $device name}]
    set string_at [dict create]
    foreach string [series_strings $rest $devices $ports] {
        set members [dict get $string devices]
        lappend used {*}$members
        set first_index [lindex [lsort -integer [lmap name $members {lsearch -exact $names $name}]] 0]
        dict set string_at [lindex $names $first_index] $string
    }

    foreach first $rest {
        set first_name [dict get $first name]
        if {[dict exists $string_at $first_name]} {
            lappend arrays [dict get $string_at $first_name]
            continue
        }
        if {$first_name in $used} continue
        set partner ""
        foreach second $rest {
            set second_name [dict get $second name]
            if {$second_name eq $first_name || $second_name in $used} continue
            set same 1
            foreach key {model finger_w l fingers gate} {
                if {[dict get $first $key] ne [dict get $second $key]} {set same 0}
            }
            if {!$same} continue
            set first_ends [list [dict get $first drain] [dict get $first source]]
            set second_ends [list [dict get $second drain] [dict get $second source]]
            set shared {}
            foreach net $first_ends {
                if {$net in $second_ends} {lappend shared $net}
            }
            if {[llength [lsort -unique $shared]] != 1} continue
            if {[llength [lsort -unique $first_ends]] != 2 || [llength [lsort -unique $second_ends]] != 2} continue
            set partner $second
            set common [lindex $shared 0]
            break
        }
        if {$partner eq ""} {
            set mirror [mirror_partner $first $rest $used]
            if {$mirror ne ""} {
                lappend arrays [mirror_array $first $mirror]
                lappend used $first_name [dict get $mirror name]
                continue
            }
            lappend used $first_name
            set strips {}
            for {set j 0} {$j <= [dict get $first fingers]} {incr j} {
                lappend strips [dict get $first [expr {$j % 2 == 0 ? "source" : "drain"}]]
            }
            lappend arrays [dict create devices [list $first_name] model [dict get $first model] \
                w [dict get $first finger_w] l [dict get $first l] gate [dict get $first gate] strips $strips]
            continue
        }
        lappend used $first_name [dict get $partner name]
        set own_a [lindex [lsearch -all -inline -not -exact $first_ends $common] 0]
        set own_b [lindex [lsearch -all -inline -not -exact $second_ends $common] 0]
        set units [dict get $first fingers]
        if {$units % 2 == 1} {
            # An odd count cannot be split ABBA, so the drains alternate a, b, a, b
            # from one end of the array to the other.
            set strips {}
            for {set k 0} {$k <= $units} {incr k} {
                if {$k > 0} {lappend strips $common}
                lappend strips [expr {$k % 2 == 0 ? $own_a : $own_b}]
            }
        } else {
            set strips [list $common]
            for {set unit 0} {$unit < $units} {incr unit} {
                set letter [lindex {a b b a} [expr {$unit % 4}]]
                lappend strips [expr {$letter eq "a" ? $own_a : $own_b}] $common
            }
        }
        lappend arrays [dict create devices [list $first_name [dict get $partner name]] \
            model [dict get $first model] w [dict get $first finger_w] l [dict get $first l] \
            gate [dict get $first gate] strips $strips common $common]
    }
    return [dict create a $a b $b arrays $arrays]
}

# SERIES STRINGS
# Three or more single-finger devices of one model, size, gate and body, joined
# end to end by nets that no other terminal or port touches, share one diffusion
# in string order. Their inner strips get no pins, since the diffusion joins them.
proc series_strings {candidates devices ports} {
    set uses [dict create]
    foreach device $devices {
        foreach key {drain gate source body} {
            dict lappend uses [dict get $device $key] [list [dict get $device name] $key]
        }
    }
    set singles [dict create]
    foreach device $candidates {
        if {[dict get $device fingers] != 1 || [dict get $device drain] eq [dict get $device source]} continue
        dict set singles [dict get $device name] $device
    }

    # links through inner nets
    set links [dict create]
    dict for {net terminals} $uses {
        if {$net in $ports || [llength $terminals] != 2} continue
        lassign $terminals first second
        lassign $first name_a key_a
        lassign $second name_b key_b
        if {$key_a ni {drain source} || $key_b ni {drain source} || $name_a eq $name_b} continue
        if {![dict exists $singles $name_a] || ![dict exists $singles $name_b]} continue
        set same 1
        foreach key {model finger_w l gate body} {
            if {[dict get $singles $name_a $key] ne [dict get $singles $name_b $key]} {set same 0}
        }
        if {!$same} continue
        dict lappend links $name_a [list $net $name_b]
        dict lappend links $name_b [list $net $name_a]
    }

    # walks from the end met first in the netlist
    set strings {}
    set seen {}
    foreach device $candidates {
        set name [dict get $device name]
        if {$name in $seen || ![dict exists $links $name] || [llength [dict get $links $name]] != 1} continue
        set link_net [lindex [dict get $links $name] 0 0]
        set outer [expr {[dict get $device drain] eq $link_net ? [dict get $device source] : [dict get $device drain]}]
        set members {}
        set strips [list $outer]
        set inner {}
        while 1 {
            lappend members $name
            set current [dict get $singles $name]
            set far [expr {[dict get $current drain] eq $outer ? [dict get $current source] : [dict get $current drain]}]
            lappend strips $far
            set next ""
            foreach link [dict get $links $name] {
                lassign $link net other
                if {$net eq $far} {set next $other}
            }
            if {$next eq ""} break
            lappend inner $far
            set name $next
            set outer $far
        }
        lappend seen {*}$members
        if {[llength $members] < 3} continue
        lappend strings [dict create devices $members model [dict get $device model] \
            w [dict get $device finger_w] l [dict get $device l] gate [dict get $device gate] \
            strips $strips inner $inner series 1]
    }
    return $strings
}

# MIRRORS
# Two devices of the same finger that share gate and source, one of two fingers
# and the other of an even count, are drawn as one array: one finger of the
# smaller at each end and the larger between them, so that both centroids fall
# at the middle of the array.
proc mirror_partner {device devices used} {
    foreach other $devices {
        set name [dict get $other name]
        if {$name eq [dict get $device name] || $name in $used} continue
        set same 1
        foreach key {model finger_w l gate source} {
            if {[dict get $device $key] ne [dict get $other $key]} {set same 0}
        }
        if {!$same || [dict get $device drain] eq [dict get $other drain]} continue
        set counts [lsort -integer [list [dict get $device fingers] [dict get $other fingers]]]
        if {[lindex $counts 0] == 2 && [lindex $counts 1] > 2 && [lindex $counts 1] % 2 == 0} {
            return $other
        }
    }
    return ""
}

proc mirror_array {first second} {
    if {[dict get $first fingers] > [dict get $second fingers]} {
        lassign [list $first $second] second first
    }
    set source [dict get $first source]
    set strips [list [dict get $first drain]]
    for {set j 0} {$j <= [dict get $second fingers]} {incr j} {
        lappend strips [expr {$j % 2 == 0 ? $source : [dict get $second drain]}]
    }
    lappend strips [dict get $first drain]
    return [dict create devices [list [dict get $first name] [dict get $second name]] \
        model [dict get $first model] w [dict get $first finger_w] l [dict get $first l] \
        gate [dict get $first gate] strips $strips common $source mirror 1]
}

# DRAWING
proc draw_core {netlist} {
    global cell supplies
    set circuit [read_subckt $netlist $cell]
    set ports [dict get $circuit ports]
    foreach supply $supplies {
        if {$supply ni $ports} {error "$cell has no port $supply"}
    }
    set plan [plan_devices [dict get $circuit devices] $ports]

    set layout::top_cell ${cell}_parts
    load $layout::top_cell -silent
    set pins {}

    # input pair in its guard ring
    set a [dict get $plan a]
    set b [dict get $plan b]
    set pair [layout::centroid_pair [dict get $a model] [dict get $a finger_w] [dict get $a l] \
        [expr {[dict get $a fingers] / 4}] \
        [dict create gate [dict get $a gate] drain [dict get $a drain] source [dict get $a source]] \
        [dict create gate [dict get $b gate] drain [dict get $b drain] source [dict get $b source]] \
        0.0 0.0]
    lappend pins {*}[dict get $pair pins]
    set ring [dict get $pair ring]
    set drawn [list [size_summary [list [dict get $a name] [dict get $b name]] [dict get $a model] \
        [dict get $a finger_w] [dict get $a l] [dict get $a fingers] "common centroid with 4 dummies"]]

    # nfet row beside the pair, thick oxide at its far end
    set cursor [expr {[dict get $pair x2] + 1.0}]
    set nfet_left $cursor
    set top [dict get $pair y2]
    set nfets {}
    set thick {}
    foreach array [dict get $plan arrays] {
        set model [dict get $array model]
        if {[layout::device_kind $model] ne "n"} continue
        if {[layout::thick_oxide $model]} {
            lappend thick $array
        } else {
            lappend nfets $array
        }
    }
    set thick_left ""
    foreach array [concat $nfets $thick] {
        if {$thick_left eq "" && [layout::thick_oxide [dict get $array model]]} {set thick_left $cursor}
        set offset [layout::gate_contact_offset [dict get $array model]]
        set unpinned [expr {[dict exists $array inner] ? [dict get $array inner] : {}}]
        set geometry [layout::finger_array [dict get $array model] [dict get $array w] [dict get $array l] \
            [dict get $array strips] [dict get $array gate] [expr {$cursor + 0.43}] [expr {0.56 + $offset}] \
            bottom $unpinned]
        lappend pins {*}[dict get $geometry pins]
        set cursor [expr {[dict get $geometry x2] + 0.8}]
        set top [expr {max($top, [dict get $geometry far_y])}]
        lappend drawn [array_summary $array]
    }
    set right [expr {$cursor - 0.8}]

    # substrate ties under the row
    # Thick-oxide arrays get a thick-oxide tap of their own, so that the marker
    # grown round it merges with the one round their diffusion and also covers
    # the gate poly out to its contacts. Magic widens the marker round a narrow tap
    # by up to about 0.5 um, so the thin tap stops 0.8 um short of the thick one to
    # keep 0.18 um clear of the marker.
    set ties {}
    if {$thick_left eq ""} {
        if {$right > $nfet_left} {lappend ties [list ptap [expr {$nfet_left - 0.2}] [expr {$right + 0.2}]]}
    } else {
        if {$thick_left - 0.8 > $nfet_left} {
            lappend ties [list ptap [expr {$nfet_left - 0.2}] [expr {$thick_left - 0.8}]]
        }
        lappend ties [list mvptap $thick_left [expr {$right + 0.2}]]
    }
    foreach tie $ties {
        layout::tie_strip {*}$tie 0.0
    }

    # channel
    set nets {}
    foreach pin $pins {lappend nets [lindex $pin 0]}
    set pfets [lmap array [dict get $plan arrays] {
        expr {[layout::device_kind [dict get $array model]] eq "p" ? $array : [continue]}
    }]
    foreach array $pfets {
        lappend nets [dict get $array gate] {*}[dict get $array strips]
    }
    set nets [lsort -unique $nets]
    set channel_bottom [expr {$top + 0.5}]
    set channel_top [expr {$channel_bottom + [llength $nets] * $layout::track_pitch + 0.4}]

    # pfet row above the channel, in one n-well, ending over the nfet row and kept
    # clear of the pair's fan-out columns
    set pfet_width -0.8
    foreach array $pfets {
        set fingers [expr {[llength [dict get $array strips]] - 1}]
        set pfet_width [expr {$pfet_width + 0.43 + [layout::diffusion_width [dict get $array l] $fingers] + 0.8}]
    }
    set pfet_left [expr {max([dict get $pair x1] + 3.0, $right - $pfet_width)}]
    set cursor $pfet_left
    set row_y [expr {$channel_top + 0.6}]
    set gate_top $row_y
    foreach array $pfets {
        set geometry [layout::finger_array [dict get $array model] [dict get $array w] [dict get $array l] \
            [dict get $array strips] [dict get $array gate] [expr {$cursor + 0.43}] $row_y top]
        lappend pins {*}[dict get $geometry pins]
        set cursor [expr {[dict get $geometry x2] + 0.8}]
        set gate_top [expr {max($gate_top, [dict get $geometry gate_y] + 0.115)}]
        lappend drawn [array_summary $array]
    }
    set pfet_right [expr {$cursor - 0.8}]

    set left_edge -0.6
    set right_edge [expr {max($pfet_right, $right, [dict get $pair x2]) + 0.8}]
    set extents [dict create vss [list [expr {$left_edge + 0.3}]] vdd [list [expr {$right_edge - 0.3}]]]
    foreach port $ports {
        if {$port in $supplies} continue
        set x [first_pin_x $pins $port]
        if {$x ne ""} {dict lappend extents $port [expr {$x - 0.6}]}
    }
    set tracks [layout::channel_route $pins $nets $channel_top $extents]

    # supplies on metal 3
    set vdd_y [expr {$gate_top + 0.3 + 0.145}]
    if {[llength $pfets] > 0} {
        layout::tie_strip ntap [expr {$pfet_left - 0.2}] [expr {$pfet_right + 0.2}] $vdd_y
        layout::rect nwell [expr {$pfet_left - 0.5}] [expr {$row_y - 0.4}] \
            [expr {$pfet_right + 0.5}] [expr {$vdd_y + 0.5}]
        stacks_along [expr {$pfet_left - 0.2}] [expr {$pfet_right + 0.2}] $vdd_y
    }
    layout::rect m3 $left_edge -0.4 $right_edge 0.4
    layout::rect m3 $left_edge [expr {$vdd_y - 0.4}] $right_edge [expr {$vdd_y + 0.4}]
    lassign $ring ring_x1 ring_y1 ring_x2
    stacks_along $ring_x1 $ring_x2 $ring_y1
    foreach tie $ties {
        stacks_along [lindex $tie 1] [lindex $tie 2] 0.0
    }
    if {[dict exists $tracks vss]} {
        set x [expr {$left_edge + 0.3}]
        layout::via2 $x [dict get $tracks vss] h
        layout::rect m3 [expr {$x - 0.3}] -0.4 [expr {$x + 0.3}] [expr {[dict get $tracks vss] + 0.165}]
    }
    if {[dict exists $tracks vdd]} {
        set x [expr {$right_edge - 0.3}]
        layout::via2 $x [dict get $tracks vdd] h
        layout::rect m3 [expr {$x - 0.3}] [expr {[dict get $tracks vdd] - 0.165}] [expr {$x + 0.3}] $vdd_y
    }

    # port labels
    foreach port $ports {
        if {$port eq "vss"} {
            layout::port_label vss m3 [expr {$left_edge + 1.0}] 0.0
        } elseif {$port eq "vdd"} {
            layout::port_label vdd m3 [expr {$left_edge + 1.0}] $vdd_y
        } elseif {[dict exists $tracks $port]} {
            layout::port_label $port m2 [expr {[first_pin_x $pins $port] - 0.45}] [dict get $tracks $port]
        } else {
            error "port $port reaches no device"
        }
    }
    return $drawn
}

proc first_pin_x {pins net} {
    set xs [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
    if {[llength $xs] == 0} {return ""}
    return [lindex [lsort -real $xs] 0]
}

proc array_summary {array} {
    set fingers [expr {[llength [dict get $array strips]] - 1}]
    set names [dict get $array devices]
    if {[dict exists $array series]} {
        set strips [dict get $array strips]
        return [size_summary $names [dict get $array model] [dict get $array w] [dict get $array l] 1 \
            "one diffusion in series from [lindex $strips 0] to [lindex $strips end]"]
    }
    if {[dict exists $array mirror]} {
        set line "[join $names { }]: [dict get $array model] W [dict get $array w] L [dict get $array l]\
            nf 2 and [expr {$fingers - 2}], one array, [lindex $names 0] at both ends"
        append line [width_note [dict get $array model] [dict get $array w]]
        return $line
    }
    set each [expr {$fingers / [llength $names]}]
    if {[llength $names] == 1} {
        set how "one array"
    } elseif {$each == 1} {
        set how "one diffusion sharing [dict get $array common]"
    } else {
        set how "interdigitated, sharing [dict get $array common]"
    }
    return [size_summary $names [dict get $array model] [dict get $array w] [dict get $array l] $each $how]
}

proc size_summary {names model w l fingers how} {
    set line "[join $names { }]: $model W $w L $l nf $fingers each, $how"
    append line [width_note $model $w]
    return $line
}

# The sizer's tables are swept at one finger width a model (tables/sky130/sweep.tcl)
proc width_note {model w} {
    set tabled [expr {[string match *nfet_03v3_nvt $model] ? 1.8 : 2.0}]
    if {abs($w - $tabled) > 1e-6} {
        return " (finger width is not the tabled [format %g $tabled] um)"
    }
    return ""
}

# Via stacks every 2 um from a metal 1 tap to the metal 3 rail over it
proc stacks_along {x1 x2 y} {
    set count [expr {max(1, int(($x2 - $x1 - 0.6) / 2.0) + 1)}]
    set step [expr {$count > 1 ? ($x2 - $x1 - 0.6) / ($count - 1) : 0}]
    for {set index 0} {$index < $count} {incr index} {
        layout::stack [expr {$x1 + 0.3 + $index * $step}] $y
    }
}

# OUTPUT
# Old outputs are removed first and the new ones are written to a side folder and
# moved in only when every step has passed, so a failed run leaves no GDS behind.
# Magic renames a cell after the path it is saved to, so it is saved from inside
# that folder.
proc write_outputs {out_dir} {
    global cell
    set partial [file join $out_dir partial]
    file delete -force $partial
    file mkdir $partial
    flatten $cell
    load $cell -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    set here [pwd]
    cd $partial
    set failed [catch {
        save $cell
        gds write $cell.gds
    } message]
    cd $here
    if {$failed} {error $message}
    foreach suffix {mag gds} {
        if {![file exists [file join $partial $cell.$suffix]]} {error "magic wrote no $cell.$suffix"}
    }
    file rename -force [file join $partial $cell.mag] [file join $out_dir $cell.mag]
    file rename -force [file join $partial $cell.gds] [file join $out_dir $cell.gds]
    file delete -force $partial
    return [expr {($x2 - $x1) * ($y2 - $y1) * $layout::grid * $layout::grid}]
}

# The netlist and output folder can be moved for trials with CORE_NETLIST and CORE_OUT.
set netlist designs/ota_degen/ota_degen_core.spice
if {[info exists env(CORE_NETLIST)]} {set netlist $env(CORE_NETLIST)}
set out_dir build/ota_degen_core
if {[info exists env(CORE_OUT)]} {set out_dir $env(CORE_OUT)}

if {[catch {
    foreach old [glob -nocomplain [file join $out_dir $cell.gds] [file join $out_dir $cell.mag]] {
        file delete $old
    }
    drc off
    set drawn [draw_core $netlist]
    set area [write_outputs $out_dir]
    foreach line $drawn {puts "drawn $line"}
    puts [format "area %.1f um2, written to %s" $area [file join $out_dir $cell.gds]]
} message]} {
    puts stderr "ota_degen_core.tcl: $message"
    exit 1
}
quit -noprompt
