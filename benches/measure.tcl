# Bench measurements

namespace eval measure {
    variable reference_ohm 50.0
    variable period_tolerance 1e-3
}

# True for a finite number
proc measure::number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# Read a table that ngspice's wrdata wrote with one scale and vector names
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "$path holds fewer than two rows of data"
    }

    # read the header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path does not begin with a time column"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    # read the rows
    set number 1
    set last ""
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![number $field]} {
                error "$path line $number has a field that is not a number: $field"
            }
            dict lappend columns $name $field
        }
        set time [lindex $fields 0]
        if {$last ne "" && $time <= $last} {
            error "$path line $number goes back in time"
        }
        set last $time
    }
    return $columns
}

# One column of a table
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "the table has no column $name"
    }
    return [dict get $table $name]
}

# Read the plan that a deck wrote as lines of a name and numbers
proc measure::read_plan {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set plan [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] < 2} {
            error "$path line $number has a name and no value"
        }
        foreach field [lrange $fields 1 end] {
            if {![number $field]} {
                error "$path line $number has a value that is not a number: $field"
            }
        }
        dict set plan [lindex $fields 0] [lrange $fields 1 end]
    }
    return $plan
}

# One entry of a plan
proc measure::plan_value {plan name} {
    if {![dict exists $plan $name]} {
        error "the plan has no $name"
    }
    return [dict get $plan $name]
}

# Samples of several waveforms cut to a window, with points added at its ends
proc measure::window {times columns start stop} {
    if {$stop <= $start} {
        error "the window ends before it starts"
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "the samples from [lindex $times 0] to [lindex $times end] s do not cover the window from $start to $stop s"
    }
    set cut_times {}
    set cut_columns [lrepeat [llength $columns] {}]
    set previous_time ""
    set index 0
    foreach time $times {
        foreach edge [list $start $stop] {
            if {$previous_time ne "" && $previous_time < $edge && $time > $edge} {
                set share [expr {($edge - $previous_time) / ($time - $previous_time)}]
                lappend cut_times $edge
                set column_index 0
                foreach column $columns {
                    set before [lindex $column [expr {$index - 1}]]
                    set after [lindex $column $index]
                    lset cut_columns $column_index [concat [lindex $cut_columns $column_index] \
                        [expr {$before + $share * ($after - $before)}]]
                    incr column_index
                }
            }
        }
        if {$time >= $start && $time <= $stop} {
            lappend cut_times $time
            set column_index 0
            foreach column $columns {
                lset cut_columns $column_index [concat [lindex $cut_columns $column_index] [lindex $column $index]]
                incr column_index
            }
        }
        set previous_time $time
        incr index
    }
    return [list $cut_times $cut_columns]
}

# Fail when a run took more time points than its budget
proc measure::within_budget {plan run_key} {
    set budget [plan_value $plan point_budget]
    set points [plan_value $plan $run_key]
    if {$points > $budget} {
        error "the run took $points time points, over its budget of $budget"
    }
    return $points
}

# Fail unless a span holds a whole number of periods of a frequency
proc measure::whole_periods {span frequency} {
    variable period_tolerance
    set periods [expr {$span * $frequency}]
    if {$periods < 1.0 - $period_tolerance} {
        error "the span of [format %.4g $span] s holds less than one period of [format %.6g $frequency] Hz"
    }
    if {abs($periods - round($periods)) > $period_tolerance} {
        error "the span of [format %.4g $span] s holds [format %.4f $periods] periods of [format %.6g $frequency] Hz, not a whole number"
    }
    return [expr {round($periods)}]
}

# Span of samples that must hold a whole number of periods of a frequency
proc measure::periodic_span {times values frequency} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    if {[llength $times] < 2} {
        error "fewer than two samples"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    whole_periods $span $frequency
    return $span
}

