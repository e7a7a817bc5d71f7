# Phase driver scan

namespace eval driver {
    variable figures {rise_ps fall_ps width_ps gap_ps gap_threshold_ps driver_rise_ps driver_fall_ps
        spacing_ps tap_rise_ps tap_fall_ps on_time_ps power_mw tap_power_mw}
    variable nfet_finger_um 1.0
    variable first_pfet_um 2.25
    variable pfet_grid_um 0.25
    variable last_pfets_um {1.0 1.25 1.5 1.75 2.0 2.25 2.5 2.75 3.0 3.25 3.5}
    variable first_counts {1 2 3}
    variable last_counts {6 8 10 12 14}
    variable diffusion_um 0.18
    variable tap_buffers {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__clkbuf_16}
    variable inverters {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__inv_12 sky130_fd_sc_hd__inv_16}
    variable nors {sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__nor2_8}
    variable reference_gate {tap_buffer sky130_fd_sc_hd__clkbuf_8 inverter sky130_fd_sc_hd__inv_12 nor sky130_fd_sc_hd__nor2_4}
    variable reference_sizes {2 10}
    variable reference_width 200
    variable tap_edge 100e-12
    variable match_tolerance 0.05
    variable selection_samples 20
    variable samples 40
    variable levels {}
}

# Check that a candidate's sizes lie on the finger grid that the drawing follows
proc driver::check_grid {candidate} {
    variable pfet_grid_um
    variable last_pfets_um
    foreach key {first_fingers last_fingers} {
        set count [dict get $candidate $key]
        if {![string is integer -strict $count] || $count < 1} {
            error "driver: $key must be a whole number of fingers, not $count"
        }
    }
    foreach key {first_pfet_um last_pfet_um} {
        set width [dict get $candidate $key]
        if {![string is double -strict $width]} {
            error "driver: the pfet finger width $width is no number"
        }
        set steps [expr {$width / $pfet_grid_um}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "driver: a pfet finger of $width um is off the $pfet_grid_um um grid"
        }
        if {$width < [lindex $last_pfets_um 0] - 1e-9 || $width > [lindex $last_pfets_um end] + 1e-9} {
            error "driver: a pfet finger of $width um is outside [lindex $last_pfets_um 0] to [lindex $last_pfets_um end] um"
        }
    }
    return $candidate
}

# Parameters of one phase deck run at an LO. context holds the wires and the
# Thevenin resistance. The phase drivers run from the regulated rail, whose
# level and the regulator's own current at each corner driver::levels holds,
# or rails where a caller gives its own.
proc driver::params {spec corner_name candidate width context flo {rails ""}} {
    variable nfet_finger_um
    variable diffusion_um
    variable tap_edge
    variable levels
    driver::check_grid $candidate
    if {$flo ni {100e6 200e6}} {
        error "driver: an LO of $flo is not one of the specification's, 100e6 and 200e6"
    }
    set corner [spec::corner $spec $corner_name]
    if {$rails eq ""} {
        set rails $levels
    }
    if {![dict exists $rails $corner_name]} {
        error "driver: no regulated rail level at $corner_name"
    }
    return [dict create period [expr {1.0 / $flo}] tap_edge $tap_edge \
        tap_wire_ff [format %.2f [driver::tap_wire_ff $context $width]] \
        gate_wire_ff [format %.2f [driver::gate_wire_ff $context $width]] \
        width $width thevenin [format %.2f [dict get $context thevenin]] \
        first_fingers [dict get $candidate first_fingers] last_fingers [dict get $candidate last_fingers] \
        nfet_finger_um $nfet_finger_um first_pfet_um [dict get $candidate first_pfet_um] \
        last_pfet_um [dict get $candidate last_pfet_um] diffusion_um $diffusion_um \
        rail [dict get $rails $corner_name rail] quiescent_ma [dict get $rails $corner_name quiescent_ma] \
        tap_buffer [dict get $candidate tap_buffer] inverter [dict get $candidate inverter] nor [dict get $candidate nor]]
}

# Length of the switch row: eight switches of 20 um leaves, each with its driver
proc driver::row_um {context width} {
    set geometry [dict get $context geometry]
    set leaves [expr {$width / [dict get $geometry switch_width_um]}]
    return [expr {8 * ($leaves * [dict get $geometry switch_width] + [dict get $geometry driver_width])}]
}

# Every tap wire runs from the middle of the row to its farthest driver,
# and the shorter ones are drawn to the same length
proc driver::tap_wire_ff {context width} {
    set length [expr {[driver::row_um $context $width] / 2.0 + [dict get $context tap_entry_um]}]
    return [expr {$length * [dict get $context wire_ff_per_um]}]
}

