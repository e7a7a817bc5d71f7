# Sizing script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sizing]
foreach part {spec deck model area driver study regulator report} {
    source [file join $root sizing $part.tcl]
}
set spec [spec::read [file join $root signoff festoon.limits.toml]]
source [file join $root tests lib.tcl]



puts "specification"
record "reads four corners" [expr {[dict size [dict get $spec corners]] == 4}]
record "slow_lowrc has low res and cap" [expr {[dict get [spec::corner $spec slow_lowrc] res] eq "low"}]
fails "corner not in the specification" "not in the specification" {spec::corner $spec nokit}
fails "missing limits file" "cannot be read" {spec::read [file join $cases missing.toml]}
fails "garbled limits line" "is not a key and value" {spec::read [file join $cases garbled_limits.toml]}
fails "limits without corners" "has no corner" {spec::read [file join $cases no_corner_limits.toml]}

puts "deck output"
record "reads figures" [expr {[dict get [deck::figures "x = 1\nron_w = 7.5e2\n" ron_w t] ron_w] == 750.0}]
fails "missing figure" "printed no ron_w" {deck::figures "other = 1" ron_w t}
fails "garbled figure" "no number" {deck::figures "ron_w = fast" ron_w t}
fails "nan figure" "no number" {deck::figures "ron_w = nan" ron_w t}
fails "repeated figure" "twice" {deck::figures "ron_w = 1\nron_w = 2" ron_w t}
fails "ngspice error voids a run" "failed" {
    deck::run [spec::corner $spec tt] [file join $cases ngspice_error.sp] {} ron_w [file join $root build tests sizing error]
}
fails "error line voids a run" "the deck found a fault" {
    deck::run [spec::corner $spec tt] [file join $cases error_line.sp] {} ron_w [file join $root build tests sizing line]
}
fails "garbled deck output" "no number" {
    deck::run [spec::corner $spec tt] [file join $cases garbled_output.sp] {} ron_w [file join $root build tests sizing garbled]
}
fails "missing deck" "cannot be read" {
    deck::run [spec::corner $spec tt] [file join $cases missing.sp] {} ron_w [file join $root build tests sizing missing]
}
fails "unknown process" "unknown process" {deck::header {name x process nokit vdd 1.8 temp 25 res nom cap nom}}

puts "targets"
set thevenin [expr {70.0 * 50.0 / 120.0}]
set target [model::targets $spec 25.0 12.0 $thevenin]
set ron [expr {10 ** (-0.6) * $thevenin / (1 - 10 ** (-0.6))}]
record "Ron from the floor by hand" [near [dict get $target ron] $ron 1e-9]
record "C from BW = 1/(pi N R C) by hand" [near [dict get $target cap_pf] \
    [expr {1e12 / (acos(-1) * 8 * ($thevenin + $ron) * 25e6)}] 1e-9]
record "bandwidth target at the table's edge" [expr {![catch {model::targets $spec 60.0 12.0 $thevenin}]}]
fails "bandwidth target just past the table" "outside the table" {model::targets $spec 60.01 12.0 $thevenin}
fails "bandwidth target under the table" "outside the table" {model::targets $spec 19.99 12.0 $thevenin}
fails "stopband target just past the table" "outside the table" {model::targets $spec 25.0 11.99 $thevenin}

puts "model against hand calculations"
set corner {ron_w 700.0 unit_pf 10000.0 unit_ohm 140.0 route_pf 0.0 wire_ohm 0.0}
set circuit [model::circuit {width_um 100 units 12 res_series 1 res_parallel 7} $corner {dead_ps 0 flo 200e6}]
set floor [expr {7.0 / (7.0 + $thevenin)}]
record "floor far from f_LO is Ron / (Ron + R)" \
    [near [model::cabs [model::transfer $circuit 300e6]] $floor 0.002]
set sinc [expr {sin(acos(-1) / 8) / (acos(-1) / 8)}]
record "centre gain is the sampled staircase" \
    [near [model::cabs [model::transfer $circuit 200e6]] [expr {(7.0 + $thevenin * $sinc ** 2) / (7.0 + $thevenin)}] 0.002]
