# Parameter file tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]

# Sizes of a device line in a schematic, by instance name
proc sizes {text instance} {
    if {![regexp -line "^$instance\\s.*\\sW=(\\S+)\\s+L=(\\S+)" $text -> width length]} {
        error "no device $instance"
    }
    return [list $width $length]
}

puts "parameter files"
source [file join $root params clock_generator.tcl]
set handle [open [file join $root netlist delay_cell.spice]]
set text [read $handle]
close $handle
foreach {instance width length} [list \
        XP1 $delay_pfet_width_um $delay_pfet_length_um XP2 $delay_pfet_width_um $delay_pfet_length_um \
        XN1 $delay_input_nfet_width_um $delay_input_nfet_length_um XN2 $delay_input_nfet_width_um $delay_input_nfet_length_um \
        XS1 $delay_starving_nfet_width_um $delay_starving_nfet_length_um XS2 $delay_starving_nfet_width_um $delay_starving_nfet_length_um \
        XC1 $delay_load_mim_side_um $delay_load_mim_side_um XC2 $delay_load_mim_side_um $delay_load_mim_side_um] {
    lassign [sizes $text $instance] drawn_width drawn_length
    record "delay_cell $instance is $width by $length um as params/clock_generator.tcl gives" \
        [expr {$drawn_width == $width && $drawn_length == $length}]
}
record "a missing device is an error" [catch {sizes $text XQ9}]

# Fingers of a device line, one when it gives no m
proc fingers {text instance} {
    if {![regexp -line "^$instance\\s.*" $text line]} {
        error "no device $instance"
    }
    set count 1
    regexp {\ym=(\d+)} $line -> count
    return $count
}

# Kit cell of an instance line
proc cell {text instance} {
    if {![regexp -line "^$instance\\s.*\\s(sky130_fd_sc_hd__\\w+)\\s*\$" $text -> name]} {
        error "no kit cell on $instance"
    }
    return $name
}

puts "filter parameters"
source [file join $root params npath_filter.tcl]
set handle [open [file join $root netlist switch_driver.spice]]
set text [read $handle]
close $handle
foreach {instance width count} [list XP1 $driver_first_pfet_um $driver_first_fingers XN1 $driver_nfet_finger_um $driver_first_fingers \
        XP2 $driver_last_pfet_um $driver_last_fingers XN2 $driver_nfet_finger_um $driver_last_fingers] {
    lassign [sizes $text $instance] drawn_width drawn_length
    record "switch_driver $instance is $count fingers of $width by 0.15 um as params/npath_filter.tcl gives" \
        [expr {$drawn_width == $width && $drawn_length == 0.15 && [fingers $text $instance] == $count}]
}
set handle [open [file join $root netlist phase_driver.spice]]
set text [read $handle]
close $handle
record "phase_driver's inverter is $pulse_inverter" [expr {[cell $text Xinverter] eq $pulse_inverter}]
record "phase_driver's NOR is $pulse_nor" [expr {[cell $text Xnor] eq $pulse_nor}]
record "an instance without a kit cell is an error" [catch {cell $text Xdriver}]

puts "switch row parameters"
set handle [open [file join $root netlist switch_row.spice]]
set text [read $handle]
close $handle
for {set phase 0} {$phase < 8} {incr phase} {
    record "switch_row's phase $phase has $pulse_inverter and $pulse_nor" \
        [expr {[cell $text Xinverter$phase] eq $pulse_inverter && [cell $text Xnor$phase] eq $pulse_nor}]
    lassign [sizes $text XM$phase] width length
    record "switch_row's switch $phase is $switch_width_um um at L = $switch_length_um um" \
        [expr {$width * [fingers $text XM$phase] == $switch_width_um && $length == $switch_length_um}]
}

puts "regulator parameters"
set handle [open [file join $root netlist swing_regulator.spice]]
set text [read $handle]
close $handle
regexp -line {^XRX\s.*\sL=(\S+)} $text -> reference
record "swing_regulator's reference is $regulator_reference_um um long as params/npath_filter.tcl gives" \
    [expr {$reference == $regulator_reference_um}]
record "swing_regulator's pass pfet has $regulator_pass_fingers fingers as params/npath_filter.tcl gives" \
    [expr {[fingers $text XPASS] == $regulator_pass_fingers}]
record "swing_regulator's rail capacitor has $regulator_rail_cap_units units as params/npath_filter.tcl gives" \
    [expr {[fingers $text XCR] == $regulator_rail_cap_units}]

exit [expr {![finish]}]
