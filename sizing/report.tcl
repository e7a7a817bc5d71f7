# Sizing reports

namespace eval report {}

proc report::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc report::cell {name} {
    return [string map {sky130_fd_sc_hd__ {}} $name]
}

# Parameter files of the filter and of the clock generator's budget
proc report::write_params {root point entry range floors context} {
    set corners [dict get $entry corners]
    set filter [list \
        "# Filter parameters" \
        "" \
        "# Written by sizing/sizing.tcl (make sizing) from its study; run it again rather than edit." \
        "set paths 8" \
        "set switch_width_um [dict get $point width_um]" \
        "set switch_units [dict get $point switch_units]" \
        "set switch_unit_um $study::switch_unit_um" \
        "set switch_length_um 0.15" \
        "set mim_units [dict get $point units]" \
        "set rin_series [dict get $point res_series]" \
        "set rin_parallel [dict get $point res_parallel]" \
        "set res_width_um $study::res_width" \
        "set res_length_um $study::res_length" \
        "set wire_budget_ohm $study::wire_ohm" \
        "set trunk_um [dict get $study::floorplan trunk_um]" \
        "set dummy_um [dict get $study::floorplan dummy_um]" \
        "set pulse_inverter [dict get $point inverter]" \
        "set pulse_nor [dict get $point nor]" \
        "set driver_first_fingers [dict get $point first_fingers]" \
        "set driver_last_fingers [dict get $point last_fingers]" \
        "set driver_nfet_finger_um $driver::nfet_finger_um" \
        "set driver_first_pfet_um [dict get $point first_pfet_um]" \
        "set driver_last_pfet_um [dict get $point last_pfet_um]"]
    set sizes [regulator::netlist_sizes [file join $root netlist swing_regulator.spice]]
    lappend filter "set regulator_reference_um [dict get $sizes reference_um]" \
        "set regulator_pass_fingers [dict get $sizes pass_fingers]" \
        "set regulator_rail_cap_units [dict get $sizes rail_cap_units]"
    dict for {name level} $driver::levels {
        lappend filter "set swing_rail_v($name) [format %.3f [dict get $level rail]]"
    }
    lappend filter ""
    report::write_file [file join $root params npath_filter.tcl] [join $filter "\n"]

    set clock [list \
        "# Clock generator budget" \
        "" \
        "# Written by sizing/sizing.tcl (make sizing) from its study; run it again rather than edit." \
        "# Edges are 10 to 90 % at the filter's tap pins, under the load of one tap wire and" \
        "# two phase drivers. The dead time is the gap at half the regulated rail from phase k" \
        "# falling to phase k+1 rising, at the switch gates." \
        "set phases 8" \
        "set tap_buffer [dict get $point tap_buffer]" \
        "set tap_wire_um [format %.1f [expr {[driver::tap_wire_ff $context [dict get $point width_um]] / [dict get $context wire_ff_per_um]}]]" \
        "set tap_wire_ff [format %.1f [driver::tap_wire_ff $context [dict get $point width_um]]]" \
        "set gate_wire_ff [format %.1f [driver::gate_wire_ff $context [dict get $point width_um]]]"]
    dict for {name figures} $corners {
        set rise [dict get $figures tap_rise_ps]
        set fall [dict get $figures tap_fall_ps]
        lappend clock "set tap_edge_fastest_ps($name) [format %.1f [expr {min($rise, $fall)}]]" \
            "set tap_edge_slowest_ps($name) [format %.1f [expr {max($rise, $fall)}]]"
    }
    dict for {flo items} $floors {
        set mhz [expr {int($flo / 1e6)}]
        lappend clock "set spacing_loop_ps($mhz) [format %.2f [dict get $items loop]]" \
            "set spacing_cell_ps($mhz) [format %.2f [dict get $items cell]]" \
            "set spacing_buffer_ps($mhz) [format %.2f [dict get $items buffer]]" \
            "set spacing_excess_ps($mhz) [format %.2f [dict get $items total]]"
    }
    lappend clock \
        "set dead_time_min_ps [format %.1f [dict get $range least]]" \
        "set dead_time_max_ps [format %.1f [dict get $range largest]]" \
        "set power_fast_mw [format %.3f [dict get $corners fast power_mw]]" \
        "set tap_power_fast_mw [format %.3f [dict get $corners fast tap_power_mw]]" \
        ""
    report::write_file [file join $root params clock_budget.tcl] [join $clock "\n"]
}

# Markdown table from a header and rows
proc report::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines "\n"]
}

proc report::device_table {devices} {
    set rows {}
    dict for {name figures} $devices {
        lappend rows [list $name [format %.0f [dict get $figures ron_w]] [format %.2f [dict get $figures gate_energy_fj]] \
            [format %.0f [dict get $figures sheet_ohm]] [format %.1f [dict get $figures unit_ohm]] \
            [format %.3f [dict get $figures density_ff_um2]] [format %.3f [dict get $figures unit_pf]]]
    }
    return [report::table {corner "Ron W (ohm um)" "gate energy (fJ/um)" "res_high_po sheet (ohm/sq)" \
        "resistor unit (ohm)" "MiM stack (fF/um2)" "MiM unit, extracted (pF)"} $rows]
}