set circuit [model::circuit {width_um 100 units 12 res_series 1 res_parallel 7} {ron_w 700.0 unit_pf 4.0 unit_ohm 140.0 route_pf 0.0 wire_ohm 0.0} {dead_ps 0 flo 200e6}]
set hand [expr {1.0 / (acos(-1) * 8 * ($thevenin + 7.0) * 48e-12) / 1e6}]
record "bandwidth within 10 % of 1/(pi N R C)" [near [dict get [model::figures $circuit] bw_mhz] $hand [expr {0.1 * $hand}]]
set slow [model::circuit {width_um 100 units 12 res_series 1 res_parallel 7} {ron_w 700.0 unit_pf 4.0 unit_ohm 140.0 route_pf 0.0 wire_ohm 0.0} {dead_ps 30 flo 200e6}]
record "dead time lowers the attenuation" [expr {[model::attenuation $slow] < [model::attenuation $circuit]}]
set second [model::circuit {width_um 100 units 12 res_series 1 res_parallel 7} {ron_w 700.0 unit_pf 4.0 unit_ohm 140.0 route_pf 0.0 wire_ohm 0.0} {dead_ps 0 flo 100e6}]
record "second harmonic passes within 2 dB at LO = 100 MHz" [expr {[model::attenuation $second] < 2.0}]
set narrow [dict get [model::figures $second] bw_mhz]
record "bandwidth at LO = 100 MHz ignores the passband at 2 f_LO" [near $narrow $hand [expr {0.1 * $hand}]]
set flat [model::circuit {width_um 100 units 12 res_series 1 res_parallel 7} {ron_w 700.0 unit_pf 4.0 unit_ohm 140.0 route_pf 0.0 wire_ohm 0.0} {dead_ps 400 flo 200e6}]
set wide [dict get [model::figures $flat] bw_mhz]
record "a response that never falls 3 dB fails the bandwidth wall" \
    [expr {$wide == Inf && ![study::feasible [study::walls $spec [dict create atten 12.5 bw_low 25.0 bw_high $wide il 2.5 \
        s11 -12.0 power 1.5 area 120000.0 dead_least 15.0 dead_largest 40.0 floor 12.0 match 0.02]]]}]
set wired [model::circuit {width_um 100 units 12 res_series 2 res_parallel 14} \
    {ron_w 700.0 unit_pf 10000.0 unit_ohm 140.0 route_pf 0.0 wire_ohm 0.7} {dead_ps 0 flo 200e6}]
record "the wiring budget adds to Ron, and two rows of 14 units give r_in of 20 ohm" \
    [expr {[near [dict get $wired ron] 7.7 1e-9] && [near [dict get $wired rin] 20.0 1e-9]}]
set floor_wired [expr {7.7 / (7.7 + $thevenin)}]
record "floor far from f_LO is (Ron + Rwire) / (Ron + Rwire + R)" \
    [near [model::cabs [model::transfer $wired 300e6]] $floor_wired 0.002]
fails "dead time that leaves no on-time" "no on-time" {model::circuit {width_um 100 units 12 res_series 1 res_parallel 7} $corner {dead_ps 700 flo 200e6}}

puts "worst corner"
record "least picked, low value first" [expr {[model::worst {a 1.0 b 2.0} min] eq "a"}]
record "least picked, low value second" [expr {[model::worst {a 2.0 b 1.0} min] eq "b"}]
record "greatest picked, high value first" [expr {[model::worst {a 2.0 b 1.0} max] eq "a"}]
record "greatest picked, high value second" [expr {[model::worst {a 1.0 b 2.0} max] eq "b"}]
fails "no values" "no values" {model::worst {} min}
fails "garbled value" "no number" {model::worst {a 1.0 b fast} min}
fails "unknown bound" "min or max" {model::worst {a 1.0} mean}

puts "rule pitch"
fails "deck without the MiM rules" "has no rule" {area::rules [file join $cases garbled_limits.toml]}
fails "missing deck file" "cannot be read" {area::rules [file join $cases missing.drc]}
record "unit side is the upper capacitor's width in the unit's schematic" \
    [near [area::unit_side [file join $root netlist mim_unit.spice]] 30.0]
