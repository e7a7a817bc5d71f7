# Phase driver scan tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases driver]
foreach part {spec deck model area driver study report} {
    source [file join $root sizing $part.tcl]
}
set spec [spec::read [file join $root signoff festoon.limits.toml]]
source [file join $root tests lib.tcl]
source [file join $root layout tile switch_row.tcl]

puts "run parameters"
lassign [deck::split_params {width 10 inverter sky130_fd_sc_hd__inv_8 seed 3}] numbers cells seed
record "a number, a kit cell and a seed are told apart" \
    [expr {[dict get $numbers width] == 10 && [dict get $cells inverter] eq "sky130_fd_sc_hd__inv_8" && $seed == 3}]
fails "a garbled parameter" "neither a number nor" {deck::split_params {width ten}}
fails "a cell of another library" "neither a number nor" {deck::split_params {inverter nokit__inv_8}}
fails "a seed of zero" "at least 1" {deck::split_params {seed 0}}
fails "a seed that is no whole number" "at least 1" {deck::split_params {seed 2.5}}
fails "a deck without the cell's placeholder" "has no @inverter@" {
    deck::run [spec::corner $spec tt] [file join $cases cell_name.sp] {inverter sky130_fd_sc_hd__inv_8} value \
        [file join $root build tests driver cell_name]
}
fails "a placeholder left without a cell" "needs a cell for @nor@" {deck::cells "X1 a b @nor@" {} deck}
record "mismatch is off without a seed" [string match "*MC_MM_SWITCH=0*" [deck::header [spec::corner $spec tt]]]
record "a seed turns mismatch on with its own seed" \
    [string match "*MC_MM_SWITCH=1*.options seed=7*" [deck::header [spec::corner $spec tt] 7]]

puts "finger grid"
set candidate {first_fingers 2 last_fingers 10 first_pfet_um 2.25 last_pfet_um 2.25 tap_buffer sky130_fd_sc_hd__clkbuf_8
    inverter sky130_fd_sc_hd__inv_12 nor sky130_fd_sc_hd__nor2_4}
record "a size on the grid" [expr {![catch {driver::check_grid $candidate}]}]
fails "a last-stage pfet finger off the grid" "off the 0.25 um grid" {driver::check_grid [dict replace $candidate last_pfet_um 2.3]}
fails "a first-stage pfet finger off the grid" "off the 0.25 um grid" {driver::check_grid [dict replace $candidate first_pfet_um 2.3]}
fails "a pfet finger just past the grid's end" "outside" {driver::check_grid [dict replace $candidate last_pfet_um 3.75]}
fails "a pfet finger just under the grid's start" "outside" {driver::check_grid [dict replace $candidate last_pfet_um 0.75]}
fails "a pfet finger that is no number" "no number" {driver::check_grid [dict replace $candidate first_pfet_um wide]}
fails "no fingers" "whole number of fingers" {driver::check_grid [dict replace $candidate last_fingers 0]}
fails "half a finger" "whole number of fingers" {driver::check_grid [dict replace $candidate first_fingers 1.5]}
set context {geometry {switch_width 3.42 switch_width_um 20 driver_width 6.84} wire_ff_per_um 0.2 tap_entry_um 20.0 thevenin 30.0}
fails "a corner not in the specification" "not in the specification" {driver::params $spec nokit $candidate 200 $context 200e6}
fails "an LO not in the specification" "not one of the specification's" {driver::params $spec slow $candidate 200 $context 150e6}
fails "a corner without a regulated rail level" "no regulated rail level" {driver::params $spec slow $candidate 200 $context 100e6}
set driver::levels {slow {rail 1.592 quiescent_ma 0.031} fast {rail 1.464 quiescent_ma 0.033}}
set params [driver::params $spec slow $candidate 200 $context 100e6]
record "the phase drivers run from the corner's regulated rail" \
    [expr {[dict get $params rail] == 1.592 && [dict get $params quiescent_ma] == 0.031}]
record "the period follows the LO" [near [dict get $params period] 10e-9 1e-15]
record "another corner's rail reaches the deck" [expr {[dict get [driver::params $spec fast $candidate 200 $context 200e6] rail] == 1.464}]
set params [driver::params $spec slow [dict replace $candidate last_pfet_um 2.0] 200 $context 100e6]
record "each stage's pfet reaches the deck" [expr {[dict get $params first_pfet_um] == 2.25 && [dict get $params last_pfet_um] == 2.0}]

