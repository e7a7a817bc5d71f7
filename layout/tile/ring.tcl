# Guard ring generator

namespace eval festoon {}

# Bounding box of a cell in microns, leaving the edit cell as it was
# Look the cell up first, because Magic's load makes an empty cell of any
# name that it cannot find.
proc festoon::bbox {cell} {
    if {[cellname list exists $cell] eq "0"} {
        set found 0
        foreach folder [path search] {
            if {[file readable [file join $folder $cell.mag]]} { set found 1 }
        }
        if {!$found} {
            error "cell $cell cannot be loaded: no $cell.mag on the search path"
        }
    }
    # Clear the selection around each load, because Magic ignores a load
    # while a cell is selected.
    set previous [cellname list window]
    select clear
    load $cell
    select top cell
    set bbox [box values]
    select clear
    if {$previous ne "" && $previous ne $cell && $previous ne "(UNNAMED)"} {
        load $previous
    }
    lassign $bbox x0 y0 x1 y1
    if {$x1 - $x0 < 0.01 || $y1 - $y0 < 0.01} {
        error "cell $cell is empty"
    }
    return $bbox
}

# Snap a length in microns up to the 0.01 um grid
proc festoon::grid_up {length} {
    return [expr {ceil($length * 100.0 - 1e-6) / 100.0}]
}

# Paint a rectangle given in microns
proc festoon::paint_box {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Place a cell with its lower-left corner at x y
proc festoon::place {cell x y {orientation ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq ""} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
}

# Copy the port labels of a child placed at its own origin into the edit cell.
# Paint a patch of the label's layer under each label, because Magic attaches
# a top-cell label only to paint of the top cell.
proc festoon::copy_ports {core} {
    load $core
    select top cell
    set ports {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        set rect [box values]
        select area labels
        set layer [lindex [setlabel layer] 0]
        lappend ports [list $name $layer $rect [port $index class] [port $index use]]
    }
    return $ports
}

proc festoon::make_port {name layer rect index class use} {
    lassign $rect x0 y0 x1 y1
    festoon::paint_box $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
    if {$class ne ""} { port class $class }
    if {$use ne ""} { port use $use }
}

# Draw a closed ring of tap strips around a core and save the result as a new cell.
# The strip runs along x, so the ring's inner width is a whole number of strips
# less two strip widths and its inner height a whole number of strips; the
# clearance grows to reach them. Returns the inner box of the ring and the strip width.
proc festoon::ring {core cell {clearance 1.0} {strip tap_strip}} {
    lassign [festoon::bbox $strip] sx0 sy0 sx1 sy1
    set length [expr {$sx1 - $sx0}]
    set width [expr {$sy1 - $sy0}]

    # read the core
    lassign [festoon::bbox $core] cx0 cy0 cx1 cy1
    set ports [festoon::copy_ports $core]

    # size the inner box
    set strips_x [expr {int(ceil(($cx1 - $cx0 + 2 * $clearance + 2 * $width) / $length - 1e-9))}]
    set strips_y [expr {int(ceil(($cy1 - $cy0 + 2 * $clearance) / $length - 1e-9))}]
    set inner_w [expr {$strips_x * $length - 2 * $width}]
    set inner_h [expr {$strips_y * $length}]
    set ix0 [expr {$cx0 - [festoon::grid_up [expr {($inner_w - ($cx1 - $cx0)) / 2.0}]]}]
    set iy0 [expr {$cy0 - [festoon::grid_up [expr {($inner_h - ($cy1 - $cy0)) / 2.0}]]}]
    set ix1 [expr {$ix0 + $inner_w}]
    set iy1 [expr {$iy0 + $inner_h}]

    # place the core at its own origin
    load $cell
    festoon::place $core $cx0 $cy0

    # place the rows and the columns
    for {set i 0} {$i < $strips_x} {incr i} {
        set x [expr {$ix0 - $width + $i * $length}]
        festoon::place $strip $x [expr {$iy0 - $width}]
        festoon::place $strip $x $iy1
    }
    for {set j 0} {$j < $strips_y} {incr j} {
        set y [expr {$iy0 + $j * $length}]
        festoon::place $strip [expr {$ix0 - $width}] $y 90
        festoon::place $strip $ix1 $y 90
    }

    # label the core's ports and the ring
    set index 1
    set has_vss 0
    foreach port $ports {
        lassign $port name layer rect class use
        festoon::make_port $name $layer $rect $index $class $use
        if {$name eq "vss"} { set has_vss 1 }
        incr index
    }
    if {!$has_vss} {
        set x0 [expr {$ix0 - $width}]
        set y0 [expr {$iy0 - $width}]
        festoon::make_port vss metal1 [list $x0 $y0 [expr {$x0 + $length}] $iy0] $index bidirectional ground
    }
    return [list $ix0 $iy0 $ix1 $iy1 $width]
}
