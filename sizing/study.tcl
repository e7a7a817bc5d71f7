# Study of the sizing window

namespace eval study {
    variable widths {200 220 240 260 280 300 320 340}
    variable unit_counts {10 11 12 13}
    variable res_parallels {9 10 11 12 13 14 15 16}
    variable res_series 2
    variable workers 8
    variable switch_unit_um 20
    variable res_width 5.73
    variable res_length 2.0
    variable wire_ohm 0.7
    variable power_reserve_mw 0.3
    variable loop_error_ps 4.0
    variable cell_error_share 0.005
    variable tap_entry_um 20.0
    variable rounds 3
    variable floorplan {trunk_um 10.0 dummy_um 2.0 clearance_um 1.0 driver_slot_um 9.5 driver_clearance_um 0.62 regulator_slot_um 240.0}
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
    lassign [area::mag_box [file join $root layout leaf switch_driver_core.mag]] d0 e0 d1 e1
    variable switch_unit_um
    variable floorplan
    return [dict merge $rules [dict create \
        side [area::unit_side [file join $root netlist mim_unit.spice]] \
        site $site switch_width [expr {$x1 - $x0}] switch_width_um $switch_unit_um \
        switch_height [expr {$y1 - $y0}] tap_width [expr {$u1 - $u0}] tie_size [expr {$v1 - $v0}] \
        driver_width [study::driver_slot [expr {$d1 - $d0}]]]]
}

# Driver slot of the switch row for a drawn core, as the row builder takes
# it: the least slot, or the core and its clearance where that is wider
proc study::driver_slot {core_width} {
    variable floorplan
    return [expr {max([dict get $floorplan driver_slot_um], $core_width + [dict get $floorplan driver_clearance_um])}]
}

# bb wiring that a MiM unit adds, in pF, one array pitch of wire
proc study::route {geometry wire_per_um} {
    set pitch [expr {[dict get $geometry side] + 2 * [dict get $geometry enclosure] + [dict get $geometry plates]}]
    return [expr {$pitch * $wire_per_um * 1e-3}]
}

# Context of the phase decks: the geometry, the wires and the Thevenin
# resistance that a switch works against, at a middle r_in of 12 units a
# row at slow_lowrc, for the conduction measure
proc study::context {geometry wire_per_um unit_ohm} {
    variable res_series
    variable tap_entry_um
    set rin [expr {$unit_ohm * $res_series / 12.0}]
    return [dict create geometry $geometry wire_ff_per_um $wire_per_um tap_entry_um $tap_entry_um \
        thevenin [expr {(50.0 + $rin) * 50.0 / (100.0 + $rin)}]]
}

# Check that the ringed regulator fits its slot at the end of the switch row
# and the row's height, and return its width and height
proc study::check_regulator_cell {path geometry} {
    variable floorplan
    lassign [area::gds_box $path] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    if {$width > [dict get $floorplan regulator_slot_um] + 1e-6} {
        error "the ringed swing regulator is [format %.2f $width] um long, longer than its slot of [dict get $floorplan regulator_slot_um] um"
    }
    set row [area::row_height $geometry $floorplan]
    if {$height > $row + 1e-6} {
        error "the ringed swing regulator is [format %.2f $height] um tall, taller than the switch row's [format %.2f $row] um"
    }
    return [list $width $height]
}

# Check that the drawn driver core fits its slot in the switch row and is
# no taller than the switch core it sits against
proc study::check_driver_core {root geometry} {
    lassign [area::mag_box [file join $root layout leaf switch_driver_core.mag]] x0 y0 x1 y1
    if {$x1 - $x0 > [dict get $geometry driver_width] + 1e-6} {
        error "the drawn switch driver is [format %.2f [expr {$x1 - $x0}]] um wide, wider than its slot of [dict get $geometry driver_width] um"
    }
    if {$y1 - $y0 > [dict get $geometry switch_height] + 0.05} {
        error "the drawn switch driver is [format %.2f [expr {$y1 - $y0}]] um tall, taller than the switch core"
    }
    return [expr {$x1 - $x0}]
}