puts "wires by hand"
set row [expr {8 * (10 * 3.42 + 6.84)}]
record "the switch row is eight switches of 10 leaves and their drivers" [near [driver::row_um $context 200] $row 1e-9]
record "a tap wire runs half the row and the entry" [near [driver::tap_wire_ff $context 200] [expr {($row / 2 + 20) * 0.2}] 1e-9]
record "a gate wire runs along the switch" [near [driver::gate_wire_ff $context 200] [expr {34.2 * 0.2}] 1e-9]

puts "least and largest"
set low {gap_ps 8.0 spacing_ps 3.0}
set high {gap_ps 12.0 spacing_ps 5.0}
record "least gap picked, low sample first" [expr {[lindex [driver::least [dict create 1 $low 2 $high] gap_ps] 1] == 1}]
record "least gap picked, low sample second" [expr {[lindex [driver::least [dict create 1 $high 2 $low] gap_ps] 1] == 2}]
record "largest spacing picked, high sample first" [expr {[driver::largest_spacing [dict create 1 $high 2 $low]] == 5.0}]
record "largest spacing picked, high sample second" [expr {[driver::largest_spacing [dict create 1 $low 2 $high]] == 5.0}]
fails "a garbled sample" "no number" {driver::least [dict create 1 {gap_ps fast}] gap_ps}
fails "no samples" "no values" {driver::least {} gap_ps}
fails "no samples of a tag" "no mismatch sample" {driver::samples_of [dict create {a 1} $low] {b}}
record "samples of a tag by seed" [expr {[dict keys [driver::samples_of [dict create {a b 1} $low {a b 2} $high {c b 1} $low] {a b}]] eq {1 2}}]

puts "dead-time range"
set corners [dict create tt {gap_ps 20.0} slow {gap_ps 30.0} slow_lowrc {gap_ps 34.0} fast {gap_ps 15.0}]
set low [dict create tt {gap_ps 19.0} slow {gap_ps 16.0} slow_lowrc {gap_ps 18.0} fast {gap_ps 15.5}]
set range [driver::dead_range [dict create corners $corners low $low spread 4.0]]
record "the least is the least gap less the mismatch spread" [near [dict get $range least] 11.0 1e-9]
record "the least is found at fast, 200 MHz" [expr {[dict get $range least_at] eq "fast 200e6"}]
set range [driver::dead_range [dict create corners $corners low [dict replace $low slow {gap_ps 9.0}] spread 4.0]]
record "the least is found at slow, 100 MHz, where that gap is less" \
    [expr {[dict get $range least_at] eq "slow 100e6" && [near [dict get $range least] 5.0 1e-9]}]
record "the largest is picked at slow_lowrc" [expr {[dict get $range largest_corner] eq "slow_lowrc" && [dict get $range largest] == 34.0}]
set swapped [dict replace $corners slow {gap_ps 34.0} slow_lowrc {gap_ps 30.0}]
record "the largest is picked at slow when it is larger there" \
    [expr {[dict get [driver::dead_range [dict create corners $swapped low $low spread 4.0]] largest_corner] eq "slow"}]

puts "rise against fall"
set matched {driver_rise_ps 100.0 driver_fall_ps 100.0}
set skewed {driver_rise_ps 110.0 driver_fall_ps 100.0}
record "worst mismatch at slow" [near [driver::mismatch_share $skewed $matched] [expr {10.0 / 105.0}] 1e-9]
record "worst mismatch at fast" [near [driver::mismatch_share $matched $skewed] [expr {10.0 / 105.0}] 1e-9]
record "a slow rise is a positive skew, which a wider pfet cures" [expr {[driver::skew $skewed $skewed] > 0}]
record "a slow fall is a negative skew" [expr {[driver::skew {driver_rise_ps 100.0 driver_fall_ps 110.0} $matched] < 0}]
set slow_fall {driver_rise_ps 100.0 driver_fall_ps 110.0}
record "a slow rise moves the bracket to wider pfets" [expr {[driver::narrow {0 10} [dict create slow $skewed fast $skewed]] eq {5 10}}]
record "a slow fall moves the bracket to narrower pfets" [expr {[driver::narrow {0 10} [dict create slow $slow_fall fast $slow_fall]] eq {0 5}}]
record "a gate that never settles moves the bracket to wider pfets" \
    [expr {[driver::narrow {2 6} [dict create slow {failed {no crossing}} fast $slow_fall]] eq {4 6}}]
record "the skews at slow and fast are weighed together" \
    [expr {[driver::narrow {0 4} [dict create slow $skewed fast {driver_rise_ps 100.0 driver_fall_ps 130.0}]] eq {0 2}}]

