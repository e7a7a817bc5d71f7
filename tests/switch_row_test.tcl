# Switch row builder tests

set root [file normalize [file join [file dirname [info script]] ..]]
addpath [file join $root layout leaf]
addpath [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
source [file join $root layout tile ring.tcl]
source [file join $root layout tile tilers.tcl]
source [file join $root layout tile switch_row.tcl]
source [file join $root tests lib.tcl]
source [file join $root tests magic_lib.tcl]
source [file join $root params npath_filter.tcl]
units microns
snap internal
units microns



set params [dict create units $switch_units inverter $pulse_inverter nor $pulse_nor]

puts "row core"
lassign [festoon::switch_row_core test_row $params 18.89] places block entry regulator right
load test_row
record "the core is clean in Magic's full rules" [expr {[drc_count] == 0}]

# read the ports in their order
set ports {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend ports [port $index name]
}
set handle [open [file join $root netlist switch_row.spice]]
regexp {\.subckt switch_row ([^\n]*(?:\n\+[^\n]*)*)} [read $handle] -> header
close $handle
set schematic [lrange [string map {"\n+" " "} $header] 0 end]
record "the ports follow the schematic's order" [expr {$ports eq $schematic}]
if {$ports ne $schematic} { puts "        layout: $ports" }

puts "folded order and taps"
set order [lsort -real -index 1 [lmap phase {0 1 2 3 4 5 6 7} {list $phase [lindex [dict get $places $phase gate] 0]}]]
record "the switches stand in the order 0 7 1 6 2 5 3 4" [expr {[lmap item $order {lindex $item 0}] eq {0 7 1 6 2 5 3 4}}]
set tracks [festoon::tap_tracks $places [expr {[festoon::block_x 4 $block] - $festoon::entry_gap + 0.4}]]
set lengths {}
set reached 1
dict for {tap track} $tracks {
    lassign $track riser y x0 x1
    set early [dict get $places $tap early]
    set late [dict get $places [expr {($tap + 7) % 8}] late]
    set vertical [expr {$y + 0.3}]
    foreach input [list $early $late] {
        lassign $input ix iy
        if {$ix < $x0 || $ix > $x1} { set reached 0 }
        set vertical [expr {$vertical + $y + 0.3 - $iy + 0.065}]
    }
    lappend lengths [expr {$x1 - $x0 + $vertical}]
}
record "every track reaches both of its inputs" $reached
puts "        tap lengths [format %.3f [tcl::mathfunc::min {*}$lengths]] to [format %.3f [tcl::mathfunc::max {*}$lengths]] um"
record "the taps are of one length within 0.01 um" \
    [expr {[tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths] <= 0.01}]
record "the regulator stands after the eighth switch" \
    [expr {$regulator > [lindex [dict get $places 4 source] 1]}]

puts "driver slots"
lassign [festoon::bbox switch_driver_core] dx0 dy0 dx1 dy1
set slot [festoon::slot_width [expr {$dx1 - $dx0}]]
puts "        driver core [format %.2f [expr {$dx1 - $dx0}]] um in a slot of $slot um"
set clear 1
for {set phase 0} {$phase < 8} {incr phase} {
    set gap [expr {[dict get $places $phase switch] - [dict get $places $phase block] - ($dx1 - $dx0)}]
    if {$gap < $festoon::driver_clearance - 1e-6} { set clear 0 }
}
record "every switch stands $festoon::driver_clearance um clear of its driver" $clear
record "a driver that fits leaves the slot at $festoon::driver_slot um" [expr {[festoon::slot_width 8.88] == $festoon::driver_slot}]
record "a wider driver widens the slot by its clearance" [near [festoon::slot_width 26.17] [expr {26.17 + $festoon::driver_clearance}] 1e-6]

puts "bad input"
fails "a row too low for the tap tracks" "tap tracks reach" {festoon::switch_row_core low_row $params 16.0}
fails "a pulse gate cell that the kit lacks" "no size of" \
    {festoon::switch_row_core odd_row [dict replace $params nor sky130_fd_sc_hd__nor2_99] 18.89}
set festoon::cell_rail 9.6
fails "a cell row whose n-well stands under 1.27 um over the drivers'" "too near the drivers' n-wells" \
    {festoon::switch_row_core near_row $params 18.89}

if {![finish]} { exit 1 }
quit -noprompt
