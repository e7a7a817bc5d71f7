# Study of the sizing window

namespace eval study {
    variable widths {100 120 140 160 180 200 220}
    variable last_counts {1 2 3 4 5}
    variable workers 6
    variable unit_counts {8 10 12 14 16}
    variable res_counts {5 6 7 8 9}
    variable switch_unit_um 20
    variable res_width 5.73
    variable res_length 2.0
    variable tap_edge 100e-12
    variable tap_error_ps 10.0
    variable power_reserve 0.1
    variable floorplan {trunk_um 10.0 dummy_um 2.0 clearance_um 1.0}
}

proc study::log {text} {
    puts "sizing: $text"
    flush stdout
}

# Read a "name = number" file written by an extraction
proc study::read_figure {path name} {
    set text [area::slurp $path]
    return [dict get [deck::figures $text [list $name] [file tail $path]] $name]
}

# Geometry of the leaves and the kit's rule pitch
proc study::geometry {root} {
    global env
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set kit [file join $env(PDK_ROOT) $pdk]
    set rules [area::rules [file join $kit libs.tech klayout drc ${pdk}_mr.drc]]
    set site [area::site_height [file join $kit libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__max.tlef]]
    lassign [area::mag_box [file join $root layout leaf nfet_switch_core.mag]] x0 y0 x1 y1
    lassign [area::mag_box [file join $root layout leaf tap_strip.mag]] t0 u0 t1 u1
    lassign [area::mag_box [file join $root layout leaf mim_tie.mag]] v0 w0 v1 w1
    variable switch_unit_um
    return [dict merge $rules [dict create \
        side [area::unit_side [file join $root netlist mim_unit.spice]] \
        site $site switch_width [expr {$x1 - $x0}] switch_width_um $switch_unit_um \
        switch_height [expr {$y1 - $y0}] tap_width [expr {$u1 - $u0}] tie_size [expr {$v1 - $v0}]]]
}

# Device figures at every corner
proc study::devices {spec root} {
    variable res_width
    variable res_length
    set side [area::unit_side [file join $root netlist mim_unit.spice]]
    set devices [dict create]
    foreach name [dict keys [dict get $spec corners]] {
        set corner [spec::corner $spec $name]
        set folder [file join $root build sizing devices $name]
        set figures [dict merge \
            [deck::run $corner [file join $root sizing decks ron.sp] {width 10} ron_w [file join $folder ron]] \
            [deck::run $corner [file join $root sizing decks gate.sp] {width 10} gate_energy_fj [file join $folder gate]] \
            [deck::run $corner [file join $root sizing decks resistor.sp] \
                [dict create width $res_width short 5 long 20 unit_width $res_width unit_length $res_length] \
                {sheet_ohm unit_ohm} [file join $folder resistor]] \
            [deck::run $corner [file join $root sizing decks mim.sp] [dict create side $side] \
                {density_ff_um2 unit_pf} [file join $folder mim]]]
        dict set devices $name $figures
        study::log "devices at $name: [study::format_dict $figures]"
    }
    return $devices
}

proc study::format_dict {values} {
    set parts {}
    dict for {key value} $values {
        lappend parts "$key [format %.4g $value]"
    }
    return [join $parts ", "]
}

# Driver chain at each switch width and last-stage count: edges and
# conduction at slow_lowrc, power at fast
proc study::drivers {spec root wire_ff thevenin} {
    variable widths
    variable last_counts
    variable tap_edge
    variable workers
    set jobs {}
    set keys {}
    foreach width $widths {
        foreach last $last_counts {
            foreach name {slow_lowrc fast} {
                set params [dict create period 5e-9 tap_edge $tap_edge wire_ff $wire_ff width $width \
                    thevenin [format %.2f $thevenin] last_count $last pre_count [expr {($last + 1) / 2}]]
                lappend jobs [list [spec::corner $spec $name] [file join $root sizing decks driver.sp] $params \
                    {rise_ps fall_ps width_ps gap_ps on_time_ps power_mw} \
                    [file join $root build sizing driver $name w${width}_n$last]]
                lappend keys [list "$width $last" $name]
            }
        }
    }
    study::log "simulating [llength $jobs] driver runs, $workers at a time"
    set drivers [dict create]
    foreach key $keys figures [deck::run_many $jobs $workers] {
        dict set drivers {*}$key $figures
    }
    dict for {key corners} $drivers {
        set slow [dict get $corners slow_lowrc]
        study::log "driver $key: edges [format %.0f [dict get $slow rise_ps]]/[format %.0f [dict get $slow fall_ps]] ps, edge loss [format %.1f [study::edge_loss $slow]] ps, power at fast [format %.3f [dict get $corners fast power_mw]] mW"
    }
    return $drivers
}

