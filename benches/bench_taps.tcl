# Bench taps writer

# Writes benches/bench_taps.sp from the tap budget in params/clock_budget.tcl:
#   tclsh benches/bench_taps.tcl [budget] [output]

namespace eval taps {}

# Read the budget's entries into a dict
proc taps::read_budget {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set budget [interp create -safe]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {$budget eval $text} problem]} {
        interp delete $budget
        error "$path cannot be read as Tcl: $problem"
    }
    set entries [dict create]
    foreach name {phases tap_buffer} {
        if {![$budget eval [list info exists $name]]} {
            interp delete $budget
            error "$path sets no $name"
        }
        dict set entries $name [$budget eval [list set $name]]
    }
    foreach array {tap_edge_slowest_ps tap_edge_fastest_ps spacing_excess_ps} {
        if {![$budget eval [list array exists $array]]} {
            interp delete $budget
            error "$path sets no $array"
        }
        dict set entries $array [$budget eval [list array get $array]]
    }
    interp delete $budget
    return $entries
}

# One number of a budget array, checked
proc taps::entry {entries array key} {
    set values [dict get $entries $array]
    if {![dict exists $values $key]} {
        error "the budget has no $array\($key\)"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "the budget's $array\($key\) is not a positive number: $value"
    }
    return $value
}

# Text of the bench taps subcircuit
proc taps::deck {entries} {
    set phases [dict get $entries phases]
    if {$phases != 8} {
        error "the bench taps are written for 8 phases, not $phases"
    }
    set buffer [dict get $entries tap_buffer]

    # edges by corner, told apart by the supply
    set slow [entry $entries tap_edge_slowest_ps slow]
    set slow_lowrc [entry $entries tap_edge_slowest_ps slow_lowrc]
    if {$slow != $slow_lowrc} {
        error "the two slow corners' slowest edges differ: $slow and $slow_lowrc ps"
    }
    set typical [entry $entries tap_edge_slowest_ps tt]
    set fast [entry $entries tap_edge_fastest_ps fast]
    set low [entry $entries spacing_excess_ps 100]
    set high [entry $entries spacing_excess_ps 200]

    set lines [list \
        "* Bench taps" \
        "" \
        "* Written by benches/bench_taps.tcl from params/clock_budget.tcl; run it again" \
        "* rather than edit. Each tap is an ideal square wave at flo, half a period high," \
        "* through the tap buffer fed from vdd. Its 10 to 90 % edge is the budget's slowest" \
        "* at tt and at both slow corners (vdd 1.6 V), and its fastest at fast (vdd 1.95 V)." \
        "* Every odd tap comes early by the budget's spacing excess, so that even pulses" \
        "* are short by that much and odd pulses long." \
        ".subckt bench_taps tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss" \
        "" \
        "* edges and spacing" \
        ".param edge = \{vdd < 1.7 ? ${slow}p : (vdd > 1.9 ? ${fast}p : ${typical}p)\}" \
        ".param ramp = \{edge / 0.8\}" \
        ".param excess = \{flo < 150e6 ? ${low}p : ${high}p\}" \
        ".param period = \{1 / flo\}" \
        "" \
        "* ideal square waves"]
    for {set tap 0} {$tap < $phases} {incr tap} {
        set early [expr {$tap % 2 ? " - excess" : ""}]
        lappend lines "Vsquare$tap square$tap vss pulse(0 \{vdd\} \{[expr {$tap + 1}] * period / 8$early\} \{ramp\} \{ramp\} \{period / 2 - ramp\} \{period\})"
    }
    lappend lines "" "* tap buffers"
    for {set tap 0} {$tap < $phases} {incr tap} {
        lappend lines "Xbuffer$tap square$tap vss vss vdd vdd tap$tap $buffer"
    }
    lappend lines ".ends bench_taps"
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq "bench_taps.tcl"} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set budget [file join $root params clock_budget.tcl]
    set output [file join $root benches bench_taps.sp]
    if {[llength $argv] >= 1} { set budget [lindex $argv 0] }
    if {[llength $argv] >= 2} { set output [lindex $argv 1] }
    if {[catch {taps::deck [taps::read_budget $budget]} text]} {
        puts stderr "bench_taps: $text"
        exit 1
    }
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "bench_taps: wrote $output"
}
