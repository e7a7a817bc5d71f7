# Filter builder

# Tiles npath_filter from the leaves: the MiM array in its common-centroid
# order with a gap for the switch row and a channel, the banks routed under
# the array, r_in, the rf_out trunk and a frame of dummy strips. Every length
# is in microns, with the array's lower-left corner at the origin.
namespace eval festoon {
    variable array_orientations {N FN S FS}
    variable track_gap 0.4
    variable lane_margin 0.3
    variable resistor_gap 0.3
    variable via4_size 1.18
    variable frame_width 6.0
    variable supply_exit 2.6
}

# Metal2 exit pad of the MiM core, from its drawn metal2
proc festoon::exit_pad {core} {
    lassign [festoon::bbox $core] x0 y0 x1 y1
    load $core
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area metal2
    set pad [select bbox]
    select clear
    if {[llength $pad] != 4 || [lindex $pad 2] - [lindex $pad 0] < 0.5} {
        error "filter: $core has no metal2 exit pad"
    }
    return $pad
}

# The exit pad of a unit placed at x y with an orientation, in the parent
proc festoon::placed_pad {pad pitch x y orientation} {
    lassign $pad a b c d
    switch -- $orientation {
        N { return [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]] }
        FN { return [list [expr {$x + $pitch - $c}] [expr {$y + $b}] [expr {$x + $pitch - $a}] [expr {$y + $d}]] }
        S { return [list [expr {$x + $pitch - $c}] [expr {$y + $pitch - $d}] [expr {$x + $pitch - $a}] [expr {$y + $pitch - $b}]] }
        FS { return [list [expr {$x + $a}] [expr {$y + $pitch - $d}] [expr {$x + $c}] [expr {$y + $pitch - $b}]] }
    }
    error "filter: no orientation $orientation"
}

