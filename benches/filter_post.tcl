# Filter bench figures

# Reads the runs that benches/filter.sp or benches/centre.sp wrote in a run
# folder and prints their figures as name = value. power_mw is the mean power
# from vdd_drv over the window, for the comparison with the clock bench.
#   tclsh benches/filter_post.tcl [folder]
# The folder defaults to $SIGNOFF_DIR.

source [file join [file dirname [info script]] measure.tcl]

namespace eval filter {}

# Phasors of one run's columns over the window at each of its tones
proc filter::tone_phasors {path flo offsets window} {
    set table [measure::read_table $path]
    set columns {}
    foreach name {v(src) v(rf_in) v(rf_out) i(bsource) i(vdrive)} {
        lappend columns [measure::column $table $name]
    }
    lassign $window start stop
    lassign [measure::window [measure::column $table time] $columns $start $stop] times columns
    lassign $columns source input output bsource drive

    # take the current into rf_in, against ngspice's sense for the source
    set current {}
    foreach value $bsource {
        lappend current [expr {-$value}]
    }

    set tones [dict create]
    foreach offset $offsets {
        set frequency [expr {$flo + $offset}]
        dict set tones $offset [dict create \
            source [measure::phasor $times $source $frequency] \
            input [measure::phasor $times $input $frequency] \
            current [measure::phasor $times $current $frequency] \
            output [measure::phasor $times $output $frequency]]
    }
    return [list $tones $times $drive]
}

# Every figure of a run folder, as a list of names and values
proc filter::figures {folder} {
    set plan [measure::read_plan [file join $folder filter_plan.txt]]
    set flo [measure::plan_value $plan flo]
    if {$flo <= 0} {
        error "the plan's flo is not positive: $flo"
    }

    # gather the tones of every run
    set window [measure::plan_value $plan window]
    if {[llength $window] != 2} {
        error "the plan's window is not two times: $window"
    }
    set tones [dict create]
    foreach run {together alone} {
        if {![dict exists $plan tones_$run]} {
            continue
        }
        set offsets [dict get $plan tones_$run]
        measure::within_budget $plan points_$run
        lassign [tone_phasors [file join $folder filter_$run.txt] $flo $offsets $window] found times drive
        if {$run eq "together"} {
            set power [measure::mean_power $times $drive [measure::plan_value $plan vdd] $flo]
        }
        dict for {offset phasors} $found {
            if {[dict exists $tones $offset]} {
                error "the tone at offset $offset Hz is in two runs"
            }
            dict set tones $offset $phasors
        }
    }
    if {![dict exists $tones 0]} {
        error "no run carries the tone at f_LO"
    }
    if {![info exists power]} {
        error "the plan has no run of the tones together"
    }

    # figures at f_LO
    set centre [dict get $tones 0]
    set figures [list \
        il_db [measure::insertion_loss_db [dict get $centre output] [dict get $centre source]] \
        s11_db [measure::reflection_db [dict get $centre input] [dict get $centre current]] \
        gain_db [measure::gain_db [dict get $centre output] [dict get $centre source]] \
        power_mw [expr {$power * 1e3}]]

    # attenuation at f_LO + 100 MHz
    set far 1e8
    foreach offset [dict keys $tones] {
        if {$offset == 1e8} {
            set far $offset
        }
    }
    if {[dict exists $tones $far]} {
        set tone [dict get $tones $far]
        set centre_gain [measure::gain_db [dict get $centre output] [dict get $centre source]]
        set far_gain [measure::gain_db [dict get $tone output] [dict get $tone source]]
        lappend figures atten_db [expr {$centre_gain - $far_gain}]
    }

    # band from the tones near f_LO
    set offsets {}
    set gains {}
    dict for {offset tone} $tones {
        if {abs($offset) < 0.5 * $flo && $offset != $far} {
            lappend offsets [expr {$offset / 1e6}]
            lappend gains [measure::gain_db [dict get $tone output] [dict get $tone source]]
        }
    }
    # Leave out a band whose edge lies beyond the tones, and say why, so that
    # the bandwidth row reads as not measured while the other figures count.
    if {[llength $offsets] >= 3} {
        if {[catch {measure::bandwidth $offsets $gains} width]} {
            puts stderr "filter_post: no bw_mhz: $width"
        } else {
            lappend figures bw_mhz $width
        }
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "filter_post.tcl"} {
    measure::post filter_post filter::figures $argv
}