proc report::gate_table {gates gate} {
    set rows {}
    foreach row $gates {
        set chosen [expr {[dict get $row tap_buffer] eq [dict get $gate tap_buffer]
            && [dict get $row inverter] eq [dict get $gate inverter] && [dict get $row nor] eq [dict get $gate nor] ? "chosen" : ""}]
        lappend rows [list [report::cell [dict get $row tap_buffer]] [report::cell [dict get $row inverter]] [report::cell [dict get $row nor]] \
            [format %.1f [dict get $row gap_fast]] [format %.1f [dict get $row gap_least]] [format %.1f [dict get $row floor]] \
            [format %.1f [dict get $row gap_slow]] [format %.3f [dict get $row power]] [format %.3f [dict get $row tap_power]] $chosen]
    }
    return [report::table {"tap buffer" inverter NOR "gap, fast (ps)" "least gap, fast, mismatch (ps)" "floor (ps)" \
        "gap, slow_lowrc (ps)" "vdd_drv power, fast (mW)" "tap power, fast (mW)" ""} $rows]
}

proc report::pfets {candidate} {
    return "[dict get $candidate first_pfet_um]/[dict get $candidate last_pfet_um]"
}

proc report::candidate_table {candidates} {
    set rows {}
    foreach entry $candidates {
        set candidate [dict get $entry candidate]
        set corners [dict get $entry corners]
        if {[dict get $entry failed] ne ""} {
            lappend rows [concat [list [dict get $entry width] [dict get $candidate first_fingers] [dict get $candidate last_fingers] \
                [report::pfets $candidate] [dict get $entry failed]] \
                [lrepeat 7 ""]]
            continue
        }
        set slow [dict get $corners slow_lowrc]
        set fast [dict get $corners fast]
        lappend rows [list [dict get $entry width] [dict get $candidate first_fingers] [dict get $candidate last_fingers] \
            [report::pfets $candidate] \
            [format %.0f [dict get $slow rise_ps]] [format %.0f [dict get $slow fall_ps]] \
            [format %.0f [dict get $slow driver_rise_ps]]/[format %.0f [dict get $slow driver_fall_ps]] \
            [format %.0f [dict get $fast driver_rise_ps]]/[format %.0f [dict get $fast driver_fall_ps]] \
            [format %.1f [dict get $fast gap_ps]] [format %.1f [dict get $slow gap_ps]] \
            [format %.1f [study::edge_loss $slow]] [format %.3f [dict get $fast power_mw]]]
    }
    return [report::table {"W (um)" "stage 1 fingers" "stage 2 fingers" "pfet fingers, stage 1/2 (um)" "rise, slow_lowrc (ps)" \
        "fall, slow_lowrc (ps)" "driver rise/fall delay, slow_lowrc (ps)" "driver rise/fall delay, fast (ps)" \
        "gap, fast (ps)" "gap, slow_lowrc (ps)" "edge loss, slow_lowrc (ps)" "vdd_drv power, fast (mW)"} $rows]
}

# Map of the window: for each switch width and driver, the least clock power
# of the points that clear every other wall, or else the walls that close
# the point that misses the fewest
proc report::window_map {rows} {
    set cells [dict create]
    set columns {}
    foreach row $rows {
        lassign $row point values margins entry
        set column "[dict get $point first_fingers]/[dict get $point last_fingers]"
        if {$column ni $columns} { lappend columns $column }
        set key [list [dict get $point width_um] $column]
        set failing [study::missed $margins]
        set power [dict get $values power]
        if {[llength $failing] == 0} {
            set rank [list 0 $power]
            set text "[format %.2f $power] mW"
        } elseif {$failing eq "clock_power"} {
            set rank [list 1 $power]
            set text "[format %.2f $power] mW, over"
        } else {
            set rank [list [expr {1 + [llength $failing]}] $power]
            set text [join $failing ", "]
        }
        if {![dict exists $cells $key] || [lindex $rank 0] < [lindex [dict get $cells $key] 0 0]
                || ([lindex $rank 0] == [lindex [dict get $cells $key] 0 0] && [lindex $rank 1] < [lindex [dict get $cells $key] 0 1])} {
            dict set cells $key [list $rank $text]
        }
    }
    set widths [lsort -integer -unique [lmap key [dict keys $cells] {lindex $key 0}]]
    set table_rows {}
    foreach width $widths {
        set line [list $width]
        foreach column $columns {
            set key [list $width $column]
            lappend line [expr {[dict exists $cells $key] ? [lindex [dict get $cells $key] 1] : "gate does not settle"}]
        }
        lappend table_rows $line
    }
    return [report::table [concat [list "W (um) by driver fingers"] $columns] $table_rows]
}

proc report::margin_table {spec table checks} {
    set simulated [dict create]
    foreach check $checks {
        lassign $check name flo modelled figures
        dict set simulated $name $flo $figures
    }
    set rows {}
    foreach {row figure side} {il il_db max s11 s11_db max bandwidth bw_mhz min bandwidth bw_mhz max \
            attenuation atten_db min attenuation_lo100 atten_db min} {
        set bound [spec::bound $spec $row $side]
        dict for {corner los} $table {
            foreach flo {100e6 200e6} {
                if {$row in {bandwidth attenuation} && $flo == 100e6} continue
                if {$row eq "attenuation_lo100" && $flo == 200e6} continue
                set value [dict get $los $flo $figure]
                set line [list $row $corner [expr {int($flo / 1e6)}] "$side $bound" [format %.2f $value] \
                    [format %.2f [model::margin $value $side $bound]]]
                if {[dict exists $simulated $corner $flo]} {
                    set measured [dict get $simulated $corner $flo $figure]
                    lappend line [format %.2f $measured] [format %.2f [model::margin $measured $side $bound]]
                } else {
                    lappend line "not run" ""
                }
                lappend rows $line
            }
        }
    }
    return [report::table {row corner "LO (MHz)" limit model "model margin" simulation "simulation margin"} $rows]
}