# Draw the filter's body, everything but the guard ring, into cell.
# params: order (rows and geometry from festoon::read_order), row (the switch
# row core's places, block width, entry, regulator and right end, from
# festoon::switch_row_core), row_height, rin_series, rin_parallel.
proc festoon::npath_filter_body {cell params} {
    variable array_orientations
    variable track_gap
    variable lane_margin
    variable supply_exit

    lassign [dict get $params order] rows shape
    lassign [dict get $params row] places - - regulator right
    set row_height [dict get $params row_height]
    lassign [festoon::bbox mim_unit_core] u0 v0 u1 v1
    set pitch [expr {$u1 - $u0}]
    set gap [festoon::pitch_fraction [dict get $shape gap] $pitch]
    set channel [festoon::pitch_fraction [dict get $shape channel] $pitch]
    set gap_row [dict get $shape gap_row]
    set channel_column [dict get $shape channel_column]
    if {[llength $rows] != 4 || $gap_row != 2} {
        error "filter: the builder takes 4 rows with the gap above row 2, not [llength $rows] rows with it above row $gap_row"
    }
    if {$gap < $row_height + 1.0} {
        error "filter: a gap of $gap um holds no switch row of $row_height um"
    }
    set pad [festoon::exit_pad mim_unit_core]
    set columns [llength [lindex $rows 0]]
    set width [expr {$columns * $pitch + $channel}]
    set lower_top [expr {2 * $pitch}]
    set upper_bottom [expr {2 * $pitch + $gap}]
    set height [expr {4 * $pitch + $gap}]
    set row_y [festoon::snap [expr {$lower_top + ($gap - $row_height) / 2.0}]]

    festoon::fresh $cell

    # array
    festoon::array mim_unit_core $rows 0 0 $gap_row $gap $channel_column $channel $array_orientations

    # exit pads of every unit, by path and half
    set exits [dict create]
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {(3 - $r) * $pitch + ($r < $gap_row ? $gap : 0.0)}]
        set half [expr {$r < $gap_row ? "upper" : "lower"}]
        set c 0
        foreach path [lindex $rows $r] {
            set x [expr {$c * $pitch + ($c >= $channel_column ? $channel : 0.0)}]
            dict lappend exits $half [list $path [festoon::placed_pad $pad $pitch $x $y [lindex $array_orientations $r]]]
            incr c
        }
    }

    # place the switch row and find its x so that the tap lanes fall
    # between the jog lanes of one column
    # Leave room past the row's right end, where vdd_drv leaves on metal3 to
    # 2 um past it and must stand 0.6 um from the frame's plates.
    set lanes {}
    foreach half {lower upper} {
        foreach item [dict get $exits $half] {
            lassign [lindex $item 1] a b c d
            lappend lanes [list $a $c]
        }
    }
    set lanes [lsort -unique -real -index 0 $lanes]
    set tap_span [expr {7 * $festoon::riser_pitch + 0.32}]
    set first_riser [lindex [dict get $places tap 0] 0]
    set row_x ""
    foreach span [festoon::free_spans 0.0 $width $lanes $lane_margin $tap_span] {
        lassign $span s0 s1
        set candidate [festoon::snap [expr {max($s0 - $first_riser, [dict get $params rin_room])}]]
        if {$candidate + $first_riser + $tap_span <= $s1 && $candidate + $right + $supply_exit <= $width} {
            set row_x $candidate
            break
        }
    }
    if {$row_x eq ""} {
        error "filter: no place for the switch row leaves its tap lanes clear of the jog lanes"
    }
    box values 0 0 0 0
    getcell switch_row_core child 0 0 parent ${row_x}um ${row_y}um

    # bank tracks under each half, four between the exit lanes of each row
    set tracks [dict create]
    foreach half {lower upper} base [list 0.0 $upper_bottom] {
        set lane_ys [lsort -unique -real [lmap item [dict get $exits $half] {lindex $item 1 1}]]
        set bands {}
        set from [expr {$base + 0.3}]
        foreach lane $lane_ys {
            set lane_top [lindex [lsearch -inline -real -index 1 [lmap item [dict get $exits $half] {lindex $item 1}] $lane] 3]
            if {$lane - $lane_margin > $from + 1.0} {
                lappend bands [list $from [expr {$lane - $lane_margin}]]
            }
            set from [expr {$lane_top + $lane_margin}]
        }
        if {$base + 2 * $pitch - 0.3 > $from + 1.0} {
            lappend bands [list $from [expr {$base + 2 * $pitch - 0.3}]]
        }
        if {[llength $bands] != 2} {
            error "filter: the $half half has [llength $bands] track bands, not 2"
        }
        set paths_of_band [expr {$half eq "lower" ? {{0 1 2 3} {4 5 6 7}} : {{4 5 6 7} {0 1 2 3}}}]
        foreach band $bands paths $paths_of_band {
            lassign $band b0 b1
            set track [expr {($b1 - $b0 - 3 * $track_gap) / 4.0}]
            set i 0
            foreach path $paths {
                set t0 [festoon::snap [expr {$b0 + $i * ($track + $track_gap)}]]
                dict set tracks $half $path [list $t0 [festoon::snap [expr {$t0 + $track}]]]
                incr i
            }
        }
    }

    # jogs from every exit pad to its path's track
    set reach [dict create]
    foreach half {lower upper} {
        foreach item [dict get $exits $half] {
            lassign $item path box
            lassign $box a b c d
            lassign [dict get $tracks $half $path] t0 t1
            set j0 [expr {min($b, $t0)}]
            set j1 [expr {max($d, $t1)}]
            festoon::paint_box metal1 $a $j0 $c $j1
            festoon::paint_box via1 [expr {$a + 0.1}] [expr {$b + 0.06}] [expr {$c - 0.1}] [expr {$d - 0.06}]
            festoon::paint_box via1 [expr {$a + 0.1}] [expr {$t0 + 0.1}] [expr {$c - 0.1}] [expr {$t1 - 0.1}]
            dict lappend reach $half,$path $a $c
        }
    }

    # feeders from each track to its switch's source landings
    set lower_landing [expr {$row_y + 0.05}]
    set upper_landing [expr {$row_y + $row_height - 0.7}]
    set tap_lanes {}
    dict for {tap box} [dict get $places tap] {
        lassign $box x0 y0 x1 y1
        lappend tap_lanes [list [expr {$row_x + $x0}] [expr {$row_x + $x1}]]
    }
    for {set path 0} {$path < 8} {incr path} {
        lassign [dict get $places $path source] s0 s1
        set spans [festoon::free_spans [expr {$row_x + $s0 + 0.3}] [expr {$row_x + $s1 - 0.3}] \
            [concat $lanes $tap_lanes] $lane_margin 1.0]
        if {![llength $spans]} {
            error "filter: switch $path has no room for a feeder"
        }
        foreach half {lower upper} {
            lassign [dict get $tracks $half $path] t0 t1
            foreach span $spans {
                lassign $span f0 f1
                if {$half eq "lower"} {
                    festoon::paint_box metal1 $f0 $t0 $f1 [expr {$lower_landing + 0.6}]
                    festoon::paint_box via1 [expr {$f0 + 0.1}] [expr {$lower_landing + 0.1}] [expr {$f1 - 0.1}] [expr {$lower_landing + 0.5}]
                } else {
                    festoon::paint_box metal1 $f0 $upper_landing $f1 $t1
                    festoon::paint_box via1 [expr {$f0 + 0.1}] [expr {$upper_landing + 0.1}] [expr {$f1 - 0.1}] [expr {$upper_landing + 0.5}]
                }
                festoon::paint_box via1 [expr {$f0 + 0.1}] [expr {$t0 + 0.1}] [expr {$f1 - 0.1}] [expr {$t1 - 0.1}]
                dict lappend reach $half,$path $f0 $f1
            }
        }
    }

    # tracks from the leftmost to the rightmost of their jogs and feeders
    foreach half {lower upper} {
        for {set path 0} {$path < 8} {incr path} {
            set xs [dict get $reach $half,$path]
            lassign [dict get $tracks $half $path] t0 t1
            festoon::paint_box metal2 [tcl::mathfunc::min {*}$xs] $t0 [tcl::mathfunc::max {*}$xs] $t1
        }
    }

    # r_in, the trunk, the frame and the ports
    set rin [festoon::input_resistor [dict get $params rin_series] [dict get $params rin_parallel] $row_y $row_height]
    set trunk [festoon::trunk $places $row_x $row_y $lower_top $upper_bottom [expr {$channel_column * $pitch}] $channel $height $rin]
    set frame [festoon::frame $width $height [expr {$channel_column * $pitch}] $channel [dict get $params dummy_um]]
    dict set trunk tracks $tracks
    foreach half {lower upper} {
        for {set path 0} {$path < 8} {incr path} {
            dict set trunk track_left $half,$path [tcl::mathfunc::min {*}[dict get $reach $half,$path]]
        }
    }
    set straps [festoon::filter_wires $places $row_x $row_y $row_height $right $regulator $width $frame $rin $trunk]

    return [dict create width $width height $height pitch $pitch gap $gap channel $channel \
        channel_x [expr {$channel_column * $pitch}] row_x $row_x row_y $row_y tracks $tracks tap_lanes $tap_lanes \
        lower_top $lower_top upper_bottom $upper_bottom straps $straps]
}