puts "drawn schematics"
set drawn [driver::netlist_sizes [file join $cases drawn.spice]]
record "sizes read from a schematic" [expr {[dict get $drawn first_fingers] == 3 && [dict get $drawn last_fingers] == 12
    && [dict get $drawn first_pfet_um] == 2.25 && [dict get $drawn last_pfet_um] == 2.0 && [dict get $drawn nfet_finger_um] == 1}]
record "a schematic that matches the choice" \
    [expr {[driver::drawn_differences [dict merge $candidate {first_fingers 3 last_fingers 12 last_pfet_um 2.0}] $drawn] eq ""}]
record "a schematic with the stages' pfets swapped" \
    [expr {[llength [driver::drawn_differences [dict merge $candidate {first_fingers 3 last_fingers 12 first_pfet_um 2.0 last_pfet_um 2.25}] $drawn]] == 2}]
record "a schematic with another last stage" \
    [expr {[llength [driver::drawn_differences [dict merge $candidate {first_fingers 3 last_fingers 10 last_pfet_um 2.0}] $drawn]] == 1}]
fails "a schematic without its last stage" "no nfet in its last stage" {driver::netlist_sizes [file join $cases missing_stage.spice]}
fails "a stage with unequal fingers" "unequal finger counts" {driver::netlist_sizes [file join $cases unequal_fingers.spice]}
fails "a device without a width" "without W and L" {driver::netlist_sizes [file join $cases garbled.spice]}
fails "a missing schematic" "cannot be read" {driver::netlist_sizes [file join $cases missing.spice]}
record "the phase driver's inverter against the choice" \
    [expr {[llength [driver::gate_differences $candidate [file join $cases phase_driver.spice]]] == 1}]
fails "a phase driver without its NOR" "no Xnor line" {driver::gate_differences $candidate [file join $cases no_nor.spice]}

set written [file join $root build tests driver phase_driver.spice]
set gate_choice [dict merge $candidate {inverter sky130_fd_sc_hd__inv_16 nor sky130_fd_sc_hd__nor2_8}]
study::phase_netlist $root $gate_choice $written
record "a phase driver written from the chosen cells reads back as them" \
    [expr {[driver::gate_differences $gate_choice $written] eq ""}]
set broken [file join $root build tests driver broken]
file mkdir [file join $broken netlist]
file copy -force [file join $cases no_nor.spice] [file join $broken netlist phase_driver.spice]
fails "a phase driver schematic without its NOR" "no Xnor line" {study::phase_netlist $broken $gate_choice $written}

set written [file join $root build tests driver switch_driver.spice]
study::driver_netlist [dict merge $candidate {first_fingers 3 last_fingers 12}] $written
record "a driver written from the chosen sizes reads back as them" \
    [expr {[driver::drawn_differences [dict merge $candidate {first_fingers 3 last_fingers 12}] [driver::netlist_sizes $written]] eq ""}]
lassign [area::mag_box [file join $root layout leaf switch_driver_core.mag]] x0 y0 x1 y1
set slot [festoon::slot_width [expr {$x1 - $x0}]]
set study_slot [study::driver_slot [expr {$x1 - $x0}]]
record "the study's slot is the row's, [format %.2f $slot] um" [near $study_slot $slot 0.006]
record "the least slot stands for a narrow core" [near [study::driver_slot 5.0] 9.5 1e-9]
record "the drawn core fits the study's slot" \
    [expr {![catch {study::check_driver_core $root [list driver_width $study_slot switch_height 6.57]}]}]
fails "a drawn core wider than its slot" "wider than its slot" {study::check_driver_core $root {driver_width 3.0 switch_height 6.57}}
fails "a drawn core taller than the switch" "taller than the switch core" {study::check_driver_core $root [list driver_width $slot switch_height 5.0]}

puts "tap-spacing floor by hand"
set floors [study::floors 1.5]
record "cell error at 100 MHz is half a percent of 1250 ps" [near [dict get $floors 100e6 cell] 6.25 1e-9]
record "the floor adds loop, cell and buffers" [near [dict get $floors 100e6 total] [expr {4.0 + 6.25 + 1.5}] 1e-9]
record "the floor is the larger LO's" [near [study::floor $floors] 11.75 1e-9]

puts "walls with the drawn driver"
set good {atten 12.5 bw_low 25.0 bw_high 30.0 il 2.5 s11 -12.0 power 1.5 area 120000.0
    dead_least 15.0 dead_largest 40.0 floor 12.0 match 0.02}
