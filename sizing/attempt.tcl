# Fourth attempt on clock power

# The phase driver on a split supply: the pulse gate and the switch driver's
# first stage on vdd_drv at full swing, the last stage on the regulated rail
# (design review R15). The scan takes the switch width, both stages, the
# last stage's pfet finger and the rail's level at fast, and measures every
# gap and duty at half supply (R18).
namespace eval attempt {
    variable figures {rise_ps fall_ps width_ps duty_pct gap_ps gap_threshold_ps driver_rise_ps driver_fall_ps
        spacing_ps tap_rise_ps tap_fall_ps on_time_ps peak_v power_mw full_swing_mw tap_power_mw}
    variable widths {180 200 220 240 260 280 300}
    variable first_counts {2 4 6}
    variable last_counts {14 20 28 40}
    variable last_pfets_um {2.5 3.0 3.5}
    variable first_pfet_um 2.25
    variable fast_levels {1.45 1.55 1.60 1.65 1.75 1.95}
    variable unit_counts {12 13}
    variable res_parallels {12 13 14 15 16}
    variable tap_buffer sky130_fd_sc_hd__clkbuf_8
    variable gates {{sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nor2_4} {sky130_fd_sc_hd__inv_12 sky130_fd_sc_hd__nor2_4}
        {sky130_fd_sc_hd__inv_12 sky130_fd_sc_hd__nor2_8} {sky130_fd_sc_hd__inv_16 sky130_fd_sc_hd__nor2_8}}
    variable reference {first_fingers 4 last_fingers 20 last_pfet_um 3.0 width 200}
    variable samples 20
    variable chosen_samples 40
    variable least_rail 1.2
    variable core_base_um 2.71
    variable core_pitch_um 0.51
}

# Width of a drawn driver core of a candidate's fingers. Every finger takes
# one column and one gate, 0.51 um, beside 2.71 um of ends and the gap
# between the stages' wells. The drawn cores of 2/14, 4/28 and 6/40 are
# 10.87, 19.03 and 26.17 um wide.
proc attempt::core_width {candidate} {
    variable core_base_um
    variable core_pitch_um
    return [expr {$core_base_um + $core_pitch_um * ([dict get $candidate first_fingers] + [dict get $candidate last_fingers])}]
}

# Context of a candidate: the switch row's geometry with the slot that the
# candidate's own core takes, which sets the tap wire and the tile's width
proc attempt::context_of {context candidate} {
    set geometry [dict get $context geometry]
    dict set geometry driver_width [study::driver_slot [attempt::core_width $candidate]]
    return [dict replace $context geometry $geometry]
}

# Parameters of one split.sp run: a candidate at a switch width, an LO, a
# corner and a rail level, with the regulator's own current
proc attempt::params {spec corner_name candidate width context flo rail quiescent_ma} {
    variable least_rail
    set corner [spec::corner $spec $corner_name]
    driver::check_grid $candidate
    set context [attempt::context_of $context $candidate]
    if {![string is double -strict $rail] || $rail < $least_rail || $rail > [dict get $corner vdd] + 1e-9} {
        error "attempt: a rail of $rail V at $corner_name is outside $least_rail V to its supply of [dict get $corner vdd] V"
    }
    if {![string is double -strict $width] || $width <= 0 || fmod($width, $study::switch_unit_um) > 1e-9} {
        error "attempt: a switch of $width um is not a whole number of $study::switch_unit_um um leaves"
    }
    set rails [dict create $corner_name [dict create rail [format %.4f $rail] quiescent_ma $quiescent_ma]]
    return [driver::params $spec $corner_name $candidate $width $context $flo $rails]
}

# Run split.sp decks: runs is a list of {key corner params}. A gate that
# never crosses half supply gives {failed message}.
proc attempt::run {spec root runs folder} {
    variable figures
    return [driver::run $spec $root $runs [file join attempt $folder] 1 split.sp $figures]
}

# Rail and the regulator's own current at a corner: the regulator's level
# where it runs in dropout, and the level of the scan at fast
proc attempt::rail_of {levels name fast_level} {
    if {![dict exists $levels $name]} {
        error "attempt: no regulated rail level at $name"
    }
    set rail [dict get $levels $name rail]
    if {$name eq "fast"} {
        set rail $fast_level
    }
    return [list $rail [dict get $levels $name quiescent_ma]]
}

# Level key of a corner's runs: the scan's level at fast, as written, and
# nothing where the regulator sets the rail. Keep the text as written,
# because expr would turn 1.60 into 1.6 and miss the runs' keys.
proc attempt::level_at {name level} {
    if {$name eq "fast"} {
        return $level
    }
    return ""
}

