# Signed-off blocks

set root [file normalize [file join [file dirname [info script]] .. ..]]
set out_mag [file join $root build mag]
set out_gds [file join $root build gds]
file mkdir $out_mag $out_gds
addpath [file join $root layout leaf]
addpath [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
source [file join $root layout tile ring.tcl]
source [file join $root layout tile tilers.tcl]
source [file join $root layout tile switch_row.tcl]
units microns
snap internal
units microns

# Write a cell's GDS and its .mag beside the other built views
proc write_block {cell} {
    global out_mag out_gds
    load $cell
    select top cell
    gds write [file join $out_gds $cell.gds]
    set here [pwd]
    cd $out_mag
    writeall force $cell
    cd $here
    puts "blocks: wrote $cell"
}

# Ring the row core and strap its ground rail out to the ring on the left
proc ring_row {core cell} {
    lassign [festoon::ring $core $cell] ix0 iy0 ix1 iy1 width
    lassign [lindex [lsearch -inline -index 0 [festoon::copy_ports $core] vss] 2] vx0 vy0 vx1 vy1
    load $cell
    festoon::paint_box metal1 [expr {$ix0 - $width}] $vy0 $vx1 $vy1
}

proc build_blocks {} {
    global root

    # read the filter's point
    set params [file join $root params npath_filter.tcl]
    if {[catch {source $params} message]} {
        error "cannot read $params: $message"
    }
    foreach name {switch_units pulse_inverter pulse_nor} {
        if {![info exists $name]} {
            error "$params sets no $name"
        }
    }

    # switch row, signed off inside its own ring
    set height 18.89
    festoon::switch_row_core switch_row_core [dict create units $switch_units inverter $pulse_inverter nor $pulse_nor] $height
    ring_row switch_row_core switch_row
    write_block switch_row
}

# Stop with an error status, so that make sees a failed build
if {[catch {build_blocks} message]} {
    puts "blocks: FAIL: $message"
    exit 1
}
quit -noprompt