proc report::check_table {checks entry} {
    set rows {}
    foreach check $checks {
        lassign $check name flo modelled simulated
        set driver [study::phase_figures $entry $name $flo]
        set line [list $name [expr {int($flo / 1e6)}]]
        foreach figure {il_db s11_db bw_mhz atten_db} {
            lappend line "[format %.2f [dict get $modelled $figure]] / [format %.2f [dict get $simulated $figure]]"
        }
        lappend line "[format %.1f [dict get $driver gap_ps]] / [format %.1f [dict get $simulated gap_ps]]" \
            "[format %.2f [dict get $simulated duty_low_pct]] to [format %.2f [dict get $simulated duty_high_pct]]" \
            [expr {$flo == 200e6 ? "[format %.3f [dict get $driver power_mw]] / [format %.3f [dict get $simulated power_mw]]" : "[format %.3f [dict get $simulated power_mw]]"}]
        lappend rows $line
    }
    return [report::table {corner "LO (MHz)" "IL (dB)" "S11 (dB)" "BW (MHz)" "attenuation (dB)" "gap (ps)" "duty (%)" "vdd_drv power (mW)"} $rows]
}

proc report::corner_timing_table {entry} {
    set rows {}
    foreach {flo key} {200e6 corners 100e6 low} {
        dict for {name figures} [dict get $entry $key] {
            lappend rows [list $name [expr {int($flo / 1e6)}] [format %.0f [dict get $figures rise_ps]] \
                [format %.0f [dict get $figures fall_ps]] \
                [format %.0f [dict get $figures driver_rise_ps]] [format %.0f [dict get $figures driver_fall_ps]] \
                [format %.1f [dict get $figures gap_ps]] [format %.1f [dict get $figures gap_threshold_ps]] \
                [format %.1f [dict get $figures width_ps]] [format %.1f [study::edge_loss $figures]] \
                [format %.0f [dict get $figures tap_rise_ps]] [format %.0f [dict get $figures tap_fall_ps]] \
                [format %.3f [dict get $figures power_mw]] [format %.3f [dict get $figures tap_power_mw]]]
        }
    }
    return [report::table {corner "LO (MHz)" "gate rise (ps)" "gate fall (ps)" "driver rise delay (ps)" "driver fall delay (ps)" \
        "gap at half the rail (ps)" "gap at 0.4 V (ps)" "width at half the rail (ps)" "edge loss (ps)" \
        "tap rise (ps)" "tap fall (ps)" "vdd_drv power (mW)" "vdd tap power (mW)"} $rows]
}

proc report::floor_table {floors} {
    set rows {}
    dict for {flo items} $floors {
        lappend rows [list [expr {int($flo / 1e6)}] [format %.2f [dict get $items loop]] [format %.2f [dict get $items cell]] \
            [format %.2f [dict get $items buffer]] [format %.2f [dict get $items total]]]
    }
    return [report::table {"LO (MHz)" "loop static phase error (ps)" "delay cell error (ps)" "tap buffers (ps)" "largest excess (ps)"} $rows]
}

# Title and design, which every report opens with
proc report::design_section {} {
    return [join [list \
"# Sizing of the filter" \
"" \
"This file is written by sizing/sizing.tcl. Run \`make sizing\` to repeat the study that made every number in it, unless a table names another command." \
"" \
"## Design" \
"" \
"The filter's switch width W, the MiM units of each path, the input resistor r_in and the phase driver must clear the walls of the specification at once. They are the attenuation at slow_lowrc, the bandwidth and the insertion loss at every corner, the input match, the clock-driver power at fast, the tile area, and the dead time between the phases. The study measures the kit's devices at every corner, simulates the phase driver beside its switch for every candidate, scans the design space with the N-path relations, and checks the chosen point with a transistor-level schematic filter driven by its own phase drivers." \
"" \
"Each phase driver is a pulse gate of sky130_fd_sc_hd cells followed by switch_driver, two inverters drawn by the project. Pulse k is high while tap k is high and tap k+1 is still low. The rise of tap k+1 ends pulse k through the NOR's input A and starts pulse k+1 through an inverter and the NOR's input B, so the dead time comes from that inverter and the NOR's slower rise, whose cells the study chooses. The switch driver's rise and fall delays match at slow and at fast, so it carries the gap to the switch gate. Each tap reaches its two phase drivers through the tap buffer cell from vdd and a tap wire of the same length for every tap." \
"" \
"The phase drivers run from the rail of swing_regulator, a linear regulator from vdd_drv drawn by the project, netlist/swing_regulator.spice. It holds the on-resistance of a replica of the switch's fingers against a resistor, so at fast, where the switches are far stronger than the walls need, it lowers the gates' high level and every edge draws less charge from vdd_drv. At slow and slow_lowrc it runs in dropout at full swing. Every figure of the phase driver below is taken on the regulated rail of its corner, and the gate's levels are shares of that rail."] "\n"]
}

