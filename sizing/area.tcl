# Filter area from the rule pitch

namespace eval area {}

proc area::slurp {path} {
    if {![file readable $path]} {
        error "area: $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# MiM spacing rules from the kit's KLayout deck: the metal4 plates of two
# capacitors apart (cap2m.2b) and the plate's enclosure of cap2m (cap2m.3)
proc area::rules {deck} {
    set text [area::slurp $deck]
    if {![regexp {m4\.interacting\(cap2m\)\.isolated\(([0-9.]+)[^\n]*"cap2m\.2b"} $text -> plates]} {
        error "area: $deck has no rule cap2m.2b"
    }
    if {![regexp {m4\.enclosing\(cap2m, ([0-9.]+)[^\n]*"cap2m\.3} $text -> enclosure]} {
        error "area: $deck has no rule cap2m.3"
    }
    if {![regexp {cap2m\.width\(([0-9.]+)[^\n]*"cap2m\.1"} $text -> least]} {
        error "area: $deck has no rule cap2m.1"
    }
    return [dict create plates $plates enclosure $enclosure least_width $least]
}

# Height of the standard-cell site from the kit's technology LEF
proc area::site_height {lef} {
    set text [area::slurp $lef]
    set start [string first "SITE unithd\n" $text]
    if {$start < 0 || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $text $start end] -> width height]} {
        error "area: $lef has no site unithd"
    }
    return $height
}

# Bounding box of a drawn .mag in microns, from its rectangles
proc area::mag_box {path} {
    set text [area::slurp $path]
    set scale 0.01
    if {[regexp {magscale\s+(\d+)\s+(\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set boxes [regexp -all -inline {\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text]
    if {[llength $boxes] == 0} {
        error "area: $path has no rectangle"
    }
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    foreach {all a b c d} $boxes {
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
}

# Side of the MiM unit's tile, the width of its upper capacitor, which sets
# the array pitch. The node's exit shortens the capacitor along y, so its
# length may be less than the side but never more.
proc area::unit_side {schematic} {
    set text [area::slurp $schematic]
    if {![regexp -nocase -line {cap_mim_m3_2\M(.*)$} $text -> parameters]
        || ![regexp -nocase {\mW=([0-9.]+)} $parameters -> width]
        || ![regexp -nocase {\mL=([0-9.]+)} $parameters -> length]} {
        error "area: $schematic has no cap_mim_m3_2 with W and L"
    }
    if {$length > $width} {
        error "area: the upper MiM capacitor in $schematic is longer than wide, so it does not fit the square tile that its width sets"
    }
    return $width
}

# Width that the tiler's dummy ring adds outside the array's tiles, by the
# same steps as festoon::dummy_ring: the strip's capacitor margin, the strip,
# its plate enclosure, the via4 tie's reach of 1.6 um and 0.3 um beyond it,
# and a corner plate tie with 1.0 um to spare
proc area::dummy_ring_width {geometry floorplan} {
    set enclosure [dict get $geometry enclosure]
    set margin [expr {$enclosure + [dict get $geometry plates] / 2.0}]
    return [expr {$margin + [dict get $floorplan dummy_um] + $enclosure + 1.6 + 0.3 \
        + [dict get $geometry tie_size] + 1.0}]
}

# Height of the switch row that splits the array
proc area::row_height {geometry floorplan} {
    return [expr {[dict get $geometry switch_height] + [dict get $geometry site] \
        + [dict get $floorplan trunk_um] + 3 * [dict get $geometry plates]}]
}

# Tile area of one design point
# geometry: side plates enclosure least_width site switch_width switch_width_um
#   switch_height tap_width tie_size driver_width
# floorplan: trunk_um dummy_um clearance_um regulator_slot_um, the length
#   of the switch row that the swing regulator takes at its end
# The least area over the even row counts, or the area at a given row count.
proc area::tile {point geometry floorplan {only_rows ""}} {
    set total [expr {8 * [dict get $point units]}]
    set pitch [expr {[dict get $geometry side] + 2 * [dict get $geometry enclosure] + [dict get $geometry plates]}]
    if {[dict get $floorplan dummy_um] < [dict get $geometry least_width]} {
        error "area: dummy strips of [dict get $floorplan dummy_um] um are narrower than cap2m allows"
    }
    set dummy [area::dummy_ring_width $geometry $floorplan]
    set ring [expr {[dict get $floorplan clearance_um] + [dict get $geometry tap_width]}]
    set row [area::row_height $geometry $floorplan]
    set switches [expr {8 * ([dict get $point width_um] / [dict get $geometry switch_width_um] \
        * [dict get $geometry switch_width] + [dict get $geometry driver_width]) + [dict get $floorplan regulator_slot_um]}]

    # try each even row count that divides the array, split by the switch row
    set best ""
    foreach rows [expr {$only_rows eq "" ? {2 4 6 8 10 12 14 16} : $only_rows}] {
        if {$total % $rows} continue
        set columns [expr {$total / $rows}]
        set width [expr {max($columns * $pitch, $switches) + 2 * ($dummy + $ring)}]
        set height [expr {$rows * $pitch + $row + 2 * ($dummy + $ring)}]
        set area [expr {$width * $height}]
        if {$best eq "" || $area < [dict get $best area_um2]} {
            set best [dict create area_um2 $area width_um $width height_um $height rows $rows columns $columns]
        }
    }
    if {$best eq ""} {
        error "area: [dict get $point units] units a path fit no even row count"
    }
    return $best
}

# Bounding box of a GDS file's top cell in microns, read with KLayout's
# Python module from PYTHON_EXE
proc area::gds_box {path} {
    global env
    if {![file readable $path]} {
        error "area: $path cannot be read"
    }
    if {![info exists env(PYTHON_EXE)]} {
        error "area: PYTHON_EXE is not set, so KLayout cannot read $path"
    }
    set script {import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit("%d top cells" % len(tops))
box = tops[0].dbbox()
print(box.left, box.bottom, box.right, box.top)}
    if {[catch {exec $env(PYTHON_EXE) -c $script $path 2>@1} output]} {
        set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
        error "area: KLayout cannot read $path: [lindex $lines end]"
    }
    set box [regexp -all -inline {\S+} $output]
    if {[llength $box] != 4 || [llength [lmap value $box {expr {[string is double -strict $value] ? $value : [continue]}}]] != 4} {
        error "area: KLayout gave no box for $path: $output"
    }
    return $box
}