# Runs of one candidate at every corner at one LO, fast at each level given
proc attempt::corner_runs {spec candidate width context flo levels fast_levels tag} {
    set runs {}
    foreach name [dict keys [dict get $spec corners]] {
        set at [expr {$name eq "fast" ? $fast_levels : [list ""]}]
        foreach level $at {
            lassign [attempt::rail_of $levels $name $level] rail quiescent
            lappend runs [list [concat $tag [list $name $level $flo]] $name \
                [attempt::params $spec $name $candidate $width $context $flo $rail $quiescent]]
        }
    }
    return $runs
}

# Mismatch runs of a candidate at one corner, rail and LO
proc attempt::mismatch_runs {spec candidate width context name flo rail quiescent count tag} {
    set runs {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend runs [list [concat $tag [list $seed]] $name \
            [dict merge [attempt::params $spec $name $candidate $width $context $flo $rail $quiescent] [dict create seed $seed]]]
    }
    return $runs
}

# Least of a figure over runs, with the run that gave it. A run that found
# no crossing counts as the least.
proc attempt::least {results figure} {
    set values [dict create]
    dict for {key figures} $results {
        if {[dict exists $figures failed]} {
            return [list -inf $key]
        }
        dict set values $key [dict get $figures $figure]
    }
    set key [model::worst $values min]
    return [list [dict get $values $key] $key]
}

proc attempt::greatest {results figure} {
    set values [dict create]
    dict for {key figures} $results {
        if {[dict exists $figures failed]} {
            return [list inf $key]
        }
        dict set values $key [dict get $figures $figure]
    }
    set key [model::worst $values max]
    return [list [dict get $values $key] $key]
}

# Runs of a dict whose keys begin with a prefix
proc attempt::subset {results prefix} {
    set length [llength $prefix]
    set kept [dict create]
    dict for {key figures} $results {
        if {[lrange $key 0 [expr {$length - 1}]] eq $prefix} {
            dict set kept $key $figures
        }
    }
    if {![dict size $kept]} {
        error "attempt: no run of $prefix"
    }
    return $kept
}

# Pulse gate: each inverter and NOR on the reference driver at every corner
# and both LOs, fast at the regulator's level and at its two mismatch
# extremes, and over mismatch at tt and fast. The floor is the allocation
# for the loop and the delay line plus the largest spacing excess of the
# tap buffers. The gate chosen has the least gap at slow_lowrc and 200 MHz
# whose least gap over every run clears the floor, the less power among
# equals.
proc attempt::pulse_gates {spec root context allocation_ps levels spread} {
    variable gates
    variable reference
    variable tap_buffer
    variable first_pfet_um
    variable samples
    set fast [dict get $levels fast rail]
    set extremes [list $fast [dict get $spread fast least] [dict get $spread fast greatest]]
    set runs {}
    foreach gate $gates {
        lassign $gate inverter nor
        set candidate [dict create tap_buffer $tap_buffer inverter $inverter nor $nor first_pfet_um $first_pfet_um \
            first_fingers [dict get $reference first_fingers] last_fingers [dict get $reference last_fingers] \
            last_pfet_um [dict get $reference last_pfet_um]]
        set width [dict get $reference width]
        foreach flo {100e6 200e6} {
            lappend runs {*}[attempt::corner_runs $spec $candidate $width $context $flo $levels $extremes [list $gate]]
        }
        foreach name {tt fast} {
            lassign [attempt::rail_of $levels $name $fast] rail quiescent
            lappend runs {*}[attempt::mismatch_runs $spec $candidate $width $context $name 200e6 $rail $quiescent \
                $samples [list $gate mismatch $name]]
        }
    }
    study::log "simulating [llength $runs] pulse gate runs on the split supply"
    set results [attempt::run $spec $root $runs gates]

    set table {}
    set best ""
    foreach gate $gates {
        set own [attempt::subset $results [list $gate]]
        lassign [attempt::least $own gap_ps] least at
        set spacing [lindex [attempt::greatest [attempt::subset $results [list $gate mismatch]] spacing_ps] 0]
        set floor [expr {$allocation_ps + max(0.0, $spacing)}]
        set slow [dict get $results [list $gate slow_lowrc {} 200e6]]
        set power [dict get $results [list $gate fast $fast 200e6] power_mw]
        set row [dict create gate $gate least $least at [lrange $at 1 end] floor $floor \
            gap_slow [expr {[dict exists $slow failed] ? "none" : [dict get $slow gap_ps]}] power $power]
        lappend table $row
        study::log "pulse gate [string map {sky130_fd_sc_hd__ {}} $gate]: least gap [attempt::format_ps $least] at [lrange $at 1 end] against a floor of [format %.1f $floor] ps"
        if {$least < $floor || [dict exists $slow failed]} continue
        if {$best eq "" || [dict get $row gap_slow] < [dict get $best gap_slow] - 1e-9
                || (abs([dict get $row gap_slow] - [dict get $best gap_slow]) < 1e-9 && $power < [dict get $best power])} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "no pulse gate keeps its least gap above its tap-spacing floor on the split supply"
    }
    return [list $table $best]
}