# doc/sizing.md, written from the study
proc report::write_doc {root spec study} {
    dict with study {}
    set corners [dict get $entry corners]
    set fast [dict get $corners fast]
    set limit [spec::bound $spec clock_power max]
    set power [dict get $fast power_mw]
    set spare [expr {$limit - $power}]
    if {$spare >= $study::power_reserve_mw} {
        set verdict "The drawn driver meets clock_power with [format %.2f $spare] mW to spare at fast, at least the $study::power_reserve_mw mW that the extracted wiring and mismatch still need."
    } elseif {$spare >= 0} {
        set verdict "The drawn driver meets clock_power at fast with [format %.2f $spare] mW to spare, less than the $study::power_reserve_mw mW that the extracted wiring and mismatch still need, so no point clears the power wall."
    } else {
        set verdict "No point clears the power wall. The regulated phase drivers miss clock_power at the chosen point by [format %.2f [expr {-$spare}]] mW at fast."
    }
    set agreement [expr {[llength $misses] ? "They disagree beyond the limits: [join $misses {; }]." : "Every figure agrees within these limits."}]
    set width [dict get $point width_um]
    set attempt_table [report::attempts $point $chain $power $row]
    set text [join [list \
[report::design_section] \
"" \
"## Result" \
"" \
"The chosen point is W = $width um, [dict get $point units] MiM units a path and r_in of two rows of [dict get $point res_parallel] resistor units, with a switch driver of [dict get $point first_fingers] and [dict get $point last_fingers] fingers. It clears every wall but the clock power at the least clock power, or every wall where such a point exists. $verdict" \
"" \
"[report::rounds_sentence $rounds $corrections]" \
"" \
"The map gives, for each switch width and driver, the least clock power at fast of the points that clear every other wall, or else the walls that close the point that misses the fewest. The power wall keeps $study::power_reserve_mw mW of the clock_power limit in reserve, so \"over\" marks a point that clears every other wall. \"gate does not settle\" marks a driver whose gate never crossed a measured level at some corner with any pfet of the grid." \
"" \
[report::window_map $rows] \
"" \
"## Chosen point" \
"" \
[report::table {parameter value} [list \
    [list "switch width" "$width um, [dict get $point switch_units] units of $study::switch_unit_um um"] \
    [list "MiM units a path" [dict get $point units]] \
    [list "r_in" "[dict get $point res_series] rows in series, each of [dict get $point res_parallel] res_high_po units of $study::res_width by $study::res_length um in parallel"] \
    [list "pulse gate" "[report::cell [dict get $point inverter]] on tap k and [report::cell [dict get $point nor]]"] \
    [list "switch driver" "[dict get $point first_fingers] and [dict get $point last_fingers] fingers, nfet fingers of $driver::nfet_finger_um um, pfet fingers of [dict get $point first_pfet_um] um in the first stage and [dict get $point last_pfet_um] um in the last, a core [format %.2f $core_width] um wide in a slot of [dict get $study::floorplan driver_slot_um] um"] \
    [list "tap buffer" "[report::cell [dict get $point tap_buffer]] from vdd"] \
    [list "swing regulator" "a ringed cell of [format %.2f [lindex $regulator_cell 0]] by [format %.2f [lindex $regulator_cell 1]] um at the end of the switch row, in a slot of [dict get $study::floorplan regulator_slot_um] um"] \
    [list "wiring budget of the switch path" "$study::wire_ohm ohm, in the model and in the second simulation"] \
    [list "tile" "[format %.0f [dict get $area width_um]] by [format %.0f [dict get $area height_um]] um, [format %.0f [dict get $area area_um2]] um2"] \
    [list "vdd_drv power at fast" "[format %.3f $power] mW"] \
    [list "tap power from vdd at fast" "[format %.3f [dict get $fast tap_power_mw]] mW, for clock_total_power"]]] \
"" \
"## Dead time" \
"" \
"The dead time is the gap at half the regulated rail from phase k falling to phase k+1 rising, at the switch gates. Its least value is [format %.1f [dict get $range least]] ps, over $driver::samples mismatch samples of the chosen phase driver at its width (seed [dict get $range seed]), at [lindex [dict get $range least_at] 0] and [expr {int([lindex [dict get $range least_at] 1] / 1e6)}] MHz, where its nominal gap is least. Its largest is [format %.1f [dict get $range largest]] ps, at [dict get $range largest_corner], and the attenuation is sized against it. The least must exceed the largest tap-spacing excess, so that no pulse exceeds 12.5 % duty. [report::floor_sentences $cell_spread]" \
"" \
[report::floor_table $floors] \
"" \
"The phase driver at each corner and LO with the chosen point's wires. A gate that barely settles within its pulse at 200 MHz shows a larger gap there than at 100 MHz:" \
"" \
[report::corner_timing_table $entry] \
"" \
"## Margins" \
"" \
"The model and the second simulation against each row at each corner. Each corner takes the gap and edge loss that its phase driver gave there. A positive margin meets the row." \
"" \
[report::margin_table $spec $table $checks] \
"" \
"The attenuation at LO = 100 MHz is measured at the second harmonic, where a single-ended passive N-path filter passes, so attenuation_lo100 stays open at every point." \
"" \
"## Clock power" \
"" \
"clock_power counts the pulse gates, the switch drivers, the switch gates and the short gate wires, all from vdd_drv, over eight phases. The tap buffers and tap wires run from vdd and count in clock_total_power." \
"" \
$attempt_table \
"" \
"The first two attempts run from vdd_drv at full swing. The third is the swing regulator, whose row of eight phase drivers draws the figure from vdd_drv with the regulator's own current, as the section below gives it." \
"" \
[report::regulator_section $regulator $row $filter_ripple $regulator_spread] \
"" \
"## Tap budget" \
"" \
"params/clock_budget.tcl holds the budget at the filter's pins. Every tap wire is [format %.0f [expr {[driver::tap_wire_ff $context $width] / [dict get $context wire_ff_per_um]}]] um long, half the switch row and the entry from the pins, at [format %.1f [driver::tap_wire_ff $context $width]] fF. The clock generator places [report::cell [dict get $point tap_buffer]] on every tap, so its edges at the pins are those of the corner table above, and it must hold the spacing excess of the table under Dead time." \
"" \
"## Second simulation" \
"" \
"sizing/decks/filter.sp simulates the schematic filter at the chosen point. Eight phase drivers of netlist/phase_driver.spice with the drawn driver's schematic, netlist/switch_driver.spice, drive switch units of nfet_01v8, the kit's MiM devices and r_in of res_high_po. The rounds of the scan ran it at the walls' corners with a driver and a pulse gate written from the chosen sizes and cells, and the figures below come from the committed schematics. Each tap pin is fed through the tap buffer cell from vdd, with tap 0 late by the largest spacing excess at slow and slow_lowrc. The switch path carries the $study::wire_ohm ohm wiring budget. The limits are 1 dB on IL, 3 dB on S11, 2 dB on attenuation and a ratio of 0.75 to 1.33 on bandwidth against the model, and 10 ps on the gap and a ratio of 0.8 to 1.25 on the power against the phase deck, which each catch a factor of 2 or a swapped edge. $agreement Each cell gives the model's figure, then the simulation's." \
"" \
[report::check_table $checks $entry] \
"" \
[report::closing_sections $gates $gate $candidates $devices] \
""] "\n"]
    report::write_file [file join $root doc sizing.md] $text
}

