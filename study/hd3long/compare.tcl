set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require faradsizer

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh study/hd3long/compare.tcl FOLDER ?LIMIT_DB?"
    exit 2
}
lassign $argv folder limit
if {$limit eq ""} {
    set limit 0.3
}
if {![fs::number $limit] || $limit <= 0} {
    puts stderr "hd3 forms: the limit '$limit' must be a positive number of dB"
    exit 2
}
if {[catch {fs::measure::hd3_forms $folder} rows]} {
    puts stderr "hd3 forms: $rows"
    exit 1
}
set apart 0
puts [format "%-10s %10s %10s %8s" point short long gap]
foreach row $rows {
    lassign $row point short long gap
    set mark [expr {abs($gap) <= $limit ? "" : "  beyond $limit dB"}]
    if {$mark ne ""} {incr apart}
    puts [format "%-10s %10.4f %10.4f %8.4f%s" $point $short $long $gap $mark]
}
exit [expr {$apart ? 1 : 0}]
