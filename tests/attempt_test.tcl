# Fourth attempt tests

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {spec deck model area driver study regulator report attempt} {
    source [file join $root sizing $part.tcl]
}
set spec [spec::read [file join $root signoff festoon.limits.toml]]
source [file join $root tests lib.tcl]

puts "run parameters on the split supply"
set candidate {tap_buffer sky130_fd_sc_hd__clkbuf_8 inverter sky130_fd_sc_hd__inv_12 nor sky130_fd_sc_hd__nor2_8
    first_fingers 4 last_fingers 20 first_pfet_um 2.25 last_pfet_um 3.0}
set context {geometry {switch_width 3.42 switch_width_um 20 driver_width 9.5} wire_ff_per_um 0.2 tap_entry_um 20.0 thevenin 30.0}
set params [attempt::params $spec fast $candidate 200 $context 200e6 1.55 0.03]
record "the rail and the sizes reach the deck" \
    [expr {[dict get $params rail] == 1.55 && [dict get $params last_fingers] == 20 && [dict get $params width] == 200}]
record "a rail at the supply" [expr {![catch {attempt::params $spec fast $candidate 200 $context 200e6 1.95 0.03}]}]
fails "a rail just past the supply" "outside" {attempt::params $spec fast $candidate 200 $context 200e6 1.96 0.03}
fails "a rail just under the least level" "outside" {attempt::params $spec fast $candidate 200 $context 200e6 1.19 0.03}
fails "a rail that is no number" "outside" {attempt::params $spec fast $candidate 200 $context 200e6 high 0.03}
fails "a corner not in the specification" "not in the specification" {attempt::params $spec nokit $candidate 200 $context 200e6 1.5 0.03}
fails "a pfet finger off the grid" "off the 0.25 um grid" \
    {attempt::params $spec fast [dict replace $candidate last_pfet_um 2.6] 200 $context 200e6 1.5 0.03}
fails "half a finger" "whole number of fingers" \
    {attempt::params $spec fast [dict replace $candidate last_fingers 20.5] 200 $context 200e6 1.5 0.03}
fails "a switch off the leaf grid" "whole number of" {attempt::params $spec fast $candidate 190 $context 200e6 1.5 0.03}
fails "an LO outside the specification" "not one of" {attempt::params $spec fast $candidate 200 $context 150e6 1.5 0.03}

puts "driver slot"
lassign [area::mag_box [file join $root layout leaf switch_driver_core.mag]] x0 y0 x1 y1
source [file join $root params npath_filter.tcl]
set drawn [dict create first_fingers $driver_first_fingers last_fingers $driver_last_fingers]
record "the core width of the drawn fingers, [format %.2f [expr {$x1 - $x0}]] um" [near [attempt::core_width $drawn] [expr {$x1 - $x0}] 0.02]
record "a wide core widens its slot" \
    [near [dict get [attempt::context_of $context {first_fingers 6 last_fingers 40}] geometry driver_width] [expr {2.71 + 0.51 * 46 + 0.62}] 1e-9]
record "a narrow core keeps the least slot" [near [dict get [attempt::context_of $context {first_fingers 1 last_fingers 6}] geometry driver_width] 9.5 1e-9]
record "a wider core lengthens the tap wire" \
    [expr {[dict get [attempt::params $spec fast [dict replace $candidate last_fingers 40] 200 $context 200e6 1.55 0.03] tap_wire_ff]
        > [dict get [attempt::params $spec fast $candidate 200 $context 200e6 1.55 0.03] tap_wire_ff]}]

puts "deck output"
# Run the garbled fixture through the runner as attempt::run does, where a
# gate without a crossing may pass but nothing else may.
set garbled [list [list [spec::corner $spec tt] [file join $root tests cases sizing garbled_output.sp] {} ron_w \
    [file join $root build tests attempt garbled]]]
fails "a garbled deck output stops the scan" "no number" {deck::run_many $garbled 1 "*out of interval*"}
set missing [list [list [spec::corner $spec tt] [file join $root tests cases sizing garbled_output.sp] {} gap_ps \
    [file join $root build tests attempt missing]]]
fails "a deck output without the figure stops the scan" "printed no gap_ps" {deck::run_many $missing 1 "*out of interval*"}

puts "rails of the corners"
set levels {tt {rail 1.79 quiescent_ma 0.029} fast {rail 1.545 quiescent_ma 0.030}}
record "the regulator sets the rail at tt" [expr {[attempt::rail_of $levels tt 1.45] eq {1.79 0.029}}]
record "the scan sets the rail at fast" [expr {[attempt::rail_of $levels fast 1.45] eq {1.45 0.030}}]
fails "a corner without a level" "no regulated rail level" {attempt::rail_of $levels slow ""}
record "the level at fast keeps its text" [expr {[attempt::level_at fast 1.60] eq "1.60" && [attempt::level_at tt 1.60] eq ""}]

