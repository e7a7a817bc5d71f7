# Switch row builder

# The filter's eight switches in the folded order 0, 7, 1, 6, 2, 5, 3, 4, each
# with its phase driver against it, the tap wires that enter at the middle,
# the supply straps and the swing regulator at the right end. Every length is
# in microns, with y from the row's lower edge.
#
# Three metal4 straps run the row's length: vss under the switches' drain
# plates, and rail and vdd_drv between the drain plates and the tap tracks.
# Over each driver, where no source plate covers metal3, via stacks drop
# from the straps to the driver's supply rails and the kit cells' rails.
namespace eval festoon {
    variable row_order {0 7 1 6 2 5 3 4}
    variable driver_slot 9.5
    variable driver_clearance 0.62
    variable row_margin 1.0
    variable block_gap 0.8
    variable substrate_taps {16.5 28.5 40.5}
    variable entry_gap 6.0
    variable riser_pitch 0.72
    variable switch_y 1.6
    variable cell_rail 9.7
    variable vss_port_y 10.68
    variable track_y 13.31
    variable track_pitch 0.68
    variable track_width 0.3
    variable vss_strap {0.35 4.8}
    variable rail_strap {7.9 10.8}
    variable supply_strap {11.2 12.9}
    variable regulator_y 1.2
    variable regulator_gap 4.4
}

