# Clock bench figures

# Reads the run that benches/clock.sp wrote in a run folder and prints its
# figures as name = value:
#   tclsh benches/clock_post.tcl [folder]
# The folder defaults to $SIGNOFF_DIR.

source [file join [file dirname [info script]] measure.tcl]

namespace eval clock {
    variable threshold_v 0.4
}

# Every figure of a run folder, as a list of names and values
proc clock::figures {folder} {
    variable threshold_v
    set plan [measure::read_plan [file join $folder clock_plan.txt]]
    set flo [measure::plan_value $plan flo]
    set vdd [measure::plan_value $plan vdd]
    if {$flo <= 0 || $vdd <= 0} {
        error "the plan's flo and vdd must be positive: $flo and $vdd"
    }
    set period [expr {1.0 / $flo}]
    measure::within_budget $plan points

    # cut the gates and the supply current to the window
    set window [measure::plan_value $plan window]
    if {[llength $window] != 2} {
        error "the plan's window is not two times: $window"
    }
    lassign $window start stop
    set table [measure::read_table [file join $folder clock.txt]]
    set columns {}
    for {set phase 0} {$phase < 8} {incr phase} {
        lappend columns [measure::column $table v(gate$phase)]
    }
    lappend columns [measure::column $table i(vdrive)]
    lassign [measure::window [measure::column $table time] $columns $start $stop] times columns
    set phases {}
    foreach column [lrange $columns 0 7] {
        lappend phases [list $times $column]
    }

    # power and duties
    set power [measure::mean_power $times [lindex $columns 8] $vdd $flo]
    set figures [list power_mw [expr {$power * 1e3}]]
    foreach phase $phases {
        lassign $phase phase_times values
        lappend figures duty_pct [expr {100.0 * [measure::duty $phase_times $values [expr {$vdd / 2.0}] $flo]}]
    }

    # gaps
    # Leave out a gap whose phases never cross its level, and say why, so that
    # its rows read as not measured while the power and the duties still count.
    foreach {name level} [list gap_ps [expr {$vdd / 2.0}] gap_threshold_ps $threshold_v] {
        if {[catch {measure::least_gap $phases $level $period} gap]} {
            puts stderr "clock_post: no $name: $gap"
        } else {
            lappend figures $name [expr {$gap * 1e12}]
        }
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "clock_post.tcl"} {
    measure::post clock_post clock::figures $argv
}
