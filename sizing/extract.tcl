# Extractions for sizing

# Writes build/sizing/mim_unit.spice, the drawn MiM unit with its wiring
# capacitance, and build/sizing/phase_wire.txt, the capacitance per um of a
# phase wire on metal2 between two grounded neighbours.
set root [file normalize [file join [file dirname [info script]] ..]]
set gds [file join $root build gds mim_unit.gds]
set run [file join $root build sizing extract]
source [file join $root layout tile netlist.tcl]
units microns
snap internal
units microns

proc extract_unit {gds run} {
    if {![file readable $gds]} {
        error "no $gds; run make first"
    }
    gds read $gds
    load mim_unit
    flatten mim_unit_flat
    load mim_unit_flat
    set body [festoon::flat_netlist $run mim_unit_flat]

    # wrap the flat netlist as the unit's subcircuit
    if {![regexp {cap_mim_m3_1} $body] || ![regexp {cap_mim_m3_2} $body]} {
        error "the extracted unit lacks a MiM device"
    }
    set handle [open [file join [file dirname $run] mim_unit.spice] w]
    puts $handle "* MiM unit extracted from [file tail $gds]\n.subckt mim_unit top vss\n$body\n.ends mim_unit"
    close $handle
}

# Draw three 200 um wires at the least metal2 pitch and read the middle one
proc extract_wire {run} {
    set length 200.0
    load phase_wire
    foreach {name y} {below 0 phase 0.6 above 1.2} {
        box values 0um ${y}um ${length}um [expr {$y + 0.3}]um
        paint metal2
        box values 0um ${y}um 0.3um [expr {$y + 0.3}]um
        label $name c metal2
    }
    set text [festoon::flat_netlist $run phase_wire]

    # add every capacitor on the middle wire
    set total 0.0
    set found 0
    foreach {all first second value unit} [regexp -all -inline {\nC\d+ (\S+) (\S+) ([0-9.eE+-]+)([fp]?)} $text] {
        if {"phase" ni [list $first $second]} continue
        set scale [expr {$unit eq "p" ? 1000.0 : 1.0}]
        set total [expr {$total + $value * $scale}]
        incr found
    }
    if {!$found} {
        error "the extracted wire has no capacitance"
    }
    set handle [open [file join [file dirname $run] phase_wire.txt] w]
    puts $handle "wire_ff_per_um = [expr {$total / $length}]"
    close $handle
}

file mkdir $run
if {[catch {extract_unit $gds $run; extract_wire $run} message]} {
    puts "extract: FAIL: $message"
    exit 1
}
puts "extract: wrote mim_unit.spice and phase_wire.txt in [file dirname $run]"
quit -noprompt
