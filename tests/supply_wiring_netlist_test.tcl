# Switch row supplies on the extracted row

# Runs after signoff, whose pex check writes the netlist that it reads.
set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests supply_wiring_netlist]
file delete -force $scratch
source [file join $root checks supply_wiring.tcl]
source [file join $root sizing area.tcl]
source [file join $root layout tile switch_row.tcl]
source [file join $root params npath_filter.tcl]
source [file join $root tests lib.tcl]
set row_netlist [file join $root build signoff festoon netlists switch_row.spice]

puts "switch row"
if {![file readable $row_netlist]} {
    puts "        $row_netlist is missing; run signoff run signoff/festoon.toml --only drawn first"
}
set figures {}
record "the row's netlist runs through for its eight drivers" \
    [expr {![catch {supply::measure $row_netlist 8 $scratch} figures] && [llength $figures] == 8}]

# Take the strap's hand figure between the blocks at the row's two ends,
# driver 4 next to the regulator and driver 0 at the far end, as metal4 of
# 0.047 ohm a square.
lassign [area::mag_box [file join $root layout leaf switch_driver_core.mag]] x0 y0 x1 y1
lassign [area::mag_box [file join $root layout leaf nfet_switch_core.mag]] u0 v0 u1 v1
set block [expr {[festoon::slot_width [expr {$x1 - $x0}]] + $switch_units * ($u1 - $u0) + $festoon::block_gap}]
set span [expr {[festoon::block_x 7 $block] - [festoon::block_x 0 $block]}]
foreach supply {rail vdd_drv} strap [list $festoon::rail_strap $festoon::supply_strap] {
    lassign $strap low high
    set hand [expr {0.047 * $span / ($high - $low)}]
    set tool ""
    if {[llength $figures] == 8} {
        set tool [expr {[dict get [lindex $figures 0] $supply] - [dict get [lindex $figures 4] $supply]}]
    }
    puts "        $supply strap over [format %.1f $span] um: hand [format %.2f $hand] ohm, check [expr {$tool eq "" ? "none" : [format %.2f $tool]}] ohm"
    record "the $supply strap's share agrees with its hand figure within a factor of 1.25" \
        [expr {$tool ne "" && $tool > 0 && max($hand / $tool, $tool / $hand) <= 1.25}]
}

exit [expr {[finish] ? 0 : 1}]
