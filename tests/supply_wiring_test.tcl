# Switch row supply check tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases supply_wiring]
set scratch [file join $root build tests supply_wiring]
file delete -force $scratch
file mkdir $scratch
source [file join $root checks supply_wiring.tcl]
source [file join $root tests lib.tcl]

# Measure a case netlist in its own run folder
proc measured {name drivers} {
    global cases scratch
    return [supply::measure [file join $cases $name.spice] $drivers [file join $scratch $name]]
}

puts "figures by hand"
set figures [measured row 2]
foreach {k supply hand} {0 rail 2.0 1 rail 5.0 0 vdd_drv 3.0 1 vdd_drv 1.5 0 vss 0.5 1 vss 0.25} {
    record "driver $k sees its hand value of $hand ohm on $supply" [near [dict get [lindex $figures $k] $supply] $hand 1e-6]
}
set parts [supply::parts [wiring::read_netlist [file join $cases row.spice]] rail 0]
record "rail's source is the pass pfet's terminal on rail" [expr {[dict get $parts feed] eq {rail__p}}]
record "driver 0 ties both of its pfets' sources" [expr {[dict get $parts loads] eq {rail__d0a rail__d0b}}]
record "each driver and supply runs in its own folder" [file exists [file join $scratch row driver1 vss run.sp]]

puts "faults"
fails "a driver the netlist lacks" "driver 2 has no pfet with its gate on xdriver2_mid" {measured row 3}
fails "a rail without the pass pfet" "rail has no source" {measured no_pass 2}
fails "a driver cut off from its supply is an ngspice error" "singular matrix" {measured open_rail 2}
fails "a missing netlist" "cannot be read" {measured missing 2}

exit [expr {[finish] ? 0 : 1}]
