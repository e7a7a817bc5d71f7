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

# Read an order table: one line a row, top row first, one path number a
# unit. The directives gap ROW FRACTION and channel COLUMN FRACTION open a gap
# above row ROW and a channel before column COLUMN, each a fraction of a pitch
# like 3/5. Returns the rows and the geometry, a dict of gap_row, gap,
# channel_column and channel, with -1 and 0/1 for what the table leaves out.
proc festoon::read_order {path} {
    if {![file readable $path]} {
        error "array: order table $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set geometry [dict create gap_row -1 gap 0/1 channel_column -1 channel 0/1]
    set given {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {$name in {gap channel}} {
            lassign $words - index fraction
            if {[llength $words] != 3 || ![regexp {^[0-9]+$} $index] || ![regexp {^0*[1-9][0-9]*/0*[1-9][0-9]*$} $fraction]} {
                error "array: garbled directive '$line' in $path"
            }
            if {$name in $given} {
                error "array: second $name directive '$line' in $path"
            }
            lappend given $name
            scan $index %d index
            dict set geometry [expr {$name eq "gap" ? "gap_row" : "channel_column"}] $index
            dict set geometry $name $fraction
            continue
        }
        foreach word $words {
            if {![string is integer -strict $word] || $word < 0} {
                error "array: '$word' in $path is no path number"
            }
        }
        lappend rows $words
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

    # check the gap and the channel lie inside the array
    if {"gap" in $given && ([dict get $geometry gap_row] < 1 || [dict get $geometry gap_row] >= [llength $rows])} {
        error "array: the gap of $path lies outside its [llength $rows] rows"
    }
    if {"channel" in $given && ([dict get $geometry channel_column] < 1 || [dict get $geometry channel_column] >= $columns)} {
        error "array: the channel of $path lies outside its $columns columns"
    }
    return [list $rows $geometry]
}

# Length of a fraction of a pitch like 3/5, in microns on the 0.005 um grid
proc festoon::pitch_fraction {fraction pitch} {
    lassign [split $fraction /] numerator denominator
    scan $numerator %d numerator
    scan $denominator %d denominator
    return [format %.3f [expr {round($pitch * $numerator / $denominator / 0.005) * 0.005}]]
}

# Place a leaf core in rows and columns from an order table, abutting at its
# own size, into the edit cell from x y (lower left). Instances are named
# u_p<path>_r<row>_c<column>, row 0 at the top. A gap of split_gap um opens
# above row split_row, for the switch row, and a channel of channel_width um
# before column channel_column. Orientations gives each row as N, as drawn,
# FS, flipped about x, FN, flipped about y, or S, turned by 180 degrees, and
# holds N for every row when it is empty.
# Returns the array's box.
proc festoon::array {cell rows x y {split_row -1} {split_gap 0.0} {channel_column -1} {channel_width 0.0} {orientations {}}} {
    lassign [festoon::bbox $cell] x0 y0 x1 y1
    set pitch_x [expr {$x1 - $x0}]
    set pitch_y [expr {$y1 - $y0}]
    set count [llength $rows]
    if {[llength $orientations] == 0} {
        set orientations [lrepeat $count N]
    }
    if {[llength $orientations] != $count} {
        error "array: [llength $orientations] orientations for $count rows"
    }
    for {set r 0} {$r < $count} {incr r} {
        switch -- [lindex $orientations $r] {
            N { set flip "" }
            FS { set flip v }
            FN { set flip h }
            S { set flip 180 }
            default { error "array: row $r's orientation is N, FN, S or FS, not [lindex $orientations $r]" }
        }
        set from_bottom [expr {$count - 1 - $r}]
        set y_row [expr {$y + $from_bottom * $pitch_y}]
        if {$split_row >= 0 && $r < $split_row} {
            set y_row [expr {$y_row + $split_gap}]
        }
        set c 0
        foreach path [lindex $rows $r] {
            set x_unit [expr {$x + $c * $pitch_x}]
            if {$channel_column >= 0 && $c >= $channel_column} {
                set x_unit [expr {$x_unit + $channel_width}]
            }
            festoon::place $cell $x_unit $y_row $flip
            identify u_p${path}_r${r}_c${c}
            incr c
        }
    }
    set width [expr {[llength [lindex $rows 0]] * $pitch_x + ($channel_column >= 0 ? $channel_width : 0.0)}]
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

# Spans of x free of every lane in a list, within x0 x1, at least width wide
proc festoon::free_spans {x0 x1 lanes margin width} {
    set spans [list [list $x0 $x1]]
    foreach lane $lanes {
        lassign $lane l0 l1
        set next {}
        foreach span $spans {
            lassign $span s0 s1
            if {$l1 + $margin <= $s0 || $l0 - $margin >= $s1} {
                lappend next $span
                continue
            }
            if {$l0 - $margin - $s0 >= $width} { lappend next [list $s0 [expr {$l0 - $margin}]] }
            if {$s1 - $l1 - $margin >= $width} { lappend next [list [expr {$l1 + $margin}] $s1] }
        }
        set spans $next
    }
    return $spans
}