record "unit side read from W and L in either order" [near [area::unit_side [file join $cases mim_small.spice]] 20.0]
fails "upper capacitor longer than wide" "longer than wide" {area::unit_side [file join $cases mim_long.spice]}
fails "schematic without the upper capacitor" "has no cap_mim_m3_2" {area::unit_side [file join $cases mim_lower_only.spice]}
fails "schematic without a MiM" "has no cap_mim_m3_2" {area::unit_side [file join $cases ngspice_error.sp]}

puts "regulator cell in the switch row"
# Write a GDS of one box of a given size, as a ringed cell stands in it
proc box_gds {name width height} {
    global env root
    set path [file join $root build tests sizing $name.gds]
    file mkdir [file dirname $path]
    exec $env(PYTHON_EXE) -c "import klayout.db as db
layout = db.Layout()
layout.dbu = 0.005
top = layout.create_cell('$name')
top.shapes(layout.layer(66, 20)).insert(db.DBox(0, 0, $width, $height))
layout.write('$path')"
    return $path
}
set geometry [study::geometry $root]
set row [area::row_height $geometry $study::floorplan]
set slot [dict get $study::floorplan regulator_slot_um]
set fits [study::check_regulator_cell [box_gds fits [expr {$slot - 1}] [expr {$row - 1}]] $geometry]
record "a cell inside the slot and the row gives its size" [expr {[near [lindex $fits 0] [expr {$slot - 1}] 0.01] && [near [lindex $fits 1] [expr {$row - 1}] 0.01]}]
fails "a cell 0.02 um longer than its slot" "longer than its slot" \
    {study::check_regulator_cell [box_gds long [expr {$slot + 0.02}] 10] $geometry}
fails "a cell 0.02 um taller than the row" "taller than the switch row" \
    {study::check_regulator_cell [box_gds tall 10 [expr {$row + 0.02}]] $geometry}
fails "a missing GDS" "cannot be read" {area::gds_box [file join $cases missing.gds]}
fails "a file that is no GDS" "KLayout cannot read" {area::gds_box [file join $cases garbled_limits.toml]}

puts "reports"
set out [file join $root build tests sizing report]
file delete -force $out
file mkdir [file join $out doc] [file join $out params] [file join $out netlist]
file copy [file join $root netlist swing_regulator.spice] [file join $out netlist]
set driver::levels {tt {rail 1.675 quiescent_ma 0.033} fast {rail 1.464 quiescent_ma 0.033}}
set device {ron_w 1121.0 gate_energy_fj 3.16 sheet_ohm 385.0 unit_ohm 216.9 density_ff_um2 4.53 unit_pf 4.23}
set devices [dict create tt $device slow $device slow_lowrc $device fast $device]
set phase {rise_ps 80.0 fall_ps 70.0 width_ps 600.0 gap_ps 25.0 gap_threshold_ps -20.0 driver_rise_ps 100.0
    driver_fall_ps 101.0 spacing_ps 1.0 tap_rise_ps 120.0 tap_fall_ps 90.0 on_time_ps 598.0 power_mw 1.9 tap_power_mw 0.5}
set corners [dict create tt $phase slow $phase slow_lowrc [dict replace $phase gap_ps 30.0] fast [dict replace $phase gap_ps 15.0]]
set point {width_um 160 units 12 res_series 2 res_parallel 13 switch_units 8 first_fingers 2 last_fingers 10
    first_pfet_um 2.25 last_pfet_um 2.0 tap_buffer sky130_fd_sc_hd__clkbuf_8 inverter sky130_fd_sc_hd__inv_12 nor sky130_fd_sc_hd__nor2_4}
set entry [dict create candidate $point width 160 corners $corners low $corners spread 3.0 failed ""]
set range [dict merge [driver::dead_range $entry] {least 11.5 seed 7}]
set floors [study::floors 1.0]
set context {geometry {switch_width 3.42 switch_width_um 20 driver_width 6.84} wire_ff_per_um 0.2 tap_entry_um 20.0 thevenin 30.0}
report::write_params $out $point $entry $range $floors $context
source [file join $out params npath_filter.tcl]
record "filter parameters written from the chosen point" \
    [expr {$switch_width_um == 160 && $mim_units == 12 && $rin_series == 2 && $rin_parallel == 13 && $driver_last_fingers == 10}]
record "the regulator's sizes and rail levels written" \
    [expr {$regulator_pass_fingers == [dict get [regulator::netlist_sizes [file join $root netlist swing_regulator.spice]] pass_fingers]
        && $swing_rail_v(fast) == 1.464 && $swing_rail_v(tt) == 1.675}]