proc attempt::format_ps {value} {
    if {$value in {-inf inf}} {
        return "none (no crossing)"
    }
    return "[format %.1f $value] ps"
}

# Switch's Ron times W from 5 um fingers at a gate level (R16)
proc attempt::ron {spec root name gate_v} {
    set folder [file join $root build sizing attempt ron $name [format %.3f $gate_v]]
    return [dict get [deck::run [spec::corner $spec $name] [file join $root sizing decks ron.sp] \
        [dict create width 20 gate_v $gate_v] ron_w $folder] ron_w]
}

# Worst of a dict of values, least for min and greatest for max
proc attempt::pick {values side} {
    return [dict get $values [model::worst $values $side]]
}

# One figure of every corner of a table
proc attempt::column {table figure} {
    set values [dict create]
    dict for {name row} $table {
        dict set values $name [dict get $row $figure]
    }
    return $values
}

# Walls of a point, positive margins where met. phases holds the split
# deck's figures at every corner at 200 MHz, fast at the point's level, and
# devices the Ron at each corner's rail. Returns the margins, the model's
# figures at every corner and the greatest power with its corner, or an
# empty list where a gate never crossed half supply.
proc attempt::walls {spec point phases devices route floor {context ""}} {
    set table [dict create]
    set duties [dict create]
    set gaps [dict create]
    set powers [dict create]
    dict for {name phase} $phases {
        if {[dict exists $phase failed]} {
            return {}
        }
        set effective [study::effective [dict get $phase gap_ps] [study::edge_loss $phase]]
        dict set table $name [study::point_figures $point [dict get $devices $name] 200e6 $effective $route]
        dict set duties $name [dict get $phase duty_pct]
        dict set gaps $name [dict get $phase gap_ps]
        dict set powers $name [dict get $phase power_mw]
    }
    set bandwidths [attempt::column $table bw_mhz]
    set margins [dict create]
    dict set margins attenuation [model::margin [dict get $table slow_lowrc atten_db] min [spec::bound $spec attenuation min]]
    dict set margins bandwidth_low [model::margin [attempt::pick $bandwidths min] min [spec::bound $spec bandwidth min]]
    dict set margins bandwidth_high [model::margin [attempt::pick $bandwidths max] max [spec::bound $spec bandwidth max]]
    dict set margins il [model::margin [attempt::pick [attempt::column $table il_db] max] max [spec::bound $spec il max]]
    dict set margins s11 [model::margin [attempt::pick [attempt::column $table s11_db] max] max [spec::bound $spec s11 max]]
    dict set margins duty_low [model::margin [attempt::pick $duties min] min [spec::bound $spec duty min]]
    dict set margins duty_high [model::margin [attempt::pick $duties max] max [spec::bound $spec duty max]]
    dict set margins dead_time [model::margin [attempt::pick $gaps min] min $floor]
    if {$context ne ""} {
        set geometry [dict get [attempt::context_of $context $point] geometry]
        dict set margins area [model::margin [dict get [area::tile $point $geometry $study::floorplan] area_um2] max \
            [spec::bound $spec area max]]
    }
    set worst [model::worst $powers max]
    dict set margins clock_power [model::margin [dict get $powers $worst] max [spec::bound $spec clock_power max]]
    return [dict create margins $margins table $table power [dict get $powers $worst] power_corner $worst]
}

# Candidates of the scan with the chosen pulse gate
proc attempt::candidates {gate} {
    variable widths
    variable first_counts
    variable last_counts
    variable last_pfets_um
    variable first_pfet_um
    variable tap_buffer
    lassign $gate inverter nor
    set candidates {}
    foreach width $widths {
        foreach first $first_counts {
            foreach last $last_counts {
                foreach pfet $last_pfets_um {
                    lappend candidates [list $width [dict create tap_buffer $tap_buffer inverter $inverter nor $nor \
                        first_fingers $first last_fingers $last first_pfet_um $first_pfet_um last_pfet_um $pfet]]
                }
            }
        }
    }
    return $candidates
}

