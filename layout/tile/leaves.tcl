# Signed-off leaves

set root [file normalize [file join [file dirname [info script]] .. ..]]
set out_mag [file join $root build mag]
set out_gds [file join $root build gds]
file mkdir $out_mag $out_gds
addpath [file join $root layout leaf]
source [file join $root layout tile ring.tcl]
units microns
snap internal
units microns

# Write a leaf's GDS, and the .mag of a ringed leaf
proc write_leaf {cell {mag 1}} {
    global out_mag out_gds
    load $cell
    select top cell
    gds write [file join $out_gds $cell.gds]
    if {$mag} {
        set here [pwd]
        cd $out_mag
        save $cell
        cd $here
    }
    puts "leaves: wrote $cell"
}

proc build_leaves {} {
    # tap strip, signed off alone
    write_leaf tap_strip 0

    # switch inside its ring
    festoon::ring nfet_switch_core nfet_switch
    write_leaf nfet_switch

    # MiM unit inside its ring
    # Strap the plates' via stack to the left column, because the ring is the cell's vss.
    lassign [festoon::ring mim_unit_core mim_unit] ix0 iy0 ix1 iy1 width
    set vss [lsearch -inline -index 0 [festoon::copy_ports mim_unit_core] vss]
    lassign [lindex $vss 2] vx0 vy0 vx1 vy1
    load mim_unit
    festoon::paint_box metal1 [expr {$ix0 - $width}] $vy0 $vx0 $vy1
    write_leaf mim_unit
}

# Stop with an error status, so that make sees a failed build
if {[catch {build_leaves} message]} {
    puts "leaves: FAIL: $message"
    exit 1
}
quit -noprompt