# Driver figures of a point at a corner
proc study::driver {drivers point corner} {
    return [dict get $drivers "[dict get $point width_um] [dict get $point last_count]" $corner]
}

# Effective dead time of the model. Take no credit where the edges overlap
# the neighbouring phase, because the model has no term for two paths on.
proc study::effective {dead_ps edge_loss_ps} {
    return [expr {max(0.0, $dead_ps + $edge_loss_ps)}]
}

# Model circuit of one point at one corner and LO for a dead time at half
# supply. route is the bb wiring a unit adds, in pF.
proc study::circuit {point device flo dead_ps edge_loss_ps route} {
    set corner [dict create ron_w [dict get $device ron_w] unit_pf [dict get $device unit_pf] \
        unit_ohm [dict get $device unit_ohm] route_pf [expr {[dict get $point units] * $route}]]
    return [model::circuit $point $corner [dict create dead_ps [study::effective $dead_ps $edge_loss_ps] flo $flo]]
}

proc study::point_figures {point device flo dead_ps edge_loss_ps route} {
    return [model::figures [study::circuit $point $device $flo $dead_ps $edge_loss_ps $route]]
}

# Margins of the walls for one point, positive where met
# values: atten (slow_lowrc, 200 MHz), bw (slow, 200 MHz), il (slow, worst LO),
# s11 (worst corner and LO), power (fast), area
proc study::walls {spec values} {
    variable power_reserve
    set margins [dict create]
    dict set margins attenuation [model::margin [dict get $values atten] min [spec::bound $spec attenuation min]]
    dict set margins bandwidth_low [model::margin [dict get $values bw] min [spec::bound $spec bandwidth min]]
    dict set margins bandwidth_high [model::margin [dict get $values bw] max [spec::bound $spec bandwidth max]]
    dict set margins il [model::margin [dict get $values il] max [spec::bound $spec il max]]
    dict set margins s11 [model::margin [dict get $values s11] max [spec::bound $spec s11 max]]
    dict set margins clock_power [model::margin [dict get $values power] max \
        [expr {[spec::bound $spec clock_power max] * (1.0 - $power_reserve)}]]
    dict set margins area [model::margin [dict get $values area] max [spec::bound $spec area max]]
    return $margins
}

proc study::feasible {margins} {
    dict for {wall margin} $margins {
        if {$margin < 0} { return 0 }
    }
    return 1
}

proc study::point_attenuation {point device dead_ps edge_loss_ps route} {
    return [model::attenuation [study::circuit $point $device 200e6 $dead_ps $edge_loss_ps $route]]
}

# Largest dead time at half supply for which the attenuation wall holds at
# slow_lowrc and every phase keeps the least duty, or -1 where none does
proc study::dead_limit {spec point device edge_loss_ps route} {
    set least [spec::bound $spec attenuation min]
    set period_ps 5000.0
    set duty_ps [expr {$period_ps / 8.0 - [spec::bound $spec duty min] / 100.0 * $period_ps}]
    set atten [study::point_attenuation $point $device 0.0 $edge_loss_ps $route]
    if {$atten < $least} { return -1 }
    set atten [study::point_attenuation $point $device $duty_ps $edge_loss_ps $route]
    if {$atten >= $least} { return $duty_ps }
    set low 0.0
    set high $duty_ps
    for {set i 0} {$i < 16} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set atten [study::point_attenuation $point $device $middle $edge_loss_ps $route]
        if {$atten >= $least} { set low $middle } else { set high $middle }
    }
    return $low
}

# All figures of a point at every corner and LO at one dead time
proc study::corner_table {spec point devices drivers dead_ps route} {
    set table [dict create]
    set edge_loss [study::edge_loss [study::driver $drivers $point slow_lowrc]]
    foreach name [dict keys $devices] {
        foreach flo {100e6 200e6} {
            dict set table $name $flo [study::point_figures $point [dict get $devices $name] $flo $dead_ps \
                $edge_loss $route]
        }
    }
    return $table
}

# Time that the edges cost against a square pulse of the same half-supply
# width, as the far-off tone sees it. It may be negative where the switch
# already pulls rf_out near its floor before the gate reaches half supply.
proc study::edge_loss {driver} {
    return [expr {[dict get $driver width_ps] - [dict get $driver on_time_ps]}]
}