# Scan every candidate at every corner at 200 MHz, fast at every level, and
# every point of units and r_in against the walls. Returns the rows, each
# {point level result}, and the phase figures by candidate.
proc attempt::scan {spec root context gate levels devices route floor} {
    variable fast_levels
    variable unit_counts
    variable res_parallels
    set runs {}
    foreach item [attempt::candidates $gate] {
        lassign $item width candidate
        lappend runs {*}[attempt::corner_runs $spec $candidate $width $context 200e6 $levels $fast_levels [list $width $candidate]]
    }
    study::log "simulating [llength $runs] candidate runs on the split supply"
    set results [attempt::run $spec $root $runs scan]

    set rows {}
    foreach item [attempt::candidates $gate] {
        lassign $item width candidate
        foreach level $fast_levels {
            set phases [dict create]
            set corner_devices [dict create]
            foreach name [dict keys [dict get $spec corners]] {
                set at [attempt::level_at $name $level]
                dict set phases $name [dict get $results [list $width $candidate $name $at 200e6]]
                dict set corner_devices $name [dict get $devices $name $at]
            }
            foreach units $unit_counts {
                foreach parallel $res_parallels {
                    set point [dict merge $candidate [dict create width_um $width units $units res_series $study::res_series \
                        res_parallel $parallel switch_units [expr {$width / $study::switch_unit_um}]]]
                    set result [attempt::walls $spec $point $phases $corner_devices $route $floor $context]
                    lappend rows [list $point $level $result]
                }
            }
        }
    }
    return [list $rows $results]
}

# The point nearest the window: among the points that meet the filter's
# walls, the one that misses the fewest others, and the least clock power
# among equals
proc attempt::nearest {rows} {
    set filter_walls {attenuation bandwidth_low bandwidth_high il s11}
    set best ""
    foreach row $rows {
        set result [lindex $row 2]
        if {![llength $result]} continue
        set margins [dict get $result margins]
        if {![study::feasible [dict filter $margins script {wall margin} {expr {$wall in $filter_walls}}]]} continue
        set count [llength [study::missed $margins]]
        if {$best eq "" || $count < [lindex $best 0]
                || ($count == [lindex $best 0] && [dict get $result power] < [dict get [lindex $best 1 2] power])} {
            set best [list $count $row]
        }
    }
    return [lindex $best 1]
}

# Walls missed by a row, or "gate does not settle"
proc attempt::missed {row} {
    set result [lindex $row 2]
    if {![llength $result]} {
        return {{gate does not settle}}
    }
    return [study::missed [dict get $result margins]]
}

# The point of least power among rows that meet every wall but those
# excepted
proc attempt::least_power {rows {except {}}} {
    set best ""
    foreach row $rows {
        set result [lindex $row 2]
        if {![llength $result] || ![study::feasible [dict get $result margins] $except]} continue
        if {$best eq "" || [dict get $result power] < [dict get [lindex $best 2] power]} {
            set best $row
        }
    }
    return $best
}

# Device figures at every corner's rail, and at fast at every level of the
# scan, keyed by corner and level ("" where the regulator sets the rail)
proc attempt::devices {spec root levels} {
    variable fast_levels
    set base [study::devices $spec $root $levels]
    set devices [dict create]
    dict for {name figures} $base {
        if {$name ne "fast"} {
            dict set devices $name "" $figures
            continue
        }
        foreach level $fast_levels {
            set ron [attempt::ron $spec $root fast $level]
            dict set devices fast $level [dict merge $figures [dict create ron_w $ron]]
            study::log "devices at fast on a $level V rail: ron_w [format %.4g $ron]"
        }
    }
    return $devices
}

# The chosen point at both LOs at every corner, over mismatch at tt and at
# fast at 200 MHz, and at fast on the regulator's two mismatch extremes,
# moved by the chosen level's distance from the regulator's own
proc attempt::check {spec root context point level levels spread} {
    variable chosen_samples
    set width [dict get $point width_um]
    set nominal [dict get $levels fast rail]
    set low [expr {$level + [dict get $spread fast least] - $nominal}]
    set high [expr {$level + [dict get $spread fast greatest] - $nominal}]
    set runs {}
    foreach flo {100e6 200e6} {
        lappend runs {*}[attempt::corner_runs $spec $point $width $context $flo $levels [list $level $low $high] corner]
    }
    foreach name {tt fast} {
        lassign [attempt::rail_of $levels $name $level] rail quiescent
        lappend runs {*}[attempt::mismatch_runs $spec $point $width $context $name 200e6 $rail $quiescent \
            $chosen_samples [list mismatch $name]]
    }
    study::log "simulating [llength $runs] runs of the chosen point"
    return [dict create runs [attempt::run $spec $root $runs chosen] low $low high $high]
}

