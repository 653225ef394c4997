package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases tuning]

# A point of the study with every figure comfortably inside the bars, and one
# figure changed
proc point {name args} {
    set row [dict create point $name process tt idd_ua 37.0 \
        headroom_trough_v 0.5 headroom_peak_v 0.5 pair_margin_trough_v 0.2 pair_margin_peak_v 0.2 \
        feedback_margin_trough_v 0.08 feedback_margin_peak_v 0.08]
    foreach target {80 100 121} vdeg {0.7 0.8 0.9} hd3 {-60 -62 -56} {
        dict set row vdeg_at_$target $vdeg
        dict set row room_at_$target [expr {1.8 - $vdeg}]
        dict set row gm_at_$target $target
        dict set row hd3_at_$target $hd3
    }
    return [dict merge $row $args]
}

# RESULTS FILES
test tuning-read-good {two points, every figure read} -body {
    set rows [fs::tuning::read_results [file join $cases good.csv]]
    list [llength $rows] [dict get [lindex $rows 1] point] [dict get [lindex $rows 1] hd3_at_100]
} -result {2 ss_rhigh -52.9}

test tuning-read-short {a row short of a value names its line} -body {
    fs::tuning::read_results [file join $cases short.csv]
} -returnCodes error -match glob -result "*short.csv:2: 27 values for 28 columns"

test tuning-read-garbled {a garbled figure names its line} -body {
    fs::tuning::read_results [file join $cases garbled.csv]
} -returnCodes error -match glob -result "*garbled.csv:2: hd3_at_100 is '-6x3.4'"

test tuning-read-missing {the runner's 'missing' is not a number} -body {
    fs::tuning::read_results [file join $cases missing.csv]
} -returnCodes error -match glob -result "*missing.csv:2: feedback_margin_peak_v is 'missing'"

test tuning-read-column {a results file without a figure's column} -body {
    fs::tuning::read_results [file join $cases nocolumn.csv]
} -returnCodes error -match glob -result "*nocolumn.csv: no column hd3_at_100"

test tuning-read-nopoint {a header alone} -body {
    fs::tuning::read_results [file join $cases nopoint.csv]
} -returnCodes error -match glob -result "*nopoint.csv holds no point"

test tuning-read-absent {no file} -body {
    fs::tuning::read_results [file join $cases absent.csv]
} -returnCodes error -match glob -result "no results *absent.csv"

test tuning-summary-none {no point} -body {
    fs::tuning::summary {}
} -returnCodes error -result "no point to summarise"

# WORST OF TWO POINTS, IN BOTH ORDERS
test tuning-room-order {least room whichever point comes first} -body {
    set low [point a room_at_121 0.40]
    set high [point b room_at_121 0.60]
    list [dict get [fs::tuning::summary [list $low $high]] room] \
        [dict get [fs::tuning::summary [list $high $low]] room]
} -result {{0.40 a 121} {0.40 a 121}}

test tuning-vdeg-order {least gate voltage whichever point comes first} -body {
    set low [point a vdeg_at_80 0.45]
    set high [point b vdeg_at_80 0.65]
    list [dict get [fs::tuning::summary [list $low $high]] vdeg] \
        [dict get [fs::tuning::summary [list $high $low]] vdeg]
} -result {{0.45 a 80} {0.45 a 80}}

test tuning-hd3-order {worst HD3 at 100 uS whichever point comes first} -body {
    set worse [point a hd3_at_100 -51.0]
    set better [point b hd3_at_100 -58.0]
    list [dict get [fs::tuning::summary [list $worse $better]] hd3_centre] \
        [dict get [fs::tuning::summary [list $better $worse]] hd3_centre]
} -result {{-51.0 a 100} {-51.0 a 100}}

test tuning-ends-order {worst HD3 at the window ends, either end, either order} -body {
    set worse [point a hd3_at_80 -45.0]
    set better [point b hd3_at_121 -49.0]
    list [dict get [fs::tuning::summary [list $worse $better]] hd3_ends] \
        [dict get [fs::tuning::summary [list $better $worse]] hd3_ends]
} -result {{-45.0 a 80} {-45.0 a 80}}

test tuning-ends-corners {the ends at the corners leave out crossings and sheet points} -body {
    set crossing [point ss_cold process ss hd3_at_121 -40.0]
    set corner [point ss process ss hd3_at_121 -48.0]
    set summary [fs::tuning::summary [list $crossing $corner]]
    list [dict get $summary hd3_ends] [dict get $summary hd3_ends_corners]
} -result {{-40.0 ss_cold 121} {-48.0 ss 121}}

test tuning-idd-order {most supply current whichever point comes first} -body {
    set more [point a idd_ua 43.7]
    set less [point b idd_ua 32.3]
    list [dict get [fs::tuning::summary [list $more $less]] idd] \
        [dict get [fs::tuning::summary [list $less $more]] idd]
} -result {{43.7 a 100} {43.7 a 100}}

test tuning-saturation-order {least margin of any role or side, either order} -body {
    set thin [point a feedback_margin_peak_v 0.05]
    set thick [point b pair_margin_trough_v 0.07]
    list [dict get [fs::tuning::summary [list $thin $thick]] saturation] \
        [dict get [fs::tuning::summary [list $thick $thin]] saturation]
} -result {{0.05 a 100} {0.05 a 100}}

# BARS, AT AND JUST PAST EACH
test tuning-room-bar {0.25 V of room meets, 0.249 V does not} -body {
    list [dict get [fs::tuning::summary [list [point a room_at_121 0.25]]] meets] \
        [dict get [fs::tuning::summary [list [point a room_at_121 0.249]]] meets]
} -result {1 0}

test tuning-vdeg-bar {a gate at 0.3 V meets, at 0.299 V does not} -body {
    list [dict get [fs::tuning::summary [list [point a vdeg_at_80 0.3]]] meets] \
        [dict get [fs::tuning::summary [list [point a vdeg_at_80 0.299]]] meets]
} -result {1 0}

test tuning-hd3-bar {-50 dB at 100 uS meets, -49.99 dB does not} -body {
    list [dict get [fs::tuning::summary [list [point a hd3_at_100 -50.0]]] meets] \
        [dict get [fs::tuning::summary [list [point a hd3_at_100 -49.99]]] meets]
} -result {1 0}

test tuning-ends-free {HD3 at the window ends is reported, not judged} -body {
    dict get [fs::tuning::summary [list [point a hd3_at_121 -40.0]]] meets
} -result 1

test tuning-unreached {a target more than 0.1 uS off is unreached and unmet} -body {
    set reached [fs::tuning::summary [list [point a gm_at_121 121.09]]]
    set missed [fs::tuning::summary [list [point a gm_at_121 119.13 room_at_121 0.0]]]
    list [dict get $reached meets] [dict get $missed meets] [dict get $missed unreached] \
        [dict get $missed room]
} -result {1 0 {{a 121}} {1.0 a 100}}

cleanupTests