# Paint a contact over a box and its two metals around it
proc festoon::contact {contact below above x0 y0 x1 y1 {margin 0.06}} {
    festoon::paint_box $below [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    festoon::paint_box $above [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    festoon::paint_box $contact $x0 $y0 $x1 $y1
}

# Erase a layer over a box given in microns
proc festoon::erase_box {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layer
}

# Load a cell and clear it, so that a saved copy on the search path adds nothing
proc festoon::fresh {cell} {
    load $cell
    box values -100000um -100000um 100000um 100000um
    select area
    delete
    select clear
}

# Width of the driver's slot in a phase block. The slot is driver_slot wide,
# so that the pulse gate's tap inputs stand over it, and wider for a driver
# that needs more with its clearance to the switch.
proc festoon::slot_width {driver_width} {
    variable driver_slot
    variable driver_clearance
    return [festoon::snap [expr {max($driver_slot, $driver_width + $driver_clearance)}]]
}

# Left edge of the phase block at a place in the row
proc festoon::block_x {place width} {
    variable entry_gap
    variable row_margin
    return [expr {$row_margin + $place * $width + ($place >= 4 ? $entry_gap : 0.0)}]
}

# Place a kit cell upside down in the cell row, its power rail at the bottom
proc festoon::place_flipped {cell x} {
    variable cell_rail
    box values 0 0 0 0
    getcell $cell v child 0 2.72um parent ${x}um ${cell_rail}um
}

# Width of a kit cell from its abstract
proc festoon::cell_width {cell} {
    global env
    set lef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set handle [open $lef]
    set text [read $handle]
    close $handle
    if {![regexp "MACRO $cell\n(?:\[^\n\]*\n)*?\\s*SIZE (\[0-9.\]+) BY" $text -> width]} {
        error "switch row: no size of $cell in the kit's abstract"
    }
    return $width
}

# Tap tracks of equal length. Each tap rises at the entry on metal2, runs on
# its own metal4 track to its two inputs, and drops on metal2 to each. The
# track runs on past its farthest input until the tap's whole length, riser
# and drops included, equals the longest tap's. Returns for each tap its
# riser's x, its track's y and the track's ends.
proc festoon::tap_tracks {places entry_left} {
    variable riser_pitch
    variable track_y
    variable track_pitch
    variable track_width
    set natural [dict create]
    set longest 0.0
    for {set tap 0} {$tap < 8} {incr tap} {
        set riser [expr {$entry_left + $tap * $riser_pitch}]
        set y [expr {$track_y + $tap * $track_pitch}]
        set early [dict get $places $tap early]
        set late [dict get $places [expr {($tap + 7) % 8}] late]
        set xs [list $riser [lindex $early 0] [lindex $late 0]]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.065}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set vertical [expr {$y + $track_width}]
        foreach input [list $early $late] {
            set vertical [expr {$vertical + $y + $track_width - [lindex $input 1] + 0.065}]
        }
        set length [expr {$x1 - $x0 + $vertical}]
        set longest [expr {max($longest, $length)}]
        dict set natural $tap [list $riser $y $x0 $x1 $length]
    }
    set tracks [dict create]
    dict for {tap figures} $natural {
        lassign $figures riser y x0 x1 length
        set extra [expr {$longest - $length}]
        if {$x0 + $x1 < 2 * $riser && $x0 - $extra >= 0.2} {
            set x0 [expr {$x0 - $extra}]
        } else {
            set x1 [expr {$x1 + $extra}]
        }
        dict set tracks $tap [list $riser $y [festoon::snap $x0] [festoon::snap $x1]]
    }
    return $tracks
}

# Contacts from a metal2 riser of 0.32 um up to a metal4 track at y. Take
# via2 and via3 side by side on one metal3 pad, which the minimum area of
# metal3 needs anyway.
proc festoon::track_via {x y} {
    variable track_width
    festoon::paint_box metal3 [expr {$x - 0.05}] [expr {$y - 0.4}] [expr {$x + 0.37}] [expr {$y + 0.365}]
    festoon::paint_box via2 [expr {$x + 0.02}] [expr {$y - 0.33}] [expr {$x + 0.30}] [expr {$y - 0.05}]
    festoon::paint_box metal4 [expr {$x - 0.065}] [expr {$y - 0.065}] [expr {$x + 0.385}] [expr {$y + $track_width + 0.065}]
    festoon::paint_box via3 $x [expr {$y - 0.01}] [expr {$x + 0.32}] [expr {$y + 0.31}]
}

# Label the row's ports in the edit cell, in the order of the schematic
proc festoon::label_row {places} {
    set index 1
    for {set tap 0} {$tap < 8} {incr tap} {
        festoon::label_port "tap\[$tap\]" metal2 [dict get $places tap $tap] $index input signal
        incr index
    }
    foreach {name layer key} {gate metal1 gate d metal4 drain s metal2 source} {
        for {set phase 0} {$phase < 8} {incr phase} {
            set box [dict get $places $phase $key]
            if {$key eq "source"} {
                lassign $box x0 x1
                set box [list $x0 0 $x1 0.5]
            }
            festoon::label_port "$name\[$phase\]" $layer $box $index bidirectional analog
            incr index
        }
    }
    festoon::label_port vdd_drv metal4 [dict get $places vdd_drv] $index bidirectional power
    festoon::label_port vss metal1 [dict get $places vss] [incr index] bidirectional ground
}

# Label one port on paint of the edit cell
proc festoon::label_port {name layer rect index class use} {
    lassign $rect x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Round a length to Magic's 5 nm grid
proc festoon::snap {length} {
    return [expr {round($length * 200.0) / 200.0}]
}

# Via stack from metal1 up to metal4 over a box, each cut on the one before
proc festoon::stack {x0 y0 x1 y1} {
    festoon::contact via1 metal1 metal2 $x0 $y0 $x1 $y1
    festoon::contact via2 metal2 metal3 $x0 $y0 $x1 $y1
    festoon::contact via3 metal3 metal4 $x0 $y0 $x1 $y1 0.065
}

# Port rectangles of a core placed at x y, by name
proc festoon::placed_ports {core x y} {
    set ports [dict create]
    foreach port [festoon::copy_ports $core] {
        lassign $port name layer rect
        lassign $rect x0 y0 x1 y1
        dict set ports $name [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    return $ports
}

# Draw the row core into cell. params: units (switch leaves a phase),
# inverter and nor (kit cells of the pulse gate). height is the gap that the
# filter's array leaves for the row. Returns the places of the tap pins, the
# switches and the drivers for the filter.
proc festoon::switch_row_core {cell params height} {
    variable row_order
    variable block_gap
    variable substrate_taps
    variable entry_gap
    variable riser_pitch
    variable switch_y
    variable cell_rail
    variable vss_port_y
    variable track_y
    variable track_pitch
    variable track_width
    variable vss_strap
    variable rail_strap
    variable supply_strap
    variable regulator_y
    variable regulator_gap

    set units [dict get $params units]
    set inverter [dict get $params inverter]
    set nor [dict get $params nor]
    set tap sky130_fd_sc_hd__tapvpwrvgnd_1
    lassign [festoon::bbox nfet_switch_core] sx0 sy0 sx1 sy1
    set unit_width [expr {$sx1 - $sx0}]
    set switch_width [expr {$units * $unit_width}]
    lassign [festoon::bbox switch_driver_core] dx0 dy0 dx1 dy1
    set driver_width [expr {$dx1 - $dx0}]
    set slot [festoon::slot_width $driver_width]
    set block [expr {$slot + $switch_width + $block_gap}]
    set tap_width [festoon::cell_width $tap]
    set nor_width [festoon::cell_width $nor]
    set inverter_width [festoon::cell_width $inverter]
    lassign [festoon::bbox swing_regulator_core] rx0 ry0 rx1 ry1
    lassign [festoon::bbox tap_strip] t0 u0 t1 u1
    set strip [expr {$t1 - $t0}]
    set strip_height [expr {$u1 - $u0}]
    set top_track [expr {$track_y + 7 * $track_pitch + $track_width}]
    if {$top_track > $height - 0.5} {
        error "switch row: the tap tracks reach $top_track um in a row of $height um"
    }
    if {$regulator_y + $ry1 - $ry0 > $height - 1.2} {
        error "switch row: the swing regulator does not fit a row of $height um"
    }

    # Keep the kit cells' n-well, on vdd_drv, 1.27 um over the driver's last
    # stage, whose n-well is on rail (nwell.2a).
    if {$cell_rail - 0.19 < $switch_y + $dy1 - $dy0 + 1.27} {
        error "switch row: the cell row at $cell_rail um stands too near the drivers' n-wells"
    }
    set rail_low [expr {$cell_rail - 0.24}]
    set rail_high [expr {$cell_rail + 0.24}]
    set ground [expr {$cell_rail + 2.72}]
    set ground_low [expr {$ground - 0.24}]
    set ground_high [expr {$ground + 0.24}]
    set entry_x [expr {[festoon::block_x 4 $block] - $entry_gap / 2.0}]
    set row_end [festoon::block_x 8 $block]
    set regulator_x [expr {$row_end + $regulator_gap}]
    set right [expr {$regulator_x + $rx1 - $rx0 + 1.2}]
    set supply_x [expr {$regulator_x + 20.0}]
    set driver_ports [festoon::placed_ports switch_driver_core 0 $switch_y]

    festoon::fresh $cell
    set places [dict create]

    # phase blocks
    for {set place 0} {$place < 8} {incr place} {
        set phase [lindex $row_order $place]
        set x [festoon::block_x $place $block]
        set switch_x [expr {$x + $slot}]
        set right_x [expr {$switch_x + $switch_width}]
        dict set places $phase [dict create block $x switch $switch_x]
        set ports [dict map {name rect} $driver_ports {
            lassign $rect a b c d
            list [expr {$x + $a}] $b [expr {$x + $c}] $d
        }]

        # driver and switch leaves
        festoon::place switch_driver_core $x $switch_y
        for {set u 0} {$u < $units} {incr u} {
            festoon::place nfet_switch_core [expr {$switch_x + $u * $unit_width}] [expr {$switch_y + $sy0}]
        }

        # Tie the substrate under the driver, because its wells would keep
        # the middle of a long last stage more than 15 um from the cell row's
        # taps (LU.2). Keep the strips' li 0.2 um under the driver's.
        set strips [expr {int(($driver_width - 0.1) / $strip)}]
        set strip_x [expr {$x + ($driver_width - $strips * $strip) / 2.0}]
        for {set s 0} {$s < $strips} {incr s} {
            festoon::place tap_strip [expr {$strip_x + $s * $strip}] [expr {$switch_y - 0.2 - $strip_height}]
        }
        festoon::paint_box metal1 $strip_x [expr {$switch_y - 0.2}] [expr {$strip_x + $strips * $strip}] $switch_y

        # pulse gate: tap, NOR, inverter, tap
        festoon::place_flipped $tap $x
        festoon::place_flipped $nor [expr {$x + $tap_width}]
        festoon::place_flipped $inverter [expr {$x + $tap_width + $nor_width}]
        festoon::place_flipped $tap [expr {$x + $tap_width + $nor_width + $inverter_width}]

        # Tie the substrate along the switch, because its far fingers would
        # otherwise lie more than 15 um from a tap (LU.2).
        foreach offset $substrate_taps {
            festoon::place_flipped $tap [expr {$switch_x + $offset}]
        }

        # gate wire from the driver's output to the switch's gate strip
        lassign [dict get $ports out] o0 p0 o1 p1
        set gate_low [expr {$switch_y - 0.62}]
        set gate_high [expr {$switch_y - 0.29}]
        set wire_x [expr {$o1 + 0.16}]
        festoon::paint_box metal1 [expr {$o1 - 0.04}] $p0 [expr {$wire_x + 0.3}] $p1
        festoon::paint_box metal1 $wire_x $gate_low [expr {$wire_x + 0.3}] $p1
        festoon::paint_box metal1 $wire_x $gate_low $switch_x $gate_high
        dict set places $phase gate [list $wire_x [expr {$switch_y + 0.2}] [expr {$wire_x + 0.3}] [expr {$switch_y + 1.2}]]

        # NOR output down to the driver's input
        set nor_x [expr {$x + $tap_width}]
        set inverter_x [expr {$nor_x + $nor_width}]
        set out_x [expr {$nor_x + 4.44}]
        lassign [dict get $ports in] i0 j0 i1 j1
        set in_y [expr {($j0 + $j1) / 2.0}]
        festoon::contact viali locali metal1 $out_x [expr {$cell_rail + 1.82}] [expr {$out_x + 0.17}] [expr {$cell_rail + 1.99}] 0.0
        festoon::paint_box metal1 [expr {$out_x - 0.05}] [expr {$cell_rail + 1.76}] [expr {$out_x + 0.22}] [expr {$cell_rail + 2.05}]
        festoon::contact via1 metal1 metal2 [expr {$out_x - 0.045}] [expr {$cell_rail + 1.76}] [expr {$out_x + 0.215}] [expr {$cell_rail + 2.02}]
        festoon::paint_box metal2 [expr {$out_x - 0.065}] [expr {$in_y - 0.19}] [expr {$out_x + 0.235}] [expr {$cell_rail + 2.08}]
        festoon::paint_box metal2 [expr {$x + 0.06}] [expr {$in_y - 0.19}] [expr {$out_x + 0.235}] [expr {$in_y + 0.19}]
        festoon::paint_box metal1 $x [expr {$in_y - 0.155}] [expr {$x + 0.5}] [expr {$in_y + 0.155}]
        festoon::contact via1 metal1 metal2 [expr {$x + 0.12}] [expr {$in_y - 0.13}] [expr {$x + 0.38}] [expr {$in_y + 0.13}] 0.0

        # inverter output to the NOR's second input
        set inverted_x [expr {$inverter_x + 0.21}]
        set second_x [expr {$nor_x + 5.7}]
        festoon::contact viali locali metal1 $inverted_x [expr {$cell_rail + 1.47}] [expr {$inverted_x + 0.17}] [expr {$cell_rail + 1.64}] 0.0
        festoon::contact viali locali metal1 $second_x [expr {$cell_rail + 1.46}] [expr {$second_x + 0.17}] [expr {$cell_rail + 1.63}] 0.0
        festoon::paint_box metal1 [expr {$second_x - 0.06}] [expr {$cell_rail + 1.41}] [expr {$inverted_x + 0.23}] [expr {$cell_rail + 1.70}]

        # tap inputs, carried up on metal2 to the tracks
        dict set places $phase early [list [expr {$inverter_x + 1.1}] [expr {$cell_rail + 1.42}]]
        dict set places $phase late [list [expr {$nor_x + 1.0}] [expr {$cell_rail + 1.46}]]
        foreach input {early late} {
            lassign [dict get $places $phase $input] ix iy
            festoon::contact viali locali metal1 $ix $iy [expr {$ix + 0.17}] [expr {$iy + 0.17}] 0.0
            festoon::paint_box metal1 [expr {$ix - 0.05}] [expr {$iy - 0.06}] [expr {$ix + 0.22}] [expr {$iy + 0.23}]
            festoon::contact via1 metal1 metal2 [expr {$ix - 0.045}] [expr {$iy - 0.045}] [expr {$ix + 0.215}] [expr {$iy + 0.215}]
        }

        # stack vss down to the driver's ground rail
        lassign [dict get $ports vss] g0 h0 g1 h1
        set middle [expr {($h0 + $h1) / 2.0}]
        festoon::stack [expr {$g0 + 0.15}] [expr {$middle - 0.16}] [expr {$g1 - 0.15}] [expr {$middle + 0.16}]

        # stack rail down to the last stage
        # Reach the strap down over the driver, and keep the stacks clear of
        # the NOR output's wire.
        lassign [dict get $ports rail] r0 q0 r1 q1
        festoon::paint_box metal4 $x [expr {$q1 - 0.75}] [expr {$switch_x - 0.4}] [lindex $rail_strap 0]
        foreach span [festoon::free_spans [expr {$r0 + 0.11}] [expr {$r1 - 0.15}] \
                [list [list [expr {$out_x - 0.265}] [expr {$out_x + 0.435}]]] 0.0 0.32] {
            lassign $span a b
            festoon::stack $a [expr {$q1 - 0.42}] $b [expr {$q1 - 0.1}]
        }

        # drop vdd_drv over the first stage to its rail and the cells' power rail
        # Keep the riser under 3 um wide, because wider metal3 needs 0.4 um
        # to its neighbours.
        lassign [dict get $ports vdd_drv] v0 w0 v1 w1
        set riser_x0 [expr {$v0 + 0.15}]
        set riser_x1 [expr {min($v1 - 0.11, $riser_x0 + 2.6)}]
        set via_y [expr {[lindex $supply_strap 0] + 0.1}]
        festoon::paint_box metal3 [expr {$riser_x0 - 0.06}] [expr {$w1 - 0.48}] [expr {$riser_x1 + 0.06}] [expr {$via_y + 0.38}]
        foreach y [list [expr {$w1 - 0.42}] [expr {$cell_rail - 0.13}]] {
            festoon::contact via1 metal1 metal2 $riser_x0 $y $riser_x1 [expr {$y + 0.26}]
            festoon::contact via2 metal2 metal3 $riser_x0 $y $riser_x1 [expr {$y + 0.28}]
        }
        festoon::contact via3 metal3 metal4 $riser_x0 $via_y $riser_x1 [expr {$via_y + 0.32}] 0.065

        # raise vss between the wells to the cells' ground rail
        # Jog the riser onto the last stage above the rail's stacks where
        # the late tap's drop stands over the wells' gap, so that its top
        # contacts keep clear of the drop.
        set body_x0 [expr {$v1 + 0.325}]
        set body_x1 [expr {$r0 - 0.325}]
        set top_x0 [expr {max($body_x0, [lindex [dict get $places $phase late] 0] + 0.445)}]
        set top_x1 [expr {max($top_x0 + 0.3, $body_x1)}]
        if {$body_x1 - $body_x0 < 0.32} {
            error "switch row: the driver's wells leave no room for the ground riser"
        }
        set low_y [expr {[lindex $vss_strap 1] - 0.4}]
        set wide_y [expr {$q1 + 0.3}]
        festoon::paint_box metal3 [expr {$body_x0 - 0.06}] [expr {$low_y - 0.06}] [expr {$body_x1 + 0.06}] [expr {$wide_y + 0.5}]
        festoon::paint_box metal3 [expr {$body_x0 - 0.06}] $wide_y [expr {$top_x1 + 0.06}] [expr {$wide_y + 0.5}]
        festoon::paint_box metal3 [expr {$top_x0 - 0.06}] $wide_y [expr {$top_x1 + 0.06}] [expr {$ground + 0.19}]
        festoon::contact via3 metal3 metal4 $body_x0 $low_y $body_x1 [expr {$low_y + 0.32}] 0.065
        festoon::contact via1 metal1 metal2 $top_x0 [expr {$ground - 0.13}] $top_x1 [expr {$ground + 0.13}]
        festoon::contact via2 metal2 metal3 $top_x0 [expr {$ground - 0.15}] $top_x1 [expr {$ground + 0.13}]

        # source: the switch's strip and the lower landing on metal2, the plate on metal3
        # Keep the landings' lower 0.7 um free of via2, where the filter lands via1.
        festoon::paint_box metal2 $switch_x 0 $right_x [expr {$switch_y + 0.9}]
        festoon::paint_box via2 [expr {$switch_x + 0.4}] 0.9 [expr {$right_x - 0.4}] 1.5
        festoon::paint_box metal2 $switch_x [expr {$height - 1.6}] $right_x $height
        festoon::paint_box via2 [expr {$switch_x + 0.4}] [expr {$height - 1.5}] [expr {$right_x - 0.4}] [expr {$height - 0.9}]
        festoon::paint_box metal3 [expr {$switch_x + 0.3}] 0.3 [expr {$right_x - 0.3}] [expr {$height - 0.3}]
        dict set places $phase source [list $switch_x $right_x]

        # drain: each drain column up to a plate on metal4
        set plate_low [expr {$switch_y + 3.6}]
        set plate_high [expr {$switch_y + 5.9}]
        for {set u 0} {$u < $units} {incr u} {
            set ux [expr {$switch_x + $u * $unit_width}]
            festoon::erase_box metal3 [expr {$ux + 0.635}] [expr {$switch_y + 0.8}] [expr {$ux + 2.785}] [expr {$switch_y + 6.2}]
            foreach column {1.035 2.055} {
                set cx [expr {$ux + $column}]
                festoon::paint_box metal2 $cx [expr {$switch_y + 1.2}] [expr {$cx + 0.33}] [expr {$switch_y + 5.8}]
                festoon::paint_box via1 [expr {$cx + 0.035}] [expr {$switch_y + 1.3}] [expr {$cx + 0.295}] [expr {$switch_y + 5.7}]
                festoon::paint_box metal3 $cx [expr {$switch_y + 1.2}] [expr {$cx + 0.33}] [expr {$switch_y + 5.8}]
                festoon::paint_box via2 [expr {$cx + 0.025}] [expr {$switch_y + 1.3}] [expr {$cx + 0.305}] [expr {$switch_y + 3.2}]
                festoon::paint_box via3 [expr {$cx + 0.005}] [expr {$switch_y + 3.7}] [expr {$cx + 0.325}] [expr {$switch_y + 5.7}]
            }
        }
        festoon::paint_box metal4 $switch_x $plate_low $right_x $plate_high
        dict set places $phase drain [list $switch_x $plate_low $right_x $plate_high]
    }

    # kit cells' power and ground rails along the cell row
    festoon::paint_box metal1 [festoon::block_x 0 $block] $rail_low $row_end $rail_high
    festoon::paint_box metal1 0 $ground_low [expr {$row_end + 0.8}] $ground_high

    # run the supply straps along the row
    foreach {strap end} [list $vss_strap [expr {$row_end + 0.8}] $rail_strap [expr {$row_end + 2.6}] \
            $supply_strap [expr {$supply_x + 0.6}]] {
        lassign $strap low high
        festoon::paint_box metal4 0.2 $low $end $high
    }

    # stack the vss port at the left end down to the strap
    # Keep the port at the height where the filter's r_in leaves a channel
    # for its ground strap (npath_filter.tcl).
    set port_low [expr {$vss_port_y - 0.24}]
    set port_high [expr {$vss_port_y + 0.24}]
    festoon::paint_box metal1 0 $port_low 0.8 $port_high
    festoon::paint_box metal3 0.09 [expr {[lindex $vss_strap 1] - 0.46}] 0.71 [expr {$vss_port_y + 0.19}]
    festoon::contact via3 metal3 metal4 0.15 [expr {[lindex $vss_strap 1] - 0.4}] 0.65 [expr {[lindex $vss_strap 1] - 0.08}] 0.065
    festoon::contact via1 metal1 metal2 0.15 [expr {$vss_port_y - 0.13}] 0.65 [expr {$vss_port_y + 0.13}]
    festoon::contact via2 metal2 metal3 0.15 [expr {$vss_port_y - 0.13}] 0.65 [expr {$vss_port_y + 0.15}]

    # tap risers at the entry and the tracks along the row
    set entry_left [festoon::block_x 4 $block]
    set entry_left [expr {$entry_left - $entry_gap + 0.4}]
    set tracks [festoon::tap_tracks $places $entry_left]
    dict for {tap track} $tracks {
        lassign $track riser_x y x0 x1
        festoon::paint_box metal2 $riser_x 0 [expr {$riser_x + 0.32}] [expr {$y + 0.405}]
        festoon::track_via $riser_x $y
        festoon::paint_box metal4 $x0 $y $x1 [expr {$y + $track_width}]
        dict set places tap $tap [list $riser_x 0 [expr {$riser_x + 0.3}] 0.5]
    }

    # drops from each track to its two inputs
    for {set phase 0} {$phase < 8} {incr phase} {
        foreach input {early late} tap [list $phase [expr {($phase + 1) % 8}]] {
            lassign [dict get $places $phase $input] ix iy
            set y [lindex [dict get $tracks $tap] 1]
            festoon::paint_box metal2 [expr {$ix - 0.075}] [expr {$iy - 0.065}] [expr {$ix + 0.245}] [expr {$y + 0.405}]
            festoon::track_via [expr {$ix - 0.075}] $y
        }
    }

    # swing regulator with substrate taps above and below it
    festoon::place swing_regulator_core $regulator_x $regulator_y
    set regulator_right [expr {$regulator_x + $rx1 - $rx0}]
    for {set x [expr {$regulator_x + 0.2}]} {$x + $strip <= $regulator_right - 0.2} {set x [expr {$x + $strip}]} {
        festoon::place tap_strip $x 0.2
        festoon::place tap_strip $x 18.2
    }

    # ground strap in the gap before the regulator, down to the vss strap
    set strap_x [expr {$row_end + 0.2}]
    festoon::paint_box metal1 $strap_x 0.2 [expr {$regulator_right - 0.2}] [expr {$regulator_y + 0.8}]
    festoon::paint_box metal1 $strap_x 18.2 [expr {$regulator_right - 0.2}] 18.68
    festoon::paint_box metal2 $strap_x 0.3 [expr {$strap_x + 0.5}] 18.68
    festoon::contact via1 metal1 metal2 [expr {$strap_x + 0.1}] 0.4 [expr {$strap_x + 0.4}] 0.7
    festoon::contact via1 metal1 metal2 [expr {$strap_x + 0.1}] [expr {$ground - 0.15}] [expr {$strap_x + 0.4}] [expr {$ground + 0.15}]
    festoon::contact via1 metal1 metal2 [expr {$strap_x + 0.1}] 18.29 [expr {$strap_x + 0.4}] 18.59
    festoon::contact via2 metal2 metal3 [expr {$strap_x + 0.09}] 2.0 [expr {$strap_x + 0.41}] 4.0
    festoon::contact via3 metal3 metal4 [expr {$strap_x + 0.09}] 2.0 [expr {$strap_x + 0.41}] 4.0 0.065

    # raise rail from the strap to the regulator's rail strap
    set riser_x [expr {$row_end + 1.3}]
    festoon::paint_box metal2 $riser_x [expr {$regulator_y + 10.29}] [expr {$regulator_x + 1.0}] [expr {$regulator_y + 13.2}]
    festoon::paint_box metal3 $riser_x [expr {[lindex $rail_strap 0] + 0.1}] [expr {$riser_x + 1.2}] [expr {$regulator_y + 13.1}]
    festoon::contact via3 metal3 metal4 [expr {$riser_x + 0.1}] [expr {[lindex $rail_strap 0] + 0.2}] [expr {$riser_x + 1.1}] \
        [expr {[lindex $rail_strap 1] - 0.2}] 0.065
    festoon::contact via2 metal2 metal3 [expr {$riser_x + 0.1}] [expr {$regulator_y + 10.5}] [expr {$riser_x + 1.1}] [expr {$regulator_y + 12.9}]

    # sense: from the regulator's right end along the bottom on metal2 to the rail
    set sense_x [expr {$regulator_right - 1.0}]
    festoon::contact via1 metal1 metal2 $sense_x [expr {$regulator_y + 1.3}] [expr {$sense_x + 0.3}] [expr {$regulator_y + 1.56}]
    festoon::paint_box metal2 $sense_x 0.2 [expr {$sense_x + 0.3}] [expr {$regulator_y + 1.6}]
    set return_x [expr {$row_end + 2.9}]
    festoon::paint_box metal2 $return_x 0.2 [expr {$sense_x + 0.3}] 0.6
    festoon::paint_box metal2 $return_x 0.2 [expr {$return_x + 0.4}] [expr {$regulator_y + 10.4}]

    # join vdd_drv's strap to the regulator's supply and a track on metal4 out to the row's end
    festoon::paint_box metal2 $supply_x [expr {$regulator_y + 13.5}] [expr {$supply_x + 0.6}] 17.3
    festoon::contact via2 metal2 metal3 [expr {$supply_x + 0.1}] 16.9 [expr {$supply_x + 0.5}] 17.25 0.04
    festoon::paint_box metal3 $supply_x 16.86 [expr {$supply_x + 0.6}] 18.2
    festoon::contact via3 metal3 metal4 [expr {$supply_x + 0.1}] 17.7 [expr {$supply_x + 0.5}] 18.1 0.065
    festoon::paint_box metal4 $supply_x [lindex $supply_strap 0] [expr {$supply_x + 0.6}] 18.5
    festoon::paint_box metal4 $supply_x 17.6 $right 18.5
    dict set places vdd_drv [list [expr {$right - 1.0}] 17.6 $right 18.5]
    dict set places vss [list 0 $port_low 0.8 $port_high]
    festoon::label_row $places
    return [list $places $block $entry_x $regulator_x $right]
}