# Schematic filter at the chosen point at slow_lowrc and slow, 200 MHz
proc attempt::filter {spec root point context floor phases} {
    study::write_schematics $root $point
    set floors [study::floors [expr {$floor - [study::floor [study::floors 0.0]]}]]
    set jobs {}
    set names {slow_lowrc slow}
    foreach name $names {
        set phase [dict get $phases $name]
        set load [expr {([dict get $phase power_mw] - [dict get $phase full_swing_mw]) / [dict get [spec::corner $spec $name] vdd]}]
        set params [dict merge [dict create flo 200e6 switch_units [dict get $point switch_units] \
            mim_units [dict get $point units] rin_parallel [dict get $point res_parallel] \
            res_width $study::res_width res_length $study::res_length wire_ohm $study::wire_ohm] \
            [study::tap_params $point $context $floors $name 200e6] \
            [dict create step 4e6 tones 6 amp 0.01 settle 150e-9 load_ma [format %.4f $load]]]
        lappend jobs [list [spec::corner $spec $name] [file join $root sizing decks filter.sp] $params \
            {il_db s11_db bw_mhz atten_db gap_ps duty_low_pct duty_high_pct power_mw} \
            [file join $root build sizing attempt filter $name]]
    }
    study::log "simulating the schematic filter at the chosen point, [llength $jobs] runs"
    set results [dict create]
    foreach name $names figures [deck::run_many $jobs $study::workers] {
        dict set results $name $figures
        study::log "schematic filter at $name: [study::format_dict $figures]"
    }
    return $results
}

# Label of a candidate's driver
proc attempt::label {point} {
    return "[dict get $point first_fingers]/[dict get $point last_fingers], last pfet [dict get $point last_pfet_um] um"
}

# Map of the scan: for each width and pair of stages, the least power of
# the points that meet every wall but clock_power, or the walls that close
# the point missing the fewest
proc attempt::map {rows} {
    variable widths
    variable first_counts
    variable last_counts
    set cells [dict create]
    foreach row $rows {
        lassign $row point level result
        set key [list [dict get $point width_um] [dict get $point first_fingers] [dict get $point last_fingers]]
        set missed [attempt::missed $row]
        set clear [expr {[llength $result] && [study::feasible [dict get $result margins] clock_power]}]
        set power [expr {$clear ? [dict get $result power] : ""}]
        if {![dict exists $cells $key]} {
            dict set cells $key [dict create power $power missed $missed]
            continue
        }
        set held [dict get $cells $key]
        if {$clear && ([dict get $held power] eq "" || $power < [dict get $held power])} {
            dict set cells $key [dict create power $power missed $missed]
        } elseif {[dict get $held power] eq "" && [llength $missed] < [llength [dict get $held missed]]} {
            dict set cells $key [dict create power "" missed $missed]
        }
    }
    set header [list "W (um) by driver fingers"]
    foreach first $first_counts {
        foreach last $last_counts {
            lappend header "$first/$last"
        }
    }
    set lines {}
    foreach width $widths {
        set line [list $width]
        foreach first $first_counts {
            foreach last $last_counts {
                set cell [dict get $cells [list $width $first $last]]
                lappend line [expr {[dict get $cell power] ne "" ? "[format %.3f [dict get $cell power]] mW" : [join [dict get $cell missed] ", "]}]
            }
        }
        lappend lines $line
    }
    return [report::table $header $lines]
}

# Table of the chosen point's runs at each corner and LO
proc attempt::corner_table {runs level low high} {
    set lines {}
    dict for {key figures} [attempt::subset $runs corner] {
        lassign $key tag name at flo
        set rail [expr {$name eq "fast" ? [format "%.3f V" $at] : "regulator"}]
        if {$name eq "fast" && abs($at - $level) > 1e-9} {
            set rail "[format %.3f $at] V, [expr {$at < $level ? "least" : "greatest"}] over mismatch"
        }
        if {[dict exists $figures failed]} {
            lappend lines [list $name [expr {int($flo / 1e6)}] $rail "no crossing of half supply" "" "" "" "" ""]
            continue
        }
        lappend lines [list $name [expr {int($flo / 1e6)}] $rail [format %.0f [dict get $figures rise_ps]] \
            [format %.0f [dict get $figures fall_ps]] [format %.1f [dict get $figures gap_ps]] \
            [format %.2f [dict get $figures duty_pct]] [format %.2f [dict get $figures peak_v]] \
            [format %.3f [dict get $figures power_mw]] [format %.3f [dict get $figures full_swing_mw]]]
    }
    return [report::table {corner "LO (MHz)" "last stage rail" "gate rise, 10 to 90 % (ps)" "gate fall (ps)" \
        "gap at half supply (ps)" "duty at half supply (%)" "gate peak (V)" "vdd_drv power (mW)" \
        "of which full swing (mW)"} $lines]
}

