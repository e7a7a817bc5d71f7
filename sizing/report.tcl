# Sizing reports

namespace eval report {}

proc report::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Parameter files of the filter and of the clock generator's budget
proc report::write_params {root point dead drivers area wire_ff} {
    set width [dict get $point width_um]
    set slow [study::driver $drivers $point slow_lowrc]
    set fast [study::driver $drivers $point fast]
    set filter [join [list \
        "# Filter parameters" \
        "" \
        "# Written by sizing/sizing.tcl (make sizing) from its study; run it again rather than edit." \
        "set paths 8" \
        "set switch_width_um $width" \
        "set switch_units [dict get $point switch_units]" \
        "set switch_unit_um $study::switch_unit_um" \
        "set switch_length_um 0.15" \
        "set mim_units [dict get $point units]" \
        "set mim_rows [dict get $area rows]" \
        "set mim_columns [dict get $area columns]" \
        "set rin_units [dict get $point res_units]" \
        "set res_width_um $study::res_width" \
        "set res_length_um $study::res_length" \
        "set trunk_um [dict get $study::floorplan trunk_um]" \
        "set dummy_um [dict get $study::floorplan dummy_um]" \
        ""] "\n"]
    report::write_file [file join $root params npath_filter.tcl] $filter

    set clock [join [list \
        "# Clock generator budget" \
        "" \
        "# Written by sizing/sizing.tcl (make sizing) from its study; run it again rather than edit." \
        "# Dead time is the gap at half supply between phase k falling and phase k+1 rising." \
        "set phases 8" \
        "set dead_time_min_ps $study::tap_error_ps" \
        "set dead_time_max_ps [format %.1f $dead]" \
        "set rise_slow_ps [format %.1f [dict get $slow rise_ps]]" \
        "set fall_slow_ps [format %.1f [dict get $slow fall_ps]]" \
        "set gate_gap_slow_ps [format %.1f [dict get $slow gap_ps]]" \
        "set power_fast_mw [format %.3f [dict get $fast power_mw]]" \
        "set phase_wire_ff $wire_ff" \
        "set pulse_gate {clkinv_2 on tap k, clkbuf_8 on tap k+1, nor2_4}" \
        "set predriver {inv_2 inv_8 [expr {([dict get $point last_count] + 1) / 2}] clkinv_16}" \
        "set last_stage {[dict get $point last_count] clkinv_16}" \
        ""] "\n"]
    report::write_file [file join $root params clock_budget.tcl] $clock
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

proc report::driver_table {drivers} {
    set rows {}
    dict for {key corners} $drivers {
        set slow [dict get $corners slow_lowrc]
        lappend rows [list {*}$key [format %.1f [dict get $slow rise_ps]] [format %.1f [dict get $slow fall_ps]] \
            [format %.1f [dict get $slow gap_ps]] [format %.1f [study::edge_loss $slow]] \
            [format %.3f [dict get $corners fast power_mw]]]
    }
    return [report::table {"switch W (um)" "last-stage cells" "rise, slow (ps)" "fall, slow (ps)" "gate gap, slow (ps)" \
        "edge loss, slow (ps)" "power, fast (mW)"} $rows]
}

# Map of the window: for each width and unit count, the best resistor count
# and its dead-time limit, or else the walls that close the resistor count
# that fails the fewest
proc report::window_map {spec rows} {
    set cells [dict create]
    foreach row $rows {
        lassign $row point dead values margins ok
        set key "[dict get $point width_um] [dict get $point units]"
        set failing {}
        dict for {wall margin} $margins {
            if {$margin < 0} { lappend failing $wall }
        }
        if {$dead < $study::tap_error_ps} { lappend failing dead_time }
        if {$ok} {
            set rank [expr {-1000.0 - $dead}]
            set text "[format %.0f $dead] ps (r [dict get $point res_units], n [dict get $point last_count])"
        } else {
            set rank [llength $failing]
            set text [join $failing ", "]
        }
        if {![dict exists $cells $key] || $rank < [lindex [dict get $cells $key] 0]} {
            dict set cells $key [list $rank $text]
        }
    }
    set widths [lsort -integer -unique [lmap key [dict keys $cells] {lindex $key 0}]]
    set units [lsort -integer -unique [lmap key [dict keys $cells] {lindex $key 1}]]
    set table_rows {}
    foreach width $widths {
        set row [list $width]
        foreach count $units {
            lappend row [lindex [dict get $cells "$width $count"] 1]
        }
        lappend table_rows $row
    }
    return [report::table [concat [list "W (um) by units a path"] $units] $table_rows]
}

proc report::margin_table {spec table} {
    set rows {}
    foreach {row figure side} {il il_db max s11 s11_db max bandwidth bw_mhz min bandwidth bw_mhz max attenuation atten_db min} {
        set bound [spec::bound $spec $row $side]
        dict for {corner los} $table {
            foreach flo {100e6 200e6} {
                if {$row in {bandwidth attenuation} && $flo == 100e6} continue
                set value [dict get $los $flo $figure]
                lappend rows [list $row $corner [expr {int($flo / 1e6)}] [format %.2f $value] \
                    "$side $bound" [format %.2f [model::margin $value $side $bound]]]
            }
        }
    }
    dict for {corner los} $table {
        set value [dict get $los 100e6 atten_db]
        lappend rows [list attenuation_lo100 $corner 100 [format %.2f $value] "min 12.0" \
            [format %.2f [model::margin $value min 12.0]]]
    }
    return [report::table {row corner "LO (MHz)" model limit margin} $rows]
}

proc report::check_table {checks} {
    set rows {}
    foreach check $checks {
        lassign $check name flo modelled simulated
        foreach figure {il_db s11_db bw_mhz atten_db} {
            lappend rows [list $name [expr {int($flo / 1e6)}] $figure [format %.2f [dict get $modelled $figure]] \
                [format %.2f [dict get $simulated $figure]]]
        }
    }
    return [report::table {corner "LO (MHz)" figure model simulation} $rows]
}

# docs/sizing.md, written from the study
proc report::write_doc {root spec point dead values margins table devices drivers checks misses rows area wire_ff wire_um targets} {
    set width [dict get $point width_um]
    set slow [study::driver $drivers $point slow_lowrc]
    set fast [study::driver $drivers $point fast]
    set agreement [expr {[llength $misses] ? "The model and the simulation disagree beyond the limits: [join $misses {; }]." \
        : "Every figure agrees within these limits."}]
    set text [join [list \
[report::design_section "the chosen point"] \
"" \
"## Window" \
"" \
"The N-path relations bound the scan first. At slow, with r_in of seven units, BW = 1 / (pi N R C) at the table's least bandwidth allows at most [format %.1f [dict get $targets cap_pf]] pF a path, and a stopband floor Ron / (Ron + R) at the table's least attenuation allows at most [format %.2f [dict get $targets ron]] ohm of Ron. The floor ignores the tail of the baseband response and the dead time, which the model adds." \
"" \
"Each cell gives the largest dead time at half supply that keeps the attenuation at slow_lowrc, for the best resistor count, or the walls that close the point at every resistor count. The power wall keeps [expr {int($study::power_reserve * 100)}] % of the clock_power limit in reserve for the layout. A point also needs room for the tap-spacing error of $study::tap_error_ps ps." \
"" \
[report::window_map $spec $rows] \
"" \
"## Chosen point" \
"" \
"The study chooses the point with the widest dead-time window, and the lower power among equals." \
"" \
[report::table {parameter value} [list \
    [list "switch width" "$width um, [dict get $point switch_units] units of 20 um"] \
    [list "driver last stage" "[dict get $point last_count] clkinv_16"] \
    [list "MiM units a path" "[dict get $point units], in [dict get $area rows] rows of [dict get $area columns]"] \
    [list "r_in" "[dict get $point res_units] res_high_po units of $study::res_width by $study::res_length um in parallel"] \
    [list "tile" "[format %.0f [dict get $area width_um]] by [format %.0f [dict get $area height_um]] um, [format %.0f [dict get $area area_um2]] um2"] \
    [list "clock power at fast" "[format %.3f [dict get $fast power_mw]] mW"]]] \
"" \
"## Margins" \
"" \
"The model's figures at the largest dead time of the budget, [format %.1f $dead] ps, with the slow edges of the chain. A positive margin meets the row." \
"" \
[report::margin_table $spec $table] \
"" \
"The attenuation at LO = 100 MHz is measured at the second harmonic, where a single-ended passive N-path filter passes. The model gives about 1 dB there at every point, so attenuation_lo100 stays open." \
"" \
"## Clock generator budget" \
"" \
"params/clock_budget.tcl holds the budget. The clock generator must keep the gap at half supply between [format %.0f $study::tap_error_ps] and [format %.1f $dead] ps at every corner, give edges at the switch gates no slower than [format %.1f [dict get $slow rise_ps]] ps rising and [format %.1f [dict get $slow fall_ps]] ps falling at slow, and draw at most [format %.3f [dict get $fast power_mw]] mW from vdd_drv at fast. The lower bound is an allocation for the tap-spacing error of the delay line, which is not built yet." \
"" \
"## Second simulation" \
"" \
"sizing/decks/filter.sp simulates the schematic filter at the chosen point, eight switch units of nfet_01v8 and the kit's MiM devices, driven by bench pulses with the chain's slow edges and the largest dead time. The limits are 1 dB on IL, 3 dB on S11, 2 dB on attenuation and a ratio of 0.75 to 1.33 on bandwidth, which each catch a factor of 2. $agreement" \
"" \
[report::check_table $checks] \
"" \
[report::measured_sections $devices $drivers $wire_ff $wire_um] \
""] "\n"]
    report::write_file [file join $root docs sizing.md] $text
}

# docs/sizing.md when no point clears every wall
proc report::write_empty {root spec devices drivers rows wire_ff wire_um openings near checks misses table} {
    dict with openings {}
    set remaining [expr {$limit - $gate_mw - $wire_mw}]
    set fast_energy [dict get $devices fast gate_energy_fj]
    set steady_gate [expr {$steady_width * $fast_energy * 1e-15 * 8 * 200e6 * 1e3}]
    set combined [expr {$limit - $steady_gate / 2.0}]
    lassign $near point dead values margins
    set agreement [expr {[llength $misses] ? "The model and the simulation disagree beyond the limits: [join $misses {; }]." \
        : "Every figure agrees within these limits, so the model that closes the window is confirmed at this point."}]
    set lightest Inf
    dict for {key corners} $drivers {
        set lightest [expr {min($lightest, [dict get $corners fast power_mw])}]
    }
    set text [join [list \
[report::design_section "a point"] \
"" \
"## Result" \
"" \
"No point clears every wall, so the window is empty. The clock-driver power closes every point. The lightest chain measured draws [format %.2f $lightest] mW from vdd_drv at fast, above the [format %.1f $limit] mW of clock_power. The map gives, for each switch width and unit count, the walls missed at the resistor count and last stage that miss the fewest. dead_time means that the attenuation leaves less than the $study::tap_error_ps ps that the tap-spacing error needs." \
"" \
[report::window_map $spec $rows] \
"" \
"## What closes the window" \
"" \
"At slow_lowrc the attenuation needs W of at least [format %.0f $width] um, with $units units a path and $res resistor units, even with the sharpest edges measured (an edge loss of [format %.1f $least_loss] ps) and the least dead time of $study::tap_error_ps ps. Fewer units widen the bandwidth and let more of the tone at f_LO + 100 MHz through. More units miss the bandwidth at slow. At fast, the switch gates of that width draw [format %.2f $gate_mw] mW and the phase wires of [format %.0f $wire_um] um ([format %.1f $wire_ff] fF each) draw [format %.2f $wire_mw] mW. That leaves [format %.2f $remaining] mW for the pulse gates and the drivers. The lightest chain measured, one clkinv_16 in the last stage at W = $nearest um, spends [format %.2f $overhead] mW in its own cells." \
"" \
"## Changes that would open it" \
"" \
[report::table {change effect} [list \
    [list "Form the pulses in the filter beside the switches and send the DLL's taps down the long wires, so that vdd charges the wires" \
        "[format %.2f $wire_mw] mW less on vdd_drv. The wires' power moves to the stretch row clock_total_power"] \
    [list "Make r_in of a resistor whose value holds at slow_lowrc, so that the low-resistance corner does not cut the attenuation" \
        "The least width falls from [format %.0f $width] to [format %.0f $steady_width] um, [format %.2f [expr {$gate_mw - $steady_gate}]] mW less gate power"] \
    [list "Share charge between the falling gate k and the rising gate k+1 before the drivers finish each edge" \
        "Up to half the gate power, [format %.2f [expr {$steady_gate / 2.0}]] mW at [format %.0f $steady_width] um, for an ideal share"] \
    [list "Draw a last stage of the project's own, with less self-load than clkinv_16 and no matched rise and fall" \
        "Not quantified by this study. The chain's own cells now take [format %.2f $overhead] mW"]]] \
"" \
"With the first three together, the switch gates at [format %.0f $steady_width] um would leave [format %.2f $combined] mW for the pulse gates and drivers at fast, against the [format %.2f $overhead] mW that the lightest kit-cell chain spends. That opens the window only if the charge share comes near its ideal, so the design must be decided before the filter is laid out." \
"" \
"## Nearest point, checked by simulation" \
"" \
"The nearest point misses the fewest walls at the least power: W = [dict get $point width_um] um, [dict get $point units] units a path, [dict get $point res_units] resistor units and [dict get $point last_count] clkinv_16 in the last stage, drawing [format %.2f [dict get $values power]] mW at fast. sizing/decks/filter.sp simulates the schematic filter there, with bench pulses of the chain's slow edges and a dead time of [format %.1f $dead] ps. The limits are 1 dB on IL, 3 dB on S11, 2 dB on attenuation and a ratio of 0.75 to 1.33 on bandwidth, which each catch a factor of 2. $agreement" \
"" \
[report::check_table $checks] \
"" \
"The model's margins at the nearest point, against each row at each corner, follow. A positive margin meets the row." \
"" \
[report::margin_table $spec $table] \
"" \
"The attenuation at LO = 100 MHz is measured at the second harmonic, where a single-ended passive N-path filter passes. The model and the simulation give about 1 dB there, so attenuation_lo100 stays open at every point." \
"" \
[report::measured_sections $devices $drivers $wire_ff $wire_um] \
""] "\n"]
    report::write_file [file join $root docs sizing.md] $text
}

proc report::weights_sentence {} {
    lassign [model::weights [expr {1.0 + sqrt(2.0)}] 0.0015] low high error
    return "The smallest integer pair within 0.15 % of that ratio is $low and $high, with an error of [format %.3f [expr {$error * 100}]] %."
}

# Title and design, which both reports open with
proc report::design_section {checked} {
    return [join [list \
"# Sizing of the filter" \
"" \
"This file is written by sizing/sizing.tcl. Run \`make sizing\` to repeat the study that made every number in it." \
"" \
"## Design" \
"" \
"The filter's switch width W, the MiM units of each path and the resistor units of r_in must clear five walls at once. They are the attenuation at slow_lowrc, the bandwidth at slow, the insertion loss at slow, the clock-driver power at fast and the tile area. The study measures the kit's devices at every corner of the specification, simulates the pulse gate and driver chain on one switch, scans the design space with the N-path relations, and checks $checked with a transistor-level schematic filter."] "\n"]
}

# Devices, driver chain and recombiner weights, which both reports end with
proc report::measured_sections {devices drivers wire_ff wire_um} {
    return [join [list \
"## Devices" \
"" \
"The decks in sizing/decks measure each figure at each corner. The MiM unit is the drawn mim_unit, extracted by Magic with its plate capacitance." \
"" \
[report::device_table $devices] \
"" \
"## Driver chain" \
"" \
"One phase is a pulse gate of clkinv_2 on tap k, clkbuf_8 on tap k+1 and nor2_4, a pre-driver of inv_2, inv_8 and half as many clkinv_16 as the last stage, and a last stage of one to five clkinv_16 in parallel, all sky130_fd_sc_hd cells from the kit. The last stage sits beside its switch. A phase wire of [format %.0f $wire_um] um, the width of the tile, carries the pre-driver's output at the extracted [format %.1f $wire_ff] fF. The taps are bench sources with 100 ps edges. The edge loss is the half-supply width less the switch's effective on-time, in which each moment counts by how far the switch pulls rf_out from its open voltage towards its on-state floor against the Thevenin resistance. The model adds the edge loss to the dead time and takes no credit where the sum falls below zero." \
"" \
[report::driver_table $drivers] \
"" \
"## Recombiner weights" \
"" \
"The harmonic-rejection recombiner weighs the eight paths by 1 and 1 + sqrt 2 (A Low-power Wideband Receiver Front-end Employing Active and Passive N-path Filters, section 4-3). [report::weights_sentence]"] "\n"]
}
