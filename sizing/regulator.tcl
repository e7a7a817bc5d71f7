# Swing regulator figures

namespace eval regulator {
    variable load_ohm 1400
    variable ramp 100e-9
    variable stop 3e-6
    variable settle_share 0.01
    variable periods 4
    variable samples 40
    variable figures {}
    variable spread_figures {}
    variable reference_sizes {reference_um XRX L pass_fingers XPASS m rail_cap_units XCR m}
}

# Rows of a table that ngspice's wrdata wrote, each of columns numbers
proc regulator::read_table {path columns} {
    if {![file readable $path]} {
        error "regulator: no table $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "regulator: $path line $number holds [llength $row] values, not $columns"
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "regulator: $path line $number holds '$value', which is no number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "regulator: $path holds [llength $rows] rows, too few to measure"
    }
    return $rows
}

# Loop gain's low-frequency value, unity-gain frequency and phase margin from
# rows of frequency, gain (dB), frequency and phase (degrees). Where the gain
# stays under 0 dB the loop is in dropout and has no margin. Where it falls
# through 0 dB more than once, the least margin counts.
proc regulator::phase_margin {rows} {
    set first [lindex $rows 0]
    set dc_db [lindex $first 1]
    if {$dc_db < 0} {
        return [dict create state dropout dc_db $dc_db]
    }
    set least ""
    set previous ""
    foreach row $rows {
        lassign $row frequency gain - phase
        if {$previous ne ""} {
            lassign $previous f0 g0 - p0
            if {$frequency <= $f0} {
                error "regulator: the loop table's frequencies do not rise at $frequency Hz"
            }
            if {$g0 >= 0 && $gain < 0} {
                set share [expr {double($g0) / ($g0 - $gain)}]
                set unity [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
                set margin [expr {180.0 + $p0 + $share * ($phase - $p0)}]
                if {$least eq "" || $margin < [dict get $least phase_margin_deg]} {
                    set least [dict create state regulating dc_db $dc_db unity_hz $unity phase_margin_deg $margin]
                }
            }
        }
        set previous $row
    }
    if {$least eq ""} {
        error "regulator: the loop gain never falls through 0 dB up to [lindex $previous 0] Hz"
    }
    return $least
}

# Time after which the rail stays within share of its final value, from
# rows of time and rail voltage. A rail that is still outside at the end
# has not settled, which is an error.
proc regulator::settling {rows final share} {
    if {$final <= 0} {
        error "regulator: a final rail of $final V cannot be settled to"
    }
    set band [expr {abs($final) * $share}]
    if {abs([lindex $rows end 1] - $final) > $band} {
        error "regulator: the rail ends at [lindex $rows end 1] V, outside [format %.1f [expr {$share * 100}]] % of $final V"
    }
    set settled [lindex $rows 0 0]
    set previous ""
    foreach row $rows {
        lassign $row time value
        if {$previous ne "" && $time < $previous} {
            error "regulator: the power-up table's times fall at $time s"
        }
        if {abs($value - $final) > $band} {
            set settled $time
        }
        set previous $time
    }
    return $settled
}

# Columns of the row deck's table: wrdata writes a time column before each
# vector, so rail and gates sit at the odd columns
proc regulator::row_columns {row} {
    set values [list [lindex $row 0]]
    for {set i 1} {$i < [llength $row]} {incr i 2} {
        lappend values [lindex $row $i]
    }
    return $values
}

# Rail ripple at each gate's rising edge, from rows of time, rail and the
# eight gates after time from: the fall of the rail from where gate k starts
# to rise (through a tenth of the rail) to its least value before gate k + 1
# starts. Returns the largest, the phase that gave it and each phase's.
proc regulator::ripple {rows from} {
    set kept {}
    foreach row $rows {
        set values [regulator::row_columns $row]
        if {[llength $values] != 10} {
            error "regulator: a row of the ripple table holds [llength $values] vectors, not the rail and eight gates"
        }
        if {[lindex $values 0] >= $from} {
            lappend kept $values
        }
    }
    if {[llength $kept] < 2} {
        error "regulator: the ripple table holds too few rows after $from s"
    }
    set mean 0.0
    foreach values $kept {
        set mean [expr {$mean + [lindex $values 1]}]
    }
    set level [expr {0.1 * $mean / [llength $kept]}]

    # find each gate's first rise through the level
    set starts {}
    for {set k 0} {$k < 8} {incr k} {
        set start ""
        set previous ""
        foreach values $kept {
            set gate [lindex $values [expr {$k + 2}]]
            if {$previous ne "" && $previous < $level && $gate >= $level} {
                set start [lindex $values 0]
                break
            }
            set previous $gate
        }
        if {$start eq ""} {
            error "regulator: gate $k does not rise through $level V after $from s"
        }
        lappend starts $start
    }

    # take the rail's fall over each phase
    set each {}
    set largest ""
    for {set k 0} {$k < 8} {incr k} {
        set start [lindex $starts $k]
        set next [lindex [lsort -real [lmap t $starts {expr {$t > $start ? $t : [continue]}}]] 0]
        set before ""
        set least ""
        foreach values $kept {
            set time [lindex $values 0]
            set rail [lindex $values 1]
            if {$time <= $start} { set before $rail }
            if {$time >= $start && ($next eq "" || $time < $next)} {
                if {$least eq "" || $rail < $least} { set least $rail }
            }
        }
        if {$before eq "" || $least eq ""} {
            error "regulator: no rail value around gate $k's edge"
        }
        set fall [expr {($before - $least) * 1e3}]
        lappend each $fall
        if {$largest eq "" || $fall > [lindex $largest 0]} {
            set largest [list $fall $k]
        }
    }
    return [dict create ripple_mv [lindex $largest 0] phase [lindex $largest 1] each_mv $each]
}

# Phase margin by hand from the operating point: the gate of the pass pfet
# is the first pole, with the Miller capacitor and the pass pfet's
# gate-drain capacitance multiplied by the output stage's gain, the rail is
# the second, split by them, and they give a zero in the right half plane
# at gm over their sum. The low-frequency gain comes from the AC run.
proc regulator::hand_margin {op dc_db} {
    foreach name {gm gds_pass cgs cgd c_miller c_rail g_node c_node load_ohm} {
        if {![dict exists $op $name]} {
            error "regulator: the hand calculation needs $name"
        }
    }
    set pi [expr {acos(-1.0)}]
    set gm [dict get $op gm]
    set cgd [expr {[dict get $op cgd] + [dict get $op c_miller]}]
    set out_ohm [expr {1.0 / ([dict get $op gds_pass] + 1.0 / [dict get $op load_ohm])}]
    set c_gate [expr {[dict get $op cgs] + [dict get $op c_node]}]
    set c_out [dict get $op c_rail]
    set r_node [expr {1.0 / [dict get $op g_node]}]
    set first [expr {1.0 / (2 * $pi * $r_node * ($c_gate + $cgd * (1 + $gm * $out_ohm)))}]
    set second [expr {$gm * $cgd / (2 * $pi * ($c_gate * $c_out + $cgd * ($c_gate + $c_out)))}]
    set zero [expr {$gm / (2 * $pi * $cgd)}]
    set gain [expr {pow(10.0, $dc_db / 20.0)}]

    # find the unity-gain frequency by bisection on a log scale
    set low [expr {log(1.0)}]
    set high [expr {log(1e12)}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set f [expr {exp($middle)}]
        set magnitude [expr {$gain * sqrt(1 + pow($f / $zero, 2)) / (sqrt(1 + pow($f / $first, 2)) * sqrt(1 + pow($f / $second, 2)))}]
        if {$magnitude > 1} { set low $middle } else { set high $middle }
    }
    set unity [expr {exp($low)}]
    set degrees [expr {180.0 / $pi}]
    set margin [expr {180.0 - $degrees * (atan($unity / $first) + atan($unity / $second) + atan($unity / $zero))}]
    return [dict create first_hz $first second_hz $second zero_hz $zero unity_hz $unity phase_margin_deg $margin]
}

# Sizes of the regulator that params/npath_filter.tcl carries, read from
# its schematic
proc regulator::netlist_sizes {path} {
    variable reference_sizes
    if {![file readable $path]} {
        error "regulator: $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sizes [dict create]
    foreach {name instance key} $reference_sizes {
        if {![regexp -line "^$instance\\s.*\\s$key=(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "regulator: $path gives no $key for $instance"
        }
        dict set sizes $name $value
    }
    return $sizes
}

# Operating point, loop and power-up of the regulator at every corner
proc regulator::characterise {spec root} {
    variable load_ohm
    variable ramp
    variable stop
    variable settle_share
    set names [dict keys [dict get $spec corners]]
    set jobs {}
    foreach name $names {
        lappend jobs [list [spec::corner $spec $name] [file join $root sizing decks regulator.sp] \
            [dict create load_ohm $load_ohm ramp $ramp stop $stop] \
            {rail_v quiescent_ma pass_gate_v gm gds_pass cgs cgd c_miller c_rail g_node c_node} \
            [file join $root build sizing regulator $name]]
    }
    set results [dict create]
    foreach name $names result [deck::run_many $jobs $study::workers] {
        set folder [file join $root build sizing regulator $name]
        set loop [regulator::phase_margin [regulator::read_table [file join $folder loop.txt] 4]]
        set settling [regulator::settling [regulator::read_table [file join $folder power_up.txt] 2] \
            [dict get $result rail_v] $settle_share]
        set figures [dict merge $result $loop [regulator::netlist_sizes [file join $root netlist swing_regulator.spice]] \
            [dict create settling_ns [expr {$settling * 1e9}] load_ohm $load_ohm]]
        if {[dict get $loop state] eq "regulating"} {
            dict set figures hand [regulator::hand_margin $figures [dict get $loop dc_db]]
        }
        dict set results $name $figures
        study::log "regulator at $name: rail [format %.3f [dict get $result rail_v]] V, [dict get $loop state],\
            quiescent [format %.1f [expr {[dict get $result quiescent_ma] * 1e3}]] uA, settled in [format %.0f [expr {$settling * 1e9}]] ns"
    }
    return $results
}

# Agreement of the hand calculation with the AC run at fast, tight enough
# to catch a factor of 2 or a swapped sense. The hand calculation leaves out
# the pole of the replica's chain of fingers, which takes about 15 degrees
# at unity, so the margin's limit is 20 degrees.
proc regulator::hand_agreement {figures} {
    if {![dict exists $figures hand]} {
        return [list "the regulator is not regulating at fast, so its margin has no hand calculation"]
    }
    set hand [dict get $figures hand]
    set misses {}
    lappend misses {*}[study::ratio_miss [expr {[dict get $hand unity_hz] / [dict get $figures unity_hz]}] 0.8 1.25 \
        "unity ratio %s of the hand calculation against the AC run"]
    set difference [expr {abs([dict get $hand phase_margin_deg] - [dict get $figures phase_margin_deg])}]
    if {$difference > 20.0} {
        lappend misses "phase margin differs by [format %.1f $difference] degrees from the AC run (limit 20)"
    }
    return $misses
}

# Least and greatest rail over mismatch samples at fast, where the loop
# regulates, and at slow, where it must stay in dropout
proc regulator::spread {spec root samples} {
    variable load_ohm
    variable ramp
    variable stop
    set jobs {}
    set keys {}
    foreach name {fast slow} {
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend jobs [list [spec::corner $spec $name] [file join $root sizing decks regulator.sp] \
                [dict create load_ohm $load_ohm ramp $ramp stop $stop seed $seed] {rail_v quiescent_ma} \
                [file join $root build sizing regulator mismatch $name $seed]]
            lappend keys [list $name $seed]
        }
    }
    study::log "simulating the regulator over mismatch, [llength $jobs] runs"
    set rails [dict create]
    foreach key $keys result [deck::run_many $jobs $study::workers] {
        lassign $key name seed
        dict lappend rails $name [list $seed [dict get $result rail_v]]
    }
    set spread [dict create]
    dict for {name samples} $rails {
        dict set spread $name [regulator::extremes $samples]
    }
    return $spread
}

# Least and greatest of samples given as {seed value}, with their seeds
proc regulator::extremes {samples} {
    if {![llength $samples]} {
        error "regulator: no samples to take the extremes of"
    }
    set values [dict create]
    foreach sample $samples {
        lassign $sample seed value
        dict set values $seed $value
    }
    set least [model::worst $values min]
    set greatest [model::worst $values max]
    return [dict create least [dict get $values $least] least_seed $least \
        greatest [dict get $values $greatest] greatest_seed $greatest]
}

# Rail levels and the regulator's own current at each corner, for the phase decks
proc regulator::levels {characterised} {
    set levels [dict create]
    dict for {name figures} $characterised {
        dict set levels $name [dict create rail [format %.4f [dict get $figures rail_v]] \
            quiescent_ma [format %.4f [dict get $figures quiescent_ma]]]
    }
    return $levels
}

# The switch row at the chosen point with the regulator and with an ideal
# rail at the regulated mean, at every corner and LO. The difference of the
# two gaps is the ripple's share.
proc regulator::row {spec root point entry context floors} {
    variable periods
    set common [dict create switch_units [dict get $point switch_units] periods $periods]
    set expected {rail_mean gap_ps duty_low_pct duty_high_pct power_mw rail_power_mw}
    set cases {}
    foreach name [dict keys [dict get $spec corners]] {
        foreach flo {200e6 100e6} {
            lappend cases [list $name $flo]
        }
    }

    # regulated runs
    set jobs {}
    foreach case $cases {
        lassign $case name flo
        lappend jobs [list [spec::corner $spec $name] [file join $root sizing decks row.sp] \
            [dict merge $common [study::tap_params $point $context $floors $name $flo] [dict create flo $flo regulated 1 rail_v 0 \
                load_ma [study::load_ma $spec $entry $name $flo]]] $expected [file join $root build sizing row regulated $name-$flo]]
    }
    study::log "simulating the switch row on its regulator, [llength $jobs] runs"
    set regulated [deck::run_many $jobs $study::workers]

    # ideal rails at the regulated mean
    set jobs {}
    foreach case $cases figures $regulated {
        lassign $case name flo
        lappend jobs [list [spec::corner $spec $name] [file join $root sizing decks row.sp] \
            [dict merge $common [study::tap_params $point $context $floors $name $flo] [dict create flo $flo regulated 0 \
                rail_v [format %.4f [dict get $figures rail_mean]] load_ma 0]] $expected \
            [file join $root build sizing row ideal $name-$flo]]
    }
    study::log "simulating the switch row on an ideal rail, [llength $jobs] runs"
    set ideal [deck::run_many $jobs $study::workers]

    set rows {}
    foreach case $cases with $regulated without $ideal {
        lassign $case name flo
        set folder [file join $root build sizing row regulated $name-$flo]
        set from [expr {($periods - 2) / double($flo)}]
        set ripple [regulator::ripple [regulator::read_table [file join $folder row.txt] 18] $from]
        lappend rows [dict create corner $name flo $flo rail [dict get $with rail_mean] \
            power [dict get $with power_mw] gap [dict get $with gap_ps] ideal_gap [dict get $without gap_ps] \
            duty_low [dict get $with duty_low_pct] duty_high [dict get $with duty_high_pct] \
            ripple_mv [dict get $ripple ripple_mv] ripple_phase [dict get $ripple phase] ripple_each [dict get $ripple each_mv] \
            idle_power [dict get $without power_mw]]
    }
    return $rows
}

# Agreement of the quiescent power of the regulator deck with the switch
# row's regulator idling beside its ideal rail, within a ratio of 0.8 to 1.25
proc regulator::quiescent_agreement {deck_mw row_mw} {
    if {$deck_mw <= 0 || $row_mw <= 0} {
        return [list "a quiescent power of $deck_mw mW against $row_mw mW cannot be compared"]
    }
    return [study::ratio_miss [expr {double($row_mw) / $deck_mw}] 0.8 1.25 \
        "the idle regulator draws %s times its quiescent power"]
}

# Ripple of the schematic filter's own rail at one corner and LO, from the
# committed second simulation, over its last two periods
proc regulator::filter_ripple {root point name flo} {
    set folder [file join $root build sizing filter committed \
        [dict get $point width_um]_[dict get $point units]_[dict get $point res_parallel] $name [expr {int($flo / 1e6)}]]
    set rows [regulator::read_table [file join $folder rail.txt] 18]
    set from [expr {[lindex $rows end 0] - 2.0 / $flo}]
    return [dict get [regulator::ripple $rows $from] ripple_mv]
}

# Agreement of the switch row's ripple with the filter's, within a ratio
# of 0.67 to 1.5, which catches a factor of 2
proc regulator::ripple_agreement {row_mv filter_mv} {
    if {$row_mv <= 0 || $filter_mv <= 0} {
        return [list "a ripple of $row_mv mV against $filter_mv mV cannot be compared"]
    }
    return [study::ratio_miss [expr {double($filter_mv) / $row_mv}] 0.67 1.5 \
        "the filter's ripple is %s times the switch row's"]
}