# r_in: rin_series legs of rin_parallel res_unit cores in parallel, two rows of
# units a leg, stacked in the gap left of the switch row. Every row stands as
# drawn, a below and b above. Buses on metal2 join the heads of a row, and
# straps on metal3 at the ends join the rows: rf_in at the upper left, the
# middle node at the right and rf_out at the lower left. A channel between
# the legs lets the row's ground rail pass to the left.
proc festoon::input_resistor {series parallel row_y row_height} {
    variable resistor_gap
    if {$series != 2 || $parallel % 2} {
        error "filter: r_in is built from 2 legs of an even count of units, not $series of $parallel"
    }
    lassign [festoon::bbox res_unit_core] r0 s0 r1 s1
    set unit_width [expr {$r1 - $r0}]
    set unit_height [expr {$s1 - $s0}]
    set per_row [expr {$parallel / 2}]
    set left 4.0
    set right_edge [expr {$left + $per_row * $unit_width + ($per_row - 1) * $resistor_gap}]
    set ground [expr {$row_y + 10.68}]
    set pitch [expr {$unit_height + $resistor_gap}]
    set lower [expr {$row_y - 5.65}]
    set upper [expr {$ground + 0.9}]
    set rows [list D $lower C [expr {$lower + $pitch}] B $upper A [expr {$upper + $pitch}]]
    if {[expr {$lower + 2 * $pitch}] > $ground - 0.6} {
        error "filter: r_in's lower leg reaches the row's ground rail"
    }

    # units and their head buses
    set buses [dict create]
    foreach {name y} $rows {
        for {set i 0} {$i < $per_row} {incr i} {
            set x [expr {$left + $i * ($unit_width + $resistor_gap)}]
            festoon::place res_unit_core $x $y
            festoon::paint_box via1 [expr {$x + 0.3}] [expr {$y + 0.36}] [expr {$x + $unit_width - 0.3}] [expr {$y + 1.8}]
            festoon::paint_box via1 [expr {$x + 0.3}] [expr {$y + 4.36}] [expr {$x + $unit_width - 0.3}] [expr {$y + 5.8}]
        }
        dict set buses $name,a [list [expr {$y + 0.3}] [expr {$y + 1.86}]]
        dict set buses $name,b [list [expr {$y + 4.3}] [expr {$y + 5.86}]]
    }

    # buses out to their straps
    set strap_left [list [expr {$left - 1.5}] [expr {$left - 0.5}]]
    set strap_right [list [expr {$right_edge + 0.5}] [expr {$right_edge + 1.5}]]
    foreach {bus side} {A,b left B,b left A,a right B,a right C,b right D,b right C,a left D,a left} {
        lassign [dict get $buses $bus] b0 b1
        lassign [set strap_$side] x0 x1
        if {$side eq "left"} {
            festoon::paint_box metal2 $x0 $b0 $right_edge $b1
        } else {
            festoon::paint_box metal2 $left $b0 $x1 $b1
        }
        festoon::paint_box via2 [expr {$x0 + 0.1}] [expr {$b0 + 0.1}] [expr {$x1 - 0.1}] [expr {$b1 - 0.1}]
    }
    set input [list {*}$strap_left [lindex [dict get $buses B,b] 0] [lindex [dict get $buses A,b] 1]]
    set middle [list {*}$strap_right [lindex [dict get $buses D,b] 0] [lindex [dict get $buses A,a] 1]]
    set output [list {*}$strap_left [lindex [dict get $buses D,a] 0] [lindex [dict get $buses C,a] 1]]
    foreach strap [list $input $middle $output] {
        lassign $strap x0 x1 y0 y1
        festoon::paint_box metal3 $x0 $y0 $x1 $y1
    }
    return [dict create input $input output $output right [expr {$right_edge + 1.5}] ground $ground]
}

