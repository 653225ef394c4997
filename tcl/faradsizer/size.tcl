namespace eval fs::sizing {}

namespace eval fs::store {
    variable netlists [file join $fs::root designs]     ;# where fs::size writes a design's netlists
    variable sizes [file join $fs::root build designs]  ;# where it keeps each design, a Tcl dict
    variable title "# sizes kept by fs::size for fs::design, fs::bench and fs::compare; a Tcl dict"
}

# KEPT DESIGNS
proc fs::store::path {name} {
    variable sizes
    return [file join $sizes $name.tcl]
}

proc fs::store::keep {name design} {
    variable title
    set path [path $name]
    file mkdir [file dirname $path]
    set fh [open $path.partial w]
    puts $fh $title
    puts $fh [list $design]
    close $fh
    file rename -force $path.partial $path
    return $path
}

proc fs::store::drop {name} {
    file delete [path $name]
}

# The design NAME as fs::size kept it; a file that is not a kept design is an error
proc fs::store::kept {name {missing ""}} {
    variable title
    set path [path $name]
    if {![file exists $path]} {
        error [expr {$missing eq "" ? "no kept design $path" : $missing}]
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines [split $text \n]
    if {[lindex $lines 0] ne $title} {
        error "$path:1: not a design kept by fs::size"
    }
    set body [join [lrange $lines 1 end] \n]
    if {[catch {llength $body} count] || $count != 1 || [catch {dict size [lindex $body 0]}]} {
        error "$path: the design is not one Tcl dict"
    }
    set design [lindex $body 0]
    if {![dict exists $design topology] || "ota_[dict get $design topology]" ne $name} {
        error "$path: the design is not $name"
    }
    return $design
}

# DESIGN
proc fs::design {block topology} {
    if {$block ne "ota"} {
        error "unknown block '$block' (known: ota)"
    }
    if {$topology ni $fs::simulated::topologies} {
        error "unknown topology '$topology' (known: [join $fs::simulated::topologies {, }])"
    }
    return [fs::store::kept ota_$topology "ota $topology is not sized: run fs::size ota -topology $topology first"]
}

# SIZE
# The chapter's form of TOPOLOGY: pass 1, then pass 2 unless PASSES is 1. Returns
# the design and, when pass 2 misses, the reason.
proc fs::sizing::chapter {topology request passes} {
    set design [fs::squarelaw::$topology $request]
    if {![dict exists $design notes]} {
        dict set design notes {}
    }
    dict set design form [expr {$topology eq "degen" ? "pair" : $topology}]
    dict set design kit [dict get $request kit]
    dict set design pass1 square_law
    dict set design pass2 "not run"
    dict set design u [expr {[dict get $request gm] * [dict get $design amplitude] / [dict get $request ibias]}]
    dict set design hd3_db [fs::fit::db [dict get $design hd3]]
    dict set design gm_over_id [expr {2.0 / [dict get $design veff]}]
    dict set design warnings [fs::squarelaw::warnings $design]
    puts [fs::squarelaw::report $design]
    if {$passes == 1} {
        puts "  pass 2 (tables) has not run: every figure above is square law"
        return [list $design ""]
    }

    set result [fs::pass2::run $design]
    dict set design pass2 $result
    puts [fs::pass2::report $design $result]
    if {[dict get $result status] eq "met"} {
        return [list $design ""]
    }
    set figures [dict get $result figures]
    set hd3 [fs::pass2::worst_hd3 $figures]
    set asked [expr {[dict exists $request hd3] ? ", HD3 [format %.1f [dict get $request hd3]] dB asked" : ""}]
    return [list $design "pass 2: [dict get $result which] out of reach with the current given\
        ([fs::squarelaw::engineering [dict get $request ibias] A] a side): best Gm\
        [format %.2f [expr {[dict get $figures gm] * 1e6}]] uS at tt and HD3 [format %.1f $hd3] dB$asked;\
        [dict get $result why]"]
}

# The drawn stage's form. An error of sizing is returned as its miss.
proc fs::sizing::stage {request choices command} {
    set header "* ota_degen_core, written by $command (tcl/faradsizer/fvfsize.tcl)"
    if {[catch {fs::fvf::form $request $choices $header} form]} {
        return [list "" $form]
    }
    puts [fs::fvf::form_report $form $request]
    set why [expr {[dict get $form status] eq "met" ? "" : "the fvf form misses: [join [dict get $form misses] {; }]"}]
    return [list $form $why]
}

# The fvf form as a design of its own
proc fs::sizing::stage_design {form request netlist} {
    set sizes [dict get $form sizes]
    return [dict create block ota topology degen form fvf kit [dict get $request kit] request $request \
        amplitude [dict get $request vin_pk] netlist $netlist bias [dict get $form setting bias] \
        ib [dict get $sizes ib] k [dict get $sizes k] choices [dict get $form choices] sizes $sizes \
        room [dict get $form room] figures [dict get $form run] misses [dict get $form misses] \
        status [dict get $form status] text [dict get $form text]]
}

proc fs::size {block args} {
    if {$block ne "ota"} {
        error "fs::size $block: unknown block (known: ota)"
    }
    set topology ""
    set passes 2
    set stage ""
    set rest {}
    set choices {}
    set words [list fs::size ota]
    for {set index 0} {$index < [llength $args]} {incr index 2} {
        set key [lindex $args $index]
        if {$index + 1 == [llength $args]} {
            error "$key: no value"
        }
        set value [lindex $args $index+1]
        if {[string index $value 0] eq "-" && ![regexp {^-[0-9.]} $value]} {
            error "$key: no value"
        }
        lappend words $key $value
        if {$key in {-topology -passes -stage}} {
            set [string range $key 1 end] $value
        } elseif {[dict exists $fs::fvf::choices $key]} {
            lappend choices $key $value
        } else {
            lappend rest $key $value
        }
    }
    if {$passes ni {1 2}} {
        error "-passes $passes: 1 (square law only) or 2 (square law, then the tables)"
    }
    if {($stage ne "" || [llength $choices]) && $topology ne "degen"} {
        error "[expr {$stage ne "" ? "-stage" : [lindex $choices 0]}]: an option of -topology degen alone"
    }
    if {$stage ni {"" pair fvf}} {
        error "-stage $stage: pair (the chapter's degenerated pair) or fvf (the drawn stage)"
    }
    if {$stage eq "pair" && [llength $choices]} {
        error "[lindex $choices 0]: a choice of the fvf form, not of -stage pair"
    }
    if {$passes == 1 && ($stage eq "fvf" || [llength $choices])} {
        error "-passes 1: the fvf form has no square-law pass"
    }

    # A request that fails leaves no design from before it
    set name ota_$topology
    if {$topology in $fs::simulated::topologies} {
        fs::store::drop $name
    }
    set request [fs::squarelaw::request $topology $rest]
    set forms [dict create]
    set whys [dict create]
    if {$topology eq "degen" && $stage ne "pair" && $passes == 2} {
        fs::fvf::choices $choices $request
    }
    set unsized {}
    set both [expr {$topology eq "degen" && $stage eq "" && $passes == 2}]
    if {$stage ne "fvf"} {
        # With both forms asked, a request that the pair refuses is the pair's miss
        if {[catch {fs::sizing::chapter $topology $request $passes} found options]} {
            if {!$both} {
                return -options $options $found
            }
            lappend unsized "fs::size ota -topology degen, the chapter's pair (-stage pair): not sized\n  miss: $found"
            dict set whys pair $found
        } else {
            lassign $found design why
            dict set forms pair $design
            dict set whys pair $why
        }
    }
    if {$topology eq "degen" && $stage ne "pair" && $passes == 2} {
        lassign [fs::sizing::stage $request $choices [join $words]] form why
        if {$form eq ""} {
            lappend unsized "fs::size ota -topology degen, the drawn stage (-stage fvf): not sized\n  miss: $why"
        }
        dict set whys fvf $why
        if {$form ne ""} {
            set netlist [file join $fs::store::netlists ota_degen ota_degen_core.spice]
            dict set forms fvf [fs::sizing::stage_design $form $request [file normalize $netlist]]
        }
    }

    # CHOICE
    # The drawn stage when it meets the request, else the pair
    set chosen ""
    foreach form {fvf pair} {
        if {[dict exists $whys $form] && [dict get $whys $form] eq ""} {
            set chosen $form
            break
        }
    }
    if {$chosen eq ""} {
        if {[dict size $whys] == 1} {
            error [lindex [dict values $whys] 0]
        }
        error "no form of degen meets the request: pair: [dict get $whys pair]; fvf: [dict get $whys fvf]"
    }
    # A form that could not be sized is printed only beside one that was; the
    # error above carries every reason.
    foreach lines $unsized {
        puts $lines
    }
    set design [dict get $forms $chosen]
    if {$chosen eq "fvf"} {
        set netlist [dict get $design netlist]
        file mkdir [file dirname $netlist]
        set fh [open $netlist w]
        puts -nonewline $fh [dict get $design text]
        close $fh
    }
    set other [expr {$chosen eq "fvf" ? "pair" : "fvf"}]
    if {[dict exists $forms $other]} {
        dict set design alternative [dict get $forms $other]
    }
    fs::store::keep $name $design
    if {$topology eq "degen" && $passes == 2} {
        puts "fs::size: [expr {$chosen eq "fvf" ? "the drawn stage (fvf)" : "the chapter's pair"}] is kept as $name[expr {
            $chosen eq "fvf" ? ", and its netlist written to [dict get $design netlist]" : ""}]"
    }
    return $name
}