# The gate wire runs along the switch's leaves from its driver
proc driver::gate_wire_ff {context width} {
    set geometry [dict get $context geometry]
    set length [expr {$width / [dict get $geometry switch_width_um] * [dict get $geometry switch_width]}]
    return [expr {$length * [dict get $context wire_ff_per_um]}]
}

proc driver::label {candidate} {
    return "[string map {sky130_fd_sc_hd__ {}} [dict get $candidate tap_buffer]] [string map {sky130_fd_sc_hd__ {}} [dict get $candidate inverter]] [dict get $candidate first_fingers]/[dict get $candidate last_fingers] x [dict get $candidate first_pfet_um]/[dict get $candidate last_pfet_um] um"
}

# Run phase decks: runs is a list of {key corner params}, where params may
# hold a seed; returns a dict of key to figures. With unsettled set, a gate
# that never crosses a level of its measures gives {failed message}. deck
# and expected name another phase deck of sizing/decks and its figures.
proc driver::run {spec root runs folder {unsettled 0} {deck phase.sp} {expected ""}} {
    variable figures
    if {$expected eq ""} {
        set expected $figures
    }
    set jobs {}
    set keys {}
    set index 0
    foreach run $runs {
        lassign $run key corner params
        lappend jobs [list [spec::corner $spec $corner] [file join $root sizing decks $deck] $params $expected \
            [file join $root build sizing $folder [incr index]]]
        lappend keys $key
    }
    set results [dict create]
    set allowed [expr {$unsettled ? "*out of interval*" : ""}]
    foreach key $keys result [deck::run_many $jobs $study::workers $allowed] {
        dict set results $key $result
    }
    return $results
}

# Gaps of a candidate over mismatch samples at one corner and LO, by seed
proc driver::mismatch_runs {spec candidate width context corner flo samples tag} {
    set runs {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend runs [list [concat $tag [list $seed]] $corner \
            [dict merge [driver::params $spec $corner $candidate $width $context $flo] [dict create seed $seed]]]
    }
    return $runs
}

# Least value of a figure over samples, with the sample that gave it
proc driver::least {samples figure} {
    set values [dict create]
    dict for {key figures} $samples {
        dict set values $key [dict get $figures $figure]
    }
    set key [model::worst $values min]
    return [list [dict get $values $key] $key]
}

# Worst mismatch between the driver's rise and fall delays at slow and at
# fast, as a share of their mean
proc driver::mismatch_share {slow fast} {
    set worst 0.0
    foreach figures [list $slow $fast] {
        set rise [dict get $figures driver_rise_ps]
        set fall [dict get $figures driver_fall_ps]
        set worst [expr {max($worst, abs($rise - $fall) / (($rise + $fall) / 2.0))}]
    }
    return $worst
}

# Largest excess of a tap spacing over an eighth of the period, over samples
proc driver::largest_spacing {samples} {
    set values [dict create]
    dict for {key figures} $samples {
        dict set values $key [dict get $figures spacing_ps]
    }
    return [dict get $values [model::worst $values max]]
}

# Samples of one tag from a dict of runs keyed {tag ... seed}
proc driver::samples_of {results tag} {
    set samples [dict create]
    dict for {key figures} $results {
        if {[lrange $key 0 end-1] eq $tag} {
            dict set samples [lindex $key end] $figures
        }
    }
    if {[dict size $samples] == 0} {
        error "driver: no mismatch sample of $tag"
    }
    return $samples
}