# Share of a corner's power that the switch gates take: eight gates of the
# width, each charged to the rail once a period from vdd_drv, from the gate
# energy that gate.sp gives at full swing, scaled by the rail's share of it
proc attempt::gate_share_mw {device width rail vdd flo} {
    return [expr {8 * $width * [dict get $device gate_energy_fj] * 1e-15 * $rail / $vdd * $flo * 1e3}]
}

# Replace the section of doc/sizing.md that begins with a heading, up to
# the next heading of its level, or add it at the end
proc attempt::replace_section {text heading body} {
    set start [string first "\n$heading\n" $text]
    if {$start < 0} {
        return "[string trimright $text]\n\n$heading\n\n$body\n"
    }
    set after [expr {$start + [string length $heading] + 2}]
    set next [string first "\n## " $text $after]
    set tail [expr {$next < 0 ? "" : [string range $text $next end]}]
    return "[string range $text 0 $start]$heading\n\n$body\n$tail"
}

# Table of the chosen size at fast at every level of the scan
proc attempt::level_table {results point} {
    variable fast_levels
    set candidate [dict filter $point key tap_buffer inverter nor first_fingers last_fingers first_pfet_um last_pfet_um]
    set lines {}
    foreach level $fast_levels {
        set figures [dict get $results [list [dict get $point width_um] $candidate fast $level 200e6]]
        if {[dict exists $figures failed]} {
            lappend lines [list $level "no crossing of half supply" "" "" ""]
            continue
        }
        lappend lines [list $level [format %.1f [dict get $figures gap_ps]] [format %.2f [dict get $figures duty_pct]] \
            [format %.2f [dict get $figures peak_v]] [format %.3f [dict get $figures power_mw]]]
    }
    return [report::table {"rail at fast (V)" "gap at half supply (ps)" "duty at half supply (%)" "gate peak (V)" "vdd_drv power (mW)"} $lines]
}

# Pulse gate table
proc attempt::gate_table {gates gate} {
    set lines {}
    foreach row $gates {
        lassign [dict get $row gate] inverter nor
        set gap_slow [dict get $row gap_slow]
        lappend lines [list [report::cell $inverter] [report::cell $nor] [attempt::format_ps [dict get $row least]] \
            [join [dict get $row at] ", "] [format %.1f [dict get $row floor]] \
            [expr {$gap_slow eq "none" ? "none" : [format %.1f $gap_slow]}] [format %.3f [dict get $row power]] \
            [expr {[dict get $row gate] eq [dict get $gate gate] ? "chosen" : ""}]]
    }
    return [report::table {inverter NOR "least gap" "where" "floor (ps)" "gap, slow_lowrc, 200 MHz (ps)" "vdd_drv power, fast (mW)" ""} $lines]
}

# Least gap and duty range over one corner's mismatch samples
proc attempt::mismatch_sentence {runs name} {
    set samples [attempt::subset $runs [list mismatch $name]]
    lassign [attempt::least $samples gap_ps] gap at
    if {$gap eq "-inf"} {
        return "At $name, sample [lindex $at end] never crosses half supply."
    }
    lassign [attempt::least $samples duty_pct] low
    lassign [attempt::greatest $samples duty_pct] high
    lassign [attempt::greatest $samples power_mw] power
    return "At $name the least gap over [dict size $samples] samples is [format %.1f $gap] ps (seed [lindex $at end]), the duty lies between [format %.2f $low] and [format %.2f $high] %, and the power reaches [format %.3f $power] mW."
}

