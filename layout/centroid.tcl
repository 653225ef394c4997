# INPUT PAIR
# Every net leaves on metal 2 over the ring's left side and drops to a metal 1
# column outside, so the ring's metal 1 stays closed. (x, y) is the left edge of
# those columns and the ring's bottom centreline.
proc layout::centroid_pair {model w l k a b x y} {
    if {$w < 1.8} {error "input pair: finger width $w um leaves no room for four tracks"}
    set gap 0.35
    set column_pitch 0.45
    set gate_offset [gate_contact_offset $model]
    set nets [list [dict get $a gate] [dict get $b gate] [dict get $a drain] \
        [dict get $b drain] [dict get $a source] [dict get $b source]]
    if {[llength [lsort -unique $nets]] != 6} {error "input pair nets are not six distinct nets: $nets"}

    # FAN-OUT COLUMNS
    set columns [dict create]
    set index 0
    foreach net $nets {
        dict set columns $net [expr {$x + 0.13 + $index * $column_pitch}]
        incr index
    }
    set ring_x1 [expr {$x + 0.13 + 5 * $column_pitch + 0.13 + 0.3 + 0.145}]

    # SLOTS
    set slot_width [diffusion_width $l $k]
    set dummy_width [diffusion_width $l 1]
    set row_x [expr {$ring_x1 + 0.145 + 0.4}]
    set slot_x {}
    set cursor [expr {$row_x + $dummy_width + $gap}]
    for {set slot 0} {$slot < 4} {incr slot} {
        lappend slot_x $cursor
        set cursor [expr {$cursor + $slot_width + $gap}]
    }
    set right_dummy_x $cursor
    set row_end [expr {$right_dummy_x + $dummy_width}]
    set ring_x2 [expr {$row_end + 0.4 + 0.145}]

    # ROWS
    # Row 2 sits below with its gates at the bottom, row 1 above with its gates on top.
    set gate_y2 [expr {$y + 0.145 + 0.3 + 0.61}]
    set row_y2 [expr {$gate_y2 + $gate_offset}]
    set row_y1 [expr {$row_y2 + $w + 0.6}]
    set gate_y1 [expr {$row_y1 + $w + $gate_offset}]
    set ring_y2 [expr {$gate_y1 + 0.61 + 0.3 + 0.145}]

    set rows [list \
        [list $row_y1 top $gate_y1 1 {a b b a}] \
        [list $row_y2 bottom $gate_y2 -1 {b a a b}]]
    set tracks [dict create]
    foreach row $rows {
        lassign $row row_y side gate_y sign order
        set middle [expr {$row_y + $w / 2.0}]
        set row_tracks [dict create \
            [dict get $a gate] [expr {$gate_y + $sign * 0.05}] \
            [dict get $b gate] [expr {$gate_y + $sign * 0.45}] \
            [dict get $a drain] [expr {$middle + $sign * 0.6}] \
            [dict get $b drain] [expr {$middle + $sign * 0.2}] \
            [dict get $a source] [expr {$middle - $sign * 0.2}] \
            [dict get $b source] [expr {$middle - $sign * 0.6}]]

        # dummies, gate, drain and source on the ring's metal 1
        foreach dummy_x [list $row_x $right_dummy_x] {
            fingers $model $w $l 1 $dummy_x $row_y $side
            rect m1 [expr {$dummy_x + 0.03}] $row_y [expr {$dummy_x + $dummy_width - 0.03}] \
                [expr {$gate_y + $sign * 0.115}]
        }
        rect m1 $ring_x1 $row_y [expr {$row_x + 0.03}] [expr {$row_y + $w}]
        rect m1 [expr {$row_end - 0.03}] $row_y $ring_x2 [expr {$row_y + $w}]

        foreach device $order slot $slot_x {
            set nets_here [expr {$device eq "a" ? $a : $b}]
            set geometry [fingers $model $w $l $k $slot $row_y $side]
            set centres [dict get $geometry centres]
            set pad_x1 [expr {[lindex $centres 0] - $l / 2.0 + 0.02}]
            set pad_x2 [expr {[lindex $centres end] + $l / 2.0 - 0.02}]
            rect m1 $pad_x1 [expr {$gate_y - $sign * 0.115}] $pad_x2 [expr {$gate_y + $sign * 0.61}]
            set gate_net [dict get $nets_here gate]
            set gate_track [dict get $row_tracks $gate_net]
            foreach centre $centres {
                via1 $centre $gate_track h h
            }
            set j 0
            foreach strip [dict get $geometry strips] {
                set net [dict get $nets_here [expr {$j % 2 == 0 ? "drain" : "source"}]]
                via1 $strip [dict get $row_tracks $net] v h
                incr j
            }
        }

        # tracks out to the fan-out columns
        dict for {net track_y} $row_tracks {
            set column_x [dict get $columns $net]
            rect m2 [expr {$column_x - 0.16}] [expr {$track_y - 0.13}] \
                [expr {$row_end - 0.145 + 0.16}] [expr {$track_y + 0.13}]
            via1 $column_x $track_y v h
            dict lappend tracks $net $track_y
        }
    }

    guard_ring $ring_x1 $y $ring_x2 $ring_y2

    set pins {}
    foreach net $nets {
        set ys [lsort -real [dict get $tracks $net]]
        set column_x [dict get $columns $net]
        wire m1 $column_x [expr {[lindex $ys 0] - 0.16}] $column_x [expr {[lindex $ys end] + 0.16}]
        lappend pins [list $net $column_x [expr {[lindex $ys 0] - 0.16}] bottom]
    }
    return [dict create pins $pins x1 $x x2 [expr {$ring_x2 + 0.145}] \
        y1 [expr {$y - 0.145}] y2 [expr {$ring_y2 + 0.145}] \
        ring [list $ring_x1 $y $ring_x2 $ring_y2]]
}