# The rf_out trunk on metal5 over the gap, with metal4 beside the row and up
# the channel to the top edge, and via4 down to every switch's drain plate
proc festoon::trunk {places row_x row_y lower_top upper_bottom channel_x channel height rin} {
    variable via4_size
    set low [expr {$lower_top + 1.6}]
    set high [expr {$upper_bottom - 1.6}]
    set x0 [lindex [dict get $rin output] 0]
    set x1 0.0
    for {set phase 0} {$phase < 8} {incr phase} {
        set x1 [expr {max($x1, $row_x + [lindex [dict get $places $phase source] 1])}]
    }
    festoon::paint_box metal5 $x0 $low $x1 $high

    # drain plates
    for {set phase 0} {$phase < 8} {incr phase} {
        lassign [dict get $places $phase drain] d0 e0 d1 e1
        festoon::paint_box via4 [expr {$row_x + $d0 + 0.4}] [expr {$row_y + $e0 + 0.19}] [expr {$row_x + $d1 - 0.4}] [expr {$row_y + $e1 - 0.19}]
    }

    # metal4 beside the row, stitched to the trunk
    set bands [list [list [expr {$lower_top + 0.3}] [expr {$row_y - 0.3}]] \
        [list [expr {$row_y + 18.89 + 0.3}] [expr {$upper_bottom - 0.3}]]]
    foreach band $bands {
        lassign $band b0 b1
        festoon::paint_box metal4 $x0 $b0 $x1 $b1
        set v0 [expr {max($b0, $low) + 0.2}]
        set v1 [expr {min($b1, $high) - 0.2}]
        if {$v1 - $v0 >= $via4_size} {
            festoon::paint_box via4 [expr {$x0 + 0.4}] $v0 [expr {$x1 - 0.4}] $v1
        }
    }

    # rf_out from r_in up to the trunk
    lassign [dict get $rin output] o0 o1 p0 p1
    festoon::paint_box metal4 $o0 [expr {$low + 0.3}] [expr {$o0 + 1.6}] [expr {$p1 - 0.1}]
    festoon::paint_box via3 [expr {$o0 + 0.1}] [expr {$low + 0.5}] [expr {$o1 - 0.1}] [expr {$p1 - 0.3}]
    festoon::paint_box via4 [expr {$o0 + 0.21}] [expr {$low + 0.5}] [expr {$o0 + 1.39}] [expr {$p1 - 0.3}]

    # riser up the channel
    set riser [list [expr {$channel_x + 1.6}] [expr {$channel_x + $channel - 1.6}]]
    festoon::paint_box metal5 [lindex $riser 0] [expr {$high - 1.0}] [lindex $riser 1] [expr {$height + 6.0}]
    festoon::paint_box metal4 [expr {$channel_x + 0.6}] [expr {$row_y + 18.89 + 0.3}] [expr {$channel_x + $channel - 0.6}] [expr {$height + 6.0}]
    festoon::paint_box via4 [expr {[lindex $riser 0] + 0.2}] [expr {$upper_bottom + 0.5}] [expr {[lindex $riser 1] - 0.2}] [expr {$height - 0.5}]
    return [dict create riser $riser x0 $x0 x1 $x1 height $height]
}