# Scan the walls and choose the point with the widest dead-time window
proc study::scan {spec devices drivers geometry route} {
    variable widths
    variable last_counts
    variable unit_counts
    variable res_counts
    variable switch_unit_um
    variable floorplan
    variable tap_error_ps
    set rows {}
    set best ""
    foreach width $widths {
        foreach last $last_counts {
            foreach units $unit_counts {
                foreach res $res_counts {
                    set point [dict create width_um $width units $units res_units $res last_count $last \
                        switch_units [expr {$width / $switch_unit_um}]]
                    set edge_loss [study::edge_loss [study::driver $drivers $point slow_lowrc]]
                    set power [dict get [study::driver $drivers $point fast] power_mw]
                    set dead [study::dead_limit $spec $point [dict get $devices slow_lowrc] $edge_loss $route]
                    set table [study::corner_table $spec $point $devices $drivers [expr {max($dead, 0.0)}] $route]
                    set values [dict create \
                        atten [dict get $table slow_lowrc 200e6 atten_db] \
                        bw [dict get $table slow 200e6 bw_mhz] \
                        il [expr {max([dict get $table slow 200e6 il_db], [dict get $table slow 100e6 il_db])}] \
                        s11 [study::greatest $table s11_db] \
                        power $power \
                        area [dict get [area::tile $point $geometry $floorplan] area_um2]]
                    set margins [study::walls $spec $values]
                    set ok [expr {[study::feasible $margins] && $dead >= $tap_error_ps}]
                    set row [list $point $dead $values $margins $ok]
                    lappend rows $row
                    if {$ok && ($best eq "" || $dead > [lindex $best 1] + 1e-6
                            || (abs($dead - [lindex $best 1]) < 1e-6 && $power < [dict get [lindex $best 2] power]))} {
                        set best $row
                    }
                }
            }
        }
    }
    return [list $rows $best]
}

proc study::greatest {table figure} {
    set values [dict create]
    dict for {corner los} $table {
        dict for {flo figures} $los {
            dict set values "$corner $flo" [dict get $figures $figure]
        }
    }
    set worst [model::worst $values max]
    return [dict get $values $worst]
}

# Second simulation of the chosen point: the schematic filter with bench
# pulses of the budget's worst waveform at each wall's corner
proc study::check_point {spec root point devices drivers dead_ps route} {
    variable res_width
    variable res_length
    set slow [study::driver $drivers $point slow_lowrc]
    set edge_loss [study::edge_loss $slow]
    set results {}
    foreach {name flo} {slow_lowrc 200e6 slow 200e6 slow 100e6 tt 200e6} {
        set params [dict create flo $flo switch_units [dict get $point switch_units] \
            mim_units [dict get $point units] rin_units [dict get $point res_units] \
            res_width $res_width res_length $res_length \
            rise_ps [format %.1f [dict get $slow rise_ps]] fall_ps [format %.1f [dict get $slow fall_ps]] \
            gap_ps [format %.1f $dead_ps] step 4e6 tones 6 amp 0.01 settle 150e-9]
        set simulated [deck::run [spec::corner $spec $name] [file join $root sizing decks filter.sp] $params \
            {il_db s11_db bw_mhz atten_db} [file join $root build sizing filter $name [expr {int($flo / 1e6)}]]]
        set modelled [study::point_figures $point [dict get $devices $name] $flo $dead_ps $edge_loss $route]
        lappend results [list $name $flo $modelled $simulated]
        study::log "filter at $name, [expr {int($flo / 1e6)}] MHz: model [study::format_dict $modelled]; simulation [study::format_dict $simulated]"
    }
    return $results
}

# Disagreements over every check
proc study::all_misses {checks} {
    set misses {}
    foreach check $checks {
        lassign $check name flo modelled simulated
        foreach miss [study::agreement $modelled $simulated] {
            lappend misses "$name [expr {int($flo / 1e6)}] MHz: $miss"
        }
    }
    return $misses
}

# Agreement of model and simulation, tight enough to catch a factor of 2
proc study::agreement {modelled simulated} {
    set limits {il_db 1.0 s11_db 3.0 atten_db 2.0}
    set misses {}
    dict for {figure limit} $limits {
        set difference [expr {abs([dict get $modelled $figure] - [dict get $simulated $figure])}]
        if {$difference > $limit} {
            lappend misses "$figure differs by [format %.2f $difference] dB (limit $limit)"
        }
    }
    set ratio [expr {[dict get $simulated bw_mhz] / [dict get $modelled bw_mhz]}]
    if {$ratio < 0.75 || $ratio > 1.33} {
        lappend misses "bw_mhz ratio [format %.2f $ratio] (limit 0.75 to 1.33)"
    }
    return $misses
}