# Write the fourth attempt's section of doc/sizing.md
proc attempt::write_doc {root spec study} {
    variable widths
    variable first_counts
    variable last_counts
    variable last_pfets_um
    variable fast_levels
    variable unit_counts
    variable res_parallels
    variable reference
    variable samples
    variable chosen_samples
    set regulator [dict get $study regulator]
    set spread [dict get $study spread]
    set gate [dict get $study gate]
    set parts {}
    lappend parts \
"`tclsh sizing/sizing.tcl attempt` (make attempt) writes this section. It leaves the rest of this file, which make sizing writes, as it was." \
"" \
"### Design" \
"" \
"The pulse gate and the switch driver's first stage run from vdd_drv at full swing, and only the driver's last stage runs from the swing regulator's rail (R15). sizing/decks/split.sp simulates two neighbouring phase drivers on that split supply. Every Ron comes from 5 um fingers (R16), and every gap and duty is taken at half supply, half of vdd_drv (R18). The walls are the attenuation at slow_lowrc, the bandwidth, the insertion loss and the input match at every corner from the model with each corner's gap and edges, the duty and the gap at every corner, the tile's area and the clock power at every corner. Each candidate's core sets its slot in the switch row, and so the tap wire and the tile's width. The regulator runs in dropout at tt, slow and slow_lowrc, at [format %.3f [dict get $regulator tt rail_v]], [format %.3f [dict get $regulator slow rail_v]] and [format %.3f [dict get $regulator slow_lowrc rail_v]] V, so the clock power at tt is taken near full swing. Its level at fast is a variable of the scan, [join $fast_levels {, }] V, against the present regulator's [format %.3f [dict get $regulator fast rail_v]] V. Over [set regulator::samples] mismatch samples the present regulator's rail at fast lies between [format %.3f [dict get $spread fast least]] and [format %.3f [dict get $spread fast greatest]] V." \
"" \
"### Pulse gate" \
"" \
"Each gate drives the reference driver of [dict get $reference first_fingers] and [dict get $reference last_fingers] fingers at W = [dict get $reference width] um, at every corner and both LOs, at fast on the regulator's level and its two mismatch extremes, and over $samples mismatch samples at tt and at fast. The floor is the loop's and the delay line's allocation plus the largest tap-spacing excess of those samples. The study takes the gate with the least gap at slow_lowrc whose least gap clears the floor." \
"" \
[attempt::gate_table [dict get $study gates] $gate] \
"" \
"### Scan" \
"" \
"The scan takes W = [join $widths {, }] um, [join $first_counts {, }] fingers in the first stage, [join $last_counts {, }] in the last, last-stage pfet fingers of [join $last_pfets_um { and }] um, [join $unit_counts { and }] MiM units a path and r_in of 2 rows of [lindex $res_parallels 0] to [lindex $res_parallels end] units, each at every level at fast. Each cell gives the least clock power, the greatest over the corners, of the points that meet every other wall, or else the walls that close the point missing the fewest." \
"" \
[attempt::map [dict get $study rows]] \
""
    if {[dict exists $study point]} {
        set point [dict get $study point]
        set level [dict get $study level]
        set result [dict get $study result]
        set check [dict get $study check]
        set runs [dict get $check runs]
        set met [dict get $study met]
        set heading [expr {$met ? "Chosen point" : "Nearest point"}]
        lappend parts "### $heading" ""
        if {$met} {
            lappend parts "The point of least clock power meets every wall." ""
        } else {
            set missed [study::missed [dict get $result margins]]
            set shortfalls [lmap wall $missed {format "%s by %.2f" $wall [expr {-[dict get $result margins $wall]}]}]
            lappend parts "No point meets every wall. Of the points that meet the filter's walls, the attenuation, the bandwidth, the insertion loss and the input match, this one misses the fewest others and draws the least clock power among them. It misses [join $shortfalls {, }], in dB, ps, % or mW as the wall is counted. The attempt leaves params/npath_filter.tcl and params/clock_budget.tcl as they were." ""
        }
        set units [dict get $point units]
        lappend parts [report::table {parameter value} [list \
            [list "switch width" "[dict get $point width_um] um, [dict get $point switch_units] units of $study::switch_unit_um um"] \
            [list "MiM units a path" $units] \
            [list "r_in" "2 rows in series, each of [dict get $point res_parallel] res_high_po units"] \
            [list "pulse gate" "[report::cell [dict get $point inverter]] on tap k and [report::cell [dict get $point nor]], taps through [report::cell [dict get $point tap_buffer]]"] \
            [list "switch driver" "[dict get $point first_fingers] and [dict get $point last_fingers] fingers, pfet fingers of [dict get $point first_pfet_um] and [dict get $point last_pfet_um] um"] \
            [list "last stage's rail at fast" "$level V"] \
            [list "attenuation at slow_lowrc, model" "[format %.2f [dict get $result table slow_lowrc atten_db]] dB"] \
            [list "clock power, greatest" "[format %.3f [dict get $result power]] mW at [dict get $result power_corner]"]]] ""
        lappend parts "The same size at fast at every level of the scan, at 200 MHz:" "" [attempt::level_table [dict get $study results] $point] ""
        lappend parts "The point at every corner and both LOs. At fast the rail is the chosen level and the regulator's two mismatch extremes moved to it:" "" \
            [attempt::corner_table $runs $level [dict get $check low] [dict get $check high]] ""
        lappend parts "[attempt::mismatch_sentence $runs tt] [attempt::mismatch_sentence $runs fast]" ""

        # schematic filter
        set lines {}
        dict for {name figures} [dict get $study filter] {
            set model [dict get $result table $name]
            lappend lines [list $name 200 "[format %.2f [dict get $model il_db]] / [format %.2f [dict get $figures il_db]]" \
                "[format %.2f [dict get $model s11_db]] / [format %.2f [dict get $figures s11_db]]" \
                "[format %.2f [dict get $model bw_mhz]] / [format %.2f [dict get $figures bw_mhz]]" \
                "[format %.2f [dict get $model atten_db]] / [format %.2f [dict get $figures atten_db]]" \
                [format %.1f [dict get $figures gap_ps]] \
                "[format %.2f [dict get $figures duty_low_pct]] to [format %.2f [dict get $figures duty_high_pct]]" \
                [format %.3f [dict get $figures power_mw]]]
        }
        lappend parts "sizing/decks/filter.sp simulates the schematic filter at this point with its eight phase drivers on the split supply and the swing regulator, at the corners of the attenuation and the bandwidth. Each cell gives the model's figure, then the simulation's." "" \
            [report::table {corner "LO (MHz)" "IL (dB)" "S11 (dB)" "BW (MHz)" "attenuation (dB)" "gap (ps)" "duty (%)" "vdd_drv power (mW)"} $lines] ""
        set checks {}
        dict for {name figures} [dict get $study filter] {
            lappend checks [list $name 200e6 [dict get $result table $name] $figures]
        }
        set simulated [study::simulated_misses $spec $checks]
        if {[llength $simulated]} {
            lappend parts "The schematic filter misses [join $simulated {; }]. The point therefore does not meet every wall but clock_power in the second simulation, and the attempt moves no point." ""
        } else {
            lappend parts "The schematic filter meets the attenuation, the insertion loss, the bandwidth and the duty at these corners." ""
        }

        lappend parts "sizing/decks/row.sp runs the eight phase drivers of this point on the swing regulator at every corner and LO. The ripple is the rail's fall under one edge's charge, the largest of the eight. The gap and the duty are taken at half supply." "" \
            [attempt::ripple_table [dict get $study row]] ""

        # floor
        set lines {}
        foreach name {tt fast} {
            set figures [dict get $study phases $name]
            set corner [spec::corner $spec $name]
            set rail [expr {$name eq "fast" ? $level : [dict get $study levels $name rail]}]
            set at [attempt::level_at $name $level]
            set gates_mw [attempt::gate_share_mw [dict get $study devices $name $at] [dict get $point width_um] $rail [dict get $corner vdd] 200e6]
            set full [dict get $figures full_swing_mw]
            set power [dict get $figures power_mw]
            lappend lines [list $name [format %.3f $rail] [format %.3f $power] [format %.3f $gates_mw] [format %.3f $full] \
                [format %.3f [expr {$power - $gates_mw - $full}]]]
        }
        lappend parts "### The floor" "" \
"The clock power splits into the charge of the eight switch gates, the full-swing part of the pulse gates and the first stages, and the rest, which is the last stages' own charge, their crowbar current and the regulator's current. The gates' share is a hand calculation from gate.sp's gate energy at full swing, scaled by the rail's share of the supply. At 200 MHz at this point:" "" \
            [report::table {corner "last stage's rail (V)" "vdd_drv power (mW)" "switch gates (mW)" "pulse gates and first stages (mW)" "the rest (mW)"} $lines] ""
    }
    set path [file join $root doc sizing.md]
    set text [area::slurp $path]
    report::write_file $path [attempt::replace_section $text "## Fourth attempt" [join $parts "\n"]]
}