record "a point inside every wall" [study::feasible [study::walls $spec $good]]
foreach {wall value} {atten 11.99 bw_low 19.99 bw_high 60.01 il 3.01 s11 -9.99 power 1.701 area 150000.1
        dead_least 11.99 dead_largest 63.01 match 0.0501} {
    record "just past the $wall wall" [expr {![study::feasible [study::walls $spec [dict replace $good $wall $value]]]}]
}
foreach {wall value} {atten 12.0 bw_low 20.0 bw_high 60.0 il 3.0 s11 -10.0 power 1.7 area 150000.0
        dead_least 12.0 dead_largest 63.0 match 0.05} {
    record "on the $wall wall" [study::feasible [study::walls $spec [dict replace $good $wall $value]]]
}
record "a point over the power wall alone clears the others" \
    [study::feasible [study::walls $spec [dict replace $good power 2.5]] clock_power]

puts "greatest and least over a table"
set table [dict create tt {100e6 {il_db 2.0} 200e6 {il_db 2.5}} slow {100e6 {il_db 2.9} 200e6 {il_db 2.7}}]
record "greatest over corners and LOs" [expr {[study::extreme $table il_db max] == 2.9}]
record "least over corners and LOs" [expr {[study::extreme $table il_db min] == 2.0}]
record "least at one LO" [expr {[study::extreme $table il_db min 200e6] == 2.5}]

puts "second simulation against the model and the phase deck"
set modelled {il_db 2.5 s11_db -13.0 bw_mhz 25.0 atten_db 12.5}
set measured {il_db 2.5 s11_db -13.0 bw_mhz 25.0 atten_db 12.5 gap_ps 30.0 power_mw 2.0}
set phase_figures {gap_ps 30.0 power_mw 2.0}
record "agreement on every figure" [expr {[study::agreement $modelled $measured $phase_figures 200e6] eq ""}]
foreach {figure value} {il_db 3.51 s11_db -9.99 atten_db 10.49 bw_mhz 33.3 gap_ps 40.1 power_mw 2.51} {
    record "a $figure just past its limit" \
        [expr {[llength [study::agreement $modelled [dict replace $measured $figure $value] $phase_figures 200e6]] == 1}]
}
foreach {figure value} {il_db 1.49 atten_db 14.51 bw_mhz 18.7 gap_ps 19.9 power_mw 1.59} {
    record "a $figure just past its limit the other way" \
        [expr {[llength [study::agreement $modelled [dict replace $measured $figure $value] $phase_figures 200e6]] == 1}]
}
foreach {figure value} {il_db 3.49 atten_db 10.51 gap_ps 39.9 power_mw 2.49} {
    record "a $figure just inside its limit" \
        [expr {[study::agreement $modelled [dict replace $measured $figure $value] $phase_figures 200e6] eq ""}]
}
record "gap and power are compared at 200 MHz only" \
    [expr {[study::agreement $modelled [dict replace $measured gap_ps 90.0] $phase_figures 100e6] eq ""}]

puts "mismatch seeds"
set folder [file join $root build tests driver]
proc ron {seed tag} {
    global spec root folder
    set params [dict create width 1 gate_v 1.8]
    if {$seed ne ""} { dict set params seed $seed }
    return [dict get [deck::run [spec::corner $spec tt] [file join $root sizing decks ron.sp] $params ron_w \
        [file join $folder ron_$tag]] ron_w]
}
set first [ron 5 first]
record "a seed repeats its sample" [expr {$first == [ron 5 again]}]
record "another seed draws another sample" [expr {$first != [ron 6 other]}]
record "no seed gives the nominal device" [expr {[ron "" nominal] != $first}]