# Schematic of a switch driver of the chosen sizes, for the second
# simulation before the driver is drawn at them. The first stage runs from
# vdd_drv and the last from rail, as the drawn driver does. Each finger
# carries half a contacted column of 0.36 um on each side.
proc study::driver_netlist {point path} {
    set lines [list "* Switch driver of the chosen sizes, written by sizing/sizing.tcl" ".subckt switch_driver in out vdd_drv rail vss"]
    foreach {name drain gate source kind width count} [list \
            XP1 mid in vdd_drv pfet [dict get $point first_pfet_um] [dict get $point first_fingers] \
            XN1 mid in vss nfet $driver::nfet_finger_um [dict get $point first_fingers] \
            XP2 out mid rail pfet [dict get $point last_pfet_um] [dict get $point last_fingers] \
            XN2 out mid vss nfet $driver::nfet_finger_um [dict get $point last_fingers]] {
        set area [expr {$width * $driver::diffusion_um}]
        set perimeter [expr {$width + 2 * $driver::diffusion_um}]
        lappend lines "$name $drain $gate $source $source sky130_fd_pr__${kind}_01v8 W=$width L=0.15 m=$count ad=$area pd=$perimeter as=$area ps=$perimeter"
    }
    lappend lines ".ends switch_driver" ""
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
}

