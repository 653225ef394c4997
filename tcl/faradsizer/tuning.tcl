package require csv

namespace eval fs::tuning {
    # window ends and centre, uS
    variable targets {80 100 121}
    variable room_least 0.25
    variable vdeg_least 0.3
    variable hd3_most -50.0
    # a target counts as reached within this of it, uS
    variable reach_tolerance 0.1
}

# RESULTS
# The rows of one candidate's results.csv from the study runner, a dict each.
# Every figure that the summary reads must be there and be a number.
proc fs::tuning::read_results {path} {
    variable targets
    if {![file readable $path]} {
        error "no results $path"
    }
    set fh [open $path]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    if {[llength $lines] < 2} {
        error "$path holds no point"
    }
    set header [csv::split [lindex $lines 0]]
    set needed {point process idd_ua}
    foreach target $targets {
        lappend needed vdeg_at_$target room_at_$target gm_at_$target hd3_at_$target
    }
    foreach side {trough peak} {
        lappend needed headroom_${side}_v pair_margin_${side}_v feedback_margin_${side}_v
    }
    foreach key $needed {
        if {$key ni $header} {
            error "$path: no column $key"
        }
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [csv::split $line]
        if {[llength $values] != [llength $header]} {
            error "$path:$number: [llength $values] values for [llength $header] columns"
        }
        set row [dict create]
        foreach key $header value $values {
            dict set row $key $value
        }
        foreach key [lrange $needed 2 end] {
            if {![string is double -strict [dict get $row $key]]} {
                error "$path:$number: $key is '[dict get $row $key]'"
            }
        }
        lappend rows $row
    }
    return $rows
}

# SUMMARY
# The least room below vdd and the least gate voltage over every point and
# target, the worst HD3 at 100 uS and at the window ends, and whether the
# candidate meets the study's bars. A target that was not reached leaves the
# candidate unmet whatever its other figures.
proc fs::tuning::summary {rows} {
    variable targets
    variable room_least
    variable vdeg_least
    variable hd3_most
    variable reach_tolerance
    if {![llength $rows]} {
        error "no point to summarise"
    }
    set summary [dict create unreached {}]
    foreach row $rows {
        set point [dict get $row point]
        foreach target $targets {
            if {abs([dict get $row gm_at_$target] - $target) > $reach_tolerance} {
                dict lappend summary unreached "$point $target"
                continue
            }
            pick summary room least [dict get $row room_at_$target] $point $target
            pick summary vdeg least [dict get $row vdeg_at_$target] $point $target
        }
        pick summary hd3_centre most [dict get $row hd3_at_100] $point 100
        foreach target [list [lindex $targets 0] [lindex $targets end]] {
            pick summary hd3_ends most [dict get $row hd3_at_$target] $point $target
            if {[dict get $row process] eq $point} {
                pick summary hd3_ends_corners most [dict get $row hd3_at_$target] $point $target
            }
        }
        pick summary idd most [dict get $row idd_ua] $point 100
        set margin [expr {min([dict get $row headroom_trough_v], [dict get $row headroom_peak_v],
            [dict get $row pair_margin_trough_v], [dict get $row pair_margin_peak_v],
            [dict get $row feedback_margin_trough_v], [dict get $row feedback_margin_peak_v])}]
        pick summary saturation least $margin $point 100
    }

    set meets [expr {![llength [dict get $summary unreached]]}]
    if {$meets} {
        set meets [expr {[lindex [dict get $summary room] 0] >= $room_least
            && [lindex [dict get $summary vdeg] 0] >= $vdeg_least
            && [lindex [dict get $summary hd3_centre] 0] <= $hd3_most}]
    }
    dict set summary meets $meets
    return $summary
}

# Keeps the least or the most value of one figure, with the point and target
# where it was found. The first of equal values stays.
proc fs::tuning::pick {summaryName key sense value point target} {
    upvar 1 $summaryName summary
    if {[dict exists $summary $key]} {
        set kept [lindex [dict get $summary $key] 0]
        if {$sense eq "least" ? $value >= $kept : $value <= $kept} {
            return
        }
    }
    dict set summary $key [list $value $point $target]
}