# Pulse gate and tap buffer: each tap buffer, inverter and NOR on the
# matched reference driver, nominal at slow_lowrc and fast and over mismatch
# at fast. The floor is the allocation for the delay line and the loop plus
# the largest spacing excess that the gate's tap buffers gave. The gate
# chosen gives the least gap at slow_lowrc whose least gap at fast clears its
# floor, and the less power among equals.
proc driver::pulse_gates {spec root context allocation_ps reference} {
    variable tap_buffers
    variable inverters
    variable nors
    variable reference_width
    variable selection_samples
    set gates {}
    foreach nor $nors {
        foreach buffer $tap_buffers {
            foreach inverter $inverters {
                lappend gates [list $buffer $inverter $nor]
            }
        }
    }

    set runs {}
    foreach gate $gates {
        lassign $gate buffer inverter nor
        set candidate [dict merge $reference [dict create tap_buffer $buffer inverter $inverter nor $nor]]
        foreach corner {slow_lowrc fast} {
            lappend runs [list [concat $gate $corner] $corner \
                [driver::params $spec $corner $candidate $reference_width $context 200e6]]
        }
        lappend runs {*}[driver::mismatch_runs $spec $candidate $reference_width $context fast 200e6 \
            $selection_samples [concat $gate mismatch]]
    }
    study::log "simulating [llength $runs] pulse gate runs"
    set results [driver::run $spec $root $runs pulse]

    set table {}
    set best ""
    foreach gate $gates {
        lassign $gate buffer inverter nor
        set samples [driver::samples_of $results [concat $gate mismatch]]
        lassign [driver::least $samples gap_ps] least seed
        set floor [expr {$allocation_ps + max(0.0, [driver::largest_spacing $samples])}]
        set slow [dict get $results [concat $gate slow_lowrc]]
        set fast [dict get $results [concat $gate fast]]
        set row [dict create tap_buffer $buffer inverter $inverter nor $nor gap_slow [dict get $slow gap_ps] \
            gap_fast [dict get $fast gap_ps] gap_least $least floor $floor power [dict get $fast power_mw] \
            tap_power [dict get $fast tap_power_mw] spread [expr {[dict get $fast gap_ps] - $least}]]
        lappend table $row
        study::log "pulse gate [string map {sky130_fd_sc_hd__ {}} $gate]: gap [format %.1f [dict get $row gap_fast]] ps at fast, least [format %.1f $least] against a floor of [format %.1f $floor], [format %.1f [dict get $row gap_slow]] ps at slow_lowrc"
        if {$least < $floor} continue
        if {$best eq "" || [dict get $row gap_slow] < [dict get $best gap_slow] - 1e-9
                || (abs([dict get $row gap_slow] - [dict get $best gap_slow]) < 1e-9
                    && [dict get $row power] < [dict get $best power])} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "no pulse gate keeps its least gap at fast above its tap-spacing floor"
    }
    return [list $table [dict filter $best key tap_buffer inverter nor] [dict get $best floor]]
}

# Signed mismatch of the driver's rise against its fall delay, as a share
# of their mean, averaged over slow and fast. It falls as the last stage's
# pfet widens, which speeds the rise and loads the first stage.
proc driver::skew {slow fast} {
    set sum 0.0
    foreach figures [list $slow $fast] {
        set rise [dict get $figures driver_rise_ps]
        set fall [dict get $figures driver_fall_ps]
        set sum [expr {$sum + ($rise - $fall) / (($rise + $fall) / 2.0)}]
    }
    return [expr {$sum / 2.0}]
}

# Half of a bracket {low high} of grid indices that keeps the skew's sign
# change, from the figures at slow and at fast at its middle. A slow rise or
# a gate that never crosses a level moves it to wider pfets.
proc driver::narrow {bracket figures} {
    lassign $bracket low high
    set middle [expr {($low + $high) / 2}]
    if {[dict exists $figures slow failed] || [dict exists $figures fast failed]
            || [driver::skew [dict get $figures slow] [dict get $figures fast]] > 0} {
        return [list $middle $high]
    }
    return [list $low $middle]
}

# Last-stage pfet finger that matches the driver's rise and fall delays best
# at slow and at fast, behind the gate, for each stage size and switch width
# of sizes, a list of {first last width}. The first stage keeps its pfet of
# first_pfet_um. The delays are taken at 100 MHz, where every gate settles.
# A bisection over the grid keeps the skew's sign change inside a bracket
# and tries both ends once the bracket closes. A gate that never crosses a
# level is taken as too slow to rise, so the bracket moves to wider pfets.
# Returns a dict of the sizes to the pfet finger and the figures at slow and
# at fast; a size that never settles counts as unmatched.
proc driver::matching {spec root context gate sizes tag} {
    variable last_pfets_um
    variable first_pfet_um
    set bounds [dict create]
    foreach size $sizes {
        dict set bounds $size [list 0 [expr {[llength $last_pfets_um] - 1}]]
    }
    set seen [dict create]
    for {set round 1} {1} {incr round} {

        # take the middle of each open bracket and both ends of a closed one
        set runs {}
        dict for {size bracket} $bounds {
            lassign $bracket low high
            set picks [expr {$high - $low > 1 ? [list [expr {($low + $high) / 2}]] : [list $low $high]}]
            lassign $size first last width
            foreach at $picks {
                set pfet [lindex $last_pfets_um $at]
                if {[dict exists $seen [list $size $pfet]]} continue
                set candidate [dict merge $gate [dict create first_fingers $first last_fingers $last \
                    first_pfet_um $first_pfet_um last_pfet_um $pfet]]
                foreach corner {slow fast} {
                    lappend runs [list [list $size $pfet $corner] $corner [driver::params $spec $corner $candidate $width $context 100e6]]
                }
            }
        }
        if {![llength $runs]} break
        study::log "simulating [llength $runs] matching runs, step $round"
        dict for {key figures} [driver::run $spec $root $runs [file join $tag $round] 1] {
            lassign $key size pfet corner
            dict set seen [list $size $pfet] $corner $figures
        }

        # narrow each open bracket to the side where the skew changes sign
        dict for {size bracket} $bounds {
            lassign $bracket low high
            if {$high - $low <= 1} continue
            set middle [expr {($low + $high) / 2}]
            dict set bounds $size [driver::narrow $bracket [dict get $seen [list $size [lindex $last_pfets_um $middle]]]]
        }
    }

    # best of the widths tried for each size
    set matched [dict create]
    dict for {key figures} $seen {
        lassign $key size pfet
        if {[dict exists $figures slow failed] || [dict exists $figures fast failed]} continue
        set share [driver::mismatch_share [dict get $figures slow] [dict get $figures fast]]
        if {![dict exists $matched $size] || $share < [dict get $matched $size share]} {
            dict set matched $size [dict create pfet $pfet share $share slow [dict get $figures slow] fast [dict get $figures fast]]
        }
    }
    return $matched
}