# The rail's spread over the regulator's own mismatch
proc report::spread_sentence {spread} {
    if {$spread eq ""} {
        return "The regulator's own mismatch was not simulated at this point."
    }
    set fast [dict get $spread fast]
    set slow [dict get $spread slow]
    return "Over $regulator::samples mismatch samples of the regulator alone, under the same load, the rail lies between [format %.3f [dict get $fast least]] V (seed [dict get $fast least_seed]) and [format %.3f [dict get $fast greatest]] V (seed [dict get $fast greatest_seed]) at fast, and between [format %.3f [dict get $slow least]] V (seed [dict get $slow least_seed]) and [format %.3f [dict get $slow greatest]] V (seed [dict get $slow greatest_seed]) at slow. The phase drivers' figures below take the nominal rail."
}

# The ripple of the switch row against the schematic filter's own rail
proc report::ripple_sentence {row filter_ripple} {
    if {$filter_ripple eq ""} {
        return "The schematic filter's own rail was not compared with the switch row at this point."
    }
    set fast [report::row_at $row fast 200e6]
    set row_mv [dict get $fast ripple_mv]
    set idle [dict get $fast idle_power]
    set each [lsort -real [dict get $fast ripple_each]]
    return "At fast and 200 MHz the eight edges pull the rail down by [format %.2f [lindex $each 0]] to [format %.2f [lindex $each end]] mV. The regulator idling beside the ideal rail draws [format %.3f $idle] mW from vdd_drv at fast, its quiescent power in the switch row's second run, within a ratio of 0.8 to 1.25 of the regulator deck's. The schematic filter of the second simulation, whose switches carry the signal, gives a ripple of [format %.2f $filter_ripple] mV on its own rail at fast and 200 MHz, against [format %.2f $row_mv] mV from the switch row. The limit is a ratio of 0.67 to 1.5, which catches a factor of 2."
}

# Attempts on clock_power at a point
proc report::attempts {point chain power row} {
    set width [dict get $point width_um]
    set regulated [report::row_at $row fast 200e6]
    set rows [list \
        [list 1 "sky130_fd_sc_hd chain, one clkinv_16 in the last stage, beside the switch, at full swing" \
            [format %.3f [dict get $chain fast power_mw]] "sizing/decks/driver.sp at W = $width um"] \
        [list 2 "the drawn switch_driver with its kit-cell pulse gate at full swing" \
            [format %.3f [dict get $chain full_swing power_mw]] "sizing/decks/phase.sp at W = $width um on a 1.95 V rail"] \
        [list 3 "the same phase drivers on the swing regulator" [format %.3f [dict get $regulated power]] \
            "sizing/decks/row.sp at W = $width um"]]
    return [report::table {attempt design "power at fast (mW)" run} $rows]
}

# The switch row's figures at one corner and LO
proc report::row_at {row name flo} {
    foreach item $row {
        if {[dict get $item corner] eq $name && [dict get $item flo] == $flo} {
            return $item
        }
    }
    error "report: the switch row has no run at $name and $flo"
}

# Table of the swing regulator's figures at every corner
proc report::regulator_table {regulator} {
    set rows {}
    dict for {name figures} $regulator {
        if {[dict get $figures state] eq "regulating"} {
            lappend rows [list $name [format %.3f [dict get $figures rail_v]] regulating [format %.1f [dict get $figures dc_db]] \
                [format %.2f [expr {[dict get $figures unity_hz] / 1e6}]] [format %.1f [dict get $figures phase_margin_deg]] \
                [format %.1f [expr {[dict get $figures quiescent_ma] * 1e3}]] [format %.0f [dict get $figures settling_ns]]]
        } else {
            lappend rows [list $name [format %.3f [dict get $figures rail_v]] dropout [format %.1f [dict get $figures dc_db]] \
                "no crossing" "none" [format %.1f [expr {[dict get $figures quiescent_ma] * 1e3}]] [format %.0f [dict get $figures settling_ns]]]
        }
    }
    return [report::table {corner "rail (V)" state "loop gain at 1 kHz (dB)" "unity (MHz)" "phase margin (degrees)" "quiescent current (uA)" "settling after power-up (ns)"} $rows]
}

