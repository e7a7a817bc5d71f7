# Sizing script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sizing]
foreach part {spec deck model area study} {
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
set corner {ron_w 700.0 unit_pf 10000.0 unit_ohm 140.0 route_pf 0.0}
set circuit [model::circuit {width_um 100 units 12 res_units 7} $corner {dead_ps 0 flo 200e6}]
set floor [expr {7.0 / (7.0 + $thevenin)}]
record "floor far from f_LO is Ron / (Ron + R)" \
    [near [model::cabs [model::transfer $circuit 300e6]] $floor 0.002]
set sinc [expr {sin(acos(-1) / 8) / (acos(-1) / 8)}]
record "centre gain is the sampled staircase" \
    [near [model::cabs [model::transfer $circuit 200e6]] [expr {(7.0 + $thevenin * $sinc ** 2) / (7.0 + $thevenin)}] 0.002]
set circuit [model::circuit {width_um 100 units 12 res_units 7} {ron_w 700.0 unit_pf 4.0 unit_ohm 140.0 route_pf 0.0} {dead_ps 0 flo 200e6}]
set hand [expr {1.0 / (acos(-1) * 8 * ($thevenin + 7.0) * 48e-12) / 1e6}]
record "bandwidth within 10 % of 1/(pi N R C)" [near [dict get [model::figures $circuit] bw_mhz] $hand [expr {0.1 * $hand}]]
set slow [model::circuit {width_um 100 units 12 res_units 7} {ron_w 700.0 unit_pf 4.0 unit_ohm 140.0 route_pf 0.0} {dead_ps 30 flo 200e6}]
record "dead time lowers the attenuation" [expr {[model::attenuation $slow] < [model::attenuation $circuit]}]
set second [model::circuit {width_um 100 units 12 res_units 7} {ron_w 700.0 unit_pf 4.0 unit_ohm 140.0 route_pf 0.0} {dead_ps 0 flo 100e6}]
record "second harmonic passes within 2 dB at LO = 100 MHz" [expr {[model::attenuation $second] < 2.0}]
set narrow [dict get [model::figures $second] bw_mhz]
record "bandwidth at LO = 100 MHz ignores the passband at 2 f_LO" [near $narrow $hand [expr {0.1 * $hand}]]
set flat [model::circuit {width_um 100 units 12 res_units 7} {ron_w 700.0 unit_pf 4.0 unit_ohm 140.0 route_pf 0.0} {dead_ps 400 flo 200e6}]
set wide [dict get [model::figures $flat] bw_mhz]
record "a response that never falls 3 dB fails the bandwidth wall" \
    [expr {$wide == Inf && ![study::feasible [study::walls $spec [dict create atten 12.5 bw $wide il 2.5 s11 -12.0 power 1.5 area 120000.0]]]}]
fails "dead time that leaves no on-time" "no on-time" {model::circuit {width_um 100 units 12 res_units 7} $corner {dead_ps 700 flo 200e6}}

puts "worst corner"
record "least picked, low value first" [expr {[model::worst {a 1.0 b 2.0} min] eq "a"}]
record "least picked, low value second" [expr {[model::worst {a 2.0 b 1.0} min] eq "b"}]
record "greatest picked, high value first" [expr {[model::worst {a 2.0 b 1.0} max] eq "a"}]
record "greatest picked, high value second" [expr {[model::worst {a 1.0 b 2.0} max] eq "b"}]
fails "no values" "no values" {model::worst {} min}
fails "garbled value" "no number" {model::worst {a 1.0 b fast} min}
fails "unknown bound" "min or max" {model::worst {a 1.0} mean}

puts "walls"
set good {atten 12.5 bw 25.0 il 2.5 s11 -12.0 power 1.5 area 120000.0}
record "a point inside every wall" [study::feasible [study::walls $spec $good]]
foreach {wall value} {atten 11.99 bw 19.99 il 3.01 s11 -9.99 power 1.801 area 150000.1} {
    set values [dict replace $good $wall $value]
    record "just past the $wall wall" [expr {![study::feasible [study::walls $spec $values]]}]
}
foreach {wall value} {atten 12.0 bw 20.0 il 3.0 s11 -10.0 power 1.8 area 150000.0} {
    set values [dict replace $good $wall $value]
    record "on the $wall wall" [study::feasible [study::walls $spec $values]]
}
record "just past the upper bandwidth wall" \
    [expr {![study::feasible [study::walls $spec [dict replace $good bw 60.01]]]}]

puts "rule pitch"
fails "deck without the MiM rules" "has no rule" {area::rules [file join $cases garbled_limits.toml]}
fails "missing deck file" "cannot be read" {area::rules [file join $cases missing.drc]}
fails "schematic without a MiM" "has no cap_mim_m3_1" {area::unit_side [file join $cases ngspice_error.sp]}

puts "dead-time limit"
set lowrc {ron_w 1121.0 gate_energy_fj 3.16 sheet_ohm 288.0 unit_ohm 164.3 density_ff_um2 3.57 unit_pf 3.37}
set limit_point {width_um 200 units 12 res_units 6 last_count 2 switch_units 10}
set limit [study::dead_limit $spec $limit_point $lowrc 5.0 0.0]
record "the dead-time limit leaves the attenuation on its wall" \
    [near [study::point_attenuation $limit_point $lowrc $limit 5.0 0.0] 12.0 0.01]
record "a point that misses the wall at no dead time has no limit" \
    [expr {[study::dead_limit $spec [dict replace $limit_point width_um 80] $lowrc 5.0 0.0] == -1}]

puts "reports"
source [file join $root sizing report.tcl]
set out [file join $root build tests sizing report]
file delete -force $out
file mkdir [file join $out docs] [file join $out params]
set device {ron_w 1121.0 gate_energy_fj 3.16 sheet_ohm 385.0 unit_ohm 216.9 density_ff_um2 4.53 unit_pf 4.23}
set devices [dict create tt $device slow $device slow_lowrc $device fast $device]
set chain {rise_ps 80.0 fall_ps 70.0 width_ps 600.0 gap_ps 25.0 on_time_ps 598.0 power_mw 1.9}
set drivers [dict create "160 2" [dict create slow_lowrc $chain fast $chain]]
set point {width_um 160 units 12 res_units 7 last_count 2 switch_units 8}
set table [study::corner_table $spec $point $devices $drivers 20.0 0.0]
set simulated {il_db 2.5 s11_db -13.0 bw_mhz 22.0 atten_db 12.5}
set checks [list [list slow 200e6 [dict get $table slow 200e6] $simulated]]
set area {area_um2 120000.0 width_um 400.0 height_um 300.0 rows 8 columns 12}
set row [list $point 20.0 {atten 12.5 bw 22.0 il 2.5 s11 -13.0 power 1.9 area 120000.0} \
    [study::walls $spec {atten 12.5 bw 22.0 il 2.5 s11 -13.0 power 1.9 area 120000.0}] 1]
report::write_params $out $point 20.0 $drivers $area 46.1
report::write_doc $out $spec $point 20.0 [lindex $row 2] [lindex $row 3] $table $devices $drivers $checks {} \
    [list $row] $area 46.1 261.0 {ron 10.0 cap_pf 48.0}
source [file join $out params npath_filter.tcl]
record "filter parameters written from the chosen point" [expr {$switch_width_um == 160 && $mim_units == 12 && $rin_units == 7}]
source [file join $out params clock_budget.tcl]
record "clock budget written with its dead-time window" [expr {$dead_time_min_ps == 10.0 && $dead_time_max_ps == 20.0 && $power_fast_mw == 1.9}]
set handle [open [file join $out docs sizing.md]]
set doc [read $handle]
close $handle
record "report gives the chosen point and the margins" \
    [expr {[string match "*## Chosen point*" $doc] && [string match "*| il | slow | 200 |*" $doc] && [string match "*Every figure agrees*" $doc]}]

puts "recombiner weights"
lassign [model::weights [expr {1.0 + sqrt(2.0)}] 0.0015] low high error
record "1 and 1 + sqrt 2 give 12 and 29" [expr {$low == 12 && $high == 29}]
record "their error is 0.10 %" [near [expr {$error * 100}] 0.1016 0.0005]
lassign [model::weights [expr {1.0 + sqrt(2.0)}] 0.0010] low high error
record "a tolerance just under 12:29's error gives 29 and 70" [expr {$low == 29 && $high == 70}]

exit [expr {![finish]}]