# Every matched candidate at every corner at 200 MHz and at tt and
# slow_lowrc at 100 MHz, beside its figures at slow and fast at 100 MHz
# from the matching, and each pair of stage sizes over mismatch at fast on
# the reference width
proc driver::candidates {spec root context gate matched} {
    variable reference_width
    variable selection_samples
    set corners [dict keys [dict get $spec corners]]
    set runs {}
    set pairs {}
    dict for {size match} $matched {
        lassign $size first last width
        set candidate [dict merge $gate [dict create first_fingers $first last_fingers $last \
            first_pfet_um $driver::first_pfet_um last_pfet_um [dict get $match pfet]]]
        foreach corner $corners {
            lappend runs [list [list $first $last $width $corner 200e6] $corner \
                [driver::params $spec $corner $candidate $width $context 200e6]]
        }
        foreach corner {tt slow_lowrc} {
            lappend runs [list [list $first $last $width $corner 100e6] $corner \
                [driver::params $spec $corner $candidate $width $context 100e6]]
        }
        if {$width == $reference_width} {
            lappend pairs [list $first $last]
            lappend runs {*}[driver::mismatch_runs $spec $candidate $width $context fast 200e6 \
                $selection_samples [list $first $last mismatch]]
        }
    }
    study::log "simulating [llength $runs] candidate runs"
    set results [driver::run $spec $root $runs candidates 1]

    # spread of the gap under mismatch for each pair of stage sizes
    set spreads [dict create]
    foreach pair $pairs {
        lassign $pair first last
        set samples [driver::samples_of $results [list $first $last mismatch]]
        dict for {seed figures} $samples {
            if {[dict exists $figures failed]} {
                error "driver: sample $seed of $first and $last fingers failed: [dict get $figures failed]"
            }
        }
        lassign [driver::least $samples gap_ps] least seed
        set nominal [dict get $results [list $first $last $reference_width fast 200e6] gap_ps]
        dict set spreads $pair [expr {$nominal - $least}]
    }

    set candidates {}
    dict for {size match} $matched {
        lassign $size first last width
        if {![dict exists $spreads [list $first $last]]} continue
        set high [dict create]
        set low [dict create]
        foreach corner $corners {
            dict set high $corner [dict get $results [list $first $last $width $corner 200e6]]
        }
        foreach corner {tt slow_lowrc} {
            dict set low $corner [dict get $results [list $first $last $width $corner 100e6]]
        }
        dict set low slow [dict get $match slow]
        dict set low fast [dict get $match fast]
        set failed ""
        foreach {flo figures_of} [list 200e6 $high 100e6 $low] {
            dict for {corner figures} $figures_of {
                if {[dict exists $figures failed] && $failed eq ""} {
                    set measure unknown
                    regexp {measure\s+(\w+)} [dict get $figures failed] -> measure
                    set failed "$measure found no crossing at $corner, [expr {int($flo / 1e6)}] MHz"
                }
            }
        }
        set candidate [dict merge $gate [dict create first_fingers $first last_fingers $last \
            first_pfet_um $driver::first_pfet_um last_pfet_um [dict get $match pfet]]]
        lappend candidates [dict create candidate $candidate width $width corners $high low $low \
            spread [dict get $spreads [list $first $last]] failed $failed]
    }
    return $candidates
}