# Put a new regulator table and spread sentence in place of the old ones in
# the text of doc/sizing.md, and leave the rest as it was
proc report::replace_regulator {text regulator spread} {
    set start [string first "\n| corner | rail (V) | state |" $text]
    if {$start < 0} {
        error "report: doc/sizing.md holds no table of the swing regulator"
    }
    set spread_start [string first "\n\nOver " $text $start]
    set table_end [string first "\n\n" $text $start]
    if {$spread_start < 0 || $spread_start != $table_end} {
        error "report: the swing regulator's table in doc/sizing.md is not followed by its spread"
    }
    set spread_end [string first "\n\n" $text [expr {$spread_start + 2}]]
    if {$spread_end < 0} {
        error "report: the swing regulator's spread in doc/sizing.md does not end"
    }
    return "[string range $text 0 $start][report::regulator_table $regulator]\n\n[report::spread_sentence $spread][string range $text $spread_end end]"
}

# The swing regulator's design, its figures at every corner and the switch row on it
proc report::regulator_section {regulator row {filter_ripple ""} {spread ""}} {
    set hand ""
    dict for {name figures} $regulator {
        if {$name eq "fast" && [dict get $figures state] eq "regulating"} { set hand $figures }
    }
    set row_rows {}
    foreach item $row {
        lappend row_rows [list [dict get $item corner] [expr {int([dict get $item flo] / 1e6)}] [format %.3f [dict get $item rail]] \
            [format %.2f [dict get $item ripple_mv]] [dict get $item ripple_phase] [format %.1f [dict get $item gap]] \
            [format %.1f [dict get $item ideal_gap]] [format %.1f [expr {[dict get $item gap] - [dict get $item ideal_gap]}]] \
            "[format %.2f [dict get $item duty_low]] to [format %.2f [dict get $item duty_high]]" [format %.3f [dict get $item power]]]
    }
    set hand_text ""
    if {$hand ne ""} {
        set calc [dict get $hand hand]
        set hand_text "At fast the hand calculation from the operating point puts the first pole, at the pass pfet's gate with the Miller capacitor and the pass pfet's gate-drain capacitance multiplied by the output stage's gain, at [format %.0f [expr {[dict get $calc first_hz] / 1e3}]] kHz, the second, at the rail split by that capacitance, at [format %.1f [expr {[dict get $calc second_hz] / 1e6}]] MHz and the zero in the right half plane at [format %.1f [expr {[dict get $calc zero_hz] / 1e9}]] GHz. With the AC run's low-frequency gain it gives unity at [format %.2f [expr {[dict get $calc unity_hz] / 1e6}]] MHz and a phase margin of [format %.1f [dict get $calc phase_margin_deg]] degrees, against [format %.2f [expr {[dict get $hand unity_hz] / 1e6}]] MHz and [format %.1f [dict get $hand phase_margin_deg]] degrees from the AC run. The hand calculation leaves out the pole of the replica's chain of 64 fingers, which the AC run shows at the replica's drain and which takes about 15 degrees at unity. The limits are a ratio of 0.8 to 1.25 on unity and 20 degrees on the margin, which catch a factor of 2 or a swapped sense."
    }
    return [join [list \
"## Swing regulator" \
"" \
"swing_regulator feeds the rail of the eight phase drivers from vdd_drv through a pass pfet of [dict get $regulator fast pass_fingers] fingers of 5 um. A beta multiplier gives the bias. While its current is off, a start-up nfet pulls the gate of its pfet mirror toward vss, and a copy of the bias current turns that nfet off once the bias runs. The clamp puts the bias current through the reference resistor, res_high_po of 0.35 by [dict get $regulator fast reference_um] um, under a diode nfet, and a cascode copies that level onto the drain of the replica, 64 fingers of the switch in series with their gates on the rail. The replica's current, mirrored, is compared with the bias current at the pass pfet's gate. Where the replica is weaker than the reference, as at slow, that gate falls to vss and the pass pfet runs in dropout. A MiM capacitor from the rail to that gate sets the loop's dominant pole, and [dict get $regulator fast rail_cap_units] nfet capacitors of 10 by 10 um on the rail carry each edge's charge." \
"" \
"sizing/decks/regulator.sp loads the regulator with $regulator::load_ohm ohm, about the eight phase drivers' mean current at fast and 200 MHz. It breaks the loop at the replica's gates for the AC run and ramps vdd_drv from 0 in [format %.0f [expr {$regulator::ramp * 1e9}]] ns for the power-up, whose settling is the time after which the rail stays within [format %.0f [expr {$regulator::settle_share * 100}]] % of its level. The lock time of the clock generator may be up to 1000 ns, its stretch row. A loop in dropout has its gain under 0 dB at every frequency and no phase margin. `tclsh sizing/sizing.tcl regulator` repeats this table and the spread under it alone." \
"" \
[report::regulator_table $regulator] \
"" \
[report::spread_sentence $spread] \
"" \
$hand_text \
"" \
"sizing/decks/row.sp runs the chosen point's eight phase drivers on the regulator, each driving its switch's gate, and again on an ideal rail at the regulated mean, so that the difference of the gaps is the ripple's share. The ripple is the rail's fall from where a gate starts to rise to its least value before the next gate starts, the largest of the eight. The gap and the duty are taken at half the rail. The power is the mean from vdd_drv over two periods, the regulator's current included." \
"" \
[report::table {corner "LO (MHz)" "rail (V)" "ripple (mV)" "worst phase" "gap (ps)" "gap, ideal rail (ps)" "ripple's share (ps)" "duty (%)" "vdd_drv power (mW)"} $row_rows] \
"" \
[report::ripple_sentence $row $filter_ripple]] "\n"]
}