puts "least and greatest over runs"
set low {a {gap_ps 8.0 duty_pct 11.2} b {gap_ps 12.0 duty_pct 12.1}}
set high {a {gap_ps 12.0 duty_pct 12.1} b {gap_ps 8.0 duty_pct 11.2}}
record "least gap, first lower" [expr {[attempt::least $low gap_ps] eq {8.0 a}}]
record "least gap, second lower" [expr {[attempt::least $high gap_ps] eq {8.0 b}}]
record "greatest duty, second higher" [expr {[attempt::greatest $low duty_pct] eq {12.1 b}}]
record "greatest duty, first higher" [expr {[attempt::greatest $high duty_pct] eq {12.1 a}}]
record "a run without a crossing is the least" [expr {[lindex [attempt::least {a {gap_ps 8.0} b {failed x}} gap_ps] 0] eq "-inf"}]
fails "a run without the figure" "" {attempt::least {a {duty_pct 11.0}} gap_ps}
fails "a garbled figure" "no number" {attempt::least {a {gap_ps 8.0} b {gap_ps wide}} gap_ps}
fails "no runs of a prefix" "no run of" {attempt::subset $low c}

puts "pulse gate's least gap over tt and fast"
set gate {sky130_fd_sc_hd__inv_12 sky130_fd_sc_hd__nor2_4}
set tt_lower [dict create [list $gate mismatch tt 1] {gap_ps 12.0} [list $gate mismatch fast 1] {gap_ps 30.0} [list $gate tt {} 200e6] {gap_ps 20.0}]
set fast_lower [dict create [list $gate mismatch tt 1] {gap_ps 30.0} [list $gate mismatch fast 1] {gap_ps 12.0} [list $gate tt {} 200e6] {gap_ps 20.0}]
record "least gap at tt, tt lower" [expr {[attempt::least [attempt::subset $tt_lower [list $gate]] gap_ps] eq [list 12.0 [list $gate mismatch tt 1]]}]
record "least gap at fast, fast lower" [expr {[attempt::least [attempt::subset $fast_lower [list $gate]] gap_ps] eq [list 12.0 [list $gate mismatch fast 1]]}]

puts "walls"
set point {width_um 200 units 12 res_series 2 res_parallel 14}
set device {ron_w 1125 unit_pf 3.257 unit_ohm 164.3}
set phase {gap_ps 30.0 width_ps 580.0 on_time_ps 600.0 duty_pct 11.6 power_mw 1.8}
set phases [dict create tt $phase slow $phase slow_lowrc $phase fast [dict replace $phase power_mw 1.9]]
set devices [dict create tt $device slow $device slow_lowrc $device fast $device]
set result [attempt::walls $spec $point $phases $devices 0.0 25.0]
record "the greatest power and its corner" [expr {[dict get $result power] == 1.9 && [dict get $result power_corner] eq "fast"}]
record "clock power met by 0.1 mW" [near [dict get $result margins clock_power] 0.1 1e-9]
set over [attempt::walls $spec $point [dict replace $phases tt [dict replace $phase power_mw 2.01]] $devices 0.0 25.0]
record "a power just past 2.0 mW misses" [expr {[dict get $over margins clock_power] < 0 && [dict get $over power_corner] eq "tt"}]
set short [attempt::walls $spec $point [dict replace $phases fast [dict replace $phase duty_pct 10.99]] $devices 0.0 25.0]
record "a duty just under 11 % misses" [expr {[dict get $short margins duty_low] < 0}]
set long [attempt::walls $spec $point [dict replace $phases tt [dict replace $phase duty_pct 12.51]] $devices 0.0 25.0]
record "a duty just over 12.5 % misses" [expr {[dict get $long margins duty_high] < 0}]
set gap [attempt::walls $spec $point [dict replace $phases slow [dict replace $phase gap_ps 24.9]] $devices 0.0 25.0]
record "a gap just under the floor misses" [expr {[dict get $gap margins dead_time] < 0 && [dict get $result margins dead_time] > 0}]
record "a gate without a crossing gives no walls" \
    [expr {[attempt::walls $spec $point [dict replace $phases fast {failed x}] $devices 0.0 25.0] eq {}}]
record "a row without walls has settled no gate" [expr {[attempt::missed [list $point 1.5 {}]] eq {{gate does not settle}}}]

