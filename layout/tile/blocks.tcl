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
source [file join $root layout tile npath_filter.tcl]
units microns
snap internal
units microns

# Write a cell's GDS and the .mag of it and of more cells beside the other
# built views
proc write_block {cell {more {}}} {
    global out_mag out_gds
    load $cell
    select top cell
    gds write [file join $out_gds $cell.gds]
    set here [pwd]
    cd $out_mag
    foreach name [concat $cell $more] {
        load $name
        save $name
    }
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

# Build the blocks up to the one named by BLOCK and write that one. Write one
# block a session, because Magic leaves the poly resistors' implant out of a
# cell that an earlier GDS write of the same session has already written.
proc build_blocks {} {
    global root env
    if {![info exists env(BLOCK)] || $env(BLOCK) ni {switch_row npath_filter}} {
        error "set BLOCK to switch_row or npath_filter"
    }

    # read the filter's point
    set params [file join $root params npath_filter.tcl]
    if {[catch {source $params} message]} {
        error "cannot read $params: $message"
    }
    foreach name {switch_units pulse_inverter pulse_nor rin_series rin_parallel dummy_um} {
        if {![info exists $name]} {
            error "$params sets no $name"
        }
    }

    # switch row, signed off inside its own ring
    set height 18.89
    set row [festoon::switch_row_core switch_row_core [dict create units $switch_units inverter $pulse_inverter nor $pulse_nor] $height]
    if {$env(BLOCK) eq "switch_row"} {
        ring_row switch_row_core switch_row
        write_block switch_row
        return
    }

    # filter, its body inside one ring
    set order [festoon::read_order [file join $root layout tile npath_order.txt]]
    set body [festoon::npath_filter_body npath_filter_body [dict create order $order row $row row_height $height \
        rin_series $rin_series rin_parallel $rin_parallel rin_room 56.0 dummy_um $dummy_um]]
    ring_filter npath_filter_body npath_filter $row $body
    write_block npath_filter npath_filter_body
}

# Ring the filter's body, strap its vss to the ring, carry the ports' wires
# out through the ring and label the switch gates in the top cell
proc ring_filter {core cell row body} {
    lassign [festoon::ring $core $cell] ix0 iy0 ix1 iy1 width
    lassign [festoon::bbox $core] bx0 by0 bx1 by1
    load $cell

    # straps and wires across the ring
    foreach port [festoon::copy_ports $core] {
        lassign $port name layer rect
        lassign $rect x0 y0 x1 y1
        load $cell
        if {$name eq "vss"} {
            festoon::paint_box metal1 [expr {$ix0 - $width}] $y0 $x1 $y1
        } elseif {$x0 <= $bx0 + 0.01} {
            festoon::paint_box $layer [expr {$ix0 - $width}] $y0 $x1 $y1
        } elseif {$x1 >= $bx1 - 0.01} {
            festoon::paint_box $layer $x0 $y0 [expr {$ix1 + $width}] $y1
        } elseif {$y0 <= $by0 + 0.01} {
            festoon::paint_box $layer $x0 [expr {$iy0 - $width}] $x1 $y1
        } elseif {$y1 >= $by1 - 0.01} {
            festoon::paint_box $layer $x0 $y0 $x1 [expr {$iy1 + $width}]
        }
    }
    # vss straps of the body's edges to the ring
    foreach strap [dict get $body straps] {
        lassign $strap x0 y0 x1 y1
        if {$x0 <= $bx0 + 0.01} {
            festoon::paint_box metal1 [expr {$ix0 - $width}] $y0 $x1 $y1
        } else {
            festoon::paint_box metal1 $x0 $y0 [expr {$ix1 + $width}] $y1
        }
    }

    # gates, for benches that probe them
    lassign $row places
    set row_x [dict get $body row_x]
    set row_y [dict get $body row_y]
    for {set phase 0} {$phase < 8} {incr phase} {
        lassign [dict get $places $phase gate] x0 y0 x1 y1
        set x0 [expr {$row_x + $x0}]
        set y0 [expr {$row_y + $y0}]
        set x1 [expr {$row_x + $x1}]
        set y1 [expr {$row_y + $y1}]
        festoon::paint_box metal1 $x0 $y0 $x1 $y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label "gate\[$phase\]" c metal1
    }
}

# Stop with an error status, so that make sees a failed build
if {[catch {build_blocks} message]} {
    puts "blocks: FAIL: $message"
    exit 1
}
quit -noprompt