# The point nearest the window: fewest walls missed, then the least power
proc study::nearest {rows} {
    set best ""
    foreach row $rows {
        lassign $row point dead values margins ok
        set missed 0
        dict for {wall margin} $margins {
            if {$margin < 0} { incr missed }
        }
        variable tap_error_ps
        if {$dead < $tap_error_ps} { incr missed }
        set rank [list $missed [dict get $values power]]
        if {$best eq "" || [lindex $rank 0] < [lindex $best 0 0]
                || ([lindex $rank 0] == [lindex $best 0 0] && [lindex $rank 1] < [lindex $best 0 1])} {
            set best [list $rank $row]
        }
    }
    return [lindex $best 1]
}

# Least switch width that keeps the attenuation at slow_lowrc for an
# effective dead time, at a unit and resistor count
proc study::least_width {spec point device effective_ps route} {
    set least [spec::bound $spec attenuation min]
    set low 20.0
    set high 2000.0
    for {set i 0} {$i < 30} {incr i} {
        set width [expr {($low + $high) / 2.0}]
        set trial [dict replace $point width_um $width]
        if {[study::point_attenuation $trial $device $effective_ps 0.0 $route] >= $least} {
            set high $width
        } else {
            set low $width
        }
    }
    return $high
}

# Changes that would open an empty window, each with its effect
proc study::openings {spec root devices drivers route wire_ff} {
    variable tap_error_ps
    variable unit_counts
    variable res_counts
    variable widths
    set fast [dict get $devices fast]
    set slow [dict get $devices slow]
    set lowrc [dict get $devices slow_lowrc]
    set limit [spec::bound $spec clock_power max]

    # sharpest edges measured, and the widths they need
    set least_loss Inf
    dict for {key corners} $drivers {
        set least_loss [expr {min($least_loss, [study::edge_loss [dict get $corners slow_lowrc]])}]
    }
    set effective [expr {$tap_error_ps + $least_loss}]
    set best ""
    foreach units $unit_counts {
        foreach res $res_counts {
            set point [dict create width_um 160 units $units res_units $res last_count 1 switch_units 8]
            set width [study::least_width $spec $point $lowrc $effective $route]
            set checked [dict replace $point width_um $width]
            set figures [study::point_figures $checked $slow 200e6 $tap_error_ps $least_loss $route]
            set il [dict get [study::point_figures $checked $slow 100e6 $tap_error_ps $least_loss $route] il_db]
            if {[dict get $figures bw_mhz] < [spec::bound $spec bandwidth min]
                    || max([dict get $figures il_db], $il) > [spec::bound $spec il max]} continue
            if {$best eq "" || $width < [dict get $best width_um]} {
                set best $checked
            }
        }
    }
    if {$best eq ""} {
        error "no unit and resistor count meets bandwidth and insertion loss at slow"
    }
    set width [dict get $best width_um]
    set gate_mw [expr {$width * [dict get $fast gate_energy_fj] * 1e-15 * 8 * 200e6 * 1e3}]
    set wire_mw [expr {$wire_ff * 1e-15 * [dict get [spec::corner $spec fast] vdd] ** 2 * 8 * 200e6 * 1e3}]

    # a resistor with the slow corner's value at slow_lowrc too
    set steady [dict replace $lowrc unit_ohm [dict get $slow unit_ohm]]
    set steady_width [study::least_width $spec $best $steady $effective $route]

    # the lightest chain measured, at the width nearest the attenuation wall
    set nearest ""
    foreach candidate $widths {
        if {$candidate >= $width && $nearest eq ""} { set nearest $candidate }
    }
    if {$nearest eq ""} { set nearest [lindex $widths end] }
    set light [dict get $drivers "$nearest 1" fast power_mw]
    set light_gate [expr {$nearest * [dict get $fast gate_energy_fj] * 1e-15 * 8 * 200e6 * 1e3}]
    set overhead [expr {$light - $light_gate - $wire_mw}]

    return [dict create width $width units [dict get $best units] res [dict get $best res_units] \
        effective $effective least_loss $least_loss gate_mw $gate_mw wire_mw $wire_mw limit $limit \
        steady_width $steady_width nearest $nearest light $light overhead $overhead]
}