# Frame around the array: a dummy strip along each side with both plates on
# vss, vss plates on metal3 and metal5 that join the array's, and a plate tie
# at each corner. Open the top side's metal5 and strip at the channel, where
# rf_out rises.
proc festoon::frame {width height channel_x channel strip} {
    variable frame_width
    set enclosure 0.14
    set tie 1.6
    set inner 0.74
    set outer [expr {$inner + $strip}]
    set f $frame_width
    set open0 [expr {$channel_x - 2.5}]
    set open1 [expr {$channel_x + $channel + 2.5}]

    # vss plates
    foreach layer {metal3 metal5} {
        festoon::paint_box $layer -$f -$f [expr {$width + $f}] 0
        festoon::paint_box $layer -$f 0 0 $height
        festoon::paint_box $layer $width 0 [expr {$width + $f}] $height
    }
    festoon::paint_box metal3 -$f $height [expr {$width + $f}] [expr {$height + $f}]
    festoon::paint_box metal5 -$f $height $channel_x [expr {$height + $f}]
    festoon::paint_box metal5 [expr {$channel_x + $channel}] $height [expr {$width + $f}] [expr {$height + $f}]

    # dummy strips
    festoon::dummy_strip -$outer $inner -$inner [expr {$height - $inner}] vertical $enclosure $tie
    festoon::dummy_strip [expr {$width + $inner}] $inner [expr {$width + $outer}] [expr {$height - $inner}] vertical $enclosure $tie
    festoon::dummy_strip $inner -$outer [expr {$width - $inner}] -$inner horizontal $enclosure $tie
    festoon::dummy_strip $inner [expr {$height + $inner}] $open0 [expr {$height + $outer}] horizontal $enclosure $tie
    festoon::dummy_strip $open1 [expr {$height + $inner}] [expr {$width - $inner}] [expr {$height + $outer}] horizontal $enclosure $tie

    # plate ties at the corners
    lassign [festoon::bbox mim_tie] t0 u0 t1 u1
    set size [expr {$t1 - $t0}]
    set ties {}
    foreach x [list [expr {-$f + 0.2}] [expr {$width + $f - 0.2 - $size}]] {
        foreach y [list [expr {-$f + 0.2}] [expr {$height + $f - 0.2 - $size}]] {
            festoon::place mim_tie $x $y
            lappend ties [list $x $y [expr {$x + $size}] [expr {$y + $size}]]
        }
    }
    return [dict create width $f ties $ties]
}

