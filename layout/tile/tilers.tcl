# Tilers

namespace eval festoon {}

# Place a cell flipped about the x axis (upside down) or the y axis (left to
# right), with its bounding box's lower-left corner at x y
proc festoon::mirror {cell x y axis} {
    switch -- $axis {
        x { set orientation v }
        y { set orientation h }
        default { error "mirror: the axis is x or y, not $axis" }
    }

    # check the cell exists
    festoon::bbox $cell
    festoon::place $cell $x $y $orientation
}

# Place two cells side by side from x y, the second mirrored about the y axis
# so that their right and left edges meet
proc festoon::pair {cell x y} {
    lassign [festoon::bbox $cell] x0 y0 x1 y1
    festoon::place $cell $x $y
    festoon::mirror $cell [expr {$x + $x1 - $x0}] $y y
}

# Read an order table: one line a row, top row first, one path number a unit
proc festoon::read_order {path} {
    if {![file readable $path]} {
        error "array: order table $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        foreach word $line {
            if {![string is integer -strict $word] || $word < 0} {
                error "array: '$word' in $path is no path number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "array: order table $path holds no row"
    }
    set columns [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "array: the rows of $path differ in length"
        }
    }
    return $rows
}

# Place a leaf core in rows and columns from an order table, abutting at its
# own size, into the edit cell from x y (lower left). Instances are named
# u_p<path>_r<row>_c<column>, row 0 at the top. A gap of split_gap um opens
# above row split_row, for the switch row. Returns the array's box.
proc festoon::array {cell rows x y {split_row -1} {split_gap 0.0}} {
    lassign [festoon::bbox $cell] x0 y0 x1 y1
    set pitch_x [expr {$x1 - $x0}]
    set pitch_y [expr {$y1 - $y0}]
    set count [llength $rows]
    for {set r 0} {$r < $count} {incr r} {
        set from_bottom [expr {$count - 1 - $r}]
        set y_row [expr {$y + $from_bottom * $pitch_y}]
        if {$split_row >= 0 && $r < $split_row} {
            set y_row [expr {$y_row + $split_gap}]
        }
        set c 0
        foreach path [lindex $rows $r] {
            festoon::place $cell [expr {$x + $c * $pitch_x}] $y_row
            identify u_p${path}_r${r}_c${c}
            incr c
        }
    }
    set width [expr {[llength [lindex $rows 0]] * $pitch_x}]
    set height [expr {$count * $pitch_y + ($split_row >= 0 ? $split_gap : 0.0)}]
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

# Draw a ring of narrow dummy MiM strips around an array's box, and a plate
# tie at each corner, which joins the vss plates on metal3 and metal5 and
# gives the block its vss on metal1. Each strip's
# capacitors sit spacing um from the units' capacitors, which lie inset um
# inside the box. Each strip stacks capm and cap2m over the vss metal3 and
# under the vss metal5, and its metal4 plate reaches metal5 through via4
# beyond the ends of the vertical strips, so that both plates of each dummy
# are vss.
proc festoon::dummy_ring {box strip spacing inset enclosure} {
    lassign $box x0 y0 x1 y1
    set tie 1.6
    set margin [expr {$spacing - $inset}]
    lassign [festoon::bbox mim_tie] t0 u0 t1 u1
    set tie_size [expr {$t1 - $t0}]
    set corner [expr {$margin + $strip + $enclosure + $tie + 0.3}]
    set outer [expr {$corner + $tie_size + 1.0}]

    # outer vss plates, joined by a plate tie at each corner
    foreach layer {metal3 metal5} {
        festoon::paint_box $layer [expr {$x0 - $outer}] [expr {$y0 - $outer}] [expr {$x1 + $outer}] [expr {$y1 + $outer}]
    }
    foreach x [list [expr {$x0 - $outer + 0.5}] [expr {$x1 + $corner + 0.5}]] {
        foreach y [list [expr {$y0 - $outer + 0.5}] [expr {$y1 + $corner + 0.5}]] {
            festoon::place mim_tie $x $y
        }
    }

    # strips along each side
    set sides [list \
        [list [expr {$x0 - $margin - $strip}] [expr {$y0 + $inset}] [expr {$x0 - $margin}] [expr {$y1 - $inset}] vertical] \
        [list [expr {$x1 + $margin}] [expr {$y0 + $inset}] [expr {$x1 + $margin + $strip}] [expr {$y1 - $inset}] vertical] \
        [list [expr {$x0 + $inset}] [expr {$y0 - $margin - $strip}] [expr {$x1 - $inset}] [expr {$y0 - $margin}] horizontal] \
        [list [expr {$x0 + $inset}] [expr {$y1 + $margin}] [expr {$x1 - $inset}] [expr {$y1 + $margin + $strip}] horizontal]]
    foreach side $sides {
        lassign $side a b c d direction
        festoon::dummy_strip $a $b $c $d $direction $enclosure $tie
    }
    return [list [expr {$x0 - $outer}] [expr {$y0 - $outer}] [expr {$x1 + $outer}] [expr {$y1 + $outer}]]
}

# One dummy strip. A vertical strip ties its metal4 to metal5 beyond each
# end. A horizontal strip's metal4 runs on into the vertical strips' metal4
# at the corners and shares their ties, because a via4 of its own there would
# stand too near theirs.
proc festoon::dummy_strip {x0 y0 x1 y1 direction enclosure tie} {
    set contact 0.5
    festoon::paint_box mimcap $x0 $y0 $x1 $y1
    festoon::paint_box mimcap2 $x0 $y0 $x1 $y1
    if {$direction eq "vertical"} {
        set middle [expr {($x0 + $x1) / 2.0}]
        festoon::paint_box mimcapcontact [expr {$middle - $contact / 2}] [expr {$y0 + 0.3}] [expr {$middle + $contact / 2}] [expr {$y1 - 0.3}]
        festoon::paint_box mimcap2contact [expr {$middle - 0.6}] [expr {$y0 + 0.3}] [expr {$middle + 0.6}] [expr {$y1 - 0.3}]
        set m4 [list [expr {$x0 - $enclosure}] [expr {$y0 - $enclosure - $tie}] [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure + $tie}]]
        festoon::paint_box metal4 {*}$m4
        festoon::paint_box via4 [expr {$middle - 0.6}] [expr {$y0 - $enclosure - $tie}] [expr {$middle + 0.6}] [expr {$y0 - $enclosure - $tie + 1.2}]
        festoon::paint_box via4 [expr {$middle - 0.6}] [expr {$y1 + $enclosure + $tie - 1.2}] [expr {$middle + 0.6}] [expr {$y1 + $enclosure + $tie}]
    } else {
        set middle [expr {($y0 + $y1) / 2.0}]
        festoon::paint_box mimcapcontact [expr {$x0 + 0.3}] [expr {$middle - $contact / 2}] [expr {$x1 - 0.3}] [expr {$middle + $contact / 2}]
        festoon::paint_box mimcap2contact [expr {$x0 + 0.3}] [expr {$middle - 0.6}] [expr {$x1 - 0.3}] [expr {$middle + 0.6}]
        set m4 [list [expr {$x0 - $enclosure - $tie}] [expr {$y0 - $enclosure}] [expr {$x1 + $enclosure + $tie}] [expr {$y1 + $enclosure}]]
        festoon::paint_box metal4 {*}$m4
    }
}