# Why the window is empty, from the pulse gates and the scan's rows
proc report::empty_sentences {gates gate floors rows} {
    foreach item $gates {
        if {[dict get $item tap_buffer] eq [dict get $gate tap_buffer] && [dict get $item inverter] eq [dict get $gate inverter]} {
            set chosen $item
        }
    }
    set matched_gaps {}
    set matched_atten -Inf
    set skewed {}
    foreach item $rows {
        lassign $item point values margins entry
        if {[dict get $margins driver_match] >= 0} {
            lappend matched_gaps [dict get $values dead_largest]
            set matched_atten [expr {max($matched_atten, [dict get $values atten])}]
        } elseif {[dict get $margins attenuation] >= 0} {
            lappend skewed [dict get $values match]
        }
    }
    set text "The dead time closes it. The floor of [format %.1f [study::floor $floors]] ps, the largest tap-spacing excess, admits as pulse gate [report::cell [dict get $gate tap_buffer]] with [report::cell [dict get $gate inverter]], whose gap on the reference driver is [format %.1f [dict get $chosen gap_fast]] ps at fast and [format %.1f [dict get $chosen gap_slow]] ps at slow_lowrc."
    if {[llength $matched_gaps]} {
        append text " On the drivers whose rise and fall delays match within [expr {int($driver::match_tolerance * 100)}] %, the largest gap is [format %.0f [tcl::mathfunc::min {*}$matched_gaps]] to [format %.0f [tcl::mathfunc::max {*}$matched_gaps]] ps, at 200 MHz, where a large switch's gate barely settles within its pulse, and the attenuation at slow_lowrc reaches at most [format %.2f $matched_atten] dB in the model."
    }
    if {[llength $skewed]} {
        append text " The points that keep the attenuation all have drivers whose delays differ by [format %.0f [expr {100 * [tcl::mathfunc::min {*}$skewed]}]] to [format %.0f [expr {100 * [tcl::mathfunc::max {*}$skewed]}]] %, which shortens the gap."
    }
    return $text
}

# The point that the filter's parameter file holds, and which study wrote it.
# A study on the swing regulator writes the rail of each corner, so a file
# without one comes from a study that ran the phase drivers at full swing.
proc report::held_point {path} {
    if {![file readable $path]} {
        error "report: $path cannot be read"
    }
    set reader [interp create -safe]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "report: $path cannot be read as parameters: $message"
    }
    set held [dict create]
    foreach name {switch_width_um switch_units mim_units rin_series rin_parallel pulse_inverter pulse_nor
            driver_first_fingers driver_last_fingers} {
        if {![$reader eval [list info exists $name]]} {
            interp delete $reader
            error "report: $path sets no $name"
        }
        dict set held $name [$reader eval [list set $name]]
    }
    set regulated [$reader eval {array exists swing_rail_v}]
    interp delete $reader
    dict with held {}
    set study [expr {$regulated ? "an earlier study with the phase drivers on the swing regulator"
        : "the study that ran the phase drivers at full swing, before the swing regulator, because the file holds no regulated rail"}]
    return "params/npath_filter.tcl holds the point of $study: W = $switch_width_um um in $switch_units units, $mim_units MiM units a path, r_in of $rin_series rows of $rin_parallel units, [report::cell $pulse_inverter] and [report::cell $pulse_nor] as pulse gate and a switch driver of $driver_first_fingers and $driver_last_fingers fingers. The filter tile is built at that point until a study chooses another."
}