# Wires to the ports, and the ports of the body
proc festoon::filter_wires {places row_x row_y row_height right regulator width frame rin trunk} {
    set f [dict get $frame width]
    set edge_left -$f
    set edge_right [expr {$width + $f}]
    set bottom -$f
    set index 1

    # rf_in along r_in's top bus to the left edge
    lassign [dict get $rin input] i0 i1 j0 j1
    festoon::paint_box metal2 $edge_left [expr {$j1 - 1.56}] $i1 $j1
    festoon::label_port rf_in metal2 [list $edge_left [expr {$j1 - 1.56}] [expr {$edge_left + 1.0}] $j1] $index bidirectional analog
    incr index

    # rf_out at the top of the channel's riser
    lassign [dict get $trunk riser] r0 r1
    set top [expr {[dict get $trunk height] + $f}]
    festoon::label_port rf_out metal5 [list $r0 [expr {$top - 1.0}] $r1 $top] $index bidirectional analog
    incr index

    # taps on metal1 under the lower half, metal2 out through the frame
    for {set tap 0} {$tap < 8} {incr tap} {
        lassign [dict get $places tap $tap] x0 y0 x1 y1
        set x [expr {$row_x + $x0}]
        festoon::paint_box metal1 $x [expr {$bottom + 1.7}] [expr {$x + 0.32}] [expr {$row_y + 0.45}]
        festoon::paint_box metal2 [expr {$x - 0.065}] $row_y [expr {$x + 0.385}] [expr {$row_y + 0.45}]
        festoon::paint_box via1 [expr {$x + 0.03}] [expr {$row_y + 0.095}] [expr {$x + 0.29}] [expr {$row_y + 0.355}]
        festoon::paint_box via1 [expr {$x + 0.03}] [expr {$bottom + 1.8}] [expr {$x + 0.29}] [expr {$bottom + 2.06}]
        festoon::paint_box metal2 $x $bottom [expr {$x + 0.32}] [expr {$bottom + 2.15}]
        festoon::label_port "tap\[$tap\]" metal2 [list $x $bottom [expr {$x + 0.32}] [expr {$bottom + 1.0}]] $index input signal
        incr index
    }

    # banks, labelled on their lower tracks
    set tracks [dict get $trunk tracks]
    for {set path 0} {$path < 8} {incr path} {
        lassign [dict get $tracks lower $path] t0 t1
        set x [dict get $trunk track_left lower,$path]
        festoon::label_port "bb\[$path\]" metal2 [list $x $t0 [expr {$x + 1.0}] $t1] $index bidirectional analog
        incr index
    }

    # vdd_drv: down from the row's metal4 line to metal2 and out to the right edge
    lassign [dict get $places vdd_drv] v0 w0 v1 w1
    set x [expr {$row_x + $right}]
    set y0 [expr {$row_y + $w0}]
    set y1 [expr {$row_y + $w1}]
    festoon::paint_box metal4 [expr {$x - 0.5}] $y0 [expr {$x + 2.0}] $y1
    festoon::paint_box metal3 [expr {$x + 0.5}] $y0 [expr {$x + 2.0}] $y1
    festoon::paint_box via3 [expr {$x + 0.6}] [expr {$y0 + 0.1}] [expr {$x + 1.9}] [expr {$y1 - 0.1}]
    festoon::paint_box metal2 [expr {$x + 0.5}] $y0 $edge_right $y1
    festoon::paint_box via2 [expr {$x + 0.6}] [expr {$y0 + 0.1}] [expr {$x + 1.9}] [expr {$y1 - 0.1}]
    festoon::label_port vdd_drv metal2 [list [expr {$edge_right - 1.0}] $y0 $edge_right $y1] $index bidirectional power
    incr index

    # vss: the row's ground rail out to the left, the regulator's tap line to
    # the right and the plate ties
    set ground [dict get $rin ground]
    set straps [list [list $edge_left [expr {$ground - 0.24}] [expr {$row_x + 0.5}] [expr {$ground + 0.24}]] \
        [list [expr {$row_x + $regulator + 232.0}] [expr {$row_y + 0.2}] $edge_right [expr {$row_y + 2.0}]]]
    foreach tie [dict get $frame ties] {
        lassign $tie a b c d
        set side [expr {$a < 0 ? $edge_left : $edge_right}]
        lappend straps [list [expr {min($a, $side)}] $b [expr {max($c, $side)}] $d]
    }
    foreach strap $straps {
        festoon::paint_box metal1 {*}$strap
    }
    festoon::label_port vss metal1 [list $edge_left [expr {$ground - 0.24}] [expr {$edge_left + 1.0}] [expr {$ground + 0.24}]] $index bidirectional ground
    return $straps
}
