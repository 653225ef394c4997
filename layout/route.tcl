namespace eval layout {
    variable grid 0.005
    variable track_pitch 0.46
    variable column_pitch 0.40
    variable wire 0.26
}

# UNITS AND SHAPES
proc layout::i {value} {
    variable grid
    return "[expr {round($value / $grid)}]i"
}

proc layout::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc layout::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} {lassign [list $x1 $x2] x2 x1}
    if {$y2 < $y1} {lassign [list $y1 $y2] y2 y1}
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# Centres are snapped first, so that a via and its metals round alike
proc layout::centred {layer x y half_width half_height} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# VIAS
# Each metal overlaps its via by 0.03 um more along the named direction (h or v),
# which is the one-direction enclosure of via.5a and met2.5.
proc layout::via1 {x y {m1_dir v} {m2_dir h}} {
    centred via1 $x $y 0.13 0.13
    foreach {layer dir} [list m1 $m1_dir m2 $m2_dir] {
        if {$dir eq "h"} {
            centred $layer $x $y 0.16 0.13
        } else {
            centred $layer $x $y 0.13 0.16
        }
    }
}

proc layout::via2 {x y {m2_dir h}} {
    centred via2 $x $y 0.14 0.14
    if {$m2_dir eq "h"} {
        centred m2 $x $y 0.185 0.14
    } else {
        centred m2 $x $y 0.14 0.185
    }
    centred m3 $x $y 0.165 0.165
}

# Stack from a metal 1 strip up to a metal 3 rail
proc layout::stack {x y} {
    via1 $x $y h h
    via2 $x $y h
    centred m2 $x $y 0.185 0.16
}

proc layout::wire {layer x1 y1 x2 y2} {
    variable wire
    set half [expr {$wire / 2.0}]
    lassign [lmap value [list $x1 $y1 $x2 $y2] {snap $value}] x1 y1 x2 y2
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        error "wire from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

proc layout::port_label {net layer x y} {
    centred $layer $x $y 0.07 0.07
    box values [i $x] [i $y] [i $x] [i $y]
    label $net c $layer
}

# CHANNEL ORDER
# Pins are {net x y side}. A bottom pin is reached by metal 1 going up from y, a top
# pin by metal 1 coming down. Where a top pin and a bottom pin of two nets share a
# column, the top pin's net must get the higher track.
proc layout::channel_order {pins nets} {
    variable column_pitch
    set eps 0.001
    foreach net $nets {dict set above $net {}}
    foreach first $pins {
        lassign $first net_a x_a y_a side_a
        foreach second $pins {
            lassign $second net_b x_b y_b side_b
            if {$net_a eq $net_b} continue
            if {abs($x_a - $x_b) >= $column_pitch - $eps} continue
            if {$side_a eq $side_b} {
                error "pins of $net_a and $net_b at x = $x_a and $x_b share a column on the same side"
            }
            if {$side_a eq "top"} {
                dict lappend above $net_b $net_a
            }
        }
    }

    set order {}
    set left $nets
    for {set round 0} {$round < [llength $nets]} {incr round} {
        set picked ""
        foreach net $left {
            set blocked 0
            foreach higher [lsort -unique [dict get $above $net]] {
                if {[lsearch -exact $order $higher] < 0} {set blocked 1; break}
            }
            if {!$blocked} {set picked $net; break}
        }
        if {$picked eq ""} {
            error "channel has a cycle of column constraints among: $left"
        }
        lappend order $picked
        set left [lsearch -all -inline -not -exact $left $picked]
    }
    return $order
}

# CHANNEL ROUTE
# One metal 2 track a net, highest first from y_top; metal 1 drops from every pin.
# Extents add x positions a track must reach beyond its pins (a strap, an edge).
proc layout::channel_route {pins nets y_top {extents {}}} {
    variable track_pitch
    set order [channel_order $pins $nets]
    set tracks [dict create]
    set index 0
    foreach net $order {
        dict set tracks $net [expr {$y_top - 0.2 - $index * $track_pitch}]
        incr index
    }

    foreach net $order {
        set y [dict get $tracks $net]
        set xs {}
        foreach pin $pins {
            lassign $pin pin_net x
            if {$pin_net eq $net} {lappend xs $x}
        }
        if {[dict exists $extents $net]} {lappend xs {*}[dict get $extents $net]}
        if {[llength $xs] == 0} {error "net $net has no pin in the channel"}
        set xs [lsort -real $xs]
        set x_min [expr {[lindex $xs 0] - 0.16}]
        set x_max [expr {[lindex $xs end] + 0.16}]
        if {$x_max - $x_min < 0.6} {set x_max [expr {$x_min + 0.6}]}
        rect m2 $x_min [expr {$y - 0.13}] $x_max [expr {$y + 0.13}]
    }

    foreach pin $pins {
        lassign $pin net x y_pin side
        set y [dict get $tracks $net]
        if {$side eq "bottom"} {
            if {$y_pin > $y} {error "bottom pin of $net at ($x, $y_pin) lies above its track"}
            wire m1 $x $y_pin $x [expr {$y + 0.16}]
        } else {
            if {$y_pin < $y} {error "top pin of $net at ($x, $y_pin) lies below its track"}
            wire m1 $x [expr {$y - 0.16}] $x $y_pin
        }
        via1 $x $y v h
    }
    return $tracks
}
