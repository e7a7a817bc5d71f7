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

# A MiM core with its plate tie on the left, as one cell for the ring.
# Bridge metal3 and metal5 to the tie, because the core's two vss plates
# meet only through it. Keep the tie's metal4 island clear of the plate.
proc festoon::mim_body {core body} {
    lassign [festoon::bbox $core] cx0 cy0 cx1 cy1
    lassign [festoon::bbox mim_tie] tx0 ty0 tx1 ty1
    set tie_width [expr {$tx1 - $tx0}]
    set gap 1.5
    set left [expr {$cx0 - $gap - $tie_width}]
    load $body
    festoon::place $core $cx0 $cy0
    festoon::place mim_tie $left $cy0
    foreach layer {metal3 metal5} {
        festoon::paint_box $layer [expr {$left + $tie_width}] $cy0 $cx0 [expr {$cy0 + $ty1 - $ty0}]
    }
    set x1 [expr {$left + $tie_width}]
    set y1 [expr {$cy0 + $ty1 - $ty0}]

    # label the node and the tie
    set top [lsearch -inline -index 0 [festoon::copy_ports $core] top]
    load $body
    festoon::make_port top metal4 [lindex $top 2] 1 "" ""
    festoon::make_port vss metal1 [list $left $cy0 $x1 $y1] 2 "" ""
}

# Ring a core whose vss rail runs along its lower edge, and strap the rail
# down to the ring, because the ring is the cell's only substrate tap
proc ring_strapped {core cell} {
    lassign [festoon::ring $core $cell] ix0 iy0 ix1 iy1 width
    set vss [lsearch -inline -index 0 [festoon::copy_ports $core] vss]
    lassign [lindex $vss 2] vx0 vy0 vx1 vy1
    load $cell
    festoon::paint_box metal1 $vx0 $iy0 $vx1 $vy0
}

proc build_leaves {} {
    # tap strip, signed off alone
    write_leaf tap_strip 0

    # switch inside its ring
    festoon::ring nfet_switch_core nfet_switch
    write_leaf nfet_switch

    # resistor unit inside its ring
    festoon::ring res_unit_core res_unit
    write_leaf res_unit

    # delay cell and switch driver inside their rings
    ring_strapped delay_cell_core delay_cell
    write_leaf delay_cell
    ring_strapped switch_driver_core switch_driver
    write_leaf switch_driver

    # swing regulator inside its ring
    ring_strapped swing_regulator_core swing_regulator
    write_leaf swing_regulator

    # MiM unit inside its ring
    festoon::mim_body mim_unit_core mim_unit_body
    lassign [festoon::ring mim_unit_body mim_unit] ix0 iy0 ix1 iy1 width
    set vss [lsearch -inline -index 0 [festoon::copy_ports mim_unit_body] vss]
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