# Peak phasor of one frequency over the whole span, as a real and an imaginary part
proc measure::phasor {times values frequency} {
    set span [periodic_span $times $values $frequency]
    set start [lindex $times 0]

    # integrate by trapezoids
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set previous_time ""
    foreach time $times value $values {
        set angle [expr {$omega * ($time - $start)}]
        set cosine [expr {$value * cos($angle)}]
        set sine [expr {$value * sin($angle)}]
        if {$previous_time ne ""} {
            set step [expr {$time - $previous_time}]
            set real [expr {$real + 0.5 * $step * ($cosine + $previous_cosine)}]
            set imaginary [expr {$imaginary - 0.5 * $step * ($sine + $previous_sine)}]
        }
        set previous_time $time
        set previous_cosine $cosine
        set previous_sine $sine
    }

    # refer the phase to time zero
    set scale [expr {2.0 / $span}]
    set real [expr {$real * $scale}]
    set imaginary [expr {$imaginary * $scale}]
    set turn [expr {-$omega * $start}]
    return [list [expr {$real * cos($turn) - $imaginary * sin($turn)}] \
        [expr {$real * sin($turn) + $imaginary * cos($turn)}]]
}

proc measure::magnitude {phasor} {
    lassign $phasor real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc measure::quotient {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0.0} {
        error "division by a zero phasor"
    }
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

proc measure::decibels {ratio} {
    if {$ratio <= 0.0} {
        error "no decibels of a ratio of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Insertion loss from the load's phasor and the source's EMF
proc measure::insertion_loss_db {output source} {
    return [expr {-[decibels [expr {2.0 * [magnitude $output] / [magnitude $source]}]]}]
}

# Gain from the source's EMF to the load, the centre bench's figure
proc measure::gain_db {output source} {
    return [decibels [expr {2.0 * [magnitude $output] / [magnitude $source]}]]
}

# Input reflection from the input voltage and the current into the input
proc measure::reflection_db {voltage current} {
    variable reference_ohm
    set impedance [quotient $voltage $current]
    lassign $impedance real imaginary
    set above [list [expr {$real - $reference_ohm}] $imaginary]
    set below [list [expr {$real + $reference_ohm}] $imaginary]
    return [decibels [magnitude [quotient $above $below]]]
}

# Attenuation of a tone against the centre, both from the same source amplitude
proc measure::attenuation_db {centre tone} {
    if {[magnitude $tone] == 0.0} {
        error "the tone has no amplitude at the output"
    }
    return [decibels [expr {[magnitude $centre] / [magnitude $tone]}]]
}

# Width between the points 3 dB under the peak of a response given at tone offsets
# Interpolate the inverse power gain against the squared distance from the peak
# tone, which is exact for a single-pole band and tends to the crossing as the
# tones close in.
proc measure::bandwidth {offsets gains} {
    if {[llength $offsets] != [llength $gains]} {
        error "offsets and gains differ in length"
    }
    if {[llength $offsets] < 3} {
        error "fewer than three tones"
    }

    # sort the tones and find the peak
    set tones {}
    foreach offset $offsets gain $gains {
        lappend tones [list $offset $gain]
    }
    set tones [lsort -real -index 0 $tones]
    set peak 0
    for {set index 1} {$index < [llength $tones]} {incr index} {
        if {[lindex $tones $index 1] > [lindex $tones $peak 1]} {
            set peak $index
        }
    }
    lassign [lindex $tones $peak] centre top
    set level [expr {pow(10.0, 0.3)}]

    # walk out from the peak on each side
    set edges {}
    foreach {side step last} [list lower -1 0 upper 1 [expr {[llength $tones] - 1}]] {
        set index $peak
        set edge ""
        while {$index != $last} {
            set next [expr {$index + $step}]
            lassign [lindex $tones $index] inner_offset inner_gain
            lassign [lindex $tones $next] outer_offset outer_gain
            if {$top - $outer_gain >= 3.0} {
                set inner_x [expr {pow($inner_offset - $centre, 2)}]
                set outer_x [expr {pow($outer_offset - $centre, 2)}]
                set inner_y [expr {pow(10.0, ($top - $inner_gain) / 10.0)}]
                set outer_y [expr {pow(10.0, ($top - $outer_gain) / 10.0)}]
                set x [expr {$inner_x + ($level - $inner_y) * ($outer_x - $inner_x) / ($outer_y - $inner_y)}]
                set edge [expr {$centre + $step * sqrt($x)}]
                break
            }
            set index $next
        }
        if {$edge eq ""} {
            error "the $side band edge lies beyond the farthest tone"
        }
        lappend edges $edge
    }
    lassign $edges lower upper
    return [expr {$upper - $lower}]
}

# Times at which a waveform crosses a level, by linear interpolation, with their sense
proc measure::crossings {times values level} {
    set found {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            if {$previous_value < $level && $value >= $level} {
                set share [expr {($level - $previous_value) / ($value - $previous_value)}]
                lappend found [list [expr {$previous_time + $share * ($time - $previous_time)}] rise]
            } elseif {$previous_value >= $level && $value < $level} {
                set share [expr {($previous_value - $level) / ($previous_value - $value)}]
                lappend found [list [expr {$previous_time + $share * ($time - $previous_time)}] fall]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

proc measure::edges {crossings sense} {
    set times {}
    foreach crossing $crossings {
        if {[lindex $crossing 1] eq $sense} {
            lappend times [lindex $crossing 0]
        }
    }
    return $times
}

# Least gap from a phase falling to the next phase rising, over every pair and period
proc measure::least_gap {phases level period} {
    set count [llength $phases]
    if {$count < 2} {
        error "fewer than two phases"
    }
    set least ""
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $phases $index] times values
        lassign [lindex $phases [expr {($index + 1) % $count}]] next_times next_values
        set falls [edges [crossings $times $values $level] fall]
        set rises [edges [crossings $next_times $next_values $level] rise]
        if {[llength $falls] == 0 || [llength $rises] == 0} {
            error "phase $index or the next never crosses [format %.3f $level] V"
        }

        # pair each fall with the nearest rise of the next phase
        foreach fall $falls {
            set nearest ""
            foreach rise $rises {
                if {$nearest eq "" || abs($rise - $fall) < abs($nearest - $fall)} {
                    set nearest $rise
                }
            }
            if {abs($nearest - $fall) > $period / 2.0} {
                continue
            }
            set gap [expr {$nearest - $fall}]
            if {$least eq "" || $gap < $least} {
                set least $gap
            }
        }
    }
    if {$least eq ""} {
        error "no fall has a rise of the next phase within half a period"
    }
    return $least
}

# Share of a whole number of periods that a waveform spends at or above a level
# A waveform that never reaches the level has a duty of 0, and one that never
# leaves it a duty of 1.
proc measure::duty {times values level frequency} {
    set span [periodic_span $times $values $frequency]

    # add up the time above the level, splitting each step at a crossing
    set high 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set step [expr {$time - $previous_time}]
            set above_before [expr {$previous_value >= $level}]
            set above_after [expr {$value >= $level}]
            if {$above_before && $above_after} {
                set high [expr {$high + $step}]
            } elseif {$above_before != $above_after} {
                set share [expr {($level - $previous_value) / ($value - $previous_value)}]
                if {$above_after} {
                    set high [expr {$high + (1.0 - $share) * $step}]
                } else {
                    set high [expr {$high + $share * $step}]
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$high / $span}]
}

# Mean power delivered by a source over the whole span, from ngspice's branch current
proc measure::mean_power {times currents voltage frequency} {
    set span [periodic_span $times $currents $frequency]
    set charge 0.0
    set previous_time ""
    foreach time $times current $currents {
        if {$previous_time ne ""} {
            set charge [expr {$charge + 0.5 * ($time - $previous_time) * ($current + $previous_current)}]
        }
        set previous_time $time
        set previous_current $current
    }

    # ngspice's branch current flows into the source's positive node
    return [expr {-$voltage * $charge / $span}]
}

# Print a post script's figures for the run folder in argv or $SIGNOFF_DIR
proc measure::post {name figures_command argv} {
    global env
    if {[llength $argv] >= 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "$name: give a run folder or set SIGNOFF_DIR"
        exit 1
    }
    if {[catch {{*}$figures_command $folder} figures]} {
        puts stderr "$name: $figures"
        exit 1
    }
    foreach {figure value} $figures {
        puts [format "%s = %.6g" $figure $value]
    }
}
