namespace eval layout {
    variable device_cells [dict create]
    variable top_cell ""

    # Kind, Magic diffusion type and gate edge to poly contact centre, as each
    # generator draws them. The native device is thick oxide, but its generator
    # keeps the 1.8 V contact and extension rules, so only the diffusion differs.
    variable models {
        sky130_fd_pr__nfet_01v8     {n ndiff 0.275}
        sky130_fd_pr__nfet_01v8_lvt {n ndiff 0.275}
        sky130_fd_pr__nfet_03v3_nvt {n mvndiff 0.275}
        sky130_fd_pr__pfet_01v8     {p pdiff 0.32}
        sky130_fd_pr__pfet_01v8_lvt {p pdiff 0.32}
        sky130_fd_pr__pfet_01v8_hvt {p pdiff 0.32}
    }
}

# DEVICE TYPES
proc layout::model_entry {model} {
    variable models
    if {![dict exists $models $model]} {error "no finger array for model $model"}
    return [dict get $models $model]
}

proc layout::device_kind {model} {
    return [lindex [model_entry $model] 0]
}

proc layout::diffusion_type {model} {
    return [lindex [model_entry $model] 1]
}

proc layout::thick_oxide {model} {
    return [string match mv* [diffusion_type $model]]
}

proc layout::gate_contact_offset {model} {
    return [lindex [model_entry $model] 2]
}

proc layout::finger_pitch {l} {
    return [expr {$l + 0.29}]
}

proc layout::diffusion_width {l fingers} {
    return [expr {$fingers * [finger_pitch $l] + 0.29}]
}

# GENERATED DEVICE CELLS
# The generators always draw at the origin of the edit cell, so each distinct
# device is drawn once in a cell of its own and placed by instance.
proc layout::device_cell {model w l fingers gate_side} {
    variable device_cells
    variable top_cell
    set key [list $model $w $l $fingers $gate_side]
    if {[dict exists $device_cells $key]} {return [dict get $device_cells $key]}

    if {$l < 0.33} {error "$model: L = $l um is below the 0.33 um these arrays draw"}
    if {$w < 1.8} {error "$model: finger width $w um is below the 1.8 um these arrays draw"}
    if {abs($w * 100 - round($w * 100)) > 1e-6 || abs($l * 200 - round($l * 200)) > 1e-6} {
        error "$model: W = $w um or L = $l um is off the 0.01 um and 0.005 um grid"
    }
    set name [string map {. p} "[string range $model 13 end]_w${w}_l${l}_nf${fingers}_$gate_side"]

    set parameters [dict merge [sky130::${model}_defaults] [dict create \
        w $w l $l nf $fingers m 1 guard 0 \
        topc [expr {$gate_side eq "top"}] botc [expr {$gate_side eq "bottom"}]]]
    load $name -silent
    box values 0 0 0 0
    sky130::${model}_draw $parameters

    # diffusion and gate contacts found where the sizes say they are
    variable grid
    lassign [drawn_box [diffusion_type $model]] x1 y1 x2 y2
    set drawn_width [expr {($x2 - $x1) * $grid}]
    set drawn_height [expr {($y2 - $y1) * $grid}]
    if {abs($drawn_width - [diffusion_width $l $fingers]) > 0.001 || abs($drawn_height - $w) > 0.001} {
        error "$name: generator drew [diffusion_type $model] $drawn_width x $drawn_height um, expected\
            [diffusion_width $l $fingers] x $w um"
    }
    lassign [drawn_box pc] - contact_y1 - contact_y2
    set contact_y [expr {($contact_y1 + $contact_y2) * $grid / 2.0}]
    set expected_y [expr {$gate_side eq "top" ? $y2 * $grid + [gate_contact_offset $model] \
        : $y1 * $grid - [gate_contact_offset $model]}]
    if {abs($contact_y - $expected_y) > 0.001} {
        error "$name: generator drew the gate contacts at y = $contact_y um, expected $expected_y um"
    }
    load $top_cell -silent
    dict set device_cells $key [list $name $x1 $y1]
    return [list $name $x1 $y1]
}

# Bounding box of one Magic type in the edit cell, in internal units. An empty
# selection reports a box of one unit at the origin.
proc layout::drawn_box {type} {
    box values -100000i -100000i 100000i 100000i
    select clear
    select area $type
    set bounds [select bbox]
    select clear
    lassign $bounds x1 y1 x2 y2
    if {$x2 - $x1 <= 1 && $y2 - $y1 <= 1} {error "generator drew no $type"}
    return $bounds
}

# FINGERS
# Places a generated device with its diffusion's lower left corner at (x, y) and
# returns where its strips, fingers and gate contacts are.
proc layout::fingers {model w l fingers x y gate_side} {
    lassign [device_cell $model $w $l $fingers $gate_side] name child_x child_y
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $name child ${child_x}i ${child_y}i

    set pitch [finger_pitch $l]
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend strips [expr {$x + 0.145 + $j * $pitch}]
    }
    set centres {}
    for {set j 0} {$j < $fingers} {incr j} {
        lappend centres [expr {$x + 0.29 + $l / 2.0 + $j * $pitch}]
    }
    set offset [gate_contact_offset $model]
    if {$gate_side eq "top"} {
        set gate_y [expr {$y + $w + $offset}]
        set poly_y [expr {$gate_y + 0.165}]
        set far_y [expr {$y - 0.13}]
    } else {
        set gate_y [expr {$y - $offset}]
        set poly_y [expr {$gate_y - 0.165}]
        set far_y [expr {$y + $w + 0.13}]
    }
    return [dict create strips $strips centres $centres gate_y $gate_y \
        x1 $x x2 [expr {$x + [diffusion_width $l $fingers]}] y1 $y y2 [expr {$y + $w}] \
        poly_y $poly_y far_y $far_y l $l w $w]
}

# FINGER ARRAY
# strip_nets names the net of every source/drain strip, left to right, so a pair
# sharing its gate and one terminal can be interdigitated. The gate contacts are
# strapped on metal 1 and brought out by a column left of the diffusion; every
# strip and the gate column become pins on the side away from the gate, except
# strips on the unpinned nets, which the diffusion alone joins.
proc layout::finger_array {model w l strip_nets gate_net x y gate_side {unpinned {}}} {
    set fingers [expr {[llength $strip_nets] - 1}]
    set geometry [fingers $model $w $l $fingers $x $y $gate_side]
    set gate_y [dict get $geometry gate_y]
    set column_x [expr {$x - 0.30}]
    set strap_end [expr {[lindex [dict get $geometry centres] end] + $l / 2.0 - 0.02}]
    rect m1 [expr {$column_x - 0.13}] [expr {$gate_y - 0.115}] $strap_end [expr {$gate_y + 0.115}]

    if {$gate_side eq "bottom"} {
        set side bottom
        set pin_y [expr {$y + $w}]
    } else {
        set side top
        set pin_y $y
    }
    set pins [list [list $gate_net $column_x $gate_y $side]]
    foreach net $strip_nets strip_x [dict get $geometry strips] {
        if {$net in $unpinned} continue
        lappend pins [list $net $strip_x $pin_y $side]
    }
    dict set geometry pins $pins
    dict set geometry x1 [expr {$column_x - 0.13}]
    return $geometry
}