# Dead time of a candidate as a range: the least gap over the corners and
# both LOs, less the spread that mismatch gave at fast, and the largest at
# 200 MHz, where the attenuation is sized. A gate that barely settles at
# 200 MHz shows a larger gap there than at 100 MHz.
proc driver::dead_range {entry} {
    set values [dict create]
    dict for {corner figures} [dict get $entry corners] {
        dict set values $corner [dict get $figures gap_ps]
    }
    set largest [model::worst $values max]
    set lows [dict create]
    foreach {flo figures_of} [list 200e6 [dict get $entry corners] 100e6 [dict get $entry low]] {
        dict for {corner figures} $figures_of {
            dict set lows "$corner $flo" [dict get $figures gap_ps]
        }
    }
    set least [model::worst $lows min]
    return [dict create least [expr {[dict get $lows $least] - [dict get $entry spread]}] \
        least_at $least largest [dict get $values $largest] largest_corner $largest]
}

# Read a driver's sizes from its schematic: the stage whose gates are on in
# and the one whose gates are on mid, each an nfet and a pfet line with m
proc driver::netlist_sizes {path} {
    set text [area::slurp $path]
    set sizes [dict create]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^X\w+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\s+(.*)$} $line -> drain gate source body kind rest]} continue
        if {![regexp -nocase {\yW=([0-9.]+)} $rest -> width] || ![regexp -nocase {\yL=([0-9.]+)} $rest -> length]} {
            error "driver: $path has a device without W and L: $line"
        }
        set count 1
        regexp -nocase {\ym=([0-9]+)} $rest -> count
        set stage [expr {$gate eq "in" ? "first" : ($gate eq "mid" ? "last" : "")}]
        if {$stage eq ""} {
            error "driver: $path has a device whose gate is on $gate, neither in nor mid"
        }
        if {[dict exists $sizes $stage $kind]} {
            error "driver: $path has two ${kind}fet lines in its $stage stage"
        }
        dict set sizes $stage $kind [list $width $count $length]
    }
    foreach stage {first last} {
        foreach kind {n p} {
            if {![dict exists $sizes $stage $kind]} {
                error "driver: $path has no ${kind}fet in its $stage stage"
            }
        }
        if {[lindex [dict get $sizes $stage n] 1] != [lindex [dict get $sizes $stage p] 1]} {
            error "driver: $path has unequal finger counts in its $stage stage"
        }
    }
    set nfet [lindex [dict get $sizes first n] 0]
    if {$nfet != [lindex [dict get $sizes last n] 0]} {
        error "driver: $path has different nfet finger widths in its two stages"
    }
    return [dict create first_fingers [lindex [dict get $sizes first n] 1] last_fingers [lindex [dict get $sizes last n] 1] \
        nfet_finger_um $nfet first_pfet_um [lindex [dict get $sizes first p] 0] last_pfet_um [lindex [dict get $sizes last p] 0]]
}

# Differences between the chosen candidate and the drawn schematic
proc driver::drawn_differences {candidate drawn} {
    variable nfet_finger_um
    set differences {}
    foreach key {first_fingers last_fingers first_pfet_um last_pfet_um} {
        if {abs([dict get $candidate $key] - [dict get $drawn $key]) > 1e-9} {
            lappend differences "$key [dict get $drawn $key] drawn, [dict get $candidate $key] chosen"
        }
    }
    if {abs([dict get $drawn nfet_finger_um] - $nfet_finger_um) > 1e-9} {
        lappend differences "nfet_finger_um [dict get $drawn nfet_finger_um] drawn, $nfet_finger_um chosen"
    }
    return $differences
}

# Span and name of the kit cell that ends an instance line of a schematic
proc driver::gate_cell {text instance path} {
    if {![regexp -line -indices "^$instance\\s.*\\s(sky130_fd_sc_hd__\\w+)\\s*\$" $text -> span]} {
        error "driver: $path has no $instance line with a kit cell"
    }
    return [list $span [string range $text {*}$span]]
}

# Differences between the chosen pulse gate and the phase driver's schematic
proc driver::gate_differences {candidate path} {
    set text [area::slurp $path]
    set differences {}
    foreach {instance key} {Xinverter inverter Xnor nor} {
        set cell [lindex [driver::gate_cell $text $instance $path] 1]
        if {$cell ne [dict get $candidate $key]} {
            lappend differences "$key $cell drawn, [dict get $candidate $key] chosen"
        }
    }
    return $differences
}
