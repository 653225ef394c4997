namespace eval layout {
    variable tap_half 0.145
}

# GUARD RING
# The guard ring check looks for this ring and the guard_ring_removed fault empties
# this proc, so every shape of the ring is drawn here. Tap, li and metal 1 run
# unbroken round the centreline; licon and mcon stop 0.3 um short of each corner,
# where the rows of two sides would otherwise come too close.
proc layout::guard_ring {x1 y1 x2 y2} {
    variable tap_half
    set h $tap_half
    foreach layer {psd li m1} {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
    foreach contact {psc mcon} {
        rect $contact [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        rect $contact [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect $contact [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
    }
}

# TIE STRIPS
# kind is ptap or mvptap (substrate, vss; mvptap for thick oxide) or ntap (n-well,
# vdd); the caller draws the well
proc layout::tie_strip {kind x1 x2 y} {
    variable tap_half
    switch -- $kind {
        ptap {set diffusion psd; set contact psc}
        mvptap {set diffusion mvpsd; set contact mvpsc}
        ntap {set diffusion nsd; set contact nsc}
        default {error "unknown tie kind $kind"}
    }
    if {$x2 - $x1 < 0.6} {error "tie strip from $x1 to $x2 is too short"}
    foreach layer [list $diffusion li m1] {
        rect $layer $x1 [expr {$y - $tap_half}] $x2 [expr {$y + $tap_half}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }
}