puts "finished runs kept"
set kept [file join $folder kept]
set include [file join $root build tests driver kept_include.spice]
proc write_include {value} {
    global include
    set handle [open $include w]
    puts $handle "* include of the kept-run test\n.param kept_width=$value"
    close $handle
}
write_include 1
set deck_text "Kept run\n.include $include\n.csparam width=width\nXswitch drain gate 0 0 sky130_fd_pr__nfet_01v8 W={kept_width} L=0.15\nVgate gate 0 1.8\nVdrain drain 0 0.01\n.control\nop\nlet ron_w = 0.01 / (-i(vdrain)) * $&width\nprint ron_w\n.endc\n.end\n"
set kept_deck [file join $root build tests driver kept.sp]
set handle [open $kept_deck w]
puts -nonewline $handle $deck_text
close $handle
deck::run [spec::corner $spec tt] $kept_deck {width 1} ron_w $kept
set stamp [file mtime [file join $kept run.txt]]
after 1100
deck::run [spec::corner $spec tt] $kept_deck {width 1} ron_w $kept
record "a run of the same deck and settings is kept" [expr {[file mtime [file join $kept run.txt]] == $stamp}]
deck::run [spec::corner $spec tt] $kept_deck {width 2} ron_w $kept
record "a changed setting runs again" [expr {[file mtime [file join $kept run.txt]] != $stamp}]
set stamp [file mtime [file join $kept run.txt]]
after 1100
write_include 2
deck::run [spec::corner $spec tt] $kept_deck {width 2} ron_w $kept
record "a changed project include runs again" [expr {[file mtime [file join $kept run.txt]] != $stamp}]
set stamp [file mtime [file join $kept run.txt]]
after 1100
set handle [open $kept_deck w]
puts -nonewline $handle [string map {"Vdrain drain 0 0.01" "Vdrain drain 0 0.02"} $deck_text]
close $handle
deck::run [spec::corner $spec tt] $kept_deck {width 2} ron_w $kept
record "a changed deck runs again" [expr {[file mtime [file join $kept run.txt]] != $stamp}]

puts "run digest"
record "the digest of abc is SHA-1's" [expr {[deck::digest abc] eq "a9993e364706816aba3e25717850c26c9cd0d89d"}]
record "a longer text has another digest" [expr {[deck::digest abcd] ne [deck::digest abc]}]
set saved_path $env(PATH)
set env(PATH) [file join $root build tests driver nowhere]
fails "a machine without sha1sum stops the run" "sha1sum failed" {deck::digest abc}
set env(PATH) $saved_path

puts "power split by hand"
# Hold the rail at tt's full supply with no regulator current, where the
# gate energy of sizing/decks/gate.sp applies.
dict set driver::levels tt {rail 1.8 quiescent_ma 0}
set deck_candidate [dict replace $candidate first_pfet_um 2.0 last_pfet_um 2.0]
proc phase {width wire tag} {
    global spec root folder deck_candidate
    set context [dict create geometry {switch_width 3.42 switch_width_um 20 driver_width 6.84} \
        wire_ff_per_um 1.0 tap_entry_um 0.0 thevenin 30.0]
    set params [dict replace [driver::params $spec tt $deck_candidate $width $context 200e6] tap_wire_ff $wire gate_wire_ff 5.0]
    return [deck::run [spec::corner $spec tt] [file join $root sizing decks phase.sp] $params $driver::figures \
        [file join $folder phase_$tag]]
}
set base [phase 200 40 base]
set wire [phase 200 140 wire]
set wide [phase 300 40 wide]
set tap_hand [expr {8 * 100e-15 * 1.8 ** 2 * 200e6 * 1e3}]
set tap_delta [expr {[dict get $wire tap_power_mw] - [dict get $base tap_power_mw]}]
puts "        tap wire: [format %.4f $tap_delta] mW simulated, [format %.4f $tap_hand] mW by hand"
record "100 fF more of tap wire draws 8 C V^2 f more from vdd, within 5 %" [near $tap_delta $tap_hand [expr {0.05 * $tap_hand}]]
record "the tap wire draws under 2 % of that from vdd_drv" \
    [expr {abs([dict get $wire power_mw] - [dict get $base power_mw]) < 0.02 * $tap_hand}]
set energy [dict get [deck::run [spec::corner $spec tt] [file join $root sizing decks gate.sp] {width 10} gate_energy_fj \
    [file join $folder gate]] gate_energy_fj]
set gate_hand [expr {8 * 100 * $energy * 1e-15 * 200e6 * 1e3}]
set gate_delta [expr {[dict get $wide power_mw] - [dict get $base power_mw]}]
puts "        switch: [format %.4f $gate_delta] mW simulated, [format %.4f $gate_hand] mW by hand"
record "100 um more of switch draws 8 W e f more from vdd_drv, within 10 %" [near $gate_delta $gate_hand [expr {0.1 * $gate_hand}]]
record "the switch draws under 2 % of that from vdd" \
    [expr {abs([dict get $wide tap_power_mw] - [dict get $base tap_power_mw]) < 0.02 * $gate_hand}]
set eighth [expr {625.0 + [dict get $base spacing_ps]}]
record "width and gap add up to an eighth of the period and the spacing excess, within 1 ps" \
    [near [expr {[dict get $base width_ps] + [dict get $base gap_ps]}] $eighth 1.0]

exit [expr {![finish]}]