puts "tile area"
set full_context [dict replace $context geometry [study::geometry $root]]
set small [attempt::walls $spec [dict merge $point {first_fingers 2 last_fingers 14}] $phases $devices 0.0 25.0 $full_context]
# Take W = 300 um, where the switch row and not the array sets the tile's width.
set narrow [attempt::walls $spec [dict merge $point {first_fingers 2 last_fingers 14 width_um 300 units 13}] $phases $devices 0.0 25.0 $full_context]
set wide [attempt::walls $spec [dict merge $point {first_fingers 6 last_fingers 40 width_um 300 units 13}] $phases $devices 0.0 25.0 $full_context]
set large [attempt::walls $spec [dict merge $point {first_fingers 6 last_fingers 40 width_um 300 units 16}] $phases $devices 0.0 25.0 $full_context]
record "a small tile meets the area" [expr {[dict get $small margins area] > 0}]
record "a wider driver takes more area" [expr {[dict get $wide margins area] < [dict get $narrow margins area]}]
record "a large tile misses the area" [expr {[dict get $large margins area] < 0}]

puts "least power"
set cheap [list a 1.5 [dict create margins {attenuation 1.0 clock_power 0.2} power 1.8]]
set dear [list b 1.5 [dict create margins {attenuation 1.0 clock_power -0.1} power 2.1]]
set weak [list c 1.5 [dict create margins {attenuation -0.1 clock_power 0.5} power 1.5]]
record "least power, cheaper first" [expr {[lindex [attempt::least_power [list $cheap $dear]] 0] eq "a"}]
record "least power, cheaper second" [expr {[lindex [attempt::least_power [list $dear $cheap]] 0] eq "a"}]
record "a point that misses a wall is not taken" [expr {[lindex [attempt::least_power [list $weak $dear]] 0] eq ""}]
record "clock power may be excepted" [expr {[lindex [attempt::least_power [list $weak $dear] clock_power] 0] eq "b"}]

puts "nearest point"
set filter_met {attenuation 0.5 bandwidth_low 1.0 bandwidth_high 30.0 il 0.4 s11 3.0}
set one [list one 1.6 [dict create margins [dict merge $filter_met {dead_time -3.0 clock_power 0.1}] power 1.9]]
set two [list two 1.6 [dict create margins [dict merge $filter_met {dead_time -3.0 clock_power -0.1}] power 2.1]]
set cheap_two [list cheap 1.6 [dict create margins [dict merge $filter_met {duty_low -0.1 clock_power -0.05}] power 2.05]]
set filter_missed [list weak 1.6 [dict create margins [dict merge $filter_met {attenuation -0.1}] power 1.5]]
record "fewer missed walls first, in order" [expr {[lindex [attempt::nearest [list $one $two]] 0] eq "one"}]
record "fewer missed walls first, swapped" [expr {[lindex [attempt::nearest [list $two $one]] 0] eq "one"}]
record "less power among equals, in order" [expr {[lindex [attempt::nearest [list $two $cheap_two]] 0] eq "cheap"}]
record "less power among equals, swapped" [expr {[lindex [attempt::nearest [list $cheap_two $two]] 0] eq "cheap"}]
record "a point that misses a filter wall is never nearest" [expr {[attempt::nearest [list $filter_missed]] eq ""}]

puts "gate share by hand"
# Eight gates of 200 um at 4 fJ/um on a full rail at 200 MHz draw 1.28 mW.
record "the gates' share at full swing" [near [attempt::gate_share_mw {gate_energy_fj 4.0} 200 1.8 1.8 200e6] 1.28 1e-9]
record "the gates' share scales with the rail" [near [attempt::gate_share_mw {gate_energy_fj 4.0} 200 0.9 1.8 200e6] 0.64 1e-9]

puts "section of the report"
set text "# Sizing\n\n## Result\n\nold\n\n## Fourth attempt\n\nold attempt\n\n## Fourth attempt on the extracted row\n\nkept\n"
set replaced [attempt::replace_section $text "## Fourth attempt" "new attempt"]
record "the section is replaced" [expr {[string first "new attempt" $replaced] > 0 && [string first "old attempt" $replaced] < 0}]
record "the sections around it are kept" [expr {[string first "old\n" $replaced] > 0 && [string first "kept" $replaced] > 0}]
record "a missing section is added at the end" \
    [string match "*old\n\n## Fourth attempt\n\nnew attempt\n" [attempt::replace_section "# Sizing\n\n## Result\n\nold\n" "## Fourth attempt" "new attempt"]]

finish