# Phase figures of the chosen point in the form that regulator::row reads,
# with each corner's power cut to the last stages', which load the rail
proc attempt::entry {spec check level} {
    set entry [dict create]
    dict for {key figures} [attempt::subset [dict get $check runs] corner] {
        lassign $key tag name at flo
        if {$name eq "fast" && abs($at - $level) > 1e-9} continue
        set part [expr {$flo == 100e6 ? "low" : "corners"}]
        dict set entry $part $name power_mw [expr {[dict get $figures power_mw] - [dict get $figures full_swing_mw]}]
    }
    return $entry
}

# Ripple table of the switch row on its regulator
proc attempt::ripple_table {row} {
    set lines {}
    foreach item $row {
        lappend lines [list [dict get $item corner] [expr {int([dict get $item flo] / 1e6)}] [format %.3f [dict get $item rail]] \
            [format %.2f [dict get $item ripple_mv]] [dict get $item ripple_phase] [format %.1f [dict get $item gap]] \
            [format %.1f [dict get $item ideal_gap]] "[format %.2f [dict get $item duty_low]] to [format %.2f [dict get $item duty_high]]" \
            [format %.3f [dict get $item power]]]
    }
    return [report::table {corner "LO (MHz)" "rail (V)" "ripple (mV)" "worst phase" "gap (ps)" "gap, ideal rail (ps)" \
        "duty (%)" "vdd_drv power (mW)"} $lines]
}