source [file join $out params clock_budget.tcl]
record "clock budget written with its dead-time range and edges" \
    [expr {$dead_time_min_ps == 11.5 && $dead_time_max_ps == 30.0 && $power_fast_mw == 1.9
        && $tap_edge_slowest_ps(slow) == 120.0 && $tap_edge_fastest_ps(slow) == 90.0 && $spacing_excess_ps(100) == 11.25}]
set table [study::corner_table $spec $point $devices $entry 0.0]
set simulated {il_db 2.5 s11_db -13.0 bw_mhz 22.0 atten_db 12.5 gap_ps 26.0 duty_low_pct 11.6 duty_high_pct 12.2 power_mw 1.95}
set checks [list [list slow 200e6 [dict get $table slow 200e6] $simulated]]
set values {atten 12.5 bw_low 22.0 bw_high 30.0 il 2.5 s11 -13.0 power 1.9 area 120000.0 dead_least 11.5 dead_largest 30.0 floor 11.25 match 0.01}
set row [list $point $values [study::walls $spec $values] $entry]
set sizes {reference_um 4.8 pass_fingers 200 rail_cap_units 20}
set regulator [dict create \
    fast [dict merge $sizes {rail_v 1.464 state regulating dc_db 22.6 unity_hz 1.72e6 phase_margin_deg 79.5 quiescent_ma 0.0335
        settling_ns 199 hand {first_hz 1.3e5 second_hz 2.2e7 zero_hz 4e10 unity_hz 1.76e6 phase_margin_deg 89.6}}] \
    slow [dict merge $sizes {rail_v 1.592 state dropout dc_db -35.9 quiescent_ma 0.031 settling_ns 581}]]
set regulated {}
foreach name {slow fast} {
    foreach flo {200e6 100e6} {
        lappend regulated [dict create corner $name flo $flo rail 1.45 power [expr {$name eq "fast" ? 2.28 : 1.9}] gap 71.6 \
            ideal_gap 70.1 duty_low 11.05 duty_high 11.07 ripple_mv 9.0 ripple_phase 3 ripple_each {8.1 9.0 8.5 8.2 8.3 8.4 8.6 8.7} idle_power 0.066]
    }
}
set chain [dict create slow_lowrc $phase fast [dict replace $phase power_mw 2.4] full_swing [dict replace $phase power_mw 3.2]]
report::write_doc $out $spec [dict create point $point values $values margins [lindex $row 2] entry $entry range $range \
    floors $floors table $table devices $devices checks $checks misses {} rows [list $row] \
    area {area_um2 120000.0 width_um 400.0 height_um 300.0} gates [list [dict create tap_buffer sky130_fd_sc_hd__clkbuf_8 \
        inverter sky130_fd_sc_hd__inv_12 nor sky130_fd_sc_hd__nor2_4 gap_fast 15.0 gap_least 11.5 floor 11.25 gap_slow 30.0 power 1.9 tap_power 0.5]] \
    gate $point matched {} candidates [list $entry] chain $chain \
    row $regulated regulator $regulator filter_ripple 10.0 regulator_spread {fast {least 1.41 least_seed 3 greatest 1.52 greatest_seed 9} slow {least 1.55 least_seed 4 greatest 1.593 greatest_seed 1}} context $context cell_spread 0.016 best $row samples {} \
    corrections {atten_db 0.9 il_db 0.3} rounds 2 core_width 4.8 regulator_cell {150.0 22.0}]
set handle [open [file join $out doc sizing.md]]
set doc [read $handle]
close $handle
record "report gives the chosen point, the margins and the attempts" \
    [expr {[string match "*## Chosen point*" $doc] && [string match "*| il | slow | 200 | max 3.0 | * | * | 2.50 |*" $doc]
        && [string match "*| 1 | sky130_fd_sc_hd chain*| 2.400 |*" $doc] && [string match "*| 3 | * swing regulator | 2.280 |*" $doc]
        && [string match "*Every figure agrees*" $doc]}]