# doc/sizing.md when no point clears the walls but the clock power
proc report::write_empty {root spec study} {
    dict with study {}
    set corners [dict get $entry corners]
    set power [dict get $corners fast power_mw]
    set width [dict get $point width_um]
    set attempt_table [report::attempts $point $chain $power $row]
    set simulated_text [expr {[llength $simulated] ? "The second simulation at this point misses [join $simulated {; }]." \
        : "The second simulation at this point meets the walls at their corners."}]
    set text [join [list \
[report::design_section] \
"" \
"## Result" \
"" \
"No point clears every wall but the clock power, so the window is empty and this study chooses no point. It leaves params/npath_filter.tcl and params/clock_budget.tcl as they were. [report::held_point [file join $root params npath_filter.tcl]]" \
"" \
[report::empty_sentences $gates $gate $floors $rows] \
"" \
"The map gives, for each switch width and driver, the walls that close the point that misses the fewest. \"gate does not settle\" marks a driver whose gate never crossed a measured level at some corner with any pfet of the grid." \
"" \
[report::window_map $rows] \
"" \
"## Nearest point" \
"" \
"The point nearest the window misses the fewest walls, then has the best attenuation margin. It misses [join [study::missed $margins] {, }]." \
"" \
[report::table {parameter value} [list \
    [list "switch width" "$width um, [dict get $point switch_units] units of $study::switch_unit_um um"] \
    [list "MiM units a path" [dict get $point units]] \
    [list "r_in" "[dict get $point res_series] rows in series, each of [dict get $point res_parallel] res_high_po units"] \
    [list "pulse gate" "[report::cell [dict get $point inverter]] on tap k and [report::cell [dict get $point nor]], taps through [report::cell [dict get $point tap_buffer]]"] \
    [list "switch driver" "[dict get $point first_fingers] and [dict get $point last_fingers] fingers, nfet fingers of $driver::nfet_finger_um um, pfet fingers of [dict get $point first_pfet_um] um in the first stage and [dict get $point last_pfet_um] um in the last, rise and fall delays [format %.1f [expr {[dict get $values match] * 100}]] % apart"] \
    [list "attenuation at slow_lowrc, model" "[format %.2f [dict get $table slow_lowrc 200e6 atten_db]] dB"] \
    [list "vdd_drv power at fast" "[format %.3f $power] mW"] \
    [list "dead time" "[format %.1f [dict get $range least]] ps at [lindex [dict get $range least_at] 0] and [expr {int([lindex [dict get $range least_at] 1] / 1e6)}] MHz over $driver::samples mismatch samples (seed [dict get $range seed]), to [format %.1f [dict get $range largest]] ps at [dict get $range largest_corner]"]]] \
"" \
"sizing/decks/filter.sp simulates the schematic filter at this point with its eight phase drivers and a driver schematic written from its sizes, at the walls' corners. $simulated_text Each cell gives the model's figure, then the simulation's." \
"" \
[report::check_table $checks $entry] \
"" \
[report::margin_table $spec $table $checks] \
"" \
"## Dead time" \
"" \
"The floor is the largest tap-spacing excess. [report::floor_sentences $cell_spread]" \
"" \
[report::floor_table $floors] \
"" \
"The nearest point's phase driver at each corner and LO. A gate that barely settles within its pulse at 200 MHz shows a larger gap there than at 100 MHz:" \
"" \
[report::corner_timing_table $entry] \
"" \
"## Clock power" \
"" \
"clock_power counts the pulse gates, the switch drivers, the switch gates and the short gate wires, all from vdd_drv, over eight phases. The three attempts at the nearest point follow. The third runs the phase drivers on the swing regulator." \
"" \
$attempt_table \
"" \
[report::regulator_section $regulator $row "" $regulator_spread] \
"" \
[report::closing_sections $gates $gate $candidates $devices] \
""] "\n"]
    report::write_file [file join $root doc sizing.md] $text
}

# How the scan took the second simulation's error at the walls' corners
proc report::rounds_sentence {rounds corrections} {
    if {$rounds == 1} {
        return "The second simulation met the walls at the first point chosen, with the model alone."
    }
    return "The model put the attenuation at slow_lowrc higher and the insertion loss lower than the second simulation at the first points chosen. The scan of round $rounds took [format %.2f [dict get $corrections atten_db]] dB off the attenuation and added [format %.2f [dict get $corrections il_db]] dB to the insertion loss, the errors at the point before, and the simulation met the walls at its choice."
}

# What the tap-spacing floor adds, and how far the present delay cell is from its share
proc report::floor_sentences {cell_spread} {
    return "The excess adds the loop's static phase error, which lands on the wrap spacing from tap 7 to tap 0, the delay line's cell error and the largest spacing excess that the tap buffers gave over the mismatch samples of the point. The first two are allocations that the clock generator must meet. The cell error is [format %.1f [expr {$study::cell_error_share * 100}]] % of an eighth of the period. The present delay cell spreads by [format %.2f [expr {$cell_spread * 100}]] % of its delay at the bottom of its control range at tt (20 mismatch samples of sizing/decks/delay.sp), so its starving devices must grow before the delay line meets its allocation."
}

# Phase driver, devices and recombiner weights, which every report ends with
proc report::closing_sections {gates gate candidates devices} {
    return [join [list \
"## Phase driver" \
"" \
"The pulse gate and the tap buffer were chosen first, on a driver of [lindex $driver::reference_sizes 0] and [lindex $driver::reference_sizes 1] fingers at W = $driver::reference_width um, matched as below. A larger inverter or NOR shortens the gap, and a weaker tap buffer shortens it further through its slower edges, but spreads it more under mismatch. The study takes the gate with the least gap at slow_lowrc whose least gap at fast over $driver::selection_samples mismatch samples clears its floor." \
"" \
[report::gate_table $gates $gate] \
"" \
"For each pair of stage sizes at each switch width, the last stage's pfet finger was then chosen on a $driver::pfet_grid_um um grid to match the driver's rise and fall delays at slow and at fast behind the chosen pulse gate, at 100 MHz, where every gate settles. The first stage keeps pfet fingers of $driver::first_pfet_um um, so the last stage's pfet alone sets the match. The walls allow a mismatch of [expr {int($driver::match_tolerance * 100)}] % of their mean. A size whose gate never reached a level at some corner is listed with the measure that found no crossing." \
"" \
[report::candidate_table $candidates] \
"" \
"## Devices" \
"" \
"The decks in sizing/decks measure each figure at each corner. The MiM unit is the drawn mim_unit, extracted by Magic with its plate capacitance." \
"" \
[report::device_table $devices] \
"" \
"## Recombiner weights" \
"" \
"The harmonic-rejection recombiner weighs the eight paths by 1 and 1 + sqrt 2 (A Low-power Wideband Receiver Front-end Employing Active and Passive N-path Filters, section 4-3). [report::weights_sentence]"] "\n"]
}

proc report::weights_sentence {} {
    lassign [model::weights [expr {1.0 + sqrt(2.0)}] 0.0015] low high error
    return "The smallest integer pair within 0.15 % of that ratio is $low and $high, with an error of [format %.3f [expr {$error * 100}]] %."
}