# Phase driver of the chosen pulse gate, for the second simulation before
# the committed schematic holds it: netlist/phase_driver.spice with the
# kit cells of its inverter and NOR replaced by the point's
proc study::phase_netlist {root point path} {
    set source [file join $root netlist phase_driver.spice]
    set text [area::slurp $source]
    foreach {instance key} {Xinverter inverter Xnor nor} {
        set span [lindex [driver::gate_cell $text $instance $source] 0]
        set text [string replace $text {*}$span [dict get $point $key]]
    }
    set lines [split $text "\n"]
    set text [join [concat [list "[lindex $lines 0], with the pulse gate of the chosen point, written by sizing/sizing.tcl"] [lrange $lines 1 end]] "\n"]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Switch driver and phase driver of a point, written into build/sizing for
# the second simulation of the rounds
proc study::write_schematics {root point} {
    study::driver_netlist $point [file join $root build sizing switch_driver.spice]
    study::phase_netlist $root $point [file join $root build sizing phase_driver.spice]
}

# Device figures at every corner, the switch's Ron at the regulated rail
proc study::devices {spec root levels} {
    variable res_width
    variable res_length
    set side [area::unit_side [file join $root netlist mim_unit.spice]]
    set devices [dict create]
    foreach name [dict keys [dict get $spec corners]] {
        set corner [spec::corner $spec $name]
        set folder [file join $root build sizing devices $name]
        set figures [dict merge \
            [deck::run $corner [file join $root sizing decks ron.sp] [dict create width 10 gate_v [dict get $levels $name rail]] \
                ron_w [file join $folder ron]] \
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

# Effective dead time of the model. Take no credit where the edges overlap
# the neighbouring phase, because the model has no term for two paths on.
proc study::effective {dead_ps edge_loss_ps} {
    return [expr {max(0.0, $dead_ps + $edge_loss_ps)}]
}

# Time that the edges cost against a square pulse of the same half-supply
# width, as the far-off tone sees it. It may be negative where the switch
# already pulls rf_out near its floor before the gate reaches half supply.
proc study::edge_loss {figures} {
    return [expr {[dict get $figures width_ps] - [dict get $figures on_time_ps]}]
}

# Model circuit of one point at one corner and LO for an effective dead
# time. route is the bb wiring a unit adds, in pF.
proc study::circuit {point device flo effective_ps route} {
    variable wire_ohm
    set corner [dict create ron_w [dict get $device ron_w] unit_pf [dict get $device unit_pf] \
        unit_ohm [dict get $device unit_ohm] route_pf [expr {[dict get $point units] * $route}] wire_ohm $wire_ohm]
    return [model::circuit $point $corner [dict create dead_ps $effective_ps flo $flo]]
}

proc study::point_figures {point device flo effective_ps route} {
    return [model::figures [study::circuit $point $device $flo $effective_ps $route]]
}

# Phase driver figures of an entry at a corner and LO
proc study::phase_figures {entry name flo} {
    return [dict get $entry [expr {$flo == 100e6 ? "low" : "corners"}] $name]
}

# All figures of a point at every corner and LO, each with the gap and
# edges that its phase driver gave there
proc study::corner_table {spec point devices entry route} {
    set table [dict create]
    foreach name [dict keys $devices] {
        foreach flo {100e6 200e6} {
            set figures [study::phase_figures $entry $name $flo]
            set effective [study::effective [dict get $figures gap_ps] [study::edge_loss $figures]]
            dict set table $name $flo [study::point_figures $point [dict get $devices $name] $flo $effective $route]
        }
    }
    return $table
}

# Greatest or least of a figure over the corners and LOs of a table
proc study::extreme {table figure side {flos {100e6 200e6}}} {
    set values [dict create]
    dict for {corner los} $table {
        foreach flo $flos {
            dict set values "$corner $flo" [dict get $los $flo $figure]
        }
    }
    return [dict get $values [model::worst $values $side]]
}

# Tap-spacing floor at each LO: the loop's static phase error on the wrap
# spacing, the delay line's cell error and the tap buffers' own excess
proc study::floors {buffer_ps} {
    variable loop_error_ps
    variable cell_error_share
    set floors [dict create]
    foreach flo {100e6 200e6} {
        set cell [expr {$cell_error_share * 1e12 / $flo / 8.0}]
        dict set floors $flo [dict create loop $loop_error_ps cell $cell buffer $buffer_ps \
            total [expr {$loop_error_ps + $cell + $buffer_ps}]]
    }
    return $floors
}

proc study::floor {floors} {
    set largest 0.0
    dict for {flo items} $floors {
        set largest [expr {max($largest, [dict get $items total])}]
    }
    return $largest
}

# Margins of the walls for one point, positive where met
# values: atten (slow_lowrc, 200 MHz), bw_low and bw_high (least and
# greatest over the corners), il and s11 (greatest over corners and LOs),
# power (fast), area, dead_least (fast, under mismatch), dead_largest, floor
# (the tap-spacing excess), match (driver rise against fall, a share)
proc study::walls {spec values} {
    variable power_reserve_mw
    set margins [dict create]
    dict set margins attenuation [model::margin [dict get $values atten] min [spec::bound $spec attenuation min]]
    dict set margins bandwidth_low [model::margin [dict get $values bw_low] min [spec::bound $spec bandwidth min]]
    dict set margins bandwidth_high [model::margin [dict get $values bw_high] max [spec::bound $spec bandwidth max]]
    dict set margins il [model::margin [dict get $values il] max [spec::bound $spec il max]]
    dict set margins s11 [model::margin [dict get $values s11] max [spec::bound $spec s11 max]]
    dict set margins clock_power [model::margin [dict get $values power] max \
        [expr {[spec::bound $spec clock_power max] - $power_reserve_mw}]]
    dict set margins area [model::margin [dict get $values area] max [spec::bound $spec area max]]

    # dead time against the tap-spacing excess and the least duty at 200 MHz
    set period_ps 5000.0
    set duty_room [expr {$period_ps / 8.0 - [spec::bound $spec duty min] / 100.0 * $period_ps}]
    dict set margins dead_time [model::margin [dict get $values dead_least] min [dict get $values floor]]
    dict set margins duty [model::margin [expr {[dict get $values dead_largest] + [dict get $values floor]}] max $duty_room]
    dict set margins driver_match [model::margin [dict get $values match] max $driver::match_tolerance]
    return $margins
}

proc study::feasible {margins {except {}}} {
    dict for {wall margin} $margins {
        if {$wall in $except} continue
        if {$margin < 0} { return 0 }
    }
    return 1
}

proc study::missed {margins} {
    set failing {}
    dict for {wall margin} $margins {
        if {$margin < 0} { lappend failing $wall }
    }
    return $failing
}

# Values of the walls for one point
proc study::point_values {spec point devices entry geometry route floor} {
    variable floorplan
    set corners [dict get $entry corners]
    set table [study::corner_table $spec $point $devices $entry $route]
    set range [driver::dead_range $entry]
    set values [dict create \
        atten [dict get $table slow_lowrc 200e6 atten_db] \
        bw_low [study::extreme $table bw_mhz min 200e6] \
        bw_high [study::extreme $table bw_mhz max 200e6] \
        il [study::extreme $table il_db max] \
        s11 [study::extreme $table s11_db max] \
        power [dict get $corners fast power_mw] \
        area [dict get [area::tile $point $geometry $floorplan] area_um2] \
        dead_least [dict get $range least] dead_largest [dict get $range largest] floor $floor \
        match [driver::mismatch_share [dict get $entry low slow] [dict get $entry low fast]]]
    return [list $values $table]
}

# Scan every candidate driver and switch width against units and resistor
# columns. Returns the rows and the choice: the point that clears every wall
# at the least clock power, or else the one that clears every wall but the
# clock power at the least clock power. corrections take the model's error
# against the second simulation off the attenuation and onto the insertion
# loss.
proc study::scan {spec devices candidates geometry route floor {corrections {atten_db 0.0 il_db 0.0}}} {
    variable unit_counts
    variable res_parallels
    variable res_series
    variable switch_unit_um
    set rows {}
    set best ""
    set nearest ""
    foreach entry $candidates {
        if {[dict get $entry failed] ne ""} continue
        set width [dict get $entry width]
        foreach units $unit_counts {
            foreach parallel $res_parallels {
                set point [dict merge [dict get $entry candidate] [dict create width_um $width units $units \
                    res_series $res_series res_parallel $parallel switch_units [expr {$width / $switch_unit_um}]]]
                lassign [study::point_values $spec $point $devices $entry $geometry $route $floor] values table
                dict set values atten [expr {[dict get $values atten] - [dict get $corrections atten_db]}]
                dict set values il [expr {[dict get $values il] + [dict get $corrections il_db]}]
                set margins [study::walls $spec $values]
                set row [list $point $values $margins $entry]
                lappend rows $row
                set power [dict get $values power]
                if {[study::feasible $margins] && ($best eq "" || $power < [dict get [lindex $best 1] power])} {
                    set best $row
                }
                if {[study::feasible $margins clock_power]
                        && ($nearest eq "" || $power < [dict get [lindex $nearest 1] power])} {
                    set nearest $row
                }
            }
        }
    }
    return [list $rows $best $nearest]
}

# Second simulation of a point: the schematic filter with its eight phase
# drivers and the drawn driver's schematic, taps through the tap buffer, at
# each corner and LO of the list runs
proc study::check_point {spec root point devices entry context floors route runs tag} {
    variable res_width
    variable res_length
    variable wire_ohm
    set jobs {}
    set keys {}
    foreach {name flo} $runs {
        set params [dict merge [dict create flo $flo switch_units [dict get $point switch_units] \
            mim_units [dict get $point units] rin_parallel [dict get $point res_parallel] \
            res_width $res_width res_length $res_length wire_ohm $wire_ohm] \
            [study::tap_params $point $context $floors $name $flo] \
            [dict create step 4e6 tones 6 amp 0.01 settle 150e-9 load_ma [study::load_ma $spec $entry $name $flo]]]
        lappend jobs [list [spec::corner $spec $name] [file join $root sizing decks filter.sp] $params \
            {il_db s11_db bw_mhz atten_db gap_ps duty_low_pct duty_high_pct power_mw} \
            [file join $root build sizing filter $tag [dict get $point width_um]_[dict get $point units]_[dict get $point res_parallel] \
                $name [expr {int($flo / 1e6)}]]]
        lappend keys [list $name $flo]
    }
    study::log "simulating the schematic filter with its phase drivers, [llength $jobs] runs"
    set results {}
    foreach key $keys simulated [deck::run_many $jobs $study::workers] {
        lassign $key name flo
        set figures [study::phase_figures $entry $name $flo]
        set effective [study::effective [dict get $figures gap_ps] [study::edge_loss $figures]]
        set modelled [study::point_figures $point [dict get $devices $name] $flo $effective $route]
        lappend results [list $name $flo $modelled $simulated]
        study::log "filter at $name, [expr {int($flo / 1e6)}] MHz: model [study::format_dict $modelled]; simulation [study::format_dict $simulated]"
    }
    return $results
}

# Bench taps of the switch row at a corner and LO: edges, tap and gate
# wires, the tap buffer, and tap 0 late by the spacing excess at slow and
# slow_lowrc
proc study::tap_params {point context floors name flo} {
    set spacing [expr {$name in {slow slow_lowrc} ? [dict get $floors $flo total] : 0.0}]
    return [dict create tap_edge $driver::tap_edge spacing_ps [format %.2f $spacing] \
        tap_wire_ff [format %.2f [driver::tap_wire_ff $context [dict get $point width_um]]] \
        gate_wire_ff [format %.2f [driver::gate_wire_ff $context [dict get $point width_um]]] \
        tap_buffer [dict get $point tap_buffer]]
}

# Mean current of the eight phase drivers from the phase deck, which loads
# the regulator's rail at the operating point of a filter or row run
proc study::load_ma {spec entry name flo} {
    set power [dict get [study::phase_figures $entry $name $flo] power_mw]
    return [format %.4f [expr {$power / [dict get [spec::corner $spec $name] vdd]}]]
}

# A miss where a ratio lies outside low to high, its text holding %s for the ratio
proc study::ratio_miss {ratio low high text} {
    if {$ratio < $low || $ratio > $high} {
        return [list "[format $text [format %.2f $ratio]] (limit $low to $high)"]
    }
    return {}
}

# Disagreements over every check
proc study::all_misses {checks entry} {
    set misses {}
    foreach check $checks {
        lassign $check name flo modelled simulated
        set driver [study::phase_figures $entry $name $flo]
        foreach miss [study::agreement $modelled $simulated $driver $flo] {
            lappend misses "$name [expr {int($flo / 1e6)}] MHz: $miss"
        }
    }
    return $misses
}

# Agreement of model and simulation, and of the phase deck and the filter's
# own phase drivers, each tight enough to catch a factor of 2 or a swapped edge
proc study::agreement {modelled simulated driver flo} {
    set limits {il_db 1.0 s11_db 3.0 atten_db 2.0}
    set misses {}
    dict for {figure limit} $limits {
        set difference [expr {abs([dict get $modelled $figure] - [dict get $simulated $figure])}]
        if {$difference > $limit} {
            lappend misses "$figure differs by [format %.2f $difference] dB (limit $limit)"
        }
    }
    lappend misses {*}[study::ratio_miss [expr {[dict get $simulated bw_mhz] / [dict get $modelled bw_mhz]}] 0.75 1.33 \
        "bw_mhz ratio %s"]
    if {$flo == 200e6} {
        lappend misses {*}[study::ratio_miss [expr {[dict get $simulated power_mw] / [dict get $driver power_mw]}] 0.8 1.25 \
            "power_mw ratio %s against the phase deck"]
        set difference [expr {abs([dict get $simulated gap_ps] - [dict get $driver gap_ps])}]
        if {$difference > 10.0} {
            lappend misses "gap_ps differs by [format %.1f $difference] ps from the phase deck (limit 10 ps)"
        }
    }
    return $misses
}

# First and second attempts at the chosen width: the lightest
# sky130_fd_sc_hd chain of the first study, one clkinv_16 in the last stage,
# beside its switch, and the chosen phase driver at full swing, both at fast
proc study::kit_chain {spec root point context} {
    set jobs {}
    foreach name {slow_lowrc fast} {
        set params [dict create period 5e-9 tap_edge $driver::tap_edge \
            wire_ff [format %.2f [driver::gate_wire_ff $context [dict get $point width_um]]] \
            width [dict get $point width_um] thevenin [format %.2f [dict get $context thevenin]] last_count 1 pre_count 1]
        lappend jobs [list [spec::corner $spec $name] [file join $root sizing decks driver.sp] $params \
            {rise_ps fall_ps width_ps gap_ps on_time_ps power_mw} [file join $root build sizing chain $name]]
    }
    set full [dict merge [driver::params $spec fast $point [dict get $point width_um] $context 200e6] \
        [dict create rail [dict get [spec::corner $spec fast] vdd] quiescent_ma 0]]
    lappend jobs [list [spec::corner $spec fast] [file join $root sizing decks phase.sp] $full $driver::figures \
        [file join $root build sizing chain full_swing]]
    lassign [deck::run_many $jobs $study::workers] slow fast full_swing
    return [dict create slow_lowrc $slow fast $fast full_swing $full_swing]
}

# Spread of the delay cell's delay at the bottom of its control range over
# mismatch at tt, as a share of its delay
proc study::cell_spread {spec root samples} {
    set jobs {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend jobs [list [spec::corner $spec tt] [file join $root sizing decks delay.sp] \
            [dict create vctrl_low 0.8 seed $seed] {delay_min_ps delay_max_ps duty_ps} \
            [file join $root build sizing cell $seed]]
    }
    set delays {}
    foreach figures [deck::run_many $jobs $study::workers] {
        lappend delays [dict get $figures delay_max_ps]
    }
    set mean [expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}]
    set sum 0.0
    foreach delay $delays {
        set sum [expr {$sum + ($delay - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $delays] - 1)) / $mean}]
}

# Rows that the second simulation misses at the walls' corners
proc study::simulated_misses {spec checks} {
    set misses {}
    foreach check $checks {
        lassign $check name flo modelled simulated
        set mhz [expr {int($flo / 1e6)}]
        if {$name eq "slow_lowrc" && $flo == 200e6
                && [dict get $simulated atten_db] < [spec::bound $spec attenuation min]} {
            lappend misses "attenuation [format %.2f [dict get $simulated atten_db]] dB at $name"
        }
        if {[dict get $simulated il_db] > [spec::bound $spec il max]} {
            lappend misses "il [format %.2f [dict get $simulated il_db]] dB at $name, $mhz MHz"
        }
        if {$flo == 200e6 && [dict get $simulated bw_mhz] < [spec::bound $spec bandwidth min]} {
            lappend misses "bandwidth [format %.2f [dict get $simulated bw_mhz]] MHz at $name"
        }
        if {[dict get $simulated duty_low_pct] < [spec::bound $spec duty min]
                || [dict get $simulated duty_high_pct] > [spec::bound $spec duty max]} {
            lappend misses "duty [format %.2f [dict get $simulated duty_low_pct]] to [format %.2f [dict get $simulated duty_high_pct]] % at $name, $mhz MHz"
        }
    }
    return $misses
}

# Model's error against the second simulation at the walls' corners: how
# much higher the model puts the attenuation at slow_lowrc, and how much
# lower the largest insertion loss
proc study::corrections {checks} {
    set atten 0.0
    set il -Inf
    foreach check $checks {
        lassign $check name flo modelled simulated
        if {$name eq "slow_lowrc" && $flo == 200e6} {
            set atten [expr {[dict get $modelled atten_db] - [dict get $simulated atten_db]}]
        }
        set il [expr {max($il, [dict get $simulated il_db] - [dict get $modelled il_db])}]
    }
    return [dict create atten_db $atten il_db $il]
}

# The point nearest the window: the fewest walls missed, then the best
# attenuation margin, then the least clock power
proc study::nearest {rows} {
    set best ""
    foreach row $rows {
        lassign $row point values margins entry
        set rank [list [llength [study::missed $margins]] [expr {-[dict get $margins attenuation]}] [dict get $values power]]
        if {$best eq "" || [study::ranks_before $rank [lindex $best 0]]} {
            set best [list $rank $row]
        }
    }
    return [lindex $best 1]
}

proc study::ranks_before {rank other} {
    foreach a $rank b $other {
        if {$a < $b - 1e-9} { return 1 }
        if {$a > $b + 1e-9} { return 0 }
    }
    return 0
}

# Dead time of a point over mismatch at its own width, where its nominal gap
# is least, and the tap-spacing floors with the tap buffers' excess there
proc study::mismatch_range {spec root point entry context} {
    set range [driver::dead_range $entry]
    lassign [dict get $range least_at] corner flo
    set samples [driver::samples_of [driver::run $spec $root [driver::mismatch_runs $spec $point \
        [dict get $point width_um] $context $corner $flo $driver::samples chosen] chosen] chosen]
    lassign [driver::least $samples gap_ps] least seed
    set floors [study::floors [expr {max(0.0, [driver::largest_spacing $samples])}]]
    return [list [dict merge $range [dict create least $least seed $seed]] $floors]
}

# An empty window: simulate the point nearest it at the walls' corners, with
# a driver of its sizes, and the three attempts on clock_power there, and
# write doc/sizing.md without parameter files
proc study::write_empty {spec root devices rows gates gate floors candidates context route} {
    set near [study::nearest $rows]
    lassign $near point values margins entry
    set width [dict get $point width_um]
    study::log "window empty; the nearest point is [driver::label $point], W $width um, missing [join [study::missed $margins] {, }]"
    lassign [study::mismatch_range $spec $root $point $entry $context] range floors
    study::write_schematics $root $point
    set checks [study::check_point $spec $root $point $devices $entry $context $floors $route \
        {slow_lowrc 200e6 slow 200e6 slow 100e6} written]
    set chain [study::kit_chain $spec $root $point $context]
    set row [regulator::row $spec $root $point $entry $context $floors]
    set table [study::corner_table $spec $point $devices $entry $route]
    set cell [study::cell_spread $spec $root 20]
    report::write_empty $root $spec [dict create point $point values $values margins $margins entry $entry \
        range $range floors $floors table $table devices $devices checks $checks rows $rows gates $gates gate $gate \
        candidates $candidates chain $chain row $row regulator $regulator::figures regulator_spread $regulator::spread_figures \
        context $context cell_spread $cell \
        misses [study::all_misses $checks $entry] simulated [study::simulated_misses $spec $checks]]
}