record "report gives the regulator at each corner and its hand calculation" \
    [expr {[string match "*| fast | 1.464 | regulating | 22.6 | 1.72 | 79.5 | 33.5 | 199 |*" $doc]
        && [string match "*| slow | 1.592 | dropout | -35.9 | no crossing | none |*" $doc]
        && [string match "*phase margin of 89.6 degrees, against 1.72 MHz and 79.5 degrees*" $doc]
        && [string match "*ripple of 10.00 mV on its own rail at fast and 200 MHz, against 9.00 mV*" $doc]
        && [string match "*between 1.410 V (seed 3) and 1.520 V (seed 9) at fast*" $doc]
        && [string match "*eight edges pull the rail down by 8.10 to 9.00 mV*" $doc]}]
record "a corner the second simulation did not run is marked" [string match "*| il | tt | 200 | max 3.0 | * | * | not run |*" $doc]

set empty [file join $root build tests sizing empty]
file delete -force $empty
file mkdir [file join $empty doc] [file join $empty params]
set held_params [file join $empty params npath_filter.tcl]
file copy [file join $cases held_full_swing.tcl] $held_params
set skewed_values [dict replace $values match 0.12]
set skewed_row [list $point $skewed_values [study::walls $spec $skewed_values] $entry]
report::write_empty $empty $spec [dict create point $point values $skewed_values margins [lindex $skewed_row 2] entry $entry \
    range $range floors $floors table $table devices $devices checks $checks rows [list $row $skewed_row] \
    gates [list [dict create tap_buffer sky130_fd_sc_hd__clkbuf_8 inverter sky130_fd_sc_hd__inv_12 nor sky130_fd_sc_hd__nor2_4 gap_fast 15.0 gap_least 11.5 \
        floor 11.25 gap_slow 30.0 power 1.9 tap_power 0.5]] gate $point candidates [list $entry] cell_spread 0.016 \
    chain $chain row $regulated regulator $regulator regulator_spread {fast {least 1.41 least_seed 3 greatest 1.52 greatest_seed 9} slow {least 1.55 least_seed 4 greatest 1.593 greatest_seed 1}} context $context \
    misses {} simulated {{attenuation 11.5 dB at slow_lowrc}}]
set handle [open [file join $empty doc sizing.md]]
set doc [read $handle]
close $handle
record "an empty window's report names the nearest point, the misses and the regulated attempt" \
    [expr {[string match "*## Nearest point*It misses *driver_match*" $doc] && [string match "*misses attenuation 11.5 dB at slow_lowrc*" $doc]
        && [string match "*| 3 | * swing regulator | 2.280 |*" $doc] && [string match "*delays differ by 12 to 12 %*" $doc]
        && [string match "*was not compared with the switch row*" $doc]}]
record "an empty window's report names the held point and its study" \
    [string match "*holds the point of the study that ran the phase drivers at full swing*W = 300 um in 15 units, 13 MiM units a path, r_in of 2 rows of 16 units, inv_12 and nor2_8 as pulse gate and a switch driver of 2 and 14 fingers. The filter tile is built at that point until a study chooses another.*" $doc]
record "the parameter file was left as it was" [expr {[exec cmp $held_params [file join $cases held_full_swing.tcl]] eq ""}]
set handle [open $held_params a]
puts $handle "set swing_rail_v(fast) 1.545"
close $handle
record "a parameter file with a regulated rail comes from a study on the regulator" \
    [string match "*an earlier study with the phase drivers on the swing regulator:*" [report::held_point $held_params]]
fails "a missing parameter file" "cannot be read" {report::held_point [file join $cases missing.tcl]}
fails "a garbled parameter file" "cannot be read as parameters" {report::held_point [file join $cases garbled_params.tcl]}
fails "a parameter file without the switch width" "sets no switch_width_um" {report::held_point [file join $cases no_width_params.tcl]}

puts "recombiner weights"
lassign [model::weights [expr {1.0 + sqrt(2.0)}] 0.0015] low high error
record "1 and 1 + sqrt 2 give 12 and 29" [expr {$low == 12 && $high == 29}]
record "their error is 0.10 %" [near [expr {$error * 100}] 0.1016 0.0005]
lassign [model::weights [expr {1.0 + sqrt(2.0)}] 0.0010] low high error
record "a tolerance just under 12:29's error gives 29 and 70" [expr {$low == 29 && $high == 70}]

exit [expr {![finish]}]
