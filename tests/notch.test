package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require faradsizer
set cases [file join $root tests cases notch]
set work [file join $root build tests notch]
file delete -force $work
file mkdir $work

# A table evaluator: c3/c1 linear in the logarithm of the ratio through the
# points of TABLE, flat beyond its ends
proc table_value {table ratio} {
    set table [lsort -real -index 0 $table]
    set x [expr {log($ratio)}]
    lassign [lindex $table 0] r0 v0
    if {$ratio <= $r0} {
        return $v0
    }
    foreach row [lrange $table 1 end] {
        lassign $row r1 v1
        if {$ratio <= $r1} {
            set x0 [expr {log($r0)}]
            set x1 [expr {log($r1)}]
            return [expr {$v0 + ($v1 - $v0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set r0 $r1
        set v0 $v1
    }
    return $v0
}

proc from_table {table ratios} {
    lmap ratio $ratios {list $ratio [table_value $table $ratio]}
}

# A straight c3/c1 through zero at NOTCH, falling with the ratio as on the kit
proc line_through {notch} {
    lmap ratio {0.5 8.0} {list $ratio [expr {-log($ratio / $notch)}]}
}

proc judged {notch {predicted 1.2599} {ratios {0.7 0.95 1.3 1.75 2.4 3.2 4.0}}} {
    set result [fs::notch::find [list from_table [line_through $notch]] $ratios]
    dict get [fs::notch::judge $result $predicted] verdict
}

# FINDER ON TABLES
test notch-edges {a notch 21 % from the prediction misses and one 19 % away holds, above and below} -body {
    set predicted 1.2599
    lmap share {1.21 1.19 0.79 0.81} {judged [expr {$predicted * $share}] $predicted}
} -result {miss held miss held}

test notch-found {the notch of a straight c3/c1 is found within the search's closeness} -body {
    set result [fs::notch::find [list from_table [line_through 1.40]] {0.7 0.95 1.3 1.75 2.4 3.2 4.0}]
    list [dict get $result status] [expr {abs([dict get $result notch] / 1.40 - 1.0) < 1e-3}] \
        [expr {[dict get $result steps] <= $fs::notch::refinements_most}]
} -result {found 1 1}

test notch-order {the ratios swept in falling order give the same notch} -body {
    set rising [fs::notch::find [list from_table [line_through 1.40]] {0.7 1.0 1.6 2.5 4.0}]
    set falling [fs::notch::find [list from_table [line_through 1.40]] {4.0 2.5 1.6 1.0 0.7}]
    expr {abs([dict get $rising notch] - [dict get $falling notch]) < 1e-9}
} -result 1

test notch-one-signed {a c3/c1 of one sign over the sweep is no notch and a miss} -body {
    set result [fs::notch::find [list from_table {{0.5 -5.9} {8.0 -11.4}}] {0.5 1.0 2.0 4.0 8.0}]
    set judgement [fs::notch::judge $result 1.2599]
    list [dict get $result status] [dict get $judgement verdict] \
        [string match "miss, no notch for beta1/beta2 0.5 to 8 *" [fs::notch::describe $result 1.2599 $judgement]]
} -result {none miss 1}

test notch-sweep-end {a sign change in the last interval, and a zero on the last ratio, are found} -body {
    set last [fs::notch::find [list from_table [line_through 3.6]] {0.7 1.0 1.6 2.5 4.0}]
    set zero [fs::notch::find [list from_table [line_through 4.0]] {0.7 1.0 1.6 2.5 4.0}]
    list [dict get $last status] [expr {abs([dict get $last notch] / 3.6 - 1.0) < 1e-3}] \
        [dict get $zero status] [dict get $zero notch] [dict get $zero bracket]
} -result {found 1 found 4.0 {4.0 4.0}}

test notch-several {two sign changes leave the notch undecided, a miss} -body {
    set table {{0.5 1.0} {1.2 -1.0} {2.0 1.0} {8.0 1.0}}
    set result [fs::notch::find [list from_table $table] {0.5 1.0 1.5 3.0 8.0}]
    list [dict get $result status] [llength [dict get $result notches]] \
        [dict get [fs::notch::judge $result 1.2599] verdict]
} -result {several 2 miss}

test notch-undecided {a bracket that straddles the limit is undecided, never held} -body {
    set saved $fs::notch::refinements_most
    set fs::notch::refinements_most 0
    try {
        set result [fs::notch::find [list from_table [line_through 1.40]] {0.7 1.3 2.4}]
    } finally {
        set fs::notch::refinements_most $saved
    }
    list [dict get $result bracket] [dict get [fs::notch::judge $result 1.2599] verdict]
} -result {{1.3 2.4} undecided}

test notch-bad-values {a garbled value, or too few values, from the evaluator fails} -body {
    proc garbled {ratios} {lmap ratio $ratios {list $ratio nan}}
    proc short {ratios} {lrange [from_table [line_through 1.4] $ratios] 1 end}
    list [catch {fs::notch::find garbled {1 2}} a] $a [catch {fs::notch::find short {1 2}} b] $b \
        [catch {fs::notch::judge [dict create status found notch 1.3 bracket {1.3 1.3}] 0} c] $c
} -result {1 {'1 nan' is not a ratio and a c3/c1} 1 {1 values of c3/c1 for 2 ratios} 1 {a predicted beta1/beta2 of '0' is not above zero}}

test notch-ratios {the sweep's ratios are evenly spaced on a logarithmic scale; a bad sweep fails} -body {
    list [lmap ratio [fs::notch::ratios 0.5 8 5] {format %.4g $ratio}] \
        [catch {fs::notch::ratios 2 1 5} a] [catch {fs::notch::ratios 0 1 5} b] [catch {fs::notch::ratios 1 2 1} c]
} -result {{0.5 1 2 4 8} 1 1 1}

# CASES
proc case_text {text} {
    global work
    set path [file join $work case.txt]
    set fh [open $path w]
    puts $fh $text
    close $fh
    return $path
}

set good [fs::notch::read_case [file join $cases pair1.txt]]

test notch-case-bad {a missing file, key or value, a key twice, an unknown key, a bad count or corner} -body {
    set text "length 2\nwidth 29\nip1 100u\nip2 50u\nvdrain 1.5\namplitude 0.1\nleast 0.7\ngreatest 4\ncount 7\ncorner tt"
    list [catch {fs::notch::read_case [file join $work none.txt]}] \
        [catch {fs::notch::read_case [case_text [string map {"width 29\n" ""} $text]]} a] $a \
        [catch {fs::notch::read_case [case_text "$text\nwidth 30"]} b] [string match *twice $b] \
        [catch {fs::notch::read_case [case_text "$text\nbeta 3"]}] \
        [catch {fs::notch::read_case [case_text [string map {"ip1 100u" "ip1 100q"} $text]]}] \
        [catch {fs::notch::read_case [case_text [string map {"count 7" "count 1"} $text]]}] \
        [catch {fs::notch::read_case [case_text [string map {"corner tt" "corner nokit"} $text]]} c] \
        [string match "[file join $work case.txt]:10: unknown corner 'nokit'*" $c]
} -result [list 1 1 "[file join $work case.txt]: no width" 1 1 1 1 1 1 1]

test notch-case-range {pair 1 must be in square law's range, on a tabled L, with its drains above the gates and below the supply} -body {
    lmap change {{width 400} {length 3} {vdrain 1.1} {vdrain 1.85}} {
        catch {fs::notch::pair_of [dict merge $good $change]} message
        regsub {[0-9.]+ /V} $message {N /V}
    }
} -result {{pair 1 has gm/ID N /V at tt, not below 10.0, so it is not in square law's range} {L 3 um is not a tabled length} {the drains at 1.1 V lie below the highest gate at 1.155 V} {the drains at 1.85 V lie above the 1.8 V supply}}

test notch-case-pair {the committed pair 1 has gm/ID under 10 at tt and both pairs in whole fingers} -body {
    set pair [fs::notch::pair_of $good]
    set sizes [fs::notch::sizes_at $pair 1.26]
    list [expr {[dict get $pair gm_id] < 10.0}] [dict get $sizes widths m1a] \
        [expr {abs([fs::notch::drawn_ratio $sizes] / 1.26 - 1.0) < 0.005}]
} -result {1 29.025 1}

# NGSPICE RUNS THAT FAIL
test notch-run-figures {a run without its point count, with a garbled one or with fewer points than it claims fails} -body {
    set pair [fs::notch::pair_of $good]
    lmap deck [list [file join $root tests cases compare missing_figure.sp] \
            [file join $cases garbled_figure.sp] [file join $cases short_transfer.sp]] {
        set code [catch {fs::notch::simulated $pair [file join $work [file rootname [file tail $deck]]] tt 1 \
            $deck {1.0}} message]
        list $code [regexp {no 'transfer_points'|unparsed figure: transfer_points = 3l|holds 3 points, ngspice swept 41} $message]
    }
} -result {{1 1} {1 1} {1 1}}

# ON THE KIT
# The committed case at tt through ngspice, once for the tests below
set check [fs::notch::check $good [file join $work kit] [fs::ngspice::cores]]
set found [dict get $check result]
puts [fs::notch::report $check tt]

test notch-kit-held {pass 1's eq. 2.10 ratio holds against the ngspice notch at tt} -body {
    list [dict get $found status] [dict get $check judgement verdict] [format %.4f [dict get $check predicted]]
} -result {found held 1.2599}

test notch-hand {eq. 2.10 at a current ratio of 2 is the cube root of 2, and at 8 it is 2} -body {
    list [format %.6f [fs::squarelaw::notch_ratio 2.0]] [format %.6f [fs::squarelaw::notch_ratio 8.0]]
} -result {1.259921 2.000000}

test notch-second-method {the notch of pass 2's table solve lies within 5 % of the ngspice notch} -body {
    set pair [dict get $check pair]
    set solved [fs::notch::find [list fs::notch::solved $pair tt 41] \
        [fs::notch::ratios [dict get $good least] [dict get $good greatest] [dict get $good count]]]
    set gap [expr {[dict get $solved notch] / [dict get $found notch] - 1.0}]
    puts [format "notch at tt: ngspice %.4f, table solve %.4f (%+.2f %%)" [dict get $found notch] \
        [dict get $solved notch] [expr {$gap * 100}]]
    expr {abs($gap) <= 0.05 ? "within" : "table [dict get $solved notch], ngspice [dict get $found notch]"}
} -result within

# PLANTED FAULT
# The patched copy's eq. 2.10 against the same ngspice notch; signoff's fault run
# runs the whole command on the patched copy
test notch-fault-unit {with the exponents swapped, eq. 2.10 gives 8 at a current ratio of 2 and the notch misses} -body {
    set copy [file join $work patched]
    file mkdir $copy
    file copy -force [file join $root tcl] $copy
    exec patch -s -p1 -d $copy -i [file join $root tests faults eq210_exponents_swapped.patch]
    set script [file join $work ratio.tcl]
    set fh [open $script w]
    puts $fh {
        lappend auto_path [lindex $argv 0]
        package require faradsizer
        puts [format %.4f [fs::squarelaw::notch_ratio 2.0]]
    }
    close $fh
    set ratio [exec [info nameofexecutable] $script [file join $copy tcl]]
    list $ratio [dict get [fs::notch::judge $found $ratio] verdict]
} -result {8.0000 miss}

cleanupTests
