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

exit [expr {![finish]}]
